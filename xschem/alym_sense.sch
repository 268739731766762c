v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=RBL}
C {ipin.sym} -200 40 0 0 {name=p2 lab=SAE}
C {opin.sym} -200 80 0 0 {name=p3 lab=Q}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1 l=0.25u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -100 2 0 {name=l2 lab=RBL}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=S1}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=VDD}
T {Wide PMOS, L 0.25 for standby: trip 0.54 to 0.59 VDD} 160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=S1}
C {lab_pin.sym} 80 100 2 0 {name=l6 lab=RBL}
C {lab_pin.sym} 120 130 0 0 {name=l7 lab=NS}
C {lab_pin.sym} 120 100 0 0 {name=l8 lab=VSS}
T {NMOS stack weakens the pull-down} 160 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=NS}
C {lab_pin.sym} 80 200 2 0 {name=l10 lab=RBL}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -100 2 0 {name=l14 lab=SAE}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=SAEB}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VDD}
T {Local SAE inverter, fast: SAEB enables the slave pull-up} 360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=SAEB}
C {lab_pin.sym} 280 100 2 0 {name=l18 lab=SAE}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPM1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 480 -200 2 0 {name=l22 lab=S1}
C {lab_pin.sym} 520 -170 0 0 {name=l23 lab=MP}
C {lab_pin.sym} 520 -200 0 0 {name=l24 lab=VDD}
T {Master open while SAE low} 560 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPM2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l25 lab=MP}
C {lab_pin.sym} 480 -100 2 0 {name=l26 lab=SAE}
C {lab_pin.sym} 520 -70 0 0 {name=l27 lab=MB}
C {lab_pin.sym} 520 -100 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNM2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l29 lab=MB}
C {lab_pin.sym} 480 100 2 0 {name=l30 lab=SAEB}
C {lab_pin.sym} 520 130 0 0 {name=l31 lab=MN}
C {lab_pin.sym} 520 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNM1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l33 lab=MN}
C {lab_pin.sym} 480 200 2 0 {name=l34 lab=S1}
C {lab_pin.sym} 520 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPM3 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 680 -100 2 0 {name=l38 lab=MB}
C {lab_pin.sym} 720 -70 0 0 {name=l39 lab=M}
C {lab_pin.sym} 720 -100 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNM3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l41 lab=M}
C {lab_pin.sym} 680 100 2 0 {name=l42 lab=MB}
C {lab_pin.sym} 720 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPM4 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 880 -200 2 0 {name=l46 lab=M}
C {lab_pin.sym} 920 -170 0 0 {name=l47 lab=MFP}
C {lab_pin.sym} 920 -200 0 0 {name=l48 lab=VDD}
T {Master feedback, weak, closed while SAE high} 960 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPM5 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l49 lab=MFP}
C {lab_pin.sym} 880 -100 2 0 {name=l50 lab=SAEB}
C {lab_pin.sym} 920 -70 0 0 {name=l51 lab=MB}
C {lab_pin.sym} 920 -100 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNM5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l53 lab=MB}
C {lab_pin.sym} 880 100 2 0 {name=l54 lab=SAE}
C {lab_pin.sym} 920 130 0 0 {name=l55 lab=MFN}
C {lab_pin.sym} 920 100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNM4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l57 lab=MFN}
C {lab_pin.sym} 880 200 2 0 {name=l58 lab=M}
C {lab_pin.sym} 920 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPS1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1080 -200 2 0 {name=l62 lab=MB}
C {lab_pin.sym} 1120 -170 0 0 {name=l63 lab=SP}
C {lab_pin.sym} 1120 -200 0 0 {name=l64 lab=VDD}
T {Slave open while SAE high, sized to flip within the SAE pulse} 1160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPS2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l65 lab=SP}
C {lab_pin.sym} 1080 -100 2 0 {name=l66 lab=SAEB}
C {lab_pin.sym} 1120 -70 0 0 {name=l67 lab=SB}
C {lab_pin.sym} 1120 -100 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNS2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l69 lab=SB}
C {lab_pin.sym} 1080 100 2 0 {name=l70 lab=SAE}
C {lab_pin.sym} 1120 130 0 0 {name=l71 lab=SN}
C {lab_pin.sym} 1120 100 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNS1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l73 lab=SN}
C {lab_pin.sym} 1080 200 2 0 {name=l74 lab=MB}
C {lab_pin.sym} 1120 230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1280 -100 2 0 {name=l78 lab=SB}
C {lab_pin.sym} 1320 -70 0 0 {name=l79 lab=S}
C {lab_pin.sym} 1320 -100 0 0 {name=l80 lab=VDD}
T {Slave loop inverter, light load} 1360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l81 lab=S}
C {lab_pin.sym} 1280 100 2 0 {name=l82 lab=SB}
C {lab_pin.sym} 1320 130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPS4 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1480 -200 2 0 {name=l86 lab=S}
C {lab_pin.sym} 1520 -170 0 0 {name=l87 lab=SFP}
C {lab_pin.sym} 1520 -200 0 0 {name=l88 lab=VDD}
T {Slave feedback, weak, closed while SAE low} 1560 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPS5 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l89 lab=SFP}
C {lab_pin.sym} 1480 -100 2 0 {name=l90 lab=SAE}
C {lab_pin.sym} 1520 -70 0 0 {name=l91 lab=SB}
C {lab_pin.sym} 1520 -100 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNS5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l93 lab=SB}
C {lab_pin.sym} 1480 100 2 0 {name=l94 lab=SAEB}
C {lab_pin.sym} 1520 130 0 0 {name=l95 lab=SFN}
C {lab_pin.sym} 1520 100 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNS4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l97 lab=SFN}
C {lab_pin.sym} 1480 200 2 0 {name=l98 lab=S}
C {lab_pin.sym} 1520 230 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MPQ l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1680 -100 2 0 {name=l102 lab=SB}
C {lab_pin.sym} 1720 -70 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 1720 -100 0 0 {name=l104 lab=VDD}
T {Q driver: kit inv_1, 5 fF and the logic} 1760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 1680 100 2 0 {name=l106 lab=SB}
C {lab_pin.sym} 1720 130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l108 lab=VSS}
