# Input timing

CE, WE, A[3:0] and D[15:0] pass through latches in front of the control, the decoder and the write
drivers. The latch enable LOPEN is the NOR of CLK and the two access latches of `alym_ctrl` (RBUSY,
WBUSY), so the input latches are transparent while CLK is low and no access is running, and they close
at the rising edge. At that edge a set pulse, from CLK to its delayed inverse (about 1 ns at ss, -40 C),
starts a read or a write from the latched CE and WE, and the row decoder works from the latched address.

Each limit is therefore set by a path inside the macro:

- **Setup** is set by WE. Its latch has the calibration mux, an AOI22 with minimum PMOS at L 0.25 um,
  so the pin takes 1.2 to 1.3 ns at ss, 0.9 V, -40 C to reach WE_L. WE_L must settle before the set
  pulses start, about 0.2 ns after the edge, or a read starts as a write (or nothing starts). The
  address needs less, since the decoder settles 1.6 ns after the pin and the read word-line enable rises
  1.17 ns after the edge. D needs about 0.14 ns, just enough to reach the latch before it closes.
- **Hold** is set by the latch closing. LOPEN falls 0.26 ns after the CLK pin at ss and 0.07 ns at ff. An
  input that moves at the edge still has its input inverter to pass, and the hold needed came out at
  about 0 at ff and slightly below 0 at ss.
- **Low time** is set by the latch opening. LOPEN rises 1.44 ns after CLK falls at ss, -40 C, and WE_L
  follows LOPEN by another 2.1 ns, more than it takes from the pin through an open latch. A low time under
  about 3.5 ns at ss leaves WE_L late at the next edge.
- **Period** is set by the write. WBUSY holds until 6.4 ns after the edge at ss, -40 C (the read's RBUSY
  until 6.0 ns), LOPEN rises 1.57 ns after it and WE_L 2.1 ns after that, which gives about 10 ns.
- **High time** was not searched. High times of 3.5 ns at ss and 1.5 ns at tt ran in the period sweeps
  below and passed. The set pulse lasts about 1 ns at ss, and a shorter high time would cut it.

## Limits

Times are at the macro's pins, at half the supply, with the benches' kit buffers driving the pins
(sg13g2_buf_4 on CLK, sg13g2_buf_1 on each input, 100 ps source ramps).

| Parameter | 0.9 V | 1.2 V and above | Measured at 0.9 V (ss, -40 C) | Measured at 1.2 V (tt, 27 C) or 1.32 V (ff, 125 C) |
|---|---|---|---|---|
| minimum clock period | 12 ns | 5 ns | passes at 10.5 ns, fails at 9.5 ns (run 3) | passes at 3.5 ns at tt, the shortest run (run 4) |
| minimum low time | 5 ns | 2 ns | passes at 4.0 ns, fails at 3.2 ns (run 3) | passes at 1.4 ns, fails at 1.1 ns at tt (run 4) |
| minimum high time | 4 ns | 2 ns | passes at 3.5 ns, not searched (run 3) | passes at 1.5 ns at tt, not searched (run 4) |
| input setup to the rising edge | 1.5 ns | 0.8 ns | WE passes at 1.29 ns, fails at 1.09 ns (runs 1 and 3) | WE passes at 0.43 ns, fails at 0.33 ns at tt (run 4) |
| input hold after the rising edge | 0.2 ns | 0.2 ns | A and WE pass at -0.03 ns, fail at -0.16 ns (run 1) | A passes at 0 ns, fails at -0.03 ns at ff (run 2) |

At 0.9 V the limits lie above the last passing value by 1.5 ns on the period, 1 ns on the low time and
0.21 ns on setup. The hold of 0.2 ns lies 0.2 ns above the last passing value at ff, the worse of the two
supplies. The 1.2 V column was measured at tt and ff only, since no slow corner at 1.2 V is in the
sign-off set, so its margins are wider: 1.5 ns on the period, 0.6 ns on the low time and 0.37 ns on
setup. The high times are above the shortest that ran, and no failing high time was looked for.

## Search runs

Each search run is a scratch deck made of the first lines of the macro bench's sign-off deck (models,
options, temperature, supply and the netlists of commit 8bb29d9, whose circuits this commit still has)
and a bench written with `benches/gen_benches.py`'s functions, with a clock and input waveforms of its
own. The first access is at edge 8 (READY rose after edge 4 in every run), the maximum step is 100 ps, and
each run is one ngspice process on one thread. Setup and hold were set at the sources; the figures here
are at the pins, where the inputs led the clock by 86 ps at ss, 32 ps at ff and 34 ps at tt. Between its
hold and setup times each input carried the inverse of its next level.

