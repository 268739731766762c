v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=SEL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {opin.sym} -300 80 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPWLNANDa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=WLB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {NAND2: 0.6 PU for a fast WL fall, stack 2x; EN nearest WLB} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPWLNANDb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=WLB}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {NAND2: 0.6 PU for a fast WL fall, stack 2x; EN nearest WLB} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNWLNANDa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=WLB}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=WLNAND_n0}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {NAND2: 0.6 PU for a fast WL fall, stack 2x; EN nearest WLB} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNWLNANDb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=WLNAND_n0}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {NAND2: 0.6 PU for a fast WL fall, stack 2x; EN nearest WLB} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP2 w=2u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=WLB}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=WL}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {PU long: off in standby, 2 um for 3 FO4 into 17 gates + 10 fF} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=WL}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=WLB}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {PD: holds WL low, fall not critical} 90 980 0 0 0.2 0.2 {}
