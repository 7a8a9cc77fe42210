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
C {sg13g2_pr/rppd.sym} 200 140 0 0 {name=R1 w=33e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 110 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 200 170 0 0 {name=l15 lab=vss}
T {C1 1.0 pF: RF return at the chokes} 40 -60 0 0 0.2 0.2 {}
T {M1-M2 2 x 20.3 pF = 41 pF bulk, NMOS gate capacitance at 1.2 V with its channel on mid} 200 -90 0 0 0.2 0.2 {}
T {R1 5 ohm: damps the supply inductance against the bulk decap} 240 170 0 0 0.2 0.2 {}
C {iopin.sym} 880 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 880 -80 0 0 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=M1 l=10u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=54.4p ad=54.4p ps=330.9u pd=330.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 370 -30 0 1 {name=l9701 lab=mid}
C {lab_pin.sym} 330 0 0 0 {name=l9702 lab=vdd}
C {lab_pin.sym} 370 30 0 1 {name=l9703 lab=mid}
C {lab_pin.sym} 370 0 0 1 {name=l9704 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=10u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=54.4p ad=54.4p ps=330.9u pd=330.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 1 {name=l9705 lab=mid}
C {lab_pin.sym} 480 0 0 0 {name=l9706 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l9707 lab=mid}
C {lab_pin.sym} 520 0 0 1 {name=l9708 lab=vss}
