* ALYM 16 x 16 SRAM macro, top level
.subckt alym CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY FAIL TAP0 TAP1 TAP2 VDD VSS

* RESET
* RST_N asserts at once but is released on a falling edge of CLK, half a clock away from the rising
* edge that sets an access. The control, the calibration logic and its power switch see only RSTS_N.
Xsync CLK RST_N RSTS_N VDD VSS alym_rstsync

* CONTROL
Xctrl CLK RSTS_N CE_L WE_L DONE PCHB RWLEN WWLEN WDEN LOPEN LOPENB VDD VSS alym_ctrl

* INPUT LATCHES
* The calibration mux takes CE from the logic and forces WE to 0 while CAL is high. The other
* latches have no mux, which saves its leakage.
* The address needs no mux because CAL_L blanks the data rows in the decoder.
Xlce CE CE_CAL CAL LOPEN LOPENB CE_L VDD VSS alym_inlatch
Xlwe WE VSS CAL LOPEN LOPENB WE_L VDD VSS alym_inlatch
Xla0 A0 LOPEN LOPENB A0_L VDD VSS alym_inlatch_plain
Xla1 A1 LOPEN LOPENB A1_L VDD VSS alym_inlatch_plain
Xla2 A2 LOPEN LOPENB A2_L VDD VSS alym_inlatch_plain
Xla3 A3 LOPEN LOPENB A3_L VDD VSS alym_inlatch_plain
Xlcal CAL LOPEN LOPENB CAL_L VDD VSS alym_inlatch_plain
Xlfsel FSEL_CAL LOPEN LOPENB FSEL_L VDD VSS alym_inlatch_plain
Xltap0 TAP0 LOPEN LOPENB TAP0_L VDD VSS alym_inlatch_plain
Xltap1 TAP1 LOPEN LOPENB TAP1_L VDD VSS alym_inlatch_plain
Xltap2 TAP2 LOPEN LOPENB TAP2_L VDD VSS alym_inlatch_plain
Xld0 D0 LOPEN LOPENB D0_L VDD VSS alym_inlatch_plain
Xld1 D1 LOPEN LOPENB D1_L VDD VSS alym_inlatch_plain
Xld2 D2 LOPEN LOPENB D2_L VDD VSS alym_inlatch_plain
Xld3 D3 LOPEN LOPENB D3_L VDD VSS alym_inlatch_plain
Xld4 D4 LOPEN LOPENB D4_L VDD VSS alym_inlatch_plain
Xld5 D5 LOPEN LOPENB D5_L VDD VSS alym_inlatch_plain
Xld6 D6 LOPEN LOPENB D6_L VDD VSS alym_inlatch_plain
Xld7 D7 LOPEN LOPENB D7_L VDD VSS alym_inlatch_plain
Xld8 D8 LOPEN LOPENB D8_L VDD VSS alym_inlatch_plain
Xld9 D9 LOPEN LOPENB D9_L VDD VSS alym_inlatch_plain
Xld10 D10 LOPEN LOPENB D10_L VDD VSS alym_inlatch_plain
Xld11 D11 LOPEN LOPENB D11_L VDD VSS alym_inlatch_plain
Xld12 D12 LOPEN LOPENB D12_L VDD VSS alym_inlatch_plain
Xld13 D13 LOPEN LOPENB D13_L VDD VSS alym_inlatch_plain
Xld14 D14 LOPEN LOPENB D14_L VDD VSS alym_inlatch_plain
Xld15 D15 LOPEN LOPENB D15_L VDD VSS alym_inlatch_plain

* ROW DECODER
Xdec A0_L A1_L A2_L A3_L CAL_L FSEL_L S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17
+ VDD VSS alym_decoder

* READ WORD-LINE DRIVERS
Xrwl0 S0 RWLEN RWL0 VDD VSS alym_wldrv
Xrwl1 S1 RWLEN RWL1 VDD VSS alym_wldrv
Xrwl2 S2 RWLEN RWL2 VDD VSS alym_wldrv
Xrwl3 S3 RWLEN RWL3 VDD VSS alym_wldrv
Xrwl4 S4 RWLEN RWL4 VDD VSS alym_wldrv
Xrwl5 S5 RWLEN RWL5 VDD VSS alym_wldrv
Xrwl6 S6 RWLEN RWL6 VDD VSS alym_wldrv
Xrwl7 S7 RWLEN RWL7 VDD VSS alym_wldrv
Xrwl8 S8 RWLEN RWL8 VDD VSS alym_wldrv
Xrwl9 S9 RWLEN RWL9 VDD VSS alym_wldrv
Xrwl10 S10 RWLEN RWL10 VDD VSS alym_wldrv
Xrwl11 S11 RWLEN RWL11 VDD VSS alym_wldrv
Xrwl12 S12 RWLEN RWL12 VDD VSS alym_wldrv
Xrwl13 S13 RWLEN RWL13 VDD VSS alym_wldrv
Xrwl14 S14 RWLEN RWL14 VDD VSS alym_wldrv
Xrwl15 S15 RWLEN RWL15 VDD VSS alym_wldrv
Xrwl16 S16 RWLEN RWL16 VDD VSS alym_wldrv
Xrwl17 S17 RWLEN RWL17 VDD VSS alym_wldrv

