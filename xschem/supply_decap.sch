v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VDD decoupling at the collector chokes} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_rfcmim.sym} 0 0 0 0 {name=C1 model=cap_rfcmim w=26e-6 l=26e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -30 0 0 0 {name=l3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C3 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=C4 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 440 30 0 0 {name=l9 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C5 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 560 30 0 0 {name=l11 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=C6 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 680 30 0 0 {name=l13 lab=mid}
C {sg13g2_pr/rppd.sym} 200 140 0 0 {name=R1 w=33e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 110 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 200 170 0 0 {name=l15 lab=vss}
T {C1 1.0 pF: RF return at the chokes} 40 -60 0 0 0.2 0.2 {}
T {C2-C6 5 x 8.2 pF = 41 pF bulk, 74 x 74 um, below the 75 x 75 um limit of one MIM} 200 -90 0 0 0.2 0.2 {}
T {R1 5 ohm: damps the supply inductance against the bulk decap} 240 170 0 0 0.2 0.2 {}
C {iopin.sym} 880 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 880 -80 0 0 {name=p2 lab=vss}
