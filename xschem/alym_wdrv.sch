v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=WEN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=WBL}
C {iopin.sym} -200 120 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -100 2 0 {name=l2 lab=D}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=DB}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=VDD}
T {Data inverter, minimum} 160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=DB}
C {lab_pin.sym} 80 100 2 0 {name=l6 lab=D}
C {lab_pin.sym} 120 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPB1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -100 2 0 {name=l10 lab=WEN}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=WBL}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=VDD}
T {Both pull-ups on in standby: short L} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPB2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -100 2 0 {name=l14 lab=DB}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=WBL}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l17 lab=WBL}
C {lab_pin.sym} 480 100 2 0 {name=l18 lab=DB}
C {lab_pin.sym} 520 130 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 520 100 0 0 {name=l20 lab=VSS}
T {Stack 0.6 um: WBL fall in ps range, off-stack leakage} 560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 480 200 2 0 {name=l22 lab=WEN}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
T {WEN at the bottom: off in standby} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPC1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -100 2 0 {name=l26 lab=WEN}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=WBLB}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPC2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1080 -100 2 0 {name=l30 lab=D}
C {lab_pin.sym} 1120 -70 0 0 {name=l31 lab=WBLB}
C {lab_pin.sym} 1120 -100 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l33 lab=WBLB}
C {lab_pin.sym} 980 100 2 0 {name=l34 lab=D}
C {lab_pin.sym} 1020 130 0 0 {name=l35 lab=NC}
C {lab_pin.sym} 1020 100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l37 lab=NC}
C {lab_pin.sym} 980 200 2 0 {name=l38 lab=WEN}
C {lab_pin.sym} 1020 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=VSS}