* WRITE WORD-LINE DRIVERS
Xwwl0 S0 WWLEN WWL0 VDD VSS alym_wldrv
Xwwl1 S1 WWLEN WWL1 VDD VSS alym_wldrv
Xwwl2 S2 WWLEN WWL2 VDD VSS alym_wldrv
Xwwl3 S3 WWLEN WWL3 VDD VSS alym_wldrv
Xwwl4 S4 WWLEN WWL4 VDD VSS alym_wldrv
Xwwl5 S5 WWLEN WWL5 VDD VSS alym_wldrv
Xwwl6 S6 WWLEN WWL6 VDD VSS alym_wldrv
Xwwl7 S7 WWLEN WWL7 VDD VSS alym_wldrv
Xwwl8 S8 WWLEN WWL8 VDD VSS alym_wldrv
Xwwl9 S9 WWLEN WWL9 VDD VSS alym_wldrv
Xwwl10 S10 WWLEN WWL10 VDD VSS alym_wldrv
Xwwl11 S11 WWLEN WWL11 VDD VSS alym_wldrv
Xwwl12 S12 WWLEN WWL12 VDD VSS alym_wldrv
Xwwl13 S13 WWLEN WWL13 VDD VSS alym_wldrv
Xwwl14 S14 WWLEN WWL14 VDD VSS alym_wldrv
Xwwl15 S15 WWLEN WWL15 VDD VSS alym_wldrv

* ARRAY
Xarray RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RRBL
+ RVSS RRVSS VDD VSS alym_array

* PRECHARGE AND READ-STACK FEET
Xpch0 PCHB RBL0 RVSS VDD VSS alym_precharge
Xpch1 PCHB RBL1 RVSS VDD VSS alym_precharge
Xpch2 PCHB RBL2 RVSS VDD VSS alym_precharge
Xpch3 PCHB RBL3 RVSS VDD VSS alym_precharge
Xpch4 PCHB RBL4 RVSS VDD VSS alym_precharge
Xpch5 PCHB RBL5 RVSS VDD VSS alym_precharge
Xpch6 PCHB RBL6 RVSS VDD VSS alym_precharge
Xpch7 PCHB RBL7 RVSS VDD VSS alym_precharge
Xpch8 PCHB RBL8 RVSS VDD VSS alym_precharge
Xpch9 PCHB RBL9 RVSS VDD VSS alym_precharge
Xpch10 PCHB RBL10 RVSS VDD VSS alym_precharge
Xpch11 PCHB RBL11 RVSS VDD VSS alym_precharge
Xpch12 PCHB RBL12 RVSS VDD VSS alym_precharge
Xpch13 PCHB RBL13 RVSS VDD VSS alym_precharge
Xpch14 PCHB RBL14 RVSS VDD VSS alym_precharge
Xpch15 PCHB RBL15 RVSS VDD VSS alym_precharge
Xpchr PCHB RRBL RRVSS VDD VSS alym_precharge_replica

* WRITE DRIVERS
Xwd0 D0_L WDEN WBL0 WBLB0 VDD VSS alym_wdrv
Xwd1 D1_L WDEN WBL1 WBLB1 VDD VSS alym_wdrv
Xwd2 D2_L WDEN WBL2 WBLB2 VDD VSS alym_wdrv
Xwd3 D3_L WDEN WBL3 WBLB3 VDD VSS alym_wdrv
Xwd4 D4_L WDEN WBL4 WBLB4 VDD VSS alym_wdrv
Xwd5 D5_L WDEN WBL5 WBLB5 VDD VSS alym_wdrv
Xwd6 D6_L WDEN WBL6 WBLB6 VDD VSS alym_wdrv
Xwd7 D7_L WDEN WBL7 WBLB7 VDD VSS alym_wdrv
Xwd8 D8_L WDEN WBL8 WBLB8 VDD VSS alym_wdrv
Xwd9 D9_L WDEN WBL9 WBLB9 VDD VSS alym_wdrv
Xwd10 D10_L WDEN WBL10 WBLB10 VDD VSS alym_wdrv
Xwd11 D11_L WDEN WBL11 WBLB11 VDD VSS alym_wdrv
Xwd12 D12_L WDEN WBL12 WBLB12 VDD VSS alym_wdrv
Xwd13 D13_L WDEN WBL13 WBLB13 VDD VSS alym_wdrv
Xwd14 D14_L WDEN WBL14 WBLB14 VDD VSS alym_wdrv
Xwd15 D15_L WDEN WBL15 WBLB15 VDD VSS alym_wdrv

