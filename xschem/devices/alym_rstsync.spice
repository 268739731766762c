.subckt alym_rstsync CLK:I RST_N:I RSTS_N:O VDD:B VSS:B
* LOCAL CLOCK AND CLEAR
XMPCKB CKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; min, toggles every clock
XMNCKB CKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPCK CK CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNCK CK CKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPCLR CLR RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMNCLR CLR RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* FLOP 1, FALLING EDGE
XMNT1 M1 CK VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master open while CLK is high, min
XMPT1 M1 CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPNA1a MB1 M1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: clear forces MB high; PU long, not timed
XMPNA1b MB1 RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNNA1a MB1 M1 NA1_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stack 2x
XMNNA1b NA1_n RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPF1a F1_p CK VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper on while CLK is low, min and weak
XMPF1b M1 MB1 F1_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMNF1b M1 MB1 F1_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNF1a F1_n CKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNS1 S1 CKB MB1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave open while CLK is low, min
XMPS1 S1 CK MB1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPNO1a NO1_p S1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; NOR2: clear forces Q low; PU stack 2x, long
XMPNO1b Q1 CLR NO1_p VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMNNO1a Q1 S1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNNO1b Q1 CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPG1a G1_p CKB VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; keeper on while CLK is high, min and weak
XMPG1b S1 Q1 G1_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMNG1b S1 Q1 G1_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNG1a G1_n CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* FLOP 2, FALLING EDGE
XMNT2 M2 CK Q1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPT2 M2 CKB Q1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPNA2a MB2 M2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPNA2b MB2 RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNNA2a MB2 M2 NA2_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNNA2b NA2_n RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPF2a F2_p CK VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMPF2b M2 MB2 F2_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMNF2b M2 MB2 F2_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNF2a F2_n CKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNS2 S2 CKB MB2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPS2 S2 CK MB2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPNO2a NO2_p S2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMPNO2b Q2 CLR NO2_p VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMNNO2a Q2 S2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNNO2b Q2 CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPG2a G2_p CKB VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMPG2b S2 Q2 G2_p VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
XMNG2b S2 Q2 G2_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNG2a G2_n CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* OUTPUT
XMPOB QB Q2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMNOB QB Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPO RSTS_N QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; drives the control's reset gates, the logic's flip-flops and the power switch
XMNO RSTS_N QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; PD min: off in standby; assertion is not timed
.ends alym_rstsync
