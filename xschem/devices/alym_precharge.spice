.subckt alym_precharge PCHB:I RBL:B VDD:B
XMPCH RBL PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; Short L: on in standby. 0.6 um restores 19 fF in 0.5 ns at ss
.ends alym_precharge
