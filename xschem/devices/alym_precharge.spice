.subckt alym_precharge PCHB:I RBL:B RVSS:B VDD:B VSS:B
XMPCH RBL PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; short L: on in standby; 0.6 um restores 19 fF in 0.5 ns at ss
XMNFOOT RVSS PCHB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; foot of the column's read stacks, 8x a cell's RD: off in standby, so RVSS rises and the stacks cut off
.ends alym_precharge
