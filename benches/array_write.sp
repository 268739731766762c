* ALYM drawn array: write margin of the far cell, both polarities

* The word-line drivers sit at column 0 and the write drivers below row 0, so row 15,
* column 15 is the data cell farthest from both. The bitlines of the cell under test are
* driven by ideal sources at their ports, so the margin is the level that the array's
* write driver must reach there; every other line is driven or tied by a kit cell.

* SUPPLY
* The supply ramps from 0 V with every node at 0 V; the cell under test is then written
* to 1 by its own drivers, so no latch of the array starts at its metastable point.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vss vss 0 0

Xdut rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16
+ rwl17 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0
+ wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2
+ wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2
+ rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rrbl rvss rrvss vdd vss alym_array

* WRITE WORD LINE AND BITLINES OF THE CELL UNDER TEST
* Word line pulses: 7 to 15 ns writes Q to 1, 22 to 124 ns spans the WBL ramp, 129 to 231 ns
* the WBLB ramp.
Vwwl wwl_in 0 pwl(0 0 7n 0 7.1n {vdd} 15n {vdd} 15.1n 0 22n 0 22.1n {vdd} 124n {vdd}
+ 124.1n 0 129n 0 129.1n {vdd} 231n {vdd} 231.1n 0)
Xdrive_wwl wwl15 wwl_in vdd vss sg13g2_buf_4
* Each bitline rises with the supply and is never left floating. WBLB is low from 5 to 17 ns
* (Q written to 1); WBL ramps from VDD to 0 between 23 and 123 ns (Q to 0) and WBLB between
* 130 and 230 ns (Q back to 1). A 100 ns ramp is slow against the bitline's RC, so the
* port's level is the level at the far cell.
Vwbl wbl15 0 pwl(0 0 2n {vdd} 23n {vdd} 123n 0 125n 0 125.1n {vdd})
Vwblb wblb15 0 pwl(0 0 2n {vdd} 5n {vdd} 5.1n 0 17n 0 17.1n {vdd} 130n {vdd} 230n 0)

