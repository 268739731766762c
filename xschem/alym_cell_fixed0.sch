v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WWL}
C {ipin.sym} -200 40 0 0 {name=p2 lab=RWL}
C {iopin.sym} -200 80 0 0 {name=p3 lab=WBL}
C {iopin.sym} -200 120 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -200 160 0 0 {name=p5 lab=RBL}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPU1 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -100 2 0 {name=l2 lab=QB}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=VDD}
T {PU long and narrow: write margin, leakage} 160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MPD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 80 100 2 0 {name=l6 lab=QB}
C {lab_pin.sym} 120 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l8 lab=VSS}
T {PD minimum: leakage, hold margin is ample} 160 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPU2 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -100 2 0 {name=l10 lab=Q}
C {lab_pin.sym} 520 -70 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 520 -100 0 0 {name=l12 lab=VDD}
T {PU long and narrow: write margin, leakage} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MPD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 480 100 2 0 {name=l14 lab=Q}
C {lab_pin.sym} 520 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l16 lab=VSS}
T {PD minimum: leakage, hold margin is ample} 560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MWA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l17 lab=WBL}
C {lab_pin.sym} 880 -100 2 0 {name=l18 lab=WWL}
C {lab_pin.sym} 920 -70 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 920 -100 0 0 {name=l20 lab=VSS}
T {WA minimum: narrow NMOS has the lowest threshold} 960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MWA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l21 lab=WBLB}
C {lab_pin.sym} 880 100 2 0 {name=l22 lab=WWL}
C {lab_pin.sym} 920 130 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 920 100 0 0 {name=l24 lab=VSS}
T {WA minimum: a wider WA leaks more per cell} 960 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MRA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l25 lab=RBL}
C {lab_pin.sym} 1280 -100 2 0 {name=l26 lab=RWL}
C {lab_pin.sym} 1320 -70 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 1320 -100 0 0 {name=l28 lab=VSS}
T {RA minimum: about 11 uA at ss, -40 C} 1360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MRD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 1280 100 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1320 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l32 lab=VSS}
T {RD gate tied to VDD: always reads 0} 1360 90 0 0 0.2 0.2 {}
