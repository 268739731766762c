* ALYM hold margin: butterfly curves of one cell
* Each node is forced in turn through a 1 mOhm resistor while the other sees 1e15 Ohm,
* so both curves come from the same instance and its own mismatch draw.

VDD vdd 0 {vdd}
VSS vss 0 0
X1 vss vss vdd vdd vdd vss vdd vss alym_cell

* FORCING
Vsweep sweep 0 0
Eq forceq 0 sweep 0 {vdd}
Eqb forceqb 0 sweep 0 {vdd}
Rq forceq x1.q 1m
Rqb forceqb x1.qb 1e15

.control
set wr_singlescale
set wr_vecnames
dc Vsweep 0 1 0.0025
wrdata hold_q.txt v(x1.q) v(x1.qb)
alter Rq 1e15
alter Rqb 1m
dc Vsweep 0 1 0.0025
wrdata hold_qb.txt v(x1.q) v(x1.qb)
.endc

.end
