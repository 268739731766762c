v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PCHB}
C {iopin.sym} -200 40 0 0 {name=p2 lab=RBL}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPCH l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 2 0 {name=l2 lab=PCHB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=RBL}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
T {Short L: on in standby. 0.6 um restores 19 fF in 0.5 ns at ss} 160 -10 0 0 0.2 0.2 {}
