v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp that buffers the replica node into the base bias filters} -300 -260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M1 l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 530 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 560 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 590 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 560 0 1 {name=l4 lab=vss}
T {Input pair, lower half: 128 um2 for 0.35 mV of offset each} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M1C l=0.5u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X as=51.04p ad=48.64p ps=284.8u pd=268.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 390 0 1 {name=l5 lab=out1}
C {lab_pin.sym} -20 420 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 450 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 20 420 0 1 {name=l8 lab=vss}
T {Upper half, W/L 64 times the lower: self-cascode, so the pair keeps its gain with 0.1 V across it} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M2 l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 810 0 1 {name=l9 lab=n2}
C {lab_pin.sym} -20 840 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 870 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 840 0 1 {name=l12 lab=vss}
T {Matched to M1} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M2C l=0.5u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X as=51.04p ad=48.64p ps=284.8u pd=268.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l13 lab=mir}
C {lab_pin.sym} -20 700 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 730 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 20 700 0 1 {name=l16 lab=vss}
T {Matched to M1C} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.5u w=260u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X as=50.9p ad=49.4p ps=290.4u pd=279.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=mir}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=p3}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
T {Mirror, lower half: 40 uA at the current density and finger width of M6, so out1 sits at mir} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M3C l=0.5u w=960u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X as=185.4p ad=182.4p ps=1017u pd=996.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 110 0 1 {name=l21 lab=p3}
C {lab_pin.sym} -20 140 0 0 {name=l22 lab=mir}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=mir}
C {lab_pin.sym} 20 140 0 1 {name=l24 lab=vdd}
T {Upper half: raises the mirror's output resistance and costs 50 mV} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=M4 l=0.5u w=260u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X as=50.9p ad=49.4p ps=290.4u pd=279.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l26 lab=mir}
C {lab_pin.sym} 20 310 0 1 {name=l27 lab=p4}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=vdd}
T {Matched to M3} 60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=M4C l=0.5u w=960u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X as=185.4p ad=182.4p ps=1017u pd=996.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 250 0 1 {name=l29 lab=p4}
C {lab_pin.sym} 380 280 0 0 {name=l30 lab=mir}
C {lab_pin.sym} 420 310 0 1 {name=l31 lab=out1}
C {lab_pin.sym} 420 280 0 1 {name=l32 lab=vdd}
T {Matched to M3C} 460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M8 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 1 {name=l33 lab=ibias}
C {lab_pin.sym} -20 1000 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 1030 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l36 lab=vss}
T {Diode for the 10 uA that the DAC sources into ibias} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=M5 l=1u w=2u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1110 0 1 {name=l37 lab=tail}
C {lab_pin.sym} -20 1140 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 20 1170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1140 0 1 {name=l40 lab=vss}
T {Tail, 10 x 10 uA (109 uA at 27 C): the crossover moves past the phase dip of the bias filters, for 50 deg over mismatch} 60 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M7 l=1u w=2u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1250 0 1 {name=l41 lab=out}
C {lab_pin.sym} -20 1280 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 20 1310 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l44 lab=vss}
T {Sink, 16 x 10 uA (195 uA at 27 C, 166 uA at -20 C): takes 2 x 40 uA of reversed base current} 60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.5u w=250u ng=50 m=8 model=sg13_lv_pmos spiceprefix=X as=49p ad=47.5p ps=279.6u pd=269u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=out1}
C {lab_pin.sym} 1020 30 0 1 {name=l47 lab=out}
C {lab_pin.sym} 1020 0 0 1 {name=l48 lab=vdd}
T {Output, 2000 um in 5 um fingers: Vdsat 0.095 V at 0.22 mA (ss, 1.14 V, -20 C)} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RZ w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l49 lab=out1}
C {lab_pin.sym} 1000 230 0 0 {name=l50 lab=cz}
T {Nulling resistor, 10 kohm, well above 1/gm of M6} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 340 0 0 {name=CC model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 310 0 0 {name=l51 lab=cz}
C {lab_pin.sym} 1000 370 0 0 {name=l52 lab=out}
T {Miller cap, 0.1 pF only: a larger one ties the gate of M6 to the quiet output and costs supply rejection} 1040 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 520 0 0 {name=CG1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1000 550 0 0 {name=l54 lab=out1}
C {sg13g2_pr/cap_cmim.sym} 1160 520 0 0 {name=CG2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1160 550 0 0 {name=l56 lab=out1}
C {sg13g2_pr/cap_cmim.sym} 1320 520 0 0 {name=CG3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1320 550 0 0 {name=l58 lab=out1}
C {sg13g2_pr/cap_cmim.sym} 1480 520 0 0 {name=CG4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1480 550 0 0 {name=l60 lab=out1}
T {Gate decoupling, 4 x 7.35 pF to VDD: out1 follows VDD at 10 MHz, and this sets the dominant pole} 1000 580 0 0 0.2 0.2 {}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=en}
T {enable: EN low turns M6 off and pulls the output, and so the bases, to VSS} 1400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 870 0 1 {name=l9049 lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l9050 lab=en}
C {lab_pin.sym} 1420 930 0 1 {name=l9051 lab=en_n}
C {lab_pin.sym} 1420 900 0 1 {name=l9052 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1020 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 990 0 1 {name=l9053 lab=en_n}
C {lab_pin.sym} 1380 1020 0 0 {name=l9054 lab=en}
C {lab_pin.sym} 1420 1050 0 1 {name=l9055 lab=vss}
C {lab_pin.sym} 1420 1020 0 1 {name=l9056 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 870 0 1 {name=l9057 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l9058 lab=en}
C {lab_pin.sym} 1620 930 0 1 {name=l9059 lab=out1}
C {lab_pin.sym} 1620 900 0 1 {name=l9060 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1020 0 0 {name=MOFFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 990 0 1 {name=l9061 lab=out}
C {lab_pin.sym} 1580 1020 0 0 {name=l9062 lab=en_n}
C {lab_pin.sym} 1620 1050 0 1 {name=l9063 lab=vss}
C {lab_pin.sym} 1620 1020 0 1 {name=l9064 lab=vss}
C {sg13g2_pr/dpantenna.sym} 1400 1160 0 0 {name=DEN model=dpantenna l=0.78u w=0.78u spiceprefix=X}
C {lab_pin.sym} 1400 1130 0 1 {name=l9065 lab=vdd}
C {lab_pin.sym} 1400 1190 0 1 {name=l9066 lab=en}
T {Antenna diode: the EN gates see the whole Metal4 track of the channel} 1440 1150 0 0 0.2 0.2 {}
