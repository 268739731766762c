.subckt alym_wdrv D:I WEN:I WBL:B WBLB:B VDD:B VSS:B
XMPI DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; Data inverter, minimum
XMNI DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPB1 WBL WEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ; Both pull-ups on in standby: short L
XMPB2 WBL DB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMNB1 WBL DB NB VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; Stack 0.6 um: WBL fall in ps range, off-stack leakage
XMNB2 NB WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; WEN at the bottom: off in standby
XMPC1 WBLB WEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMPC2 WBLB D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMNC1 WBLB D NC VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNC2 NC WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends alym_wdrv
