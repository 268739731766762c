.subckt alym_sae_timer RRBL:I TAP0:I TAP1:I TAP2:I SAE:O DONE:O VDD:B VSS:B
* REPLICA DETECTOR
XMPDET DET RRBL VDD VDD sg13_lv_pmos w=3u l=0.25u ng=1 m=1 ; trip above the sense stage: long PU against three NMOS in series
XMNDET1 DET RRBL DET_n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min, stacked
XMNDET2 DET_n1 RRBL DET_n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNDET3 DET_n2 RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* CLEAR LINE
XMPDETB DETB DET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNDETB DETB DET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPCLR CLR DETB VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1 ; 5 stage NANDs; PU long, off in standby
XMNCLR CLR DETB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; the replica restore clears every tap at once
* TAP CHAIN
* Tap 0 is the detector output. Stages 1 and 2 are inverters and clear from the detector, as fast as the clear line
XMPD1A M1 DET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 inverter
XMND1A M1 DET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPD1B T1 M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; short PU: a step of about 1.5 FO4
XMND1B T1 M1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPD2A M2 T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 inverter
XMND2A M2 T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPD2B T2 M2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMND2B T2 M2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPD3Aa M3 T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND, cleared by CLR
XMPD3Ab M3 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMND3Aa M3 T2 D3A_n0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMND3Ab D3A_n0 CLR VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPD3B T3 M3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMND3B T3 M3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPD4Aa M4 T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPD4Ab M4 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMND4Aa M4 T3 D4A_n0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMND4Ab D4A_n0 CLR VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPD4B T4 M4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMND4B T4 M4 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPD5Aa M5 T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPD5Ab M5 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMND5Aa M5 T4 D5A_n0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMND5Ab D5A_n0 CLR VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPD5B T5 M5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMND5B T5 M5 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPD6Aa M6 T5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPD6Ab M6 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMND6Aa M6 T5 D6A_n0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMND6Ab D6A_n0 CLR VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPD6B T6 M6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMND6B T6 M6 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPD7Aa M7 T6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPD7Ab M7 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMND7Aa M7 T6 D7A_n0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMND7Ab D7A_n0 CLR VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPD7B T7 M7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMND7B T7 M7 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPL8 VDD T7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stands in for a next stage, so tap 7 steps like the others
XMNL8 VSS T7 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* TAP DECODE
XMPTAP0B TAP0B TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min, static
XMNTAP0B TAP0B TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPTAP1B TAP1B TAP1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNTAP1B TAP1B TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPTAP2B TAP2B TAP2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNTAP2B TAP2B TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN0a E0 TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN0b E0 TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN0c E0 TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPEN0a EN0_p0 TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN0b EN0_p1 TAP1 EN0_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN0c E0 TAP2 EN0_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNEN1a E1 TAP0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN1b E1 TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN1c E1 TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPEN1a EN1_p0 TAP0B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN1b EN1_p1 TAP1 EN1_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN1c E1 TAP2 EN1_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNEN2a E2 TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN2b E2 TAP1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN2c E2 TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPEN2a EN2_p0 TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN2b EN2_p1 TAP1B EN2_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN2c E2 TAP2 EN2_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNEN3a E3 TAP0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN3b E3 TAP1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN3c E3 TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPEN3a EN3_p0 TAP0B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN3b EN3_p1 TAP1B EN3_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN3c E3 TAP2 EN3_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNEN4a E4 TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN4b E4 TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN4c E4 TAP2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPEN4a EN4_p0 TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN4b EN4_p1 TAP1 EN4_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN4c E4 TAP2B EN4_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNEN5a E5 TAP0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN5b E5 TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN5c E5 TAP2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPEN5a EN5_p0 TAP0B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN5b EN5_p1 TAP1 EN5_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN5c E5 TAP2B EN5_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNEN6a E6 TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN6b E6 TAP1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN6c E6 TAP2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPEN6a EN6_p0 TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN6b EN6_p1 TAP1B EN6_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN6c E6 TAP2B EN6_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNEN7a E7 TAP0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN7b E7 TAP1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNEN7c E7 TAP2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPEN7a EN7_p0 TAP0B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN7b EN7_p1 TAP1B EN7_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMPEN7c E7 TAP2B EN7_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
* TAP SELECT
XMNMA0a Y0 DET MA0_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select
XMNMA0b MA0_na E0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA0c Y0 T1 MA0_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA0d MA0_nb E1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPMA0a MA0_p DET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA0b MA0_p E0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA0c Y0 T1 MA0_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA0d Y0 E1 MA0_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNMA1a Y1 T2 MA1_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA1b MA1_na E2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA1c Y1 T3 MA1_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA1d MA1_nb E3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPMA1a MA1_p T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA1b MA1_p E2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA1c Y1 T3 MA1_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA1d Y1 E3 MA1_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNMA2a Y2 T4 MA2_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA2b MA2_na E4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA2c Y2 T5 MA2_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA2d MA2_nb E5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPMA2a MA2_p T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA2b MA2_p E4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA2c Y2 T5 MA2_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA2d Y2 E5 MA2_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNMA3a Y3 T6 MA3_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA3b MA3_na E6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA3c Y3 T7 MA3_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMA3d MA3_nb E7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPMA3a MA3_p T6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA3b MA3_p E6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA3c Y3 T7 MA3_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMA3d Y3 E7 MA3_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPMBa SEL Y0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; NAND4: one PU per input, rise is timed
XMPMBb SEL Y1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPMBc SEL Y2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMPMBd SEL Y3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNMBa SEL Y0 MB_n0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMBb MB_n0 Y1 MB_n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMBc MB_n1 Y2 MB_n2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNMBd MB_n2 Y3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* PULSE
XMPSD1 SELD1 SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pulse width: five stages, about 6 FO4 so SAE swings fully into 16 stages
XMNSD1 SELD1 SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPSD2 SELD2 SELD1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMNSD2 SELD2 SELD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPSD3 SELD3 SELD2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNSD3 SELD3 SELD2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPSD4 SELD4 SELD3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMNSD4 SELD4 SELD3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPSD5 SELDB SELD4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNSD5 SELDB SELD4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPSAENa SAEB SEL VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; pulse gate, sized to drive the SAE buffer
XMPSAENb SAEB SELDB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMNSAENa SAEB SEL SAEN_n0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMNSAENb SAEN_n0 SELDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPSAE SAE SAEB VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1 ; short L: a quarter of the long device's gate load, 58 fF load
XMNSAE SAE SAEB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; PD: a sharp pulse end
* DONE
XMNDONENa DONEI SELDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: waits for SAE low
XMNDONENb DONEI SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPDONENa DONEN_p0 SELDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPDONENb DONEI SAE DONEN_p0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPDONE1 DONEIB DONEI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNDONE1 DONEIB DONEI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPRLO RLO RRBL VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; replica low, at a plain trip near VDD/2: the detector's high trip makes it slow to fall on the restore; PU long, off in standby
XMNRLO RLO RRBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPRHI RHI RLO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNRHI RHI RLO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min: its fall is not timed
XMPDONE2a DONE_p RHI VDD VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1 ; NOR2: DONE only while the replica is still low, so it falls half way through the restore and the control's read latch is free before the next edge; PU stack 2x, long
XMPDONE2b DONE DONEIB DONE_p VDD sg13_lv_pmos w=1.2u l=0.25u ng=1 m=1
XMNDONE2a DONE DONEIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNDONE2b DONE RHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends alym_sae_timer
