# ALYM

ALYM is a 16-word by 16-bit synchronous SRAM macro for a microcontroller on IHP SG13G2, built from sg13_lv
devices only. It runs from one supply of 0.9 to 1.32 V over -40 to 125 C. The cell is the read-decoupled
8T cell, and each row is one word, so no cell is ever half-selected.

The read timing is what sets the design apart. A replica read bitline, loaded like a data column, discharges
through a replica cell on the same read word line as the accessed word, at the far end of that word line,
with eight times a cell's read current. Its discharge starts a delay line with eight taps, and the selected
tap fires a short sense-enable (SAE) pulse. At reset, a SystemVerilog state machine reads two hard-wired
words at each tap, picks the fastest tap that reads both correctly and adds one tap of margin, saturating
at tap 7, so that the code holds as the temperature drifts. The hard-wired rows read through a stack of
three devices whose middle one is 0.35 um long, so they read 1.67 times slower than a data cell at -40 C
and 1.94 times slower at 125 C (ss, DC currents), about as slow as the slowest of 512 data cells under
mismatch at -40 C, and the data need no margin of their own. The sense timing therefore follows process, supply and temperature through the replica.

## Block diagram

```
          A[3:0] CE WE D[15:0]              RST_N --> alym_rstsync (released on a falling CLK edge)
                 |                                         | RSTS_N
 CLK --> alym_ctrl <--- alym_inlatch <--- alym_cal (SystemVerilog, kit cells)
            |  |  \           |           behind alym_calpower --> READY FAIL TAP[2:0]
            |  |   \          v                         ^ Q[15:0]
            |  |  alym_decoder -> alym_wldrv x34 (RWL 0..17, WWL 0..15)
            |  |                      |
            |  |   +------------------v-----------------------------------+
            |  |   | alym_array: 16 data rows + fixed rows A and B         |
            |  |   | 16 data columns + 1 replica column at the far end     |
            |  |   +------------------------------------------------------+
            |  |      | RBL x16        | WBL, WBLB x16     | replica RBL
            |  +-> alym_precharge x17   alym_wdrv x16        v
            +---> alym_sense x16 <--- SAE pulse --- alym_sae_timer (8 taps)
                      |
                      v
                   Q[15:0]
```

## Results

The figures below come from `signoff run` on `signoff/alym_array.toml` and `signoff/alym.toml` inside
`.ci/run` on a clean clone of commit f684209, on 2026-12-27 (exit 0, wall time 2657 s, 17,672 s of ngspice
CPU, the machine to itself; CPU-time note). The `.ci/run` of commit b48f5f5 before it gave the same figures. Corners are the specification's: tt 1.2 V 27 C; ss 0.9 V
-40 C; ff 1.32 V 125 C; sf 0.9 V -40 C; fs 0.9 V 125 C. Every macro bench ran the extracted array, with the
other blocks as schematics (the sign-off table calls such a figure "on the schematic"). The hold and write
benches simulate one cell alone and do not use the array. Every figure of a macro-level bench is with each output (Q,
READY, FAIL, TAP) driving one sg13g2_inv_1 input and 5 fF. The drawn array passed (SIGNOFF PASS); the macro
run ended SIGNOFF OPEN, with every failing row on the pending list.

