v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Base bias low-pass and RF ground of the stub's cold end} -300 -160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=out}
T {R_F = 500 ohm, the most the base may see at DC} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 200 0 0 0 {name=CRF model=cap_rfcmim w=18.2e-6 l=18.2e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 170 0 0 0 {name=l5 lab=vss}
T {0.5 pF local RF ground} 240 -10 0 0 0.2 0.2 {}
T {C_F is NMOS gate capacitance in inversion, 6 x 24.6 pF = 148 pF at 0.87 V, eight times the density of MIM.} 0 100 0 0 0.2 0.2 {}
T {L = 10 um keeps the channel resistance near 4 ohm in all, well below C_F at 10 MHz.} 0 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=MCF1 l=10u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=68p ad=68p ps=413.6u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 170 0 1 {name=l9601 lab=vss}
C {lab_pin.sym} 530 200 0 0 {name=l9602 lab=out}
C {lab_pin.sym} 570 230 0 1 {name=l9603 lab=vss}
C {lab_pin.sym} 570 200 0 1 {name=l9604 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MCF2 l=10u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=68p ad=68p ps=413.6u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 170 0 1 {name=l9605 lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l9606 lab=out}
C {lab_pin.sym} 720 230 0 1 {name=l9607 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l9608 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=MCF3 l=10u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=68p ad=68p ps=413.6u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 170 0 1 {name=l9609 lab=vss}
C {lab_pin.sym} 830 200 0 0 {name=l9610 lab=out}
C {lab_pin.sym} 870 230 0 1 {name=l9611 lab=vss}
C {lab_pin.sym} 870 200 0 1 {name=l9612 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MCF4 l=10u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=68p ad=68p ps=413.6u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 170 0 1 {name=l9613 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l9614 lab=out}
C {lab_pin.sym} 1020 230 0 1 {name=l9615 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l9616 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 200 0 0 {name=MCF5 l=10u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=68p ad=68p ps=413.6u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1170 170 0 1 {name=l9617 lab=vss}
C {lab_pin.sym} 1130 200 0 0 {name=l9618 lab=out}
C {lab_pin.sym} 1170 230 0 1 {name=l9619 lab=vss}
C {lab_pin.sym} 1170 200 0 1 {name=l9620 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MCF6 l=10u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=68p ad=68p ps=413.6u pd=413.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 170 0 1 {name=l9621 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l9622 lab=out}
C {lab_pin.sym} 1320 230 0 1 {name=l9623 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l9624 lab=vss}
