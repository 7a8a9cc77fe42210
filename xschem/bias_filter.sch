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
T {C_F is 17 x 8.2 pF = 140 pF, corner 2.8 MHz at bcs. One MIM device may not exceed 75 x 75 um.} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CF1 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l6 lab=out}
C {lab_pin.sym} 400 230 0 1 {name=l7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CF2 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l8 lab=out}
C {lab_pin.sym} 520 230 0 1 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=CF3 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l10 lab=out}
C {lab_pin.sym} 640 230 0 1 {name=l11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 200 0 0 {name=CF4 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l12 lab=out}
C {lab_pin.sym} 760 230 0 1 {name=l13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 200 0 0 {name=CF5 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 170 0 1 {name=l14 lab=out}
C {lab_pin.sym} 880 230 0 1 {name=l15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CF6 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l16 lab=out}
C {lab_pin.sym} 1000 230 0 1 {name=l17 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=CF7 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 1 {name=l18 lab=out}
C {lab_pin.sym} 400 350 0 1 {name=l19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=CF8 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l20 lab=out}
C {lab_pin.sym} 520 350 0 1 {name=l21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 320 0 0 {name=CF9 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 290 0 1 {name=l22 lab=out}
C {lab_pin.sym} 640 350 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 320 0 0 {name=CF10 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 290 0 1 {name=l24 lab=out}
C {lab_pin.sym} 760 350 0 1 {name=l25 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 320 0 0 {name=CF11 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 290 0 1 {name=l26 lab=out}
C {lab_pin.sym} 880 350 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 320 0 0 {name=CF12 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 1 {name=l28 lab=out}
C {lab_pin.sym} 1000 350 0 1 {name=l29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 440 0 0 {name=CF13 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 410 0 1 {name=l30 lab=out}
C {lab_pin.sym} 400 470 0 1 {name=l31 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 440 0 0 {name=CF14 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l32 lab=out}
C {lab_pin.sym} 520 470 0 1 {name=l33 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 440 0 0 {name=CF15 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l34 lab=out}
C {lab_pin.sym} 640 470 0 1 {name=l35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 440 0 0 {name=CF16 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 410 0 1 {name=l36 lab=out}
C {lab_pin.sym} 760 470 0 1 {name=l37 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 440 0 0 {name=CF17 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 410 0 1 {name=l38 lab=out}
C {lab_pin.sym} 880 470 0 1 {name=l39 lab=vss}