| Row | Limit | Result | Run | Status |
|---|---|---|---|---|
| function_typical | 0 bit errors | 0 | macro bench, tt | met |
| checkerboard | 0 bit errors | 0 at each of tt, ss, ff, sf, fs | macro bench, all five corners, at the input timing limits | met |
| calibration_clocks | at most 32 | tt 9, ss 9, ff 11, sf 9, fs 7 | macro bench, all five corners | met |
| calibration_range (project row) | first passing tap 1 to 6 | tt 2, ss 2, ff 3, sf 2, fs 1 (taps chosen 4, 4, 5, 4, 3) | macro bench, all five corners | met |
| access_time | at most 6 ns | 5.060 ns at -40 C (tap 5), 4.204 ns at 125 C (tap 4); narrowest SAE pulse 0.838 and 0.775 ns | access bench, ss at 0.9 V | met |
| access_time_typical (stretch) | at most 3 ns | 1.679 ns (tap 4) | access bench, tt | met |
| hold_margin | at least 120 mV | worst 245.1 mV (ff); tt 344.6, ss 387.5, sf 360.8, fs 259.1 | hold bench at 0.9 V, 50 mismatch samples a corner | met |
| write_margin | at least 150 mV | worst 183.75 mV (ss) | write bench, both polarities, 50 mismatch samples a corner | met |
| write_margin of the drawn array | at least 150 mV | 242.4 mV (ss) | array write bench on the extracted array, far cell, both polarities, bitlines driven from ideal sources at the ports | met |
| standby_current | at most 3 uA | 2.541 uA (all 0s, clock high); all 0s low 2.492, all 1s low 2.483, all 1s high 2.527 | standby bench, ff, all 0s and all 1s, clock stopped low and high | met |
| standby_retention (project row) | 0 cells | 0: every cell held at 1320 mV or more at the end of the four stretches and after the reads | standby bench, ff, Q - QB of all 256 data cells | met |
| standby_readback (project row) | 0 bit errors | 0 in the four reads after the stops | standby bench, ff | met |
| timing_limits (project row) | 0 bit errors | 0 at ss and at ff | macro bench at the limits of the ports' timing table | met |
| timing_applied (project row) | at most 0.05 ns | worst 0.043 ns (sf); tt 0.010, ss 0.029, ff 0.013, fs 0.029 | macro bench, pins against the ports' timing table | met |
| reset_release (project row) | 0 hangs | 0 of 6 releases at ss (19 requested reads) and at ff (21) | reset bench, ss and ff | met |
| warm_reset (project row) | 0 bit errors | 0 at ss and ff; VDDF drained to 2.6 and 4.4 mV, the same tap chosen as cold (4 and 5) | reset bench, ss and ff | met |
| read_energy | at most 2 pJ | 1.697 pJ (four reads) | energy bench, tt | met |
| model_agreement | at most 15% | not built | - | pending |
| logic_bench, logic_reset | 0 | not built | - | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | not built | - | pending |

The leakage bench at ff (`signoff sim signoff/alym.toml leakage --corner ff` on the sources of commit
53975da, extracted array) puts the blocks' worst states at 2.47 uA, of which the reset synchroniser draws
33 nA with the clock low (leakage note).

`make mismatch` has not run whole on the current sources (signoff/pending). With the fixed rows' RX at
0.37 um (commit 081ca97), the access bench at ss, 0.9 V, -40 C under mismatch gave 5.088 to 5.573 ns in
the fourteen samples that finished, each under the 6 ns limit, at taps 5 to 7; its last whole run, with
RX at minimum length, read every word right in 20 of 20 samples of both benches. The drift record
calibrated at ss, 0.9 V, 125 C on nominal devices (code 5, first passing tap 4) and read rows 0 and 15 at
-40 C with that code: each of the 20 mismatch samples read both rows right at code 5 and down to
code 3 at least. At the six combinations of process and supply where the first
passing tap moves with temperature (by one tap each), a code chosen at one end read right at the other in each of the twelve
cases. The "Mismatch record", "Drift
record" and "Corner crossings" notes in `doc/` give the runs.

The read and write plots below come from the macro bench at tt in the `.ci/run` above (`python3
tools/plot_waves.py` on its waveform). The layout plot is the drawn array (`make layout-picture`).

![Read of row 1 at tt](doc/read_tt.png)
![Write of row 1 at tt](doc/write_tt.png)
![The drawn array](doc/array_layout.png)

Figures come from ngspice with the calibration logic simulated as the kit's standard cells. Rows that are not
met, or whose bench is not built yet, are listed with their reason in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | a rising edge starts an access |
| RST_N | input | asynchronous reset, active low; it reaches the control within 1.5 ns at 0.9 V (0.5 ns at 1.32 V) without waiting for the clock, and also ends any access left in progress at power-up; its release reaches the macro on the second falling edge of CLK and starts calibration one clock later |
| CE | input | access enable, sampled at the rising edge; ignored while READY is low |
| WE | input | 1 writes, 0 reads, sampled at the rising edge |
| A[3:0] | input | word address, sampled at the rising edge |
| D[15:0] | input | write data, sampled at the rising edge |
| Q[15:0] | output | read data, valid before the next rising edge and held until the next read |
| READY | output | calibration done |
| TAP[2:0] | output | sense-enable tap chosen by calibration |
| FAIL | output | set with READY when no tap read both fixed words |
| VDD, VSS | supply | 0.9 to 1.32 V |

