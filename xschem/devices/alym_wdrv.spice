.subckt alym_wdrv D:I WEN:I WBL:B WBLB:B VDD:B VSS:B
XMPI DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; data inverter, min
XMNI DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPE WENB WEN VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; enable inverter: WEN is high only in writes
XMNE WENB WEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* WBL
* Both bitlines float while WEN is low, so an idle cell's write access device sees only the
* small drop that its column's leakage leaves, whatever it stores.
XMPB1 PB WENB VDD VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1 ; enable PU long: the one off device between VDD and an idle bitline
XMPB2 WBL DB PB VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; restores a bitline that has drifted low
XMNB1 WBL DB NB VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stack 0.6 um: the writing side
XMNB2 NB WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; WEN at the bottom: off in standby

* WBLB
XMPC1 PC WENB VDD VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1
XMPC2 WBLB D PC VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMNC1 WBLB D NC VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNC2 NC WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends alym_wdrv
