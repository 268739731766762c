v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TIED NODES, NO LATCH} 120 -420 0 0 0.4 0.4 {}
T {WRITE ACCESS} -200 -420 0 0 0.4 0.4 {}
T {READ STACK} 1120 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=WWL}
C {ipin.sym} 1060 -200 0 0 {name=p2 lab=RWL}
C {iopin.sym} -80 -220 3 0 {name=p3 lab=WBL}
C {iopin.sym} 920 -220 3 0 {name=p4 lab=WBLB}
C {iopin.sym} 1220 -220 3 0 {name=p5 lab=RBL}
C {iopin.sym} 1220 420 1 0 {name=p8 lab=RVSS}
C {iopin.sym} -200 300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 340 0 0 {name=p7 lab=VSS}
N -200 -300 -120 -300 {lab=WWL}
N -120 -300 860 -300 {lab=WWL}
N -120 -300 -120 -100 {lab=WWL}
N 860 -300 860 -100 {lab=WWL}
N 860 -100 880 -100 {lab=WWL}
N -80 -220 -80 -130 {lab=WBL}
N 920 -220 920 -130 {lab=WBLB}
N 1220 -220 1220 -130 {lab=RBL}
N 1060 -200 1160 -200 {lab=RWL}
N 1160 -200 1160 -100 {lab=RWL}
N 1160 -100 1180 -100 {lab=RWL}
N -80 -70 -80 0 {lab=Q}
N -80 0 80 0 {lab=Q}
N 80 0 220 0 {lab=Q}
N 220 -70 220 0 {lab=Q}
N 220 0 220 70 {lab=Q}
N 620 -70 620 0 {lab=QB}
N 620 0 620 70 {lab=QB}
N 620 0 800 0 {lab=QB}
N 800 0 920 0 {lab=QB}
N 920 -70 920 0 {lab=QB}
N 920 0 1100 0 {lab=QB}
N 1100 0 1100 300 {lab=QB}
N 1100 300 1180 300 {lab=QB}
N 1220 -70 1220 0 {lab=N1}
N 1220 0 1220 70 {lab=N1}
C {lab_wire.sym} 80 0 0 0 {name=l20 lab=Q}
C {lab_wire.sym} 800 0 0 0 {name=l21 lab=QB}
C {lab_wire.sym} 1220 0 0 0 {name=l22 lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPU1 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MPD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPU2 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MPD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MWA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -100 0 1 {name=l1 lab=VSS}
T {WA minimum: the narrow NMOS has the lowest threshold} -260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MWA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l10 lab=VSS}
T {WA minimum: a wider WA leaks more per cell} 940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MRA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 1 {name=l11 lab=VSS}
T {RA minimum: about 11 uA at ss, -40 C} 1260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MRX l=0.35u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1220 100 0 1 {name=l41 lab=VSS}
N 1220 130 1220 200 {lab=N2}
N 1220 200 1220 270 {lab=N2}
C {lab_wire.sym} 1220 200 0 0 {name=l42 lab=N2}
T {RX in series, gate high, minimum width, 0.35 long: the fixed rows read 1.67 times slower than a data cell at ss, -40 C, about as slow as the slowest data cell under mismatch; 0.37 left the first passing tap at ff on the sense threshold} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MRD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 330 1220 420 {lab=RVSS}
C {lab_pin.sym} 1220 300 0 1 {name=l13 lab=VSS}
T {RD gate QB: reads 1} 1260 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -100 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l33 lab=VDD}
T {Gates tied: Q held at VDD and QB at VSS, so nothing can hang as a latch does.} 120 250 0 0 0.2 0.2 {}
T {Latch and write devices as alym_cell, and RA as its read access, so the bitlines see a cell's load.} 120 280 0 0 0.2 0.2 {}
