* ALYM write margin: highest write-bitline voltage that flips one cell, each polarity

VDD vdd 0 {vdd}
VSS vss 0 0
X1 wwl vss wbl wblb vdd vss vdd vss alym_cell

* STIMULUS
* 1 to 101 ns: WBL ramps down with WBLB high and writes the cell from 1 to 0.
* 102 to 104 ns: the word line is off while WBL returns to VDD.
* 105 to 205 ns: WBLB ramps down with WBL high and writes the cell back to 1.
Vwwl wwl 0 pwl(0 0 1n 0 1.1n {vdd} 101.5n {vdd} 101.6n 0 104n 0 104.1n {vdd})
Vwbl wbl 0 pwl(0 {vdd} 1n {vdd} 101n 0 102n 0 103n {vdd})
Vwblb wblb 0 pwl(0 {vdd} 105n {vdd} 205n 0)
.ic v(x1.q)={vdd} v(x1.qb)=0

* Each ramp falls 9 mV/ns at 0.9 V, slow against the cell's flip, and starts with the word
* line. A cell that upsets as the word line rises is counted at VDD, and a cell that never
* flips gives no figure.
.tran 20p 205n
.meas tran to_zero_mv find par('1000*v(wbl)') when v(x1.qb)=v(x1.q) rise=1 from=1n to=101n
.meas tran to_one_mv find par('1000*v(wblb)') when v(x1.q)=v(x1.qb) rise=1 from=104n to=205n
.meas tran margin_mv param='min(to_zero_mv, to_one_mv)'

.end
