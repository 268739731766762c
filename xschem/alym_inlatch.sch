v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=PIN}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ALT}
C {ipin.sym} -300 80 0 0 {name=p3 lab=SEL}
C {ipin.sym} -300 120 0 0 {name=p4 lab=LOPEN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=LOPENB}
C {opin.sym} -300 200 0 0 {name=p6 lab=OUT}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPSELB w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SELB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {min, PU long} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNSELB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=SELB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {min, PU long} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNMUXa w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=MUXB}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=MUX_na}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {AOI22 min, PU long: slow data edge helps hold} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNMUXb w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=MUX_na}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ALT}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {AOI22 min, PU long: slow data edge helps hold} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNMUXc w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=MUXB}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=SELB}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=MUX_nb}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {AOI22 min, PU long: slow data edge helps hold} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNMUXd w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=MUX_nb}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=PIN}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {AOI22 min, PU long: slow data edge helps hold} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPMUXa w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=SEL}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=MUX_p}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VDD}
T {AOI22 min, PU long: slow data edge helps hold} 90 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPMUXb w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=ALT}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=MUX_p}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {AOI22 min, PU long: slow data edge helps hold} 90 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPMUXc w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=MUX_p}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=SELB}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=MUXB}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VDD}
T {AOI22 min, PU long: slow data edge helps hold} 90 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPMUXd w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=MUX_p}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=PIN}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=MUXB}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VDD}
T {AOI22 min, PU long: slow data edge helps hold} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNPASS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=X}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=LOPEN}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=MUXB}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VSS}
T {pass gate min, closes at the clock edge} 90 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPPASS w=0.15u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=MUXB}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=LOPENB}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=X}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VDD}
T {pass gate min, closes at the clock edge} 90 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MPKEEP w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l50 lab=X}
C {lab_pin.sym} 360 30 0 1 {name=l51 lab=Y}
C {lab_pin.sym} 360 0 0 1 {name=l52 lab=VDD}
T {storage inverter, min} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=MNKEEP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l53 lab=Y}
C {lab_pin.sym} 320 200 0 0 {name=l54 lab=X}
C {lab_pin.sym} 360 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 360 200 0 1 {name=l56 lab=VSS}
T {storage inverter, min} 430 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=MPFB1 w=0.15u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l58 lab=LOPEN}
C {lab_pin.sym} 360 430 0 1 {name=l59 lab=FBP}
C {lab_pin.sym} 360 400 0 1 {name=l60 lab=VDD}
T {feedback on while closed, min} 430 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 600 0 0 {name=MPFB2 w=0.15u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l61 lab=FBP}
C {lab_pin.sym} 320 600 0 0 {name=l62 lab=Y}
C {lab_pin.sym} 360 630 0 1 {name=l63 lab=X}
C {lab_pin.sym} 360 600 0 1 {name=l64 lab=VDD}
T {feedback PU, min long} 430 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 800 0 0 {name=MNFB2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l65 lab=X}
C {lab_pin.sym} 320 800 0 0 {name=l66 lab=Y}
C {lab_pin.sym} 360 830 0 1 {name=l67 lab=FBN}
C {lab_pin.sym} 360 800 0 1 {name=l68 lab=VSS}
T {feedback PD, min} 430 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1000 0 0 {name=MNFB1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 970 0 1 {name=l69 lab=FBN}
C {lab_pin.sym} 320 1000 0 0 {name=l70 lab=LOPENB}
C {lab_pin.sym} 360 1030 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 360 1000 0 1 {name=l72 lab=VSS}
T {feedback on while closed, min} 430 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1200 0 0 {name=MPOUT w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1170 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 320 1200 0 0 {name=l74 lab=X}
C {lab_pin.sym} 360 1230 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 360 1200 0 1 {name=l76 lab=VDD}
T {drives a decoder or ctrl input; PU long} 430 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1400 0 0 {name=MNOUT w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1370 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 320 1400 0 0 {name=l78 lab=X}
C {lab_pin.sym} 360 1430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 360 1400 0 1 {name=l80 lab=VSS}
T {drives a decoder or ctrl input; PU long} 430 1380 0 0 0.2 0.2 {}
