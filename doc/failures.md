# Design failures

Each entry is a failure met while building the macro, with its cause and the fix that went in.
Block-level figures come from scratch decks or the leakage bench at the corner named; macro figures name
their bench.

## Cell and bitline periphery

- **Calibration needed a second tap for the data.** In one mismatch draw of the drift deck at ss, 0.9 V,
  -40 C, with the code chosen at 125 C on nominal devices (3, one tap above the first passing tap), the
  fixed rows read right at code 3 but bit 9 of row 15 read right only from code 4. Calibration then added
  two taps, one more than the specification's rule. Cause: the fixed rows' series RX, at minimum length,
  made their read stacks only 1.49 times slower than a data cell's at ss, -40 C (DC currents at 0.56 VDD),
  while under mismatch the slowest of 512 data stacks there was 1.68 times slower than the median (scratch
  DC decks, fixed seeds). Fixed in the cell: RX is now 0.35 um long (1.67 times slower at -40 C, 1.94 at
  125 C), and calibration adds one tap again. RX at 0.23 and 0.30 um moved the first passing tap at ss,
  0.9 V, 125 C from 2 to 3 only, 0.33 to 0.37 um to 4 (scratch copies of the access deck with RX changed in
  the extracted netlist). With the code that calibration then chooses there (5), the twenty mismatch
  samples of the drift record read rows 0 and 15 right at -40 C (drift record note).

- **RX at 0.37 um put the first passing tap at ff on the sense threshold.** The reset bench at ff, 1.32 V,
  125 C (CI run of commit 081ca97) chose tap 6 in the cold calibration and 5 in the warm one, so
  reset_release counted a hang. Cause: row B's read at tap 4 left its discharging read bitlines at 0.529 V
  when SAE rose in the cold calibration, which read 1, and at 0.523 V in the warm one, which read right; the
  two reads' SAE came 7 ps apart (a copy of the reset deck that saved the bitlines, SAE and the tap
  latches). Fixed with RX at 0.35 um, which lowers those bitlines by 18 mV at tap 4 and 14 mV at tap 3
  (scratch copies of the access deck at ff with RX changed in the extracted netlist: 0.504 and 0.573 V at
  0.37 um, 0.486 and 0.559 V at 0.35 um); the first passing tap stays 4 at ff and at ss, 0.9 V, 125 C.
  With it the reset bench chose tap 5 cold and warm at ff and 4 at ss (`signoff sim signoff/alym.toml
  reset`, one run a corner).

- **Sense stage tripped at 0.45 VDD.** A longer NMOS in the first stage was meant to weaken it, but the
  reverse short-channel effect made it stronger. Fixed with a stack of two minimum NMOS under a
  1.0/0.25 um PMOS, which trips at 0.54 to 0.59 VDD over the five corners.
- **Sense slave missed a 0.2 ns SAE pulse at tt.** The local SAEB came late and the slave loop carried
  the Q load. Fixed with a stronger SAE inverter and slave input, and a light loop inverter apart from the
  Q driver.
- **Wider write access lowered the write margin.** The 0.15 um NMOS has the lowest threshold, so a wider
  WA pulled less. WA stays at 0.15 um and the pull-up was made longer (L 1.0 um) instead.
- **Write bench gave no figure at ff for one mismatch sample.** The cell flipped as the write word line
  rose with both write bitlines high. The bench now starts the WBL ramp with the word line, so such a
  cell counts as flipping at VDD. It follows that a write word line must never rise unless the write
  drivers hold the bitlines, which alym_ctrl ensures by raising WDEN first.

- **Fixed cells held a latch that was never written.** From a symmetric start (both nodes at 0 V with the
  supply up) the latch of a fixed row or replica cell sat at 0.42 V on both nodes and drew about 7.7 uA at
  ff. The supply ramp of the macro benches tipped it by chance. The fixed and replica cells now tie the
  gates of each inverter to a rail, so each node is held by one on device and nothing can hang.