* OTHER LINES HELD IDLE
Xlow_rwl0 rwl0 vdd vss sg13g2_tielo
Xlow_rwl1 rwl1 vdd vss sg13g2_tielo
Xlow_rwl2 rwl2 vdd vss sg13g2_tielo
Xlow_rwl3 rwl3 vdd vss sg13g2_tielo
Xlow_rwl4 rwl4 vdd vss sg13g2_tielo
Xlow_rwl5 rwl5 vdd vss sg13g2_tielo
Xlow_rwl6 rwl6 vdd vss sg13g2_tielo
Xlow_rwl7 rwl7 vdd vss sg13g2_tielo
Xlow_rwl8 rwl8 vdd vss sg13g2_tielo
Xlow_rwl9 rwl9 vdd vss sg13g2_tielo
Xlow_rwl10 rwl10 vdd vss sg13g2_tielo
Xlow_rwl11 rwl11 vdd vss sg13g2_tielo
Xlow_rwl12 rwl12 vdd vss sg13g2_tielo
Xlow_rwl13 rwl13 vdd vss sg13g2_tielo
Xlow_rwl14 rwl14 vdd vss sg13g2_tielo
Xlow_rwl15 rwl15 vdd vss sg13g2_tielo
Xlow_rwl16 rwl16 vdd vss sg13g2_tielo
Xlow_rwl17 rwl17 vdd vss sg13g2_tielo
Xlow_wwl0 wwl0 vdd vss sg13g2_tielo
Xlow_wwl1 wwl1 vdd vss sg13g2_tielo
Xlow_wwl2 wwl2 vdd vss sg13g2_tielo
Xlow_wwl3 wwl3 vdd vss sg13g2_tielo
Xlow_wwl4 wwl4 vdd vss sg13g2_tielo
Xlow_wwl5 wwl5 vdd vss sg13g2_tielo
Xlow_wwl6 wwl6 vdd vss sg13g2_tielo
Xlow_wwl7 wwl7 vdd vss sg13g2_tielo
Xlow_wwl8 wwl8 vdd vss sg13g2_tielo
Xlow_wwl9 wwl9 vdd vss sg13g2_tielo
Xlow_wwl10 wwl10 vdd vss sg13g2_tielo
Xlow_wwl11 wwl11 vdd vss sg13g2_tielo
Xlow_wwl12 wwl12 vdd vss sg13g2_tielo
Xlow_wwl13 wwl13 vdd vss sg13g2_tielo
Xlow_wwl14 wwl14 vdd vss sg13g2_tielo
Xhigh_wbl0 wbl0 vdd vss sg13g2_tiehi
Xhigh_wbl1 wbl1 vdd vss sg13g2_tiehi
Xhigh_wbl2 wbl2 vdd vss sg13g2_tiehi
Xhigh_wbl3 wbl3 vdd vss sg13g2_tiehi
Xhigh_wbl4 wbl4 vdd vss sg13g2_tiehi
Xhigh_wbl5 wbl5 vdd vss sg13g2_tiehi
Xhigh_wbl6 wbl6 vdd vss sg13g2_tiehi
Xhigh_wbl7 wbl7 vdd vss sg13g2_tiehi
Xhigh_wbl8 wbl8 vdd vss sg13g2_tiehi
Xhigh_wbl9 wbl9 vdd vss sg13g2_tiehi
Xhigh_wbl10 wbl10 vdd vss sg13g2_tiehi
Xhigh_wbl11 wbl11 vdd vss sg13g2_tiehi
Xhigh_wbl12 wbl12 vdd vss sg13g2_tiehi
Xhigh_wbl13 wbl13 vdd vss sg13g2_tiehi
Xhigh_wbl14 wbl14 vdd vss sg13g2_tiehi
Xhigh_wblb0 wblb0 vdd vss sg13g2_tiehi
Xhigh_wblb1 wblb1 vdd vss sg13g2_tiehi
Xhigh_wblb2 wblb2 vdd vss sg13g2_tiehi
Xhigh_wblb3 wblb3 vdd vss sg13g2_tiehi
Xhigh_wblb4 wblb4 vdd vss sg13g2_tiehi
Xhigh_wblb5 wblb5 vdd vss sg13g2_tiehi
Xhigh_wblb6 wblb6 vdd vss sg13g2_tiehi
Xhigh_wblb7 wblb7 vdd vss sg13g2_tiehi
Xhigh_wblb8 wblb8 vdd vss sg13g2_tiehi
Xhigh_wblb9 wblb9 vdd vss sg13g2_tiehi
Xhigh_wblb10 wblb10 vdd vss sg13g2_tiehi
Xhigh_wblb11 wblb11 vdd vss sg13g2_tiehi
Xhigh_wblb12 wblb12 vdd vss sg13g2_tiehi
Xhigh_wblb13 wblb13 vdd vss sg13g2_tiehi
Xhigh_wblb14 wblb14 vdd vss sg13g2_tiehi
Xhigh_rbl0 rbl0 vdd vss sg13g2_tiehi
Xhigh_rbl1 rbl1 vdd vss sg13g2_tiehi
Xhigh_rbl2 rbl2 vdd vss sg13g2_tiehi
Xhigh_rbl3 rbl3 vdd vss sg13g2_tiehi
Xhigh_rbl4 rbl4 vdd vss sg13g2_tiehi
Xhigh_rbl5 rbl5 vdd vss sg13g2_tiehi
Xhigh_rbl6 rbl6 vdd vss sg13g2_tiehi
Xhigh_rbl7 rbl7 vdd vss sg13g2_tiehi
Xhigh_rbl8 rbl8 vdd vss sg13g2_tiehi
Xhigh_rbl9 rbl9 vdd vss sg13g2_tiehi
Xhigh_rbl10 rbl10 vdd vss sg13g2_tiehi
Xhigh_rbl11 rbl11 vdd vss sg13g2_tiehi
Xhigh_rbl12 rbl12 vdd vss sg13g2_tiehi
Xhigh_rbl13 rbl13 vdd vss sg13g2_tiehi
Xhigh_rbl14 rbl14 vdd vss sg13g2_tiehi
Xhigh_rbl15 rbl15 vdd vss sg13g2_tiehi
Xhigh_rrbl rrbl vdd vss sg13g2_tiehi

* READ STACK SOURCES
* RVSS and RRVSS are held low through a tie cell's NMOS, a device like the read foot, not a short.
Xlow_rvss rvss vdd vss sg13g2_tielo
Xlow_rrvss rrvss vdd vss sg13g2_tielo

* MEASUREMENT
* Q is written to 1 by 15 ns, then WBL ramps from 23 ns and WBLB from 130 ns. A cell that
* upsets as its word line rises reads as the bitline at VDD; one that never flips gives
* no figure.
.save v(wbl15) v(wblb15) v(xdut.xr15c15.q) v(xdut.xr15c15.qb)
.tran 20p 232n 0 100p uic
.meas tran wbl_mv find par('1000*v(wbl15)') when v(xdut.xr15c15.q)=v(xdut.xr15c15.qb) cross=1 from=22n
.meas tran wblb_mv find par('1000*v(wblb15)') when v(xdut.xr15c15.qb)=v(xdut.xr15c15.q) cross=1 from=129n
.meas tran margin_mv param='min(wbl_mv, wblb_mv)'

.end