Inputs pass through latches that are transparent while CLK is low and the previous access has ended, so the
address is decoded in the low phase. The limits below are at the macro's pins and come from the search runs
recorded in the "Input timing" note in `doc/` (sections "Search runs" and "The 1.2 V column at ss, -40 C"),
with the margins stated there. The 0.9 V column holds from 0.9 V up to 1.2 V and was measured at ss, 0.9 V,
-40 C. The 1.2 V column holds from 1.2 V up and was measured at ss, 1.2 V, -40 C (a copy of the macro bench
passed with the period, low time and setup 0.5, 0.3 and 0.2 ns tighter) and at tt, except hold, which binds
at ff, 1.32 V, 125 C. The macro bench runs its march at these limits at every sign-off corner.

| Parameter | 0.9 V to 1.2 V | 1.2 V and above | Set by |
|---|---|---|---|
| minimum clock period | 12 ns | 5 ns | passes at 10.5 ns, fails at 9.5 ns (ss, run 3); passes at 4.5 ns (ss, 1.2 V, run 6) and 3.5 ns (tt, run 4) |
| minimum low time | 5 ns | 2 ns | passes at 4.0 ns, fails at 3.2 ns (ss, run 3); passes at 1.7 ns (ss, 1.2 V, run 6); passes at 1.4 ns, fails at 1.1 ns (tt, run 4) |
| minimum high time | 4 ns | 2 ns | passes at 3.5 ns (ss, run 3) and 1.5 ns (tt, run 4); not searched |
| input setup to the rising edge | 1.5 ns | 0.8 ns | WE: passes at 1.29 ns, fails at 1.09 ns (ss, run 3); all inputs pass at 0.60 ns (ss, 1.2 V, run 6); WE passes at 0.43 ns, fails at 0.33 ns (tt, run 4) |
| input hold after the rising edge | 0.2 ns | 0.2 ns | A: passes at 0 ns, fails at -0.03 ns (ff, run 2); passes at -0.03 ns (ss, run 1) |
| RST_N low time | 1.5 ns | 0.6 ns | a pulse at the pin from 0.60 ns at ss and from 0.25 ns at ff cleared the synchroniser; shorter ones left a runt on its output or a release off the falling edge (review decks of the synchroniser, 2026-12-26; design review, finding 29) |

## Benches

The macro-level benches (`benches/`, written by `benches/gen_benches.py` from the pin sequences in
`tools/alym_stimulus.py`) ramp the supply from 0 V with every node at 0 V and RST_N low, release RST_N
after the second clock edge, and read the pins' waveforms with `tools/check_waves.py`. The macro, standby
and reset benches clock at the minimum period of the ports' table (12 ns below 1.2 V, 5 ns from 1.2 V up);
the access and energy benches at 12 ns and 8 ns. The macro, reset and energy benches step at 100 ps at most,
the access bench at 50 ps.

- The macro, access and energy benches wait for the macro's READY: their control section finds READY's
  rise while the run goes, starts the inputs of the first access on the next rising edge, and ends the run
  just after the edge at which the last read's data is due. They allow the 32 clocks of calibration that
  the specification gives.
- The macro bench writes the checkerboard to every row going up, then reads each row and writes its
  inverse going up, then reads each row going down (64 accesses), with two idle clocks (CE low) before
  the downward read of row 8. It runs at the limits of the ports' table: the clock at its minimum period
  and low time, and every latched input moved to its next level at the setup limit and to the inverse of
  that level at the hold limit. D carries the last written word through the reads, so that each D pin
  leaves a written level at the hold limit in both directions. A CE that misses its setup or hold at the
  idle clocks writes row 8, and a read that takes the address late reads the complementary row. An
  unloaded source keeps a corner at every setup and hold instant, because a source moved while the run
  goes loses its corners as the simulator's breakpoints. The check prints the tightest setup and hold
  seen at the pins and `limits_excess_ns`, the most by which any pin in either direction, the period or
  the low time was looser than the table (row `timing_applied`).
- The march sees a row-decoder fault that selects a second row, one way or both, since the decoder's
  selects drive both ports, and two shorted word lines. A fault of one port alone that reaches one way
  into another row of the same parity is not seen when a write lands in a lower row or a read reaches a
  higher one (listed misses in `tests/test_check_macro.py`); the march of 80 accesses caught those.
