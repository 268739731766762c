.subckt alym_wldrv SEL:I EN:I WL:O VDD:B VSS:B
XMPWLNANDa WLB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND2: 0.6 PU for a fast WL fall, stack 2x; EN nearest WLB
XMPWLNANDb WLB SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND2: 0.6 PU for a fast WL fall, stack 2x; EN nearest WLB
XMNWLNANDa WLB EN WLNAND_n0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND2: 0.6 PU for a fast WL fall, stack 2x; EN nearest WLB
XMNWLNANDb WLNAND_n0 SEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND2: 0.6 PU for a fast WL fall, stack 2x; EN nearest WLB
XMP2 WL WLB VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1 ; PU long: off in standby, 2 um for 3 FO4 into 17 gates + 10 fF
XMN2 WL WLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PD: holds WL low, fall not critical
.ends alym_wldrv
