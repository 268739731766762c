.subckt alym_precharge_replica PCHB:I RBL:B RVSS:B VDD:B VSS:B
XMPCH RBL PCHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; twice a data column's: the eight-finger stacks load the replica bitline, and its restore ends each read
XMNFOOT RVSS PCHB VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=1 m=1 ; 8x the replica's eight-finger RD, as in a data column
.ends alym_precharge_replica
