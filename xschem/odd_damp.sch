v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Odd-mode damping between the two units} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
T {41 ohm: 21 ohm to the odd-mode virtual ground on each side} 40 -10 0 0 0.2 0.2 {}
C {iopin.sym} 200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} 200 -80 0 0 {name=p2 lab=b}
C {iopin.sym} 200 -60 0 0 {name=p3 lab=vss}