- The standby bench writes all 0s to the 16 rows, stops the clock (held low 4 us, one edge with CE low,
  held high 4 us) and reads rows 0 and 15 back, then does the same with all 1s, 85 clocks in all when a
  stretch counts as 6. Standby current is averaged over the last 1 us of each stretch. At the end of each
  of those windows, and again after the two reads that follow each stop, the control section takes Q - QB
  of all 256 data cells of the extracted array into `standby_cells.txt`, and a cell fails retention when it
  is on the wrong side or under VDD/4. Each read after a stop must also pulse SAE and its own row's read
  word line, since every row holds the same word. The bench keeps fixed times (first access at edge 22),
  since its stretches are part of the clock source, and an RC on nodes of its own, driven by a gated 2 GHz
  sine, keeps the simulator's step near 100 ps while the clock runs and lets it grow to 20 ns in the
  stretches.
- The reset bench releases RST_N six times, from 0.1 ns before to 0.35 ns after a falling edge of the clock
  source, on both sides of the point where the synchroniser's first flop moves from that edge to the next
  one at ss and at ff; the check demands that RSTS_N rise with CLK low and that the releases reach it both
  one and two clocks later. After each of the first four releases calibration's first read must pulse row
  A's read word line inside its clock and leave row B's low, every later read before the cut must run, and
  RST_N falls again a quarter clock after the fifth rising edge, in the middle of a read. The fifth release
  runs a whole calibration. Once READY is high and the logic's header has switched off, a bench NMOS
  drains VDDF for two clocks, as a long standby would, and RST_N is asserted a clock later; READY, FAIL and
  TAP must still hold the result there. The last release must calibrate whole again, with as many reads and
  the same tap as the cold calibration. Four words that give each data bit its own signature are then
  written and read back, and the run ends one clock after the last read.
- The energy bench averages the supply charge over four reads of alternating checkerboard words.

## Building and testing

The flow needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Magic, Yosys with
read_slang, Icarus Verilog, patch, Python 3 with pytest, the klayout module and matplotlib (plots only), and the sign-off command
`signoff`, which the project needs as a tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic and the calibration logic, draws the array, then runs the access bench at tt (about 19 clocks, under 10 minutes on one core) and prints its figures |
| `make macro` | the same build, then the macro bench's whole march at tt (about 79 clocks, about 30 minutes) |
| `make layout` | draws the array in Magic and writes `build/layout/alym_array.gds` |
| `make check` | the project's tests, the latch-up and wide-metal rules on the drawn array, `signoff run` on `signoff/alym_array.toml` and on `signoff/alym.toml`, then prints `signoff/pending` (this is what CI runs) |
| `make mismatch` | 20 fixed-seed mismatch samples of the access and macro benches at ss, 0.9 V, -40 C, outside CI |
| `make drift` | the drift record outside CI: codes that calibration chooses at one end of the temperature range, read at the other with the code forced (`tools/run_drift.py`) |
| `make plots` | `make macro`, then the datasheet's read and write plots in `doc/` |

`.ci/run` installs what it uses and calls `make check`.

## Design files

| Path | Content |
|---|---|
| `xschem/alym_cell*.sch` | the data, fixed and replica cells, drawn by hand with wires |
| `xschem/devices/` | the other leaf blocks as device lists, one subcircuit each, with the reason for each size beside the device |
| `xschem/*.sch` | schematics of those blocks, drawn from the device lists by `xschem/gen_schematics.py` (each says so) |
| `spice/alym.spice` | the top level, written by hand |
| `spice/alym_array_drawn.spice` | the 18 x 17 array as drawn, written by `spice/gen_array.py`; the layout is matched to it, and the benches simulate the layout's extraction |
| `layout/alym_array.tcl` | the drawn array in Magic Tcl; `make layout` writes `build/layout/alym_array.gds` |
| `rtl/alym_cal.sv` | the calibration state machine |
| `rtl/alym_rstsync.sv` | behavioural view of the reset synchroniser `alym_rstsync`, for the Icarus test of the release |
| `syn/` | Yosys script and make rules that map it to the kit's cells; `tools/verilog_to_spice.py` turns the result into SPICE |
| `benches/` | sign-off decks; `macro`, `access`, `energy`, `standby`, `leakage` and `reset` are written by `benches/gen_benches.py` |
| `signoff/` | the macro's configuration (kind models), the drawn array's (kind analog), their locked limits and the pending list |
| `mismatch/` | the configuration of `make mismatch`, 20 samples of the access and macro benches at ss, -40 C |
| `tools/` | the waveform checks, the butterfly measurement, the latch-up and wide-metal rule measurement and the plot script |
| `doc/` | design review, design failures, attempts at unmet rows, leakage, corner crossings, the mismatch record, input timing, CPU times and plots |

The device lists were converted once from the first cut's schematics, which a placement script (not kept)
had typed out, and are edited by hand since.