- **Calibration tested a cell no slower than the data.** Rows A and B have one cell reading 0 in each
  column, while all 256 data cells must read. At ss, 0.9 V, -40 C a data cell's read has a sigma of about
  0.18 ns on 1.67 ns (second design review, 60 mismatch samples of the read stack), and the gap between
  the slowest data cell and the slowest cell that calibration sees reached 0.57 ns at 99.9%, more than one
  tap. The fixed rows' read stacks now hold a third device (gate high) between RA and RD. At 0.45 um wide it
  made them only 1.20 to 1.29 times slower than a data cell, about 20% against a 34% gap, so it is of minimum
  width (1.39 to 1.53 times slower at minimum length, DC stack currents at 0.56 VDD and at VDD, five corners)
  and now 0.35 um long (first item). The bitline sees the same RA drain as from a data cell.

## Timing and control

- **Tap step alternated 109 and 176 ps at tt.** The series PMOS of the mux AOI22 coupled its middle node
  for even taps only. Fixed by an NMOS of 0.6 um and a PMOS of 0.3 um in the AOI22.
- **Pass-gate tap mux cost about 0.5 ns at ss.** It also loaded the weaker taps unevenly. Replaced by
  one-hot enables, AOI22 and NAND4.
- **Replica detector tripped at 0.26 V at ss.** The detector was a plain 1.0/0.15 um inverter. It is now
  a copy of the sense stage's first stage, so it trips at 0.56 VDD like the data columns.
- **Busy latch did not set.** The clock-edge pulse was too short to drive the AOI21 latch and its load.
  Fixed with a five-stage pulse delay and a 1.0 um PMOS in the AOI21.
- **Read outlasted a 12 ns period at ss.** DONE was still high at the next edge, and the reset-wins busy
  latch would have refused the next read. Fixed by resetting read-busy on the rising edge of DONE only,
  and by a CLR line that clears every tap as soon as the replica is restored. Not yet rerun at ss.
- **SAE pulse was a runt in the macro at tt.** With sixteen real sense stages on SAE, the pulse reached
  only 0.76 V and no read was captured, so calibration ended with FAIL at tap 7. Two more delay stages
  before the pulse gate widened the pulse to about 0.4 ns at tt, and the macro then calibrated at tap 0.
