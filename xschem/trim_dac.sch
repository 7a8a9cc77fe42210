v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gate-switched binary PMOS trim DAC} -400 -260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=iout}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=ibuf}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=trim4}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=trim3}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=trim2}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=trim1}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=trim0}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MRt l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gline}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid_ref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MRb l=1u w=112u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X as=23.68p ad=21.28p ps=133.92u pd=117.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=mid_ref}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=gline}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=gline}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
T {reference, a third of a unit, carries IREF} -40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MBt l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gline}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=mid_buf}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MBb l=1u w=112u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X as=23.68p ad=21.28p ps=133.92u pd=117.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=mid_buf}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=gline}
C {lab_pin.sym} 420 150 0 1 {name=l15 lab=ibuf}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=vdd}
T {buffer bias, 10 uA} 360 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MFt l=1u w=48u ng=6 m=46 model=sg13_lv_pmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=gline}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=mid_fix}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MFb l=1u w=336u ng=42 m=46 model=sg13_lv_pmos spiceprefix=X as=66.24p ad=63.84p ps=368.56u pd=351.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 90 0 1 {name=l21 lab=mid_fix}
C {lab_pin.sym} 780 120 0 0 {name=l22 lab=gline}
C {lab_pin.sym} 820 150 0 1 {name=l23 lab=iout}
C {lab_pin.sym} 820 120 0 1 {name=l24 lab=vdd}
T {fixed part, 46 units or 0.75 of target} 760 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M0t l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=gate0}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=mid0}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=M0b l=1u w=336u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X as=66.24p ad=63.84p ps=368.56u pd=351.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 90 0 1 {name=l29 lab=mid0}
C {lab_pin.sym} 1180 120 0 0 {name=l30 lab=gate0}
C {lab_pin.sym} 1220 150 0 1 {name=l31 lab=iout}
C {lab_pin.sym} 1220 120 0 1 {name=l32 lab=vdd}
T {LSB group, 1 unit} 1160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 310 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 340 0 0 {name=l34 lab=trim0}
C {lab_pin.sym} 1220 370 0 1 {name=l35 lab=trim0_n}
C {lab_pin.sym} 1220 340 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 410 0 1 {name=l37 lab=trim0_n}
C {lab_pin.sym} 1180 440 0 0 {name=l38 lab=trim0}
C {lab_pin.sym} 1220 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MS0N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 530 0 1 {name=l41 lab=gate0}
C {lab_pin.sym} 1180 560 0 0 {name=l42 lab=trim0}
C {lab_pin.sym} 1220 590 0 1 {name=l43 lab=gline}
C {lab_pin.sym} 1220 560 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MS0P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 630 0 1 {name=l45 lab=gate0}
C {lab_pin.sym} 1180 660 0 0 {name=l46 lab=trim0_n}
C {lab_pin.sym} 1220 690 0 1 {name=l47 lab=gline}
C {lab_pin.sym} 1220 660 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 760 0 0 {name=MU0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 730 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 760 0 0 {name=l50 lab=trim0}
C {lab_pin.sym} 1220 790 0 1 {name=l51 lab=gate0}
C {lab_pin.sym} 1220 760 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M1t l=1u w=48u ng=6 m=2 model=sg13_lv_pmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l56 lab=gate1}
C {lab_pin.sym} 1620 30 0 1 {name=l57 lab=mid1}
C {lab_pin.sym} 1620 0 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 0 {name=M1b l=1u w=336u ng=42 m=2 model=sg13_lv_pmos spiceprefix=X as=66.24p ad=63.84p ps=368.56u pd=351.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 90 0 1 {name=l59 lab=mid1}
C {lab_pin.sym} 1580 120 0 0 {name=l60 lab=gate1}
C {lab_pin.sym} 1620 150 0 1 {name=l61 lab=iout}
C {lab_pin.sym} 1620 120 0 1 {name=l62 lab=vdd}
T {2 units} 1560 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 340 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 310 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 340 0 0 {name=l64 lab=trim1}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=trim1_n}
C {lab_pin.sym} 1620 340 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 410 0 1 {name=l67 lab=trim1_n}
C {lab_pin.sym} 1580 440 0 0 {name=l68 lab=trim1}
C {lab_pin.sym} 1620 470 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1620 440 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=MS1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 530 0 1 {name=l71 lab=gate1}
C {lab_pin.sym} 1580 560 0 0 {name=l72 lab=trim1}
C {lab_pin.sym} 1620 590 0 1 {name=l73 lab=gline}
C {lab_pin.sym} 1620 560 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 660 0 0 {name=MS1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 630 0 1 {name=l75 lab=gate1}
C {lab_pin.sym} 1580 660 0 0 {name=l76 lab=trim1_n}
C {lab_pin.sym} 1620 690 0 1 {name=l77 lab=gline}
C {lab_pin.sym} 1620 660 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 760 0 0 {name=MU1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 730 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 760 0 0 {name=l80 lab=trim1}
C {lab_pin.sym} 1620 790 0 1 {name=l81 lab=gate1}
C {lab_pin.sym} 1620 760 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M2t l=1u w=48u ng=6 m=4 model=sg13_lv_pmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l86 lab=gate2}
C {lab_pin.sym} 2020 30 0 1 {name=l87 lab=mid2}
C {lab_pin.sym} 2020 0 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=M2b l=1u w=336u ng=42 m=4 model=sg13_lv_pmos spiceprefix=X as=66.24p ad=63.84p ps=368.56u pd=351.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 90 0 1 {name=l89 lab=mid2}
C {lab_pin.sym} 1980 120 0 0 {name=l90 lab=gate2}
C {lab_pin.sym} 2020 150 0 1 {name=l91 lab=iout}
C {lab_pin.sym} 2020 120 0 1 {name=l92 lab=vdd}
T {4 units} 1960 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 340 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 310 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1980 340 0 0 {name=l94 lab=trim2}
C {lab_pin.sym} 2020 370 0 1 {name=l95 lab=trim2_n}
C {lab_pin.sym} 2020 340 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 440 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 410 0 1 {name=l97 lab=trim2_n}
C {lab_pin.sym} 1980 440 0 0 {name=l98 lab=trim2}
C {lab_pin.sym} 2020 470 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2020 440 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=MS2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 530 0 1 {name=l101 lab=gate2}
C {lab_pin.sym} 1980 560 0 0 {name=l102 lab=trim2}
C {lab_pin.sym} 2020 590 0 1 {name=l103 lab=gline}
C {lab_pin.sym} 2020 560 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 660 0 0 {name=MS2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 630 0 1 {name=l105 lab=gate2}
C {lab_pin.sym} 1980 660 0 0 {name=l106 lab=trim2_n}
C {lab_pin.sym} 2020 690 0 1 {name=l107 lab=gline}
C {lab_pin.sym} 2020 660 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 760 0 0 {name=MU2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 730 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1980 760 0 0 {name=l110 lab=trim2}
C {lab_pin.sym} 2020 790 0 1 {name=l111 lab=gate2}
C {lab_pin.sym} 2020 760 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M3t l=1u w=48u ng=6 m=8 model=sg13_lv_pmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -30 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l116 lab=gate3}
C {lab_pin.sym} 2420 30 0 1 {name=l117 lab=mid3}
C {lab_pin.sym} 2420 0 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 120 0 0 {name=M3b l=1u w=336u ng=42 m=8 model=sg13_lv_pmos spiceprefix=X as=66.24p ad=63.84p ps=368.56u pd=351.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 90 0 1 {name=l119 lab=mid3}
C {lab_pin.sym} 2380 120 0 0 {name=l120 lab=gate3}
C {lab_pin.sym} 2420 150 0 1 {name=l121 lab=iout}
C {lab_pin.sym} 2420 120 0 1 {name=l122 lab=vdd}
T {8 units} 2360 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 340 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 310 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2380 340 0 0 {name=l124 lab=trim3}
C {lab_pin.sym} 2420 370 0 1 {name=l125 lab=trim3_n}
C {lab_pin.sym} 2420 340 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 410 0 1 {name=l127 lab=trim3_n}
C {lab_pin.sym} 2380 440 0 0 {name=l128 lab=trim3}
C {lab_pin.sym} 2420 470 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2420 440 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=MS3N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 530 0 1 {name=l131 lab=gate3}
C {lab_pin.sym} 2380 560 0 0 {name=l132 lab=trim3}
C {lab_pin.sym} 2420 590 0 1 {name=l133 lab=gline}
C {lab_pin.sym} 2420 560 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 660 0 0 {name=MS3P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 630 0 1 {name=l135 lab=gate3}
C {lab_pin.sym} 2380 660 0 0 {name=l136 lab=trim3_n}
C {lab_pin.sym} 2420 690 0 1 {name=l137 lab=gline}
C {lab_pin.sym} 2420 660 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 760 0 0 {name=MU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 730 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2380 760 0 0 {name=l140 lab=trim3}
C {lab_pin.sym} 2420 790 0 1 {name=l141 lab=gate3}
C {lab_pin.sym} 2420 760 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M4t l=1u w=48u ng=6 m=16 model=sg13_lv_pmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -30 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l146 lab=gate4}
C {lab_pin.sym} 2820 30 0 1 {name=l147 lab=mid4}
C {lab_pin.sym} 2820 0 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 120 0 0 {name=M4b l=1u w=336u ng=42 m=16 model=sg13_lv_pmos spiceprefix=X as=66.24p ad=63.84p ps=368.56u pd=351.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 90 0 1 {name=l149 lab=mid4}
C {lab_pin.sym} 2780 120 0 0 {name=l150 lab=gate4}
C {lab_pin.sym} 2820 150 0 1 {name=l151 lab=iout}
C {lab_pin.sym} 2820 120 0 1 {name=l152 lab=vdd}
T {MSB group, 16 units} 2760 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 340 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 310 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2780 340 0 0 {name=l154 lab=trim4}
C {lab_pin.sym} 2820 370 0 1 {name=l155 lab=trim4_n}
C {lab_pin.sym} 2820 340 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 440 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 410 0 1 {name=l157 lab=trim4_n}
C {lab_pin.sym} 2780 440 0 0 {name=l158 lab=trim4}
C {lab_pin.sym} 2820 470 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2820 440 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 560 0 0 {name=MS4N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 530 0 1 {name=l161 lab=gate4}
C {lab_pin.sym} 2780 560 0 0 {name=l162 lab=trim4}
C {lab_pin.sym} 2820 590 0 1 {name=l163 lab=gline}
C {lab_pin.sym} 2820 560 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 660 0 0 {name=MS4P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 630 0 1 {name=l165 lab=gate4}
C {lab_pin.sym} 2780 660 0 0 {name=l166 lab=trim4_n}
C {lab_pin.sym} 2820 690 0 1 {name=l167 lab=gline}
C {lab_pin.sym} 2820 660 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 760 0 0 {name=MU4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 730 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2780 760 0 0 {name=l170 lab=trim4}
C {lab_pin.sym} 2820 790 0 1 {name=l171 lab=gate4}
C {lab_pin.sym} 2820 760 0 1 {name=l172 lab=vdd}
T {bit inverters, minimum size} 1160 260 0 0 0.2 0.2 {}
T {L=0.5u on the gate switches and pull-ups keeps their leakage into the gate line small at ff_hot} 1160 500 0 0 0.2 0.2 {}
T {group gate lines run across the common-centroid array, about 300 um each} 1160 950 0 0 0.2 0.2 {}
T {each unit is a 48u top device in triode over a 336u bottom device in weak inversion,} 1200 200 0 0 0.2 0.2 {}
T {so iout moves less than 1 % with 0.3 V more headroom at ss_cold} 1200 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CD model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l175 lab=gline}
C {lab_pin.sym} 0 430 0 1 {name=l176 lab=vdd}
T {gate line to VDD, 3.8 pF} 40 390 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p11 lab=en}
T {enable: EN low opens IREF from the gate line and pulls the line to VDD, so every source is off,
and MCL takes IREF from VSS, so the generator draws nothing from VDD whatever it does} 2000 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1170 0 1 {name=l9001 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l9002 lab=en}
C {lab_pin.sym} 2020 1230 0 1 {name=l9003 lab=en_n}
C {lab_pin.sym} 2020 1200 0 1 {name=l9004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1320 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1290 0 1 {name=l9005 lab=en_n}
C {lab_pin.sym} 1980 1320 0 0 {name=l9006 lab=en}
C {lab_pin.sym} 2020 1350 0 1 {name=l9007 lab=vss}
C {lab_pin.sym} 2020 1320 0 1 {name=l9008 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MTGN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1170 0 1 {name=l9009 lab=gline}
C {lab_pin.sym} 2180 1200 0 0 {name=l9010 lab=en}
C {lab_pin.sym} 2220 1230 0 1 {name=l9011 lab=iref}
C {lab_pin.sym} 2220 1200 0 1 {name=l9012 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1320 0 0 {name=MTGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1290 0 1 {name=l9013 lab=gline}
C {lab_pin.sym} 2180 1320 0 0 {name=l9014 lab=en_n}
C {lab_pin.sym} 2220 1350 0 1 {name=l9015 lab=iref}
C {lab_pin.sym} 2220 1320 0 1 {name=l9016 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MPU l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1170 0 1 {name=l9017 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l9018 lab=en}
C {lab_pin.sym} 2420 1230 0 1 {name=l9019 lab=gline}
C {lab_pin.sym} 2420 1200 0 1 {name=l9020 lab=vdd}
T {start-up boost: MBST sinks about 50 uA from the gate line until MDET, a copy of the reference,} 2000 1450 0 0 0.2 0.2 {}
T {carries more than the 3 uA of MLK, which is about 50 mV of gate voltage short of settling} 2000 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=MDET l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=33.36u pd=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1530 0 1 {name=l9021 lab=vdd}
C {lab_pin.sym} 1980 1560 0 0 {name=l9022 lab=gline}
C {lab_pin.sym} 2020 1590 0 1 {name=l9023 lab=det}
C {lab_pin.sym} 2020 1560 0 1 {name=l9024 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1680 0 0 {name=MLK l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1650 0 1 {name=l9025 lab=det}
C {lab_pin.sym} 1980 1680 0 0 {name=l9026 lab=vdd}
C {lab_pin.sym} 2020 1710 0 1 {name=l9027 lab=vss}
C {lab_pin.sym} 2020 1680 0 1 {name=l9028 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1560 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1530 0 1 {name=l9029 lab=vdd}
C {lab_pin.sym} 2180 1560 0 0 {name=l9030 lab=det}
C {lab_pin.sym} 2220 1590 0 1 {name=l9031 lab=nor_mid}
C {lab_pin.sym} 2220 1560 0 1 {name=l9032 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1680 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 1650 0 1 {name=l9033 lab=nor_mid}
C {lab_pin.sym} 2180 1680 0 0 {name=l9034 lab=en_n}
C {lab_pin.sym} 2220 1710 0 1 {name=l9035 lab=bst}
C {lab_pin.sym} 2220 1680 0 1 {name=l9036 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1560 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1530 0 1 {name=l9037 lab=bst}
C {lab_pin.sym} 2380 1560 0 0 {name=l9038 lab=det}
C {lab_pin.sym} 2420 1590 0 1 {name=l9039 lab=vss}
C {lab_pin.sym} 2420 1560 0 1 {name=l9040 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1680 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1650 0 1 {name=l9041 lab=bst}
C {lab_pin.sym} 2380 1680 0 0 {name=l9042 lab=en_n}
C {lab_pin.sym} 2420 1710 0 1 {name=l9043 lab=vss}
C {lab_pin.sym} 2420 1680 0 1 {name=l9044 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1560 0 0 {name=MBST l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1530 0 1 {name=l9045 lab=gline}
C {lab_pin.sym} 2580 1560 0 0 {name=l9046 lab=bst}
C {lab_pin.sym} 2620 1590 0 1 {name=l9047 lab=vss}
C {lab_pin.sym} 2620 1560 0 1 {name=l9048 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=MCL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 1170 0 1 {name=l9501 lab=iref}
C {lab_pin.sym} 2580 1200 0 0 {name=l9502 lab=en_n}
C {lab_pin.sym} 2620 1230 0 1 {name=l9503 lab=vss}
C {lab_pin.sym} 2620 1200 0 1 {name=l9504 lab=vss}
