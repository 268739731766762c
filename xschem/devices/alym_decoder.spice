.subckt alym_decoder A0:I A1:I A2:I A3:I CAL:I FSEL:I S0:O S1:O S2:O S3:O S4:O S5:O S6:O S7:O S8:O S9:O S10:O S11:O S12:O S13:O S14:O S15:O S16:O S17:O VDD:B VSS:B
XMPA0B A0B A0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min NMOS, PU long: decoded in low phase
XMNA0B A0B A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min NMOS, PU long: decoded in low phase
XMPA1B A1B A1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min NMOS, PU long: decoded in low phase
XMNA1B A1B A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min NMOS, PU long: decoded in low phase
XMPA2B A2B A2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min NMOS, PU long: decoded in low phase
XMNA2B A2B A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min NMOS, PU long: decoded in low phase
XMPA3B A3B A3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min NMOS, PU long: decoded in low phase
XMNA3B A3B A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min NMOS, PU long: decoded in low phase
XMPCALB CALB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min, PU long
XMNCALB CALB CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min, PU long
XMPFSELB FSELB FSEL VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min, PU long
XMNFSELB FSELB FSEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min, PU long
XMNPL0a PL0 A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMNPL0b PL0 A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMPPL0a PL0_p0 A0 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMPPL0b PL0 A1 PL0_p0 VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMNPL1a PL1 A0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMNPL1b PL1 A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMPPL1a PL1_p0 A0B VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMPPL1b PL1 A1 PL1_p0 VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMNPL2a PL2 A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMNPL2b PL2 A1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMPPL2a PL2_p0 A0 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMPPL2b PL2 A1B PL2_p0 VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMNPL3a PL3 A0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMNPL3b PL3 A1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMPPL3a PL3_p0 A0B VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMPPL3b PL3 A1B PL3_p0 VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; NOR2: PU series 2x, drives 4 rows
XMNPH0a PH0 CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH0b PH0 A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH0c PH0 A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH0a PH0_p0 CAL VDD VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH0b PH0_p1 A2 PH0_p0 VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH0c PH0 A3 PH0_p1 VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH1a PH1 CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH1b PH1 A2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH1c PH1 A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH1a PH1_p0 CAL VDD VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH1b PH1_p1 A2B PH1_p0 VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH1c PH1 A3 PH1_p1 VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH2a PH2 CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH2b PH2 A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH2c PH2 A3B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH2a PH2_p0 CAL VDD VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH2b PH2_p1 A2 PH2_p0 VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH2c PH2 A3B PH2_p1 VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH3a PH3 CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH3b PH3 A2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMNPH3c PH3 A3B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH3a PH3_p0 CAL VDD VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH3b PH3_p1 A2B PH3_p0 VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPPH3c PH3 A3B PH3_p1 VDD sg13_lv_pmos w=0.9u l=0.25u ng=1 m=1 ; NOR3: PU series 3x, CAL blanks rows 0..15
XMPR0a SB0 PL0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR0b SB0 PH0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR0a SB0 PL0 R0_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR0b R0_n0 PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS0 S0 SB0 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS0 S0 SB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR1a SB1 PL1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR1b SB1 PH0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR1a SB1 PL1 R1_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR1b R1_n0 PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS1 S1 SB1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS1 S1 SB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR2a SB2 PL2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR2b SB2 PH0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR2a SB2 PL2 R2_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR2b R2_n0 PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS2 S2 SB2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS2 S2 SB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR3a SB3 PL3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR3b SB3 PH0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR3a SB3 PL3 R3_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR3b R3_n0 PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS3 S3 SB3 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS3 S3 SB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR4a SB4 PL0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR4b SB4 PH1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR4a SB4 PL0 R4_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR4b R4_n0 PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS4 S4 SB4 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS4 S4 SB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR5a SB5 PL1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR5b SB5 PH1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR5a SB5 PL1 R5_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR5b R5_n0 PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS5 S5 SB5 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS5 S5 SB5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR6a SB6 PL2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR6b SB6 PH1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR6a SB6 PL2 R6_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR6b R6_n0 PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS6 S6 SB6 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS6 S6 SB6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR7a SB7 PL3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR7b SB7 PH1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR7a SB7 PL3 R7_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR7b R7_n0 PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS7 S7 SB7 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS7 S7 SB7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR8a SB8 PL0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR8b SB8 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR8a SB8 PL0 R8_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR8b R8_n0 PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS8 S8 SB8 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS8 S8 SB8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR9a SB9 PL1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR9b SB9 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR9a SB9 PL1 R9_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR9b R9_n0 PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS9 S9 SB9 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS9 S9 SB9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR10a SB10 PL2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR10b SB10 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR10a SB10 PL2 R10_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR10b R10_n0 PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS10 S10 SB10 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS10 S10 SB10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR11a SB11 PL3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR11b SB11 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR11a SB11 PL3 R11_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR11b R11_n0 PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS11 S11 SB11 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS11 S11 SB11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR12a SB12 PL0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR12b SB12 PH3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR12a SB12 PL0 R12_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR12b R12_n0 PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS12 S12 SB12 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS12 S12 SB12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR13a SB13 PL1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR13b SB13 PH3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR13a SB13 PL1 R13_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR13b R13_n0 PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS13 S13 SB13 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS13 S13 SB13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR14a SB14 PL2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR14b SB14 PH3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR14a SB14 PL2 R14_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR14b R14_n0 PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS14 S14 SB14 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS14 S14 SB14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMPR15a SB15 PL3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMPR15b SB15 PH3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NAND2: stack 2x
XMNR15a SB15 PL3 R15_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMNR15b R15_n0 PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; NAND2: stack 2x
XMPS15 S15 SB15 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNS15 S15 SB15 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives 2 WL-driver inputs; PU long: off in standby
XMNF16a S16 CALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; S16 = CAL & !FSEL, drives 2 inputs
XMNF16b S16 FSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; S16 = CAL & !FSEL, drives 2 inputs
XMPF16a F16_p0 CALB VDD VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1 ; S16 = CAL & !FSEL, drives 2 inputs
XMPF16b S16 FSEL F16_p0 VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1 ; S16 = CAL & !FSEL, drives 2 inputs
XMNF17a S17 CALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; S17 = CAL & FSEL, drives 2 inputs
XMNF17b S17 FSELB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; S17 = CAL & FSEL, drives 2 inputs
XMPF17a F17_p0 CALB VDD VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1 ; S17 = CAL & FSEL, drives 2 inputs
XMPF17b S17 FSELB F17_p0 VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1 ; S17 = CAL & FSEL, drives 2 inputs
.ends alym_decoder