- **A request held through reset hung the macro under mismatch.** alym_cal asked for a read (CE high) while
  RST_N was still low, so the control's read set pulse at the clock edge on which the bench released RST_N
  overlapped the end of its reset. In mismatch sample 15 of the macro bench at ss, 0.9 V, -40 C (sources of
  commit 535da45, `make mismatch`'s deck with seed 15), the read-busy latch then sat near mid-rail (0.4 to
  0.57 V on both nodes) from 20 to 28 ns, its read of row A began 6 ns late, and its DONE rose at 27.7 ns.
  Precharge then had only 2.1 ns before the read of the next edge turned it off, so DONE was still high when
  that read began; read-busy resets only on a rising edge of DONE, so it stayed set, no word line or SAE
  moved again, and calibration ended with FAIL at tap 7 with 496 bit errors (a copy of the deck that saved the
  control's nets, stopped at 100 ns). A fix in the logic, CE gated by RST_N so that no read is requested in
  reset (commit fc1b62a, kept on the branch reset-fix with an Icarus test), read every word right in the same
  sample, first passing tap 5. It was taken out again, because the macro bench at ff in `.ci/run`
  (commit 31af58d, 2026-12-26) then stopped with "timestep too small" at 870.5 ns, 2.5 ns after the edge of
  the read of one-hot row 1. A later block deck at ss, 0.9 V, -40 C put the race between 0.25 and 0.30 ns
  after a rising edge, and a release inside the CE latch's transparent window could still reach the set
  gate as a runt, so gating CE alone did not remove it.
  Fixed by construction in three places. RST_N now reaches the control, the calibration logic and its
  power switch only through `alym_rstsync`, two falling-edge flip-flops with an asynchronous clear, so
  the release always lands on a falling edge of CLK, half a clock from the rising edge that sets an
  access, while the assertion still acts at once. The calibration logic resets into a state that requests
  nothing and asks for its first read one clock after that release. And read-busy is now held clear while
  DONE is high instead of being cleared by DONE's rising edge, so the latch can no longer stay set with no
  DONE edge to end it (next item).
- **Read-busy held clear by DONE dropped reads at the minimum period.** With the level reset and DONE as it
  was, the reset bench at ss (nine releases) carried out every read of row A and none of row B: DONE stayed
  high until the tap chain had cleared, 7.9 ns after it rose, and the set of the next edge came 0.5 ns before
  it fell (split of one read from a copy of the bench that saved the control's and the timer's nets: 0.6 ns
  to clear read-busy, 1.6 ns to turn the precharge on, 1.3 ns to bring the replica to VDD/2, 1.5 ns for the
  detector's three-stack pull-down, 2.2 ns through the clear line and the pulse chain). DONE taken from the
  detector through an inverter of its own fell 0.74 ns after the detector and carried the reset bench, but
  mismatch sample 15 of the macro bench at ss (tap 6) still dropped every third read, 170 bit errors. DONE
  now means that SAE has fired and the replica bitline is still below about half supply, from a plain
  inverter pair on the replica bitline. Precharge returns as soon as read-busy clears instead of after the
  word-line enable has fallen, because the column feet on the same line cut the read stacks off first, and
  the replica's precharge device went from 0.6 to 1.2 um. At ss the cycle from DONE's rise to its fall is now
  3.1 ns and read-busy is free 3.9 ns before the next set, with SAE where it was (57.63 ns against 57.61 ns in
  the split). Each of these runs used sources that were changed afterwards; the product's figures are in
  the mismatch and corner crossing notes.
- **Device names clashed.** ngspice ignores case in instance names, so two devices whose names differed
  only in case were refused. Device names are now unique without regard to case.

## Calibration logic and power gating

- **Yosys reported undriven outputs.** It did not know the kit cells. The Liberty is now read with
  read_liberty -lib before synthesis.
- **No single header meets the drop target and the leakage budget.** A 60 mV drop at the logic's 1.12 mA
  peak needs at most about 54 Ohm, which costs at least about 169 nA off. The header is 20 um wide with a
  1.94 pF MIM capacitor on VDDF, and the drop measured 3.6% at tt and 4.4% at ff.
- **calpower leaked 79 nA of its own at ff.** A plain 19-stage inverter chain and single off devices
  leaked about 2.2 nA each. Stacked devices brought it to about 29 nA.
- **Power came back 5.9 ns after RST_N fell.** RST_N could rise before the logic had power. A bypass
  from RST_N into the sequence chain restores VDDF within 2.8 ns at tt.
- **An operating point left the latches metastable.** A .nodeset start drew 43 uA through the output
  inverters. Latch states are now set by a transient with .ic.

- **The clock reached the read word line in about 14 FO4.** Precharge-off and the word-line enable ran in
  series (RWLENB was a NAND of PCHB and read-busy). RWLEN now comes from read-busy through two inverters,
  beside the precharge-off path, and the column feet, also on PCHB, keep the cells off until precharge is
  off. In a scratch read at ss, 0.9 V, -40 C with the calibration logic replaced by sources, the far end of
  the word line rose 1.72 ns after the CLK pin.
- **Calibration always passed at tap 0.** The replica was detected with the sense stage's own trip and
  then went through a delay line of 3 FO4 steps, a mux and a pulse generator, so tap 0 already came after
  the data. The detector now has a PMOS of 2 um against three NMOS in series, the first two stages of the
  delay line are plain inverters (a NAND there waited for the clear line and made one step 0.4 ns), the
  other stages lost their gate loads (steps of 0.21 to 0.27 ns at ss, -40 C, 70 to 80 ps at ff), and the
  pulse lost its padding capacitors. The detector still trips at only 0.58 to 0.60 VDD; a longer NMOS
  lowers the trip at ss. A three-stage pulse did not swing SAE fully at tt, so the pulse keeps five
  stages, about 6 FO4.
- **Calibration still passed at tap 0 after that rebuild.** A split of one calibration read at tt put the
  word line 0.62 ns before SAE at tap 0: 0.17 ns to the replica's trip, 0.10 ns in the detector, 0.16 ns in
  the mux and 0.19 ns in the pulse gate and SAE driver, while the fixed row's sense master settled 0.12 ns
  before SAE. Four stages after the detector cost about as much as the data bitline itself, so no
  four-finger replica could lead by a tap. Fixed by a replica of eight fingers with a 9.6 um foot, a wider
  detector PMOS, a mux, pulse gate and SAE driver sized for speed (the driver at minimum length, a quarter
  of the long device's gate load), tap stages with short pull-ups, and fixed rows slowed by a minimum-width
  RX. The first passing tap is now 2 to 3 at the corners (attempt 2 in the attempts note). The short
  pull-ups added about 130 nA of timer leakage at ff.
- **No read happened at any corner or crossing.** With a foot line per column the array had 102 ports.
  ngspice turned the 101st node of the array instance inside ``alym`` into a parameter reference, so the
  cells' VDD became a node named ``{vdd}`` that nothing drove (seen with ``listing e`` in a truncated
  macro deck at ff, 0.9 V, -40 C: every cell node at 0 V, no bitline discharge, FAIL at tap 7). The
  standalone array and the leakage bench, at the top level of their decks, were not affected. The data
  columns now share one foot line, and the array has 87 ports.

## Benches and build

- **The standby bench stopped with "timestep too small" on the extracted array.** At ff, 38.6 ns into the
  run (calibration), ngspice gave up at the bench's own clock buffer with the 2 ns maximum step that the
  stretches of stopped clock had used (`.ci/run` of commit 5779938). At a 500 ps step the bench cost about
  4700 s of CPU and stopped again, at 16.6068 us, 2.8 ns after the clock edge of the fifteenth read of the
  read-back after the stretches (`signoff sim signoff/alym.toml standby --corner ff`, sources of commit
  d44c17e; this is what failed the CI of that commit). Copies of that deck, changed only in the maximum step
  and the options, were then run to find the cause (2026-12-25, scratch folders, one ngspice thread each):
  - Every stop fell 2.6 to 2.8 ns after the clock edge of a read, where the replica bitline is being
    precharged back through about 1.1 V (a copy that saved the control and timer nets, stopped at 38.6 ns),
    in the calibration reads or in the read-back. The reported node changed from run to run (the bench's
    clock buffer, CLK, PCHB, the read latch RBUSY), and the step had fallen to 1e-20 to 1e-22 s.
  - At the default tolerances (abstol 1 pA, vntol 1 uV) a 2 ns step stopped at 38.6 ns with gear, with
    `itl4=100` and with the Sparse solver in place of KLU; trapezoidal integration and an ideal clock
    source in place of the clock buffer stopped in the supply ramp; `rshunt=1e12` stopped at 38.6 ns.
  - Loosening abstol to 100 pA or vntol to 10 uV alone still stopped at 38.6 ns. Both together carried a
    2 ns step through calibration, the writes and all four stretches, in about 2400 s of CPU, but the
    read-back still stopped: at the fifteenth read with 4 us stretches, at the seventh with 2 us. With the
    same tolerances a 500 ps or 1 ns step stopped at 62.7 ns (calibration), and a 10 ns step at the
    seventh read of the read-back.
  - In the read-back every stop fell on the read of row 14 (after row 13) or of row 6 (after row 5): with
    4, 3 and 2.5 us stretches at the fifteenth read, with 2 us at the seventh. Both reads change A0 from 1
    to 0 and A1 from 0 to 1 at once; the decoder's response to that change was not split.
  - The macro, access and timing benches, at 100 ps and 50 ps steps, had never stopped at any corner until
    then (the macro bench at ff later did, on the branch reset-fix; see the hang at reset release above).
  The cause inside the simulation was not found then (see the setting below). The standby bench then ran
  at a 2 ns step with abstol 100 pA and vntol 10 uV and ended with the last stretch, measuring the four
  standby states and reading nothing back. In the run that read back fourteen rows before it stopped, every row read right.
  - A time grid then carried the reads (2026-12-26, `signoff sim signoff/alym.toml standby --corner ff` on
    a copy of the sources with all 0s read back after the first pair of stretches and all 1s after the
    second): an unloaded pulse source with a corner every 300 ps while the clock runs makes each corner a
    breakpoint, so the step there stays near 70 ps, with the default tolerances and a 2 ns maximum step in
    the stretches. It read all 32 rows right, with 2.532 uA worst (all 0s, clock high), but took about
    3300 s of CPU, which would make it the longest bench of CI and put CI over an hour. With a corner every
    600 ps and a 20 ns maximum step it stopped with "timestep too small" at 16.63 us, in the last read-back.
  - On the branch reset-fix (the calibration logic's fix above), the bench at its bare 2 ns step with the
    looser tolerances stopped with "timestep too small" at 1.76 ns, in the supply ramp (node xctrl.dd1).
    The branch's bench keeps the 300 ps grid while the clock runs, a 5 ns step in the stretches and the
    default tolerances, reads nothing back and samples Q - QB of all 256 data cells at the end of each
    stretch: 2.574 uA worst, no cell on the wrong side, every cell at 1.320 V, about 2000 s of CPU (2400 s
    with a 2 ns step in the stretches). It is not in the product, with the fix.
- **Why ngspice stopped, and the setting that carries the benches.** When Newton's iteration fails on a
  step, ngspice 45 steps time back, divides the step by eight and retries, but starts the retry from the
  failed iterate. The built-in MOS models have a history-based starting guess on a retry; the kit's models
  come through OSDI, whose loader has none, so every retry fails again, down to the minimum step. The
  node that ngspice names is only the first unconverged node in node order, which is why it moved from run
  to run. The trigger in every stop that was split was a long step across the replica detector's switching
  while the replica bitline is precharged back, 2.6 to 2.8 ns after a read edge at ff. A step there can be
  kept short in two ways, and both carried the macro bench at ff on the first form of the reset repair
  with 0 bit errors: an unloaded source with a corner every 50 ps from 1.5 to 4 ns after each rising edge
  (tap 4, first passing tap 3, as without it), and `.option trtol=1` (tap 3, first passing tap 2). They
  cost 58% and 73% more CPU (4406 s and 4830 s against about 2790 s; the CPU-time note). On every
  macro-level bench that would put CI well over an hour, and the run without either did not stop, so the
  configuration keeps its options (reltol 1e-3, gear, KLU) and the macro-level benches their 100 ps or
  50 ps step. The standby bench's 2 ns step spans the restore, so it alone carries the window, and it now runs at
  the default tolerances and reads every row back. (Since commit 64751bc a gated sine on an RC of its own
  holds its step near 100 ps while the clock runs, in place of the window; next items.) The macro bench at the 1.32 V crossings is the evidence
  that the default carries beyond the sign-off corners (the "Corner crossings" note). Neither change
  removes the mechanism: each only makes a long step across the detector's switching unlikely.
- **CI ran past its 7200 s, and a submission did not land.** The CI service's run of commit 0cfa65d (the
  two-tap code; its commits after 3610416 changed only documents) did not end within 7200 s, against
  6591 s for the local `.ci/run` of 3610416, which shared the cores with the drift record at the lowest
  priority. The simulations cost about 34,000 s of CPU on 8 cores, the standby bench (4820 s) started
  1582 s in and ended alone, and the same bench deck costs up to 1.5 times as much from one day to the
  next on this kind of machine (the timing bench at ff: 986 s in that run, 1476 s on 2026-12-27, with the
  same deck but its words). Cut by construction, not by easing a row (CPU-time note, commit 64751bc): the
  macro bench's three passes became one march of five writes and reads a row (80 accesses in place of 96);
  the macro, access and energy benches start on the second rising edge after READY instead of after a
  fixed window of 20 clocks, and allow the specification's 32; the reset bench ends two clocks after READY
  after its last release; the standby bench's window of breakpoints became a gated sine; and the reset
  bench runs before the timing bench. The `.ci/run` of 64751bc still took 6962 s on a slow day: the
  standby bench, now about as dear a clock as before but with its step short over the whole 8 ns clock,
  ended alone 1021 s after every other run. The next commit runs the standby bench's accesses, the macro
  bench at tt and ff and the reset bench at ff at the minimum period of the ports' table (5 ns from
  1.2 V up), releases RST_N every 8 clocks instead of 9, averages the read energy over four reads, and
  runs the macro's sign-off 10 runs at a time on 8 cores, so that the standby bench starts sooner. Its
  whole `.ci/run` was not run. The sign-off is now planned in clocks, 667.5 in all and none over 90, and
  the `.ci/run` of commit f684209 took 2657 s (CPU-time note).
- **A bench that waited for READY lost its inputs' breakpoints.** The accesses of the macro, access and
  energy benches now start at a time that the control section finds (READY), by moving each input source's
  delay with `alter @vX[td]`. ngspice sets a PWL source's breakpoints one corner ahead as it passes each
  one, so after the move none of the moved corners is a breakpoint (a deck of one RC: a corner 0.5 ns off
  at a 1 ns maximum step). The inputs change 0.2 ns after a clock edge, which stays a breakpoint, so the
  step there is already short and an input's ramp is off by tens of ps at most, which no figure of those
  benches reads. The macro bench, whose inputs now move at their setup and hold limits once READY is seen,
  carries an unloaded source with a corner at every setup and hold instant from the start instead.
- **The drawn array's write bench let the bitline under test float.** It ramped WBL and WBLB through a
  kit buffer whose ground pin carried the ramp, so until the ramp had fallen a threshold below VDD the
  buffer's output NMOS was off and the bitline floated inside it. The bitlines of the far cell are now ideal
  sources at the array's ports (`signoff sim signoff/alym_array.toml write`, 2026-12-25): margin tt 560.0,
  ss 242.4, ff 863.3, sf 259.8, fs 441.1 mV, against 557.0, 241.7, 838.5, 259.0 and 437.3 mV with the buffers.
- **The DC operating point of the whole macro failed.** Gmin and source stepping both failed after about
  three minutes, and the transient operating point then gave no solution. The macro-level benches now
  ramp both supplies from 0 V in 2 ns with every node at 0 V (uic), as at power-up, with RST_N low.
- **Netlists came out with missing symbols.** The shell's PDK variable named another kit, so xschem read
  the wrong symbol library and wrote "IS MISSING" devices. The Makefile now sets PDK itself and refuses a
  netlist with unresolved symbols.

- **The rebuilt reset bench's first run at ss failed its own check.** It ended 0.2 ns after the clock
  source's last edge, but the CLK pin lags its source by 0.29 ns at ss, so the edge at which the last read's
  data is due never crossed VDD/2 in the waveform. The waiting benches now end 0.5 ns after that edge.
- **The energy bench printed a figure with no reads behind it.** With READY never rising it printed
  `read_pj = -1`, with the window past the end of the run `-0`, and with fewer reads inside the window it
  still divided by four (design review, row 42). It now prints `read_pj` only when READY is high at the
  first read and the run reaches the edge after the last, and otherwise no figure, which fails the row.

## Standby

- **Standby current was 3.29 uA at ff against 3 uA, and the bench saw the better data state.** The array
  held what it powered up with, and the windows of 75 ns started before the gated logic's supply VDDF had
  settled. The bench now writes all 0s, stops the clock low and then high for 4 us each, writes all 1s and
  stops it again, and averages the last 1 us of each stretch; it prints the largest of the four and reads
  every row back. In its first run (write bitlines already floating, before the feet below) VDDF moved by
  0.04 to 2.6 mV across each window, and the worst figure was 3.30 uA with all 0s and the clock high.
- **Write bitlines held at VDD leaked into every cell node at 0.** Each 0.15 um write access device leaks
  about 2 nA at ff with full VDD across it. The write drivers now release both bitlines while WEN is low,
  through a series pull-up whose enable device is 1.2/0.25 um, so an idle bitline floats at the level its
  own leakage sets. The leakage bench gives 0.16 to 0.17 uA for the 16 drivers and their columns' write
  side, against 0.19 to 0.33 uA with a single 0.9 um pull-up of minimum length.
- **Read stacks of cells holding 0 leaked from the precharged read bitlines.** With all 0s stored, the
  17 read bitlines drew 0.77 uA at ff (leakage bench), 0.20 uA of it through the four-finger replica. The
  RD sources of every column now sit on a foot line that an NMOS in ``alym_precharge`` (1.2 um per data
  column, 4.8 um for the replica) pulls to VSS only while PCHB is high, that is during a read. In standby
  the foot line rises until the stacks cut off, and the read bitlines draw 0.05 uA.
- **The input latches' calibration mux leaked in 25 latches that never use it.** Those latches are now
  ``alym_inlatch_plain``, an inverter in place of the AOI22, which saved about 0.1 uA at ff.
