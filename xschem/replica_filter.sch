v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Low-pass between the replica node and the buffer input} -300 -160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=39.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=out}
T {20 kohm} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=vss}
T {5 pF, corner 1.6 MHz} 240 -10 0 0 0.2 0.2 {}
