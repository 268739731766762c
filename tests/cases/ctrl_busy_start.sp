* alym_ctrl starting with read-busy set and empty bitlines, then an RST_N pulse
* The test prepends the kit's models and the netlists of the blocks, and adds .temp.
Vdd VDD 0 1.2
Vss VSS 0 0
Xbclk CLK VSS VDD VSS sg13g2_buf_1
Vrst RSTI 0 pwl(0 1.2 3n 1.2 3.05n 0 4n 0 4.05n 1.2)
Xbrst RST_N RSTI VDD VSS sg13g2_buf_1
Xbce CE VSS VDD VSS sg13g2_buf_1
Xbwe WE VSS VDD VSS sg13g2_buf_1
Xtimer RRBL TAP0 TAP0 TAP0 SAE DONE VDD VSS alym_sae_timer
Xtap TAP0 VSS VDD VSS sg13g2_buf_1
XCsae SAE 0 cparasitic c=58f
Xdut CLK RST_N CE WE DONE PCHB RWLEN WWLEN WDEN LOPEN LOPENB VDD VSS alym_ctrl
XCpw PCHB 0 cparasitic c=50f
XCwd WDEN 0 cparasitic c=63f
XCle LOPEN 0 cparasitic c=40f
XCleb LOPENB 0 cparasitic c=40f
Xsel SELH VDD VDD VSS sg13g2_buf_1
Xrwl SELH RWLEN RWL VDD VSS alym_wldrv
XCrwl RWL 0 cparasitic c=18f
Xwwl SELH WWLEN WWL VDD VSS alym_wldrv
XCwwl WWL 0 cparasitic c=18f
Xpre PCHB RRBL RRVSS VDD VSS alym_precharge
XCbl RRBL 0 cparasitic c=19f
Xpd0 PCHB RBL0 RVSS0 VDD VSS alym_precharge
XCb0 RBL0 0 cparasitic c=19f
Xpd1 PCHB RBL1 RVSS1 VDD VSS alym_precharge
XCb1 RBL1 0 cparasitic c=19f
Xpd2 PCHB RBL2 RVSS2 VDD VSS alym_precharge
XCb2 RBL2 0 cparasitic c=19f
Xpd3 PCHB RBL3 RVSS3 VDD VSS alym_precharge
XCb3 RBL3 0 cparasitic c=19f
Xpd4 PCHB RBL4 RVSS4 VDD VSS alym_precharge
XCb4 RBL4 0 cparasitic c=19f
Xpd5 PCHB RBL5 RVSS5 VDD VSS alym_precharge
XCb5 RBL5 0 cparasitic c=19f
Xpd6 PCHB RBL6 RVSS6 VDD VSS alym_precharge
XCb6 RBL6 0 cparasitic c=19f
Xpd7 PCHB RBL7 RVSS7 VDD VSS alym_precharge
XCb7 RBL7 0 cparasitic c=19f
Xpd8 PCHB RBL8 RVSS8 VDD VSS alym_precharge
XCb8 RBL8 0 cparasitic c=19f
Xpd9 PCHB RBL9 RVSS9 VDD VSS alym_precharge
XCb9 RBL9 0 cparasitic c=19f
Xpd10 PCHB RBL10 RVSS10 VDD VSS alym_precharge
XCb10 RBL10 0 cparasitic c=19f
Xpd11 PCHB RBL11 RVSS11 VDD VSS alym_precharge
XCb11 RBL11 0 cparasitic c=19f
Xpd12 PCHB RBL12 RVSS12 VDD VSS alym_precharge
XCb12 RBL12 0 cparasitic c=19f
Xpd13 PCHB RBL13 RVSS13 VDD VSS alym_precharge
XCb13 RBL13 0 cparasitic c=19f
Xpd14 PCHB RBL14 RVSS14 VDD VSS alym_precharge
XCb14 RBL14 0 cparasitic c=19f
Xpd15 PCHB RBL15 RVSS15 VDD VSS alym_precharge
XCb15 RBL15 0 cparasitic c=19f
* Bitlines start empty: bench clamps released at 0.5 ns
Vclamp CLAMPI 0 pwl(0 1.2 0.5n 1.2 0.55n 0)
Xbclamp CLAMP CLAMPI VDD VSS sg13g2_buf_1
Xcr RRBL CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc0 RBL0 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc1 RBL1 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc2 RBL2 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc3 RBL3 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc4 RBL4 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc5 RBL5 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc6 RBL6 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc7 RBL7 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc8 RBL8 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc9 RBL9 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc10 RBL10 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc11 RBL11 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc12 RBL12 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc13 RBL13 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc14 RBL14 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xc15 RBL15 CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ic v(xdut.rbusy)=1.2 v(xdut.rbusyb)=0 v(xdut.wbusy)=0 v(xdut.wbusyb)=1.2
.tran 5p 8n
.control
run
meas tran rbl_start find v(RBL0) at=0.4n
meas tran pchb_start find v(PCHB) at=0.02n
meas tran rbl_before find v(RBL0) at=2.9n
meas tran rrbl_before find v(RRBL) at=2.9n
meas tran done_r when v(DONE)=0.6 rise=1
meas tran pchb_before find v(PCHB) at=2.9n
meas tran rwl_before find v(RWL) at=2.9n
meas tran lopen_before find v(LOPEN) at=2.9n
meas tran rbusy_before find v(xdut.rbusy) at=2.9n
meas tran rst_f when v(RST_N)=0.6 fall=1
meas tran pchb_f when v(PCHB)=0.6 fall=1
meas tran rwl_f when v(RWL)=0.6 fall=1
meas tran lopen_r when v(LOPEN)=0.6 rise=1
meas tran rbl_r when v(RBL0)=1.08 rise=1
meas tran rrbl_r when v(RRBL)=1.08 rise=1
meas tran pchb_end find v(PCHB) at=7.9n
meas tran rwl_end find v(RWL) at=7.9n
meas tran wwl_end find v(WWL) at=7.9n
meas tran lopen_end find v(LOPEN) at=7.9n
meas tran pchn_end find v(xdut.pchn) at=7.9n
meas tran rwlen_end find v(RWLEN) at=7.9n
meas tran rbusy_end find v(xdut.rbusy) at=7.9n
meas tran lopenb_end find v(LOPENB) at=7.9n
meas tran rbl_end find v(RBL0) at=7.9n
.endc
.end
