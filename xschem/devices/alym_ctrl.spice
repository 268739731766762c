.subckt alym_ctrl CLK:I RST_N:I CE:I WE:I DONE:I PCHB:O RWLEN:O WWLEN:O WDEN:O LOPEN:O LOPENB:O VDD:B VSS:B
* CLOCK PULSE
XMPCD1 CD1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pulse delay, min
XMNCD1 CD1 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pulse delay, min
XMPLCD1 VDD CD1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
XMNLCD1 VSS CD1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
XMPCD2 CD2 CD1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pulse delay, min
XMNCD2 CD2 CD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pulse delay, min
XMPLCD2 VDD CD2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
XMNLCD2 VSS CD2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
XMPCD3 CD3 CD2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pulse delay, min
XMNCD3 CD3 CD2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pulse delay, min
XMPLCD3 VDD CD3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
XMNLCD3 VSS CD3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
XMPCD4 CD4 CD3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pulse delay, min
XMNCD4 CD4 CD3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pulse delay, min
XMPLCD4 VDD CD4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
XMNLCD4 VSS CD4 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
XMPCD5 CLKDB CD4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pulse delay, min
XMNCD5 CLKDB CD4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pulse delay, min
XMPLCD5 VDD CLKDB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
XMNLCD5 VSS CLKDB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: pulse twice the latch set time
* ACCESS SET GATES
XMPWEB WEB WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; min
XMNWEB WEB WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPSETRa SETRB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMPSETRb SETRB CLKDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMPSETRc SETRB CE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMPSETRd SETRB WEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMNSETRa SETRB CLK SETR_n0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMNSETRb SETR_n0 CLKDB SETR_n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMNSETRc SETR_n1 CE SETR_n2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMNSETRd SETR_n2 WEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMPSETWa SETWB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMPSETWb SETWB CLKDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMPSETWc SETWB CE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMPSETWd SETWB WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMNSETWa SETWB CLK SETW_n0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMNSETWb SETW_n0 CLKDB SETW_n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMNSETWc SETW_n1 CE SETW_n2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
XMNSETWd SETW_n2 WE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; NAND4: CLK on top, stack 4x
* DONE LEVEL
XMPDONEB DONEB DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; min. Read-busy is held clear while DONE is high, so a set that comes before the last read has ended is dropped and cannot leave the latch set with no DONE edge to end it
XMNDONEB DONEB DONE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
XMPRRESa RRES DONEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; reset while DONE is high or RST_N low
XMPRRESb RRES RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; reset while DONE is high or RST_N low
XMNRRESa RRES DONEB RRES_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; reset while DONE is high or RST_N low
XMNRRESb RRES_n0 RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; reset while DONE is high or RST_N low
* READ LATCH
XMNRBUSYa RBUSY SETRB RBUSY_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMNRBUSYb RBUSY_n RBUSYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMNRBUSYc RBUSY RRES VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMPRBUSYc RBUSY_p RRES VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMPRBUSYa RBUSY SETRB RBUSY_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMPRBUSYb RBUSY RBUSYB RBUSY_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMPRFB RBUSYB RBUSY VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; latch feedback, min
XMNRFB RBUSYB RBUSY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; latch feedback, min
* PRECHARGE AND WORD-LINE ENABLE
XMNPCHN PCHN RBUSY VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; PD 0.8 for a fast PCHB rise
XMPPCHN PCHN RBUSY VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; precharge back on as soon as read-busy clears, without waiting for the word line: the column feet, also on PCHB, cut the read stacks off first
XMPPCHB PCHB PCHN VDD VDD sg13_lv_pmos w=6u l=0.25u ng=1 m=1 ; PU long: off in standby; 17 gates + 50 fF
XMNPCHB PCHB PCHN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; PD: precharge back on
XMPRWLN RWLENB RBUSY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; word lines off soon after DONE
XMNRWLN RWLENB RBUSY VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; RWLEN rises beside the precharge-off path, not after it. The column feet, also on PCHB, hold the cells off until precharge is off
XMPRWLEN RWLEN RWLENB VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1 m=1 ; PU long: off in standby; 18 driver inputs
XMNRWLEN RWLEN RWLENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; PD 2u: word lines off soon after DONE
* WRITE LATCH
XMPWRESNa WRESN DWLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pulse timed out and dummy WL is off
XMPWRESNb WRESN DWLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; pulse timed out and dummy WL is off
XMNWRESNa WRESN DWLD WRESN_n0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pulse timed out and dummy WL is off
XMNWRESNb WRESN_n0 DWLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; pulse timed out and dummy WL is off
XMPWRESa WRES WRESN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; reset = write done or RST_N low
XMPWRESb WRES RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; reset = write done or RST_N low
XMNWRESa WRES WRESN WRES_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; reset = write done or RST_N low
XMNWRESb WRES_n0 RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; reset = write done or RST_N low
XMNWBUSYa WBUSY SETWB WBUSY_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMNWBUSYb WBUSY_n WBUSYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMNWBUSYc WBUSY WRES VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMPWBUSYc WBUSY_p WRES VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMPWBUSYa WBUSY SETWB WBUSY_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMPWBUSYb WBUSY WBUSYB WBUSY_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; AOI21 set-reset latch, reset wins
XMPWFB WBUSYB WBUSY VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; latch feedback, min
XMNWFB WBUSYB WBUSY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; latch feedback, min
* WRITE ENABLES
XMPWDEN1 WDENB WBUSY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; 2x
XMNWDEN1 WDENB WBUSY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; 2x
XMPWDEN WDEN WDENB VDD VDD sg13_lv_pmos w=6u l=0.25u ng=1 m=1 ; PU long: off in standby; 16 drivers
XMNWDEN WDEN WDENB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; PD: drivers release
XMPWWLNa WWLENB DWLDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND3: after WDEN, until timed out
XMPWWLNb WWLENB WDEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND3: after WDEN, until timed out
XMPWWLNc WWLENB WBUSY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; NAND3: after WDEN, until timed out
XMNWWLNa WWLENB DWLDB WWLN_n0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; NAND3: after WDEN, until timed out
XMNWWLNb WWLN_n0 WDEN WWLN_n1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; NAND3: after WDEN, until timed out
XMNWWLNc WWLN_n1 WBUSY VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; NAND3: after WDEN, until timed out
XMPWWLEN WWLEN WWLENB VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1 m=1 ; PU long: off in standby; 17 driver inputs
XMNWWLEN WWLEN WWLENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; PD: pulse end
* DUMMY WORD LINE
XMPDWLNa DWLNB WWLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; copy of alym_wldrv, SEL tied high
XMPDWLNb DWLNB VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; copy of alym_wldrv, SEL tied high
XMNDWLNa DWLNB WWLEN DWLN_n0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; copy of alym_wldrv, SEL tied high
XMNDWLNb DWLN_n0 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; copy of alym_wldrv, SEL tied high
XMPDWL DWL DWLNB VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1 ; copy of alym_wldrv output
XMNDWL DWL DWLNB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; copy of alym_wldrv output
XMWA0 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA1 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA2 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA3 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA4 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA5 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA6 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA7 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA8 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA9 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA10 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA11 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA12 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA13 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA14 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA15 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XMWA16 VSS DWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; access gate of one cell
XCDWL DWL VSS cparasitic C=10f ; word-line wire
XMPDWLB DWLB DWL VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ; weak PU: low trip
XMNDWLB DWLB DWL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; strong PD: low trip
* WRITE TIMER
XMPWD1 WD1 DWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; write timer stage, min
XMNWD1 WD1 DWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; write timer stage, min
XMPLWD1 VDD WD1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMNLWD1 VSS WD1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMPWD2 WD2 WD1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; write timer stage, min
XMNWD2 WD2 WD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; write timer stage, min
XMPLWD2 VDD WD2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMNLWD2 VSS WD2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMPWD3 WD3 WD2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; write timer stage, min
XMNWD3 WD3 WD2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; write timer stage, min
XMPLWD3 VDD WD3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMNLWD3 VSS WD3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMPWD4 WD4 WD3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; write timer stage, min
XMNWD4 WD4 WD3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; write timer stage, min
XMPLWD4 VDD WD4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMNLWD4 VSS WD4 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMPWD5 WD5 WD4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; write timer stage, min
XMNWD5 WD5 WD4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; write timer stage, min
XMPLWD5 VDD WD5 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMNLWD5 VSS WD5 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMPWD6 DWLD WD5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; write timer stage, min
XMNWD6 DWLD WD5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; write timer stage, min
XMPLWD6 VDD DWLD VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMNLWD6 VSS DWLD VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ; gate load: about 1.2 FO4 per stage
XMPDWLDB DWLDB DWLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; min
XMNDWLDB DWLDB DWLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; min
* INPUT LATCH OPEN
XMNLOC LOPEN CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; CLK PD wide: closes the latches fast
XMNLOR LOPEN RBUSY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; busy PD, not timed
XMNLOW LOPEN WBUSY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; busy PD, not timed
XMPLOR LOP1 RBUSY VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; NOR3 PU series 3x, opening not timed
XMPLOW LOP2 WBUSY LOP1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; NOR3 PU series 3x
XMPLOC LOPEN CLK LOP2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; NOR3 PU series 3x
XMPLOB LOPENB LOPEN VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1 ; PU long: 27 latches
XMNLOB LOPENB LOPEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; 27 latches
.ends alym_ctrl
