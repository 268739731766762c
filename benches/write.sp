* ALYM write margin: highest WBL voltage that flips a cell holding 1

VDD vdd 0 {vdd}
VSS vss 0 0
X1 wwl vss wbl wblb vdd vdd vss alym_cell

* STIMULUS
Vwwl wwl 0 pwl(0 0 1n 0 1.1n {vdd})
Vwblb wblb 0 {vdd}
Vwbl wbl 0 pwl(0 {vdd} 1n {vdd} 101n 0)
.ic v(x1.q)={vdd} v(x1.qb)=0

* The ramp falls 9 mV/ns at 0.9 V, slow against the cell's flip, and starts with the word
* line. A cell that upsets as the word line rises is counted at WBL = VDD, and a cell
* that never flips gives no figure.
.tran 20p 101n
.meas tran margin_mv find par('1000*v(wbl)') when v(x1.qb)=v(x1.q) rise=1 from=1n

.end
