v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {RF port DC block} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_rfcmim.sym} 0 0 0 0 {name=C1 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
C {lab_pin.sym} -30 0 0 0 {name=l3 lab=vss}
T {20 x 20 um, 0.60 pF: series resonant near 60 GHz with its own feed} 40 -10 0 0 0.2 0.2 {}
C {iopin.sym} 200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} 200 -80 0 0 {name=p2 lab=b}
C {iopin.sym} 200 -60 0 0 {name=p3 lab=vss}