| Run | Corner | Clock | What was swept | Result | CPU time |
|---|---|---|---|---|---|
| 1 | ss, 0.9 V, -40 C | 12 ns, low 4 ns | D setup per bit (-0.11 to 0.64 ns); D hold per bit (-0.24 to 0.21 ns); A, CE and WE setup per read (2.09 to 0.39 ns); A, CE and WE hold per read (0.21 to -0.15 ns) | D fails up to 0.09 ns, passes from 0.14 ns. WE passes at 1.19 ns, fails at 0.99 ns (the read started nothing, or wrote). Hold passes at -0.03 ns; at -0.09 ns a wrong read word line crossed half supply but the word was right; fails at -0.16 ns | 1057 s |
| 2 | ff, 1.32 V, 125 C | 8 ns, low 2.5 ns | D setup per bit (-0.12 to 0.33 ns); D hold per bit (-0.18 to 0.12 ns); A, CE and WE setup per read (1.03 to 0.13 ns); A, CE and WE hold per read (0.17 to -0.07 ns) | D setup fails at 0.03 ns in one word of four, passes from 0.06 ns. D hold fails up to -0.04 ns, passes from -0.02 ns. WE setup passes at 0.33 ns, fails at 0.23 ns (the read wrote). A hold passes at 0 ns, fails at -0.03 ns (the read took the inverse address) | 1204 s |
| 3 | ss, 0.9 V, -40 C | write and read of one row per step | setup 1.49 to 0.89 ns at 12 ns; period 10.5 to 8.5 ns with a 3.5 ns high time; low time 3.2 to 2.0 ns at 12 ns | setup passes at 1.29 ns, fails at 1.09 ns. Period passes at 10.5 ns, fails at 9.5 ns (the read after the write wrote, WE_L fell 0.58 ns after the edge). Low time fails at 3.2 ns and below, and passed at 4.0 ns in the setup steps | 755 s |
| 4 | tt, 1.2 V, 27 C | as run 3 | setup 0.63 to 0.33 ns at 8 ns; period 5 to 3.5 ns with a 1.5 ns high time; low time 1.4 to 0.7 ns at 8 ns | setup passes at 0.43 ns, fails at 0.33 ns. Period passes down to 3.5 ns, where WE_L fell 51 ps before the edge. Low time passes at 1.4 ns, fails at 1.1 ns | 788 s |

Run 1's D hold steps were lost, because the reads that should have shown them were the WE setup steps
that failed. Run 2's D hold steps and the A hold steps of runs 1 and 2 carry the hold limit.

## The march at the limits

The macro bench (`benches/macro.sp`, written by `benches/gen_benches.py` from `macro_ops` in
`tools/alym_stimulus.py`) runs its march of the checkerboard and its inverse at the limits of this table at
every sign-off corner, so the row timing_limits (ss and ff) and the checkerboard row (every corner) are
judged at the limits. The separate timing bench of earlier commits is gone, and its data-bit signature
words are read after the warm reset in the reset bench.

- The clock runs at the minimum period and low time of its supply from the supply ramp on. Below 1.2 V
  the 0.9 V column applies, from 1.2 V up the faster one.
- Between its hold time after one edge and its setup time before the next, each latched input carries the
  inverse of the level due at the next edge, so a latch that closes early or late takes a wrong level.
  D carries the last word written through the reads, so each D pin leaves a written level at the hold
  limit in both directions.
- The address changes on every edge, and the rows at complementary addresses hold complementary words, so
  an address latched late or early reads the complementary row.
- Two edges with CE low present a write of the checkerboard word into row 8, whose inverse the next read
  expects, so a CE that misses its setup or hold at either edge shows.
- The input sources move 86 ps (below 1.2 V) or 32 ps (from 1.2 V up) later than the limits, the lead of
  the input pins over the clock pin in the search runs, so the limits hold at the pins. The inputs start
  once READY is seen, by whole clocks, and an unloaded source keeps a corner at every setup and hold
  instant so that the simulator still steps onto them.

`tools/check_waves.py macro` prints the tightest period, low time, setup and hold found at the pins over the
accesses, and `limits_excess_ns`, the most by which the period, the low time, or any pin's setup or hold in
either direction was looser than the table. The row timing_applied holds that to 0.05 ns at every corner.

The figures below come from the `.ci/run` of commit f684209 (CPU-time note; that of b48f5f5 gave the same). The pins differ from the limits
where the lead of the input pins over the clock pin differs from the 86 ps or 32 ps that the sources allow
for: by up to 32 ps on setup and 18 ps on hold at fs, where the buffers are fastest at 0.9 V.

| Corner | bit_errors | period_ns | low_ns | setup_ns | hold_ns | limits_excess_ns |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0 | 4.997 | 2.004 | 0.799 | 0.1901 | 0.0099 |
| ss, 0.9 V, -40 C | 0 | 12 | 5.021 | 1.496 | 0.1944 | 0.0290 |
| ff, 1.32 V, 125 C | 0 | 4.998 | 2.007 | 0.797 | 0.1947 | 0.0128 |
| sf, 0.9 V, -40 C | 0 | 11.99 | 5.032 | 1.479 | 0.2022 | 0.0434 |
| fs, 0.9 V, 125 C | 0 | 12 | 5.011 | 1.468 | 0.2182 | 0.0293 |

## The 1.2 V column at ss, -40 C

The 1.2 V column was first measured at tt and ff. At ss, 1.2 V, -40 C two scratch copies of the macro
bench's sign-off deck were run on 2026-12-27 (sources of commit 3f25367, whose march had one idle clock and
D at 0 on reads; one ngspice thread each, beside six other runs):

| Run | Clock | Setup at the pins | Result | Wall time |
|---|---|---|---|---|
| 5 | 5 ns, low 2 ns (the column) | 0.8 ns | stopped at 283.7 ns with "timestep too small" (node xalym.xctrl.clkdb, 1.2 ns after the edge of the read of row 14); see the corner crossings note | 30 min to the stop |
| 6 | 4.5 ns, low 1.7 ns | 0.600 ns (hold 0.186 ns) | 0 bit errors, tap 4, first passing tap 2, calibration 9 clocks | 38 min |

Run 6 passes at a period 0.5 ns, a low time 0.3 ns and a setup 0.2 ns tighter than the column, so the 1.2 V
column holds at ss, -40 C with that margin. The hold limit is set at ff, where it binds. The 0.9 V column
holds from 0.9 V up to 1.2 V, and the benches take the faster clock only from 1.2 V.
