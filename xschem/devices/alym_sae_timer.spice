.subckt alym_sae_timer RRBL:I TAP0:I TAP1:I TAP2:I SAE:O DONE:O VDD:B VSS:B
XMPDET DET RRBL VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 m=1 ; as alym_sense first stage: PU strong, high trip
XMNDET1 DET RRBL DETS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; as alym_sense: PD stack of 2 min, high trip
XMNDET2 DETS RRBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; as alym_sense: PD stack of 2 min
XMPDETB DETB DET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; low trip after the high-trip detector
XMNDETB DETB DET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; low trip after the high-trip detector
XMPDETT T0 DETB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; tap 0 driver, 2x: the detector path is timed
XMNDETT T0 DETB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; 2x
XMPL0B VDD T0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1 ; same load as the other taps
XMNL0B VSS T0 VSS VSS sg13_lv_nmos w=0.1u l=0.13u ng=1 m=1 ; same load as the other taps
XMPDETC CLR DETB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; clear line to 7 stage NANDs
XMNDETC CLR DETB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; clear line to 7 stage NANDs
XMPD1Aa M1 T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD1Ab M1 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND1Aa M1 T0 D1A_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND1Ab D1A_n0 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD1B T1 M1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMND1B T1 M1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPL1B VDD T1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMNL1B VSS T1 VSS VSS sg13_lv_nmos w=0.1u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMPD2Aa M2 T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD2Ab M2 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND2Aa M2 T1 D2A_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND2Ab D2A_n0 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD2B T2 M2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMND2B T2 M2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPL2B VDD T2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMNL2B VSS T2 VSS VSS sg13_lv_nmos w=0.1u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMPD3Aa M3 T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD3Ab M3 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND3Aa M3 T2 D3A_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND3Ab D3A_n0 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD3B T3 M3 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMND3B T3 M3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPL3B VDD T3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMNL3B VSS T3 VSS VSS sg13_lv_nmos w=0.1u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMPD4Aa M4 T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD4Ab M4 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND4Aa M4 T3 D4A_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND4Ab D4A_n0 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD4B T4 M4 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMND4B T4 M4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPL4B VDD T4 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMNL4B VSS T4 VSS VSS sg13_lv_nmos w=0.1u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMPD5Aa M5 T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD5Ab M5 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND5Aa M5 T4 D5A_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND5Ab D5A_n0 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD5B T5 M5 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMND5B T5 M5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPL5B VDD T5 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMNL5B VSS T5 VSS VSS sg13_lv_nmos w=0.1u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMPD6Aa M6 T5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD6Ab M6 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND6Aa M6 T5 D6A_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND6Ab D6A_n0 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD6B T6 M6 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMND6B T6 M6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPL6B VDD T6 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMNL6B VSS T6 VSS VSS sg13_lv_nmos w=0.1u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMPD7Aa M7 T6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD7Ab M7 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND7Aa M7 T6 D7A_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMND7Ab D7A_n0 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage NAND: the replica restore clears every tap at once
XMPD7B T7 M7 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMND7B T7 M7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPL7B VDD T7 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMNL7B VSS T7 VSS VSS sg13_lv_nmos w=0.1u l=0.13u ng=1 m=1 ; gate load: sets 3 FO4 per stage
XMPL8 VDD T7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stands in for a next stage, so tap 7 steps like the others
XMNL8 VSS T7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; stands in for a next stage, so tap 7 steps like the others
XMPTAP0B TAP0B TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min, static
XMNTAP0B TAP0B TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min, static
XMPTAP1B TAP1B TAP1 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min, static
XMNTAP1B TAP1B TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min, static
XMPTAP2B TAP2B TAP2 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; min, static
XMNTAP2B TAP2B TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min, static
XMNEN0a E0 TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN0b E0 TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN0c E0 TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN0a EN0_p0 TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN0b EN0_p1 TAP1 EN0_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN0c E0 TAP2 EN0_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN1a E1 TAP0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN1b E1 TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN1c E1 TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN1a EN1_p0 TAP0B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN1b EN1_p1 TAP1 EN1_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN1c E1 TAP2 EN1_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN2a E2 TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN2b E2 TAP1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN2c E2 TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN2a EN2_p0 TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN2b EN2_p1 TAP1B EN2_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN2c E2 TAP2 EN2_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN3a E3 TAP0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN3b E3 TAP1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN3c E3 TAP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN3a EN3_p0 TAP0B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN3b EN3_p1 TAP1B EN3_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN3c E3 TAP2 EN3_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN4a E4 TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN4b E4 TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN4c E4 TAP2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN4a EN4_p0 TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN4b EN4_p1 TAP1 EN4_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN4c E4 TAP2B EN4_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN5a E5 TAP0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN5b E5 TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN5c E5 TAP2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN5a EN5_p0 TAP0B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN5b EN5_p1 TAP1 EN5_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN5c E5 TAP2B EN5_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN6a E6 TAP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN6b E6 TAP1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN6c E6 TAP2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN6a EN6_p0 TAP0 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN6b EN6_p1 TAP1B EN6_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN6c E6 TAP2B EN6_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN7a E7 TAP0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN7b E7 TAP1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNEN7c E7 TAP2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN7a EN7_p0 TAP0B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN7b EN7_p1 TAP1B EN7_p0 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMPEN7c E7 TAP2B EN7_p1 VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; NOR3 one-hot decode, static: min, PU long
XMNMA0a Y0 T0 MA0_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA0b MA0_na E0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA0c Y0 T1 MA0_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA0d MA0_nb E1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA0a MA0_p T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA0b MA0_p E0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA0c Y0 T1 MA0_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA0d Y0 E1 MA0_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA1a Y1 T2 MA1_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA1b MA1_na E2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA1c Y1 T3 MA1_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA1d MA1_nb E3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA1a MA1_p T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA1b MA1_p E2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA1c Y1 T3 MA1_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA1d Y1 E3 MA1_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA2a Y2 T4 MA2_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA2b MA2_na E4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA2c Y2 T5 MA2_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA2d MA2_nb E5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA2a MA2_p T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA2b MA2_p E4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA2c Y2 T5 MA2_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA2d Y2 E5 MA2_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA3a Y3 T6 MA3_na VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA3b MA3_na E6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA3c Y3 T7 MA3_nb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMNMA3d MA3_nb E7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA3a MA3_p T6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA3b MA3_p E6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA3c Y3 T7 MA3_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMA3d Y3 E7 MA3_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; AOI22 select: PD 0.6 evens out odd and even taps
XMPMBa SEL Y0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: one PU per input, rise is timed
XMPMBb SEL Y1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: one PU per input, rise is timed
XMPMBc SEL Y2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: one PU per input, rise is timed
XMPMBd SEL Y3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: one PU per input, rise is timed
XMNMBa SEL Y0 MB_n0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: one PU per input, rise is timed
XMNMBb MB_n0 Y1 MB_n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: one PU per input, rise is timed
XMNMBc MB_n1 Y2 MB_n2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: one PU per input, rise is timed
XMNMBd MB_n2 Y3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: one PU per input, rise is timed
XMPD8A M8A SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage inverter, min
XMND8A M8A SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; stage inverter, min
XMPD8B SELD M8 VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ; PU long: off in standby
XMND8B SELD M8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPSELDB SELDB SELD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; delayed tap, inverted
XMNSELDB SELDB SELD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; delayed tap, inverted
XMPSAENa SAEB SEL VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; pulse gate, sized to drive the SAE buffer
XMPSAENb SAEB SELDB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; pulse gate, sized to drive the SAE buffer
XMNSAENa SAEB SEL SAEN_n0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; pulse gate, sized to drive the SAE buffer
XMNSAENb SAEN_n0 SELDB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; pulse gate, sized to drive the SAE buffer
XMPSAE SAE SAEB VDD VDD sg13_lv_pmos w=6u l=0.25u ng=1 m=1 ; PU long: off in standby, 58 fF load
XMNSAE SAE SAEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; PD: pulse end
XMNDONENa DONEI SELDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: waits for SAE low
XMNDONENb DONEI SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; NOR2: waits for SAE low
XMPDONENa DONEN_p0 SELDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NOR2: waits for SAE low
XMPDONENb DONEI SAE DONEN_p0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NOR2: waits for SAE low
XMPDONE1 DONEIB DONEI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; min
XMNDONE1 DONEIB DONEI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPDONE2 DONE DONEIB VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ; drives the ctrl reset gate; PU long
XMNDONE2 DONE DONEIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives the ctrl reset gate; PU long
XMPD8C M8B M8A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pulse width: SAE must swing fully into 16 stages
XMND8C M8B M8A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCD8C M8B VSS cparasitic C=3f
XMPD8D M8 M8B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; second added stage keeps the pulse polarity
XMND8D M8 M8B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCD8D M8 VSS cparasitic C=3f
.ends alym_sae_timer
