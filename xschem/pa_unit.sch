v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {60 GHz unit amplifier, common emitter} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -120 -80 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -110 0 0 {name=l1 lab=b}
C {lab_pin.sym} -120 -50 0 0 {name=l2 lab=bq1}
C {sg13g2_pr/cap_rfcmim.sym} -40 -80 0 0 {name=C1 model=cap_rfcmim w=13e-6 l=13e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} -40 -110 0 0 {name=l3 lab=b}
C {lab_pin.sym} -40 -50 0 0 {name=l4 lab=bq1}
C {lab_pin.sym} -70 -80 0 0 {name=l5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=c}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=bq1}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=e}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=vss}
C {sg13g2_pr/rppd.sym} 180 -80 0 0 {name=R2 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -110 0 0 {name=l10 lab=b}
C {lab_pin.sym} 180 -50 0 0 {name=l11 lab=bq2}
C {sg13g2_pr/cap_rfcmim.sym} 260 -80 0 0 {name=C2 model=cap_rfcmim w=13e-6 l=13e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 260 -110 0 0 {name=l12 lab=b}
C {lab_pin.sym} 260 -50 0 0 {name=l13 lab=bq2}
C {lab_pin.sym} 230 -80 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 -30 0 0 {name=l15 lab=c}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=bq2}
C {lab_pin.sym} 320 30 0 0 {name=l17 lab=e}
C {lab_pin.sym} 320 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 480 -80 0 0 {name=R3 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -110 0 0 {name=l19 lab=b}
C {lab_pin.sym} 480 -50 0 0 {name=l20 lab=bq3}
C {sg13g2_pr/cap_rfcmim.sym} 560 -80 0 0 {name=C3 model=cap_rfcmim w=13e-6 l=13e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 560 -110 0 0 {name=l21 lab=b}
C {lab_pin.sym} 560 -50 0 0 {name=l22 lab=bq3}
C {lab_pin.sym} 530 -80 0 0 {name=l23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 -30 0 0 {name=l24 lab=c}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=bq3}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=e}
C {lab_pin.sym} 620 0 0 0 {name=l27 lab=vss}
C {sg13g2_pr/rppd.sym} 780 -80 0 0 {name=R4 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -110 0 0 {name=l28 lab=b}
C {lab_pin.sym} 780 -50 0 0 {name=l29 lab=bq4}
C {sg13g2_pr/cap_rfcmim.sym} 860 -80 0 0 {name=C4 model=cap_rfcmim w=13e-6 l=13e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 860 -110 0 0 {name=l30 lab=b}
C {lab_pin.sym} 860 -50 0 0 {name=l31 lab=bq4}
C {lab_pin.sym} 830 -80 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=c}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=bq4}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=e}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vss}
T {Q1-Q4 Nx 4: four instances make Nx 16, about 1 mA per Nx at 15.8 mA} -150 120 0 0 0.2 0.2 {}
T {R1-R4 41 ohm and C1-C4 0.30 pF: R || C in each base, bypassed at 60 GHz} -150 150 0 0 0.2 0.2 {}
T {and lossy near 30 GHz, where K of the amplifier is lowest} -150 175 0 0 0.2 0.2 {}
C {iopin.sym} 1100 -100 0 0 {name=p1 lab=c}
C {iopin.sym} 1100 -80 0 0 {name=p2 lab=b}
C {iopin.sym} 1100 -60 0 0 {name=p3 lab=e}
C {iopin.sym} 1100 -40 0 0 {name=p4 lab=vss}