* SENSE STAGES
Xsa0 RBL0 SAE Q0 VDD VSS alym_sense
Xsa1 RBL1 SAE Q1 VDD VSS alym_sense
Xsa2 RBL2 SAE Q2 VDD VSS alym_sense
Xsa3 RBL3 SAE Q3 VDD VSS alym_sense
Xsa4 RBL4 SAE Q4 VDD VSS alym_sense
Xsa5 RBL5 SAE Q5 VDD VSS alym_sense
Xsa6 RBL6 SAE Q6 VDD VSS alym_sense
Xsa7 RBL7 SAE Q7 VDD VSS alym_sense
Xsa8 RBL8 SAE Q8 VDD VSS alym_sense
Xsa9 RBL9 SAE Q9 VDD VSS alym_sense
Xsa10 RBL10 SAE Q10 VDD VSS alym_sense
Xsa11 RBL11 SAE Q11 VDD VSS alym_sense
Xsa12 RBL12 SAE Q12 VDD VSS alym_sense
Xsa13 RBL13 SAE Q13 VDD VSS alym_sense
Xsa14 RBL14 SAE Q14 VDD VSS alym_sense
Xsa15 RBL15 SAE Q15 VDD VSS alym_sense

* SENSE TIMING
Xtimer RRBL TAP0_L TAP1_L TAP2_L SAE DONE VDD VSS alym_sae_timer

* CALIBRATION
* The logic runs from VDDF, which alym_calpower switches off once READY is held.
Xcal CLK RSTS_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ F_CE F_FSEL F_TAP0 F_TAP1 F_TAP2 F_READY F_FAIL VDDF VSS alym_cal
Xcalpower RSTS_N F_CE F_FSEL F_TAP0 F_TAP1 F_TAP2 F_READY F_FAIL VDDF CE_CAL FSEL_CAL TAP0 TAP1 TAP2
+ READY FAIL CAL VDD VSS alym_calpower

* GLOBAL WIRE LOADS
* Estimated at 0.2 fF/um beside the drawn array of 99.0 x 55.3 um: lines across the columns 100 um,
* lines along the word-line drivers 55 um, the latch enables across 27 latches 80 um.
XCsae SAE VSS cparasitic c=20f
XCpchb PCHB VSS cparasitic c=20f
XCwden WDEN VSS cparasitic c=20f
XCrwlen RWLEN VSS cparasitic c=11f
XCwwlen WWLEN VSS cparasitic c=11f
XClopen LOPEN VSS cparasitic c=16f
XClopenb LOPENB VSS cparasitic c=16f
XCdone DONE VSS cparasitic c=4f
XCrsts RSTS_N VSS cparasitic c=10f
XCce CE_L VSS cparasitic c=4f
XCwe WE_L VSS cparasitic c=4f
XCa0 A0_L VSS cparasitic c=4f
XCa1 A1_L VSS cparasitic c=4f
XCa2 A2_L VSS cparasitic c=4f
XCa3 A3_L VSS cparasitic c=4f
XCcal CAL_L VSS cparasitic c=4f
XCfsel FSEL_L VSS cparasitic c=4f
XCtap0 TAP0_L VSS cparasitic c=4f
XCtap1 TAP1_L VSS cparasitic c=4f
XCtap2 TAP2_L VSS cparasitic c=4f
XCd0 D0_L VSS cparasitic c=2f
XCd1 D1_L VSS cparasitic c=2f
XCd2 D2_L VSS cparasitic c=2f
XCd3 D3_L VSS cparasitic c=2f
XCd4 D4_L VSS cparasitic c=2f
XCd5 D5_L VSS cparasitic c=2f
XCd6 D6_L VSS cparasitic c=2f
XCd7 D7_L VSS cparasitic c=2f
XCd8 D8_L VSS cparasitic c=2f
XCd9 D9_L VSS cparasitic c=2f
XCd10 D10_L VSS cparasitic c=2f
XCd11 D11_L VSS cparasitic c=2f
XCd12 D12_L VSS cparasitic c=2f
XCd13 D13_L VSS cparasitic c=2f
XCd14 D14_L VSS cparasitic c=2f
XCd15 D15_L VSS cparasitic c=2f

.ends alym
