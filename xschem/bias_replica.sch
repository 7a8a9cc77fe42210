v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Diode-connected replica of one unit at its current density} -300 -160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=rep}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=rep}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {two Nx 1 instances, a ratio of 8 to one unit of Nx 16} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 140 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=rep}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=base}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} -200 60 0 0 {name=RB w=1e-6 l=15.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 30 0 1 {name=l9 lab=rep}
C {lab_pin.sym} -200 90 0 1 {name=l10 lab=base}
T {8 x R_F = 4 kohm, so rep carries the unit's base-current drop} -160 50 0 0 0.2 0.2 {}
