Design review
=============

The plan was read by reviewers who had no part in it, and later by a second reading of the plan and the
specification. Findings 1 to 12 are failing cases worked by hand. Findings 13 to 15 and 22 to 23 come from
a review of the first cut, which reran its benches. The changed plan for the read path, standby and the
fixed cells then went to another reviewer, who worked findings 16 to 21 with short decks of stand-in
blocks (the new timer was not built yet) and by hand. Finding 24 is a failing sample of the mismatch
runs. Findings 25 to 28 come from a third review of the drawn array and the corners, which reran CI and
split the simulator's stops with copies of the standby deck; finding 26 also holds the failure of the
first repair in the reset bench. The repaired reset and control then went to a reviewer who had no part
in them, who ran decks of the top level with the array cut to rows 0, 1, 16 and 17 and the whole replica
column (the other rows as lumped loads taken from the extraction) on the sources before the last change
of finding 26, and of the synchroniser alone; findings 29 to 31 are theirs, and their first finding is
finding 26. The table keeps what we changed and where the case is exercised in this project. Rows 32 to 38 come from a
review of the sign-off's cost, which asked for the sign-off to be planned in simulated clocks, and record the
cuts taken. A reviewer who had no part in the cut then read the restructured benches, the stimulus and the
checks, and worked failing cases through them with doctored waveforms and the project's test generators;
rows 39 to 47 are that reviewer's findings. A case marked
*open* is not covered by any run yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run here
   * - 1
     - Consecutive checkerboard writes at ss, 0.9 V. The input latches opened at the falling clock edge
       while the write word line was still on, so the next word reached the cell just written.
     - breaks function
     - Self-timed write pulse. ``alym_ctrl`` releases the write drivers and opens the latches only after its
       dummy write word line has fallen.
     - macro bench, every corner (inputs change 0.2 ns after each edge, all 16 bits toggle between rows)
   * - 2
     - Read of a 0 after a 1 at tt, code 1. SAE stayed high until the replica was restored through the whole
       tap chain, and a sense stage still open read the restored bitline as 1.
     - breaks function
     - SAE is a pulse of about 3 FO4 and ``alym_sense`` captures on its rising edge only. The pulse end drops
       the read word line and restores precharge.
     - macro and access benches (reads of 0 after reads of 1)
   * - 3
     - WE held high at the pins during reset turned every calibration read into a write.
     - calibration lost
     - While CAL is high the calibration mux in front of the CE and WE latches takes CE from the logic and
       forces WE to 0, and the decoder blanks the data rows.
     - macro bench holds CE and WE high at the pins through reset and calibration
   * - 4
     - Clock stopped high or slow at ff, 1.32 V, 125 C. Precharge stayed off for the whole high phase, the
       replica leaked to half swing, SAE fired and a sense input sat at mid-rail.
     - function and standby
     - Precharge is off only during a read, which ends itself after SAE. A cycle with CE low does nothing.
     - standby bench at ff, clock held low and held high, the larger current is printed
   * - 5
     - A calibration-only slip (fixed rows of swapped polarity, reversed Q bus) let no tap pass, code 7 was
       taken silently and every row still passed.
     - technique unchecked
     - FAIL output. The macro bench prints calibration_clocks only while FAIL stays low, and prints the
       chosen and the first passing tap.
     - macro bench. The logic bench and the planted logic fault are *open*.
   * - 6
     - Replica-to-column skew under mismatch at ss, -40 C used about 200 ps of a 280 ps tap.
     - margin near zero
     - Tap step of about 3 FO4 (0.30 to 0.43 ns at ss, -40 C).
     - *open*: the make target with 20 mismatch samples of the access and macro benches is not built yet
   * - 7
     - Standby at ff, 1.32 V, 125 C counted the calibration logic's best leakage state. Its worst held state
       put the macro at 2.8 to 3.3 uA.
     - breaks standby_current
     - ``alym_calpower`` gates the logic's supply once READY is held and keeps TAP, READY and FAIL in
       always-on latches behind isolation gates.
     - standby bench at ff, with the mapped logic netlist behind ``alym_calpower``
   * - 8
     - CPU time. A 10 ps step over the whole macro sequence was about 90 minutes a run.
     - breaks CI
     - Clock of 12 ns at 0.9 V and 8 ns above. The macro bench runs at a 100 ps maximum step, which leaves
       bit errors and the tap unchanged against a 10 ps reference run at tt (200 ps does too and saves 2%;
       400 ps does not start).
     - timed runs in "CPU time of the sign-off benches" (the 10 ps run took 7005 s of CPU, the 100 ps
       bench 1925 s), and the CI wall time that ``.ci/run`` prints
   * - 9
     - The model's access time had no clock-path term and read about 11% fast.
     - model_agreement
     - A t_clk term from the CLK pin to the word-line enable.
     - *open*: the timed model is not built yet
   * - 10
     - The self-timed access state can wake up set at power-up. Precharge is then off, no SAE edge ever
       comes, and calibration ends with FAIL.
     - hangs the macro
     - RST_N enters ``alym_ctrl`` and forces both access latches to idle (word lines off, precharge on).
     - ``tests/test_ctrl_busy_start.py``: ``alym_ctrl`` alone at tt, started read-busy with empty
       bitlines (``tests/cases/ctrl_busy_start.sp``), must return to idle while RST_N is low
   * - 11
     - The checkerboard passes with a decoder that ignores A[3:1] or with two data bits swapped, because
       equal-parity rows hold the same word.
     - lost data unseen
     - The macro bench writes a word with only bit A set to every address A and reads all 16 rows after the
       last write. Its errors add to bit_errors.
     - macro bench, every corner; the waveform check's own test plants a decoder that ignores A1
   * - 12
     - No setup, hold, minimum low time or minimum period was given, and a late address could write the
       wrong row.
     - wrong row written
     - The README's timing table gives setup, hold, low time and period found by transistor searches at
       ss and ff (``doc/timing.md``), with margin. A late WE turns a read into a write, so WE sets the setup
       limit.
     - macro bench at every corner (rows ``timing_limits`` at ss and ff, ``timing_applied``): inputs at
       exactly those limits, a new address on every edge; the model's checks come with the model
   * - 13
     - A fixed cell's latch, never written, started with both nodes equal and hung at 0.42 V, drawing about
       7.7 uA at ff.
     - breaks standby_current by chance
     - The fixed and replica cells tie each inverter's gates to a rail, so every node is held and none can
       hang.
     - leakage bench at ff (array alone, every cell node started at its idle level or at 0 V); standby
       bench at ff
   * - 14
     - The write margin was taken in one polarity, and mismatch makes the two sides of a cell differ.
     - margin unmeasured
     - The write bench flips Q from 1 to 0 through WBL, then from 0 to 1 through WBLB, on one instance, and
       prints the smaller.
     - write bench, 50 samples at each corner; array write bench on the extracted array
   * - 15
     - Standby at ff measured the power-up data state, before the gated supply settled. Every cell holding 0
       leaked from the write bitlines held at VDD and from its precharged read bitline.
     - breaks standby_current
     - Write bitlines float while idle; each column's read stacks stand on a foot line that is pulled down
       only in a read; 25 input latches lose the unused calibration mux. The bench writes all 0s and all 1s
       and waits 4 us at each clock level before it averages.
     - standby bench at ff (worst of four states; its read-back is pending, see ``signoff/pending``); leakage
       bench at ff
   * - 16
     - Second review: with the plan's pulse of about 3 FO4 into 16 sense stages, SAE peaked at 0.51 to 0.76 V
       and a read of 0 after a 1 kept Q at 1 at five corners (stand-in decks of the timer's path).
     - breaks function
     - The pulse keeps five plain stages (about 6 FO4) and a 5 um driver of minimum length; a three-stage
       pulse did not swing SAE fully at tt.
     - macro bench at every corner (reads of 0 after 1); the access bench prints the narrowest SAE pulse above
       VDD/2 and its lowest peak: 0.546 ns and 0.913 V at fs, 0.9 V, 125 C (``signoff sim signoff/alym.toml
       access --corner fs --at vdd=0.9 --at temp=125``, sources of commit 4db7913). SAE is one net in the
       macro's netlist, with its wire as a lumped 20 fF, so the far stage sees this waveform; the wire's
       resistance (a few picoseconds against that load, by a rough estimate of the row's metal) is not modelled
   * - 17
     - Second review: the data was ready 4.4 to 5.8 FO4 after tap 0, and tap 0 to SAE took 6.3 to 8.1 FO4, so
       tap 0 passed at every corner even with the plan's faster replica.
     - breaks calibration_range
     - A replica with eight times a cell's read stack, a wider detector, a mux, pulse gate and SAE driver
       sized for speed, taps of about 1.5 FO4, and fixed rows that read slower than data cells (row 18),
       which moves the first passing tap later. The first rebuild, with a four-finger replica, still passed
       at tap 0.
     - calibration_range row, macro bench at every corner: first passing tap 1 to 3 on the extracted array
       (attempt 2 in ``doc/attempts.md``)
   * - 18
     - Second review: calibration tests one cell reading 0 per column, while the slowest of 16 data cells
       sets the need; at ss, -40 C that gap reached 0.57 ns at 99.9%, and 3 to 22% of chips would read a cell
       wrong with one tap of 0.2 to 0.28 ns.
     - breaks function on a share of chips
     - A third device of minimum width (gate high) in the fixed rows' read stacks, so they read 1.39 to 1.53
       times slower than a data cell at the five corners (DC stack currents) and the tested cell is slower
       than the slowest data cell. A first version at 0.45 um gave only 1.20 to 1.29.
     - ``make mismatch`` (20 samples of the access and macro benches at ss, -40 C); *not run yet*
   * - 19
     - Second review: the plan's read budget at ss, -40 C was optimistic (replica detected 0.59 ns after RWL,
       not 0.25 ns; data at the sense master 1.67 ns, not 0.85 ns; the detector trips at 0.58 to 0.64 VDD).
     - degrades margin
     - The budget is rebuilt from simulated block delays, and no high trip is claimed from a static stage.
     - access bench split at ss, -40 C
   * - 20
     - Second review: floating write bitlines with the plan's numbers still left standby at about 3.2 uA, and
       the four-finger replica added 0.12 uA.
     - breaks standby_current
     - The read-stack foot of row 15, and a leakage table per block to choose further levers.
     - leakage bench at ff; standby bench at ff
   * - 21
     - Second review: the top level had no wire load on any global line (SAE, PCHB, RWLEN, WWLEN, WDEN, the
       latch enables, the latched inputs).
     - degrades margin, misses the estimated-load rule
     - ``cparasitic`` loads at 0.2 fF/um on each, from the array's size.
     - every macro-level bench
   * - 22
     - The leaf schematics were typed out by a script that was not kept, as labels without wires.
     - traceability
     - The cells are drawn by hand with wires; the other blocks are device lists in ``xschem/devices``,
       and ``xschem/gen_schematics.py`` draws each schematic from its list and says so in it.
     - ``tests/test_schematics_fresh.py``
   * - 23
     - One crossing beyond the sign-off corners stopped the macro bench with "timestep too small".
     - row unjudged
     - See "Corner crossings".
     - truncated macro decks at the 20 crossings of process, supply and temperature
   * - 24
     - Mismatch sample 15 of the macro bench at ss, 0.9 V, -40 C: the calibration logic held a read request
       through reset, the control's read-busy latch was set and reset at once at the edge that released
       RST_N, hung near mid-rail, and the late read left DONE high into the next read, which then never ended.
     - breaks function
     - Rows 25 and 26.
     - mismatch sample 15 of the macro bench (doc/mismatch.md)
   * - 25
     - Third review: RST_N released 0.20 to 0.25 ns after a rising CLK edge at ss, 0.9 V, -40 C started a read
       from the request held through reset, 0.30 ns after it the latch rose partly and fell back. Any
       asynchronous release can land in that window, and gating the request with RST_N moves the request
       but not the phase of the release.
     - breaks function in the field
     - ``alym_rstsync`` releases RST_N to the control, the calibration logic and its power switch on the
       second falling edge of CLK, half a clock from the rising edge that sets an access, and asserts it at
       once. The calibration logic resets into a state with no request and asks for its first read one
       clock after the release.
     - reset bench (row reset_release at ss and ff, nine release phases); ``tests/test_cal_reset.py`` (sixteen
       phases in Icarus, with a deliberate-bug copy of each block)
   * - 26
     - Third review: read-busy was cleared only by DONE's rising edge, so a set that landed while DONE was
       still high left it set with no edge to follow. Holding it clear while DONE is high removed the hang,
       but then a read whose cycle outlasted the clock dropped the next one. The first reset bench at ss
       dropped every second calibration read (DONE stayed high 7.9 ns, to 0.5 ns past the next edge: 1.6 ns
       to precharge, 1.3 ns to restore the replica to VDD/2, 1.5 ns in the detector's three-stack
       pull-down, 2.2 ns through the clear line and the pulse chain), and with DONE taken from the detector
       instead, mismatch sample 15 at ss (tap 6) still dropped every third read of the macro bench.
     - breaks function (hang), then reads at the minimum period
     - Read-busy is held clear while DONE is high, and DONE now means that SAE has fired and the replica
       bitline is still below about half supply (a NOR of the pulse chain's output and a plain inverter
       pair on the replica bitline). Precharge returns as soon as read-busy clears, without waiting for the
       word line (the column feet cut the stacks off first), and the replica's precharge device is 1.2 um.
       At ss the cycle from DONE's rise to its fall is now 3.1 ns, and read-busy is free 3.9 ns before the
       next set. A set that lands while the replica is still low is dropped; any set let through discharges
       the replica again, so DONE rises again and clears the latch.
     - reset bench at ss and ff; mismatch sample 15 of the macro bench; ``tests/test_ctrl_busy_start.py``
       (a latch found set at power-up clears itself before RST_N falls)
   * - 27
     - Third review: the tap of margin is meant to hold the code as temperature drifts, and the first passing
       tap moves by one tap between -40 and 125 C at fs 1.32 V, ff 0.9 V and ss 0.9 V. Nothing measured
       whether a code chosen at one end still reads the data rows at the other.
     - margin unmeasured
     - A forced-code access deck on a build-time copy of the top level whose tap latches take the code from
       the bench (``tools/gen_drift.py``, ``drift/alym_drift.toml``), reading rows 0 and 15 at the code and at
       each code below it in one run (``make drift``). The code is the first passing tap plus one; row 48
       gives the fixed rows' read stack that this needs.
     - the drift record (drift record note); the Icarus test of the code rule (``tests/test_cal_reset.py``)
   * - 28
     - Third review: ngspice retries a failed step from the failed iterate, and the kit's OSDI models have no
       history-based starting guess, so one failed long step across the replica's restore fell to
       "timestep too small". It stopped the standby read-back and, on the first reset fix, the macro bench at
       ff.
     - row unjudged
     - The configuration keeps its options (reltol 1e-3, gear, KLU) and the macro-level benches their 100 ps
       or 50 ps step, which carried them at the five corners; the standby bench, whose 2 ns step spans the
       restore, gets an unloaded source with a corner every 50 ps from 1.5 to 4 ns after each rising edge.
       ``trtol=1`` and the same window on the macro bench at ff each carried it too, at 73% and 58% more CPU.
     - every macro-level bench in CI (the CI run of commit d424c4d: no stop at any corner); the macro bench
       at the 1.32 V crossings (doc/crossings.md)
   * - 29
     - Review of the repair: an RST_N pulse shorter than about 0.6 ns at ss (0.24 ns at ff) pulled the
       synchroniser's output low through its NOR before the weak keeper had turned the stored node, so the
       output came back as a runt (0.36 V for 0.68 ns at 0.575 ns) or was released 3 to 5 ns after a rising
       edge with CLK high, off the falling edge. From 0.597 ns at ss and 0.2436 ns at ff the clear was whole.
     - degrades margin
     - The README's port timing now asks for RST_N low for at least 1.5 ns at 0.9 V and 0.6 ns at 1.2 V and
       above, about 2.5 times the widths that cleared. A clear that forces the stored nodes themselves is
       not built.
     - the reviewer's pulse sweeps of the synchroniser at ss and ff (1 ns after a rising edge, widths 0.05 to
       3 ns, then bisection)
   * - 30
     - Review of the repair: with the read cycle of the first repair, DONE's fall landed inside the next
       set pulse for clock periods of 12.45 to 12.6 ns at ss, tap 0, and left read-busy at mid-rail for up
       to 6.5 ns (the state of finding 24, moved to DONE's fall) before it resolved, with the read lost or
       set 0.41 ns late.
     - breaks function at those periods
     - Finding 26: DONE now falls about 4 ns before the next set at the minimum period at ss, so its fall
       meets a set pulse only at periods below the minimum. The latch still resolves either way, and
       resolves to a lost read at worst.
     - reset bench and macro bench (minimum period) at ss and ff; copies of the reviewer's forced-tap
       decks with the final control, timer and replica precharge: at tap 7 at ss, -40 C both back-to-back
       calibration reads ran and DONE fell 9.66 ns after its edge, 2.3 ns before the next (12.45 ns, and the
       next read dropped, before the last change); at tap 5 at ss, 125 C it fell at 7.9 ns
   * - 31
     - Review of the repair: at ss a release up to about 0.19 ns after a falling edge at the pin is taken at
       that edge, through the clock buffer's delay, so the synchroniser releases one clock earlier than its
       behavioural view (``rtl/alym_rstsync.sv``) says. The release is still on a falling edge.
     - style
     - Noted here; the behavioural view and its Icarus test are unchanged.
     - the reviewer's release sweeps of the synchroniser near the falling edge at ss
   * - 32
     - Review of the sign-off's cost: the sign-off simulated about 900 macro-level clocks (macro 5 x 95,
       reset 2 x 88, standby 90 and four 4 us stretches, timing 2 x 40, access 3 x 21, energy 21) at about
       20 s of CPU each on a quiet day and up to 1.7 times that on a busy one. One submission's CI passed
       7,200 s, and the standby bench, the longest run, ended the sign-off alone.
     - blocks landing
     - The sign-off is planned in clocks: at most 700 in all and no run over 90 (rows 33 to 37). The CPU-time
       note keeps one table of clocks, time points and CPU per run.
     - the ``.ci/run`` of commit f684209: 667.5 clocks, none over 90 (standby 85.5), 17,672 s of CPU, 2657 s
       of wall time (CPU-time note)
   * - 33
     - Review of the sign-off's cost: the timing bench spent 40 clocks at each of ss and ff on reads and
       writes that the macro bench's march repeats at every corner.
     - CI time
     - The macro bench runs its march at the ports' table limits: minimum period and low time, each latched
       input at the inverse of its next level from the hold limit and at that level from the setup limit,
       two idle clocks with CE low that present a write. ``timing_limits`` reads the macro bench at ss and
       ff. An unloaded source keeps a breakpoint at every setup and hold instant, since the inputs are moved
       by whole clocks once READY is seen. The timing bench's data-bit signatures move to the reset bench.
     - macro bench at every corner (setup_ns, hold_ns, low_ns and period_ns printed from the pins)
   * - 34
     - Review of the sign-off's cost: the march had 80 accesses, 16 of them writes that no read checked.
     - CI time
     - A march of 64: write up, read and invert up, read down. With checkerboard words, rows of the same
       parity differ only while the upward element inverts them, so a fault of one port alone that reaches
       one way into another row of the same parity is missed when a write lands in a lower row or a read
       reaches a higher one (row 39); both stay listed misses in the macro tests. A row-decoder fault, whose
       select drives both ports, and two shorted word lines read wrong in either direction.
     - ``tests/test_check_macro.py``
   * - 35
     - Review of the sign-off's cost: the reset bench released nine times, eight clocks apart, and demanded
       three reads each, although after the synchroniser's first flop every release runs the same
       sequence.
     - CI time
     - Releases packed around the first flop's sampling edge, each judged by its first requested read, a
       whole calibration after the last of them, then the warm reset of row 36.
     - reset bench at ss and ff
   * - 36
     - Review of the sign-off's cost: a warm reset (RST_N after READY, with the calibration logic's supply
       switched off) was run by no bench, since the reset bench released every 8 clocks and calibration
       takes 9 to 11.
     - function unproven
     - The reset bench waits for READY, asserts RST_N, releases it inside the pack of phases, and must see a
       whole recalibration with the logic's supply shown off before the assertion; accesses with
       data-bit signature words follow (row ``warm_reset``).
     - reset bench at ss and ff
   * - 37
     - Review of the sign-off's cost: the standby bench (about 114 clocks with its four stretches) read all
       32 words back at the pins and ended the sign-off alone.
     - CI time
     - Retention is judged from Q - QB of all 256 data cells at the end of each of the four stretches, and
       rows 0 and 15 are read at the pins after each stop (row ``standby_readback``): 85 clocks.
     - standby bench at ff
   * - 38
     - Review of the sign-off's cost: the ports table's 1.2 V column was measured at tt and ff only, so
       nothing covered the slow corner between 0.9 and 1.2 V.
     - datasheet unproven
     - The macro bench at ss, 1.2 V, -40 C at the 1.2 V column's limits, and a tighter scratch copy. The
       0.9 V column holds from 0.9 V up to 1.2 V, and the benches take the faster clock only from 1.2 V.
     - "Input timing" note, section "The 1.2 V column at ss, -40 C" (run 6: 0 bit errors at 4.5 ns, low
       1.7 ns, setup 0.6 ns; run 5, at the column's limits, stopped with "timestep too small", a crossing
       on the pending list)
   * - 39
     - Review of the cut: a read that also reaches a higher row of the same parity passes the 64-access
       march (0 bit errors with row 0 also reaching row 2), which the 80-access march caught; the README and
       the march's docstring claimed the opposite.
     - weakens a check
     - The claims are corrected. The row decoder's selects drive both ports, so a decoder fault reaches a
       second row for reads and writes alike, and the upward element sees it one way or the other; the
       one-way faults of one port alone stay listed misses.
     - ``tests/test_check_macro.py`` (decoder faults both ways; the two one-port cases as listed misses)
   * - 40
     - Review of the cut: with D at 0 on every read, no D pin ever fell at the hold limit (31 or 32 rising D
       moves within 1 ns of an edge at ss, no falling one), and CE never rose at it.
     - weakens a check
     - D carries the last written word through the reads, and the march idles two clocks in a row with CE
       low, so every latched pin leaves its level at the hold limit in both directions. The check prints
       ``limits_excess_ns``, the most by which any pin and direction, the period or the low time was looser
       than the table, and row ``timing_applied`` holds it to 0.05 ns at every corner.
     - macro bench at every corner; ``tests/test_check_macro.py``
   * - 41
     - Review of the cut: the printed setup, hold, low time and period were minima over every pin and no row
       bounded them, so inputs held far past the hold limit, or only WE at its setup limit, printed the
       figures of a clean run.
     - weakens a check
     - Row 40's ``limits_excess_ns`` and row ``timing_applied``.
     - macro bench at every corner
   * - 42
     - Review of the cut: the energy bench printed ``read_pj = -1`` when READY never rose and ``-0`` when the
       window fell past the end of the run, and divided by four reads when fewer lay inside it (before the cut
       too).
     - breaks a check
     - ``read_pj`` is printed only when READY is high at the first read and the run reaches the edge after
       the last; otherwise the bench prints no figure and the row fails.
     - energy bench at tt
   * - 43
     - Review of the cut: in the standby bench every row holds the same word, so the read of row 15 after a
       stop looks like a dead read or a read of the wrong row, and rows 1 to 14 were not observed after the
       clock restarted.
     - weakens a check
     - Each read after a stop must pulse SAE and its own row's read word line and leave the other's low, or
       it counts 16 bit errors; every cell's Q - QB is taken again after the reads of each stop.
     - standby bench at ff; ``tests/test_check_waves.py``
   * - 44
     - Review of the cut: a warm calibration of one read passed with any tap, and READY falling or TAP
       moving while VDDF drained passed.
     - weakens a check
     - The warm release must request as many reads as the cold one and choose the same tap, and READY, FAIL
       and TAP must hold the cold result when RST_N falls.
     - reset bench at ss and ff; ``tests/test_check_reset.py``
   * - 45
     - Review of the cut: after a cut release a read that hung after the first passed, and a switching point
       moved so that all six releases land on the same edge passed; RSTS_N was saved but not read.
     - weakens a check
     - Every read requested before the cut must run; RSTS_N must rise while CLK is low, and the releases
       must reach it both one and two clocks later, or the check stops with an error.
     - reset bench at ss and ff; ``tests/test_check_reset.py``
   * - 46
     - Review of the cut: two calibrations of the specification's 32 clocks overran the reset bench's bound of
       100 edges (a false failure).
     - style
     - The bound is 110 edges; a normal run ends long before it.
     - reading
   * - 47
     - Review of the cut: READY rising just at a clock edge can make the bench and the check disagree by one
       clock (512 bit errors instead of the guard's message). In the runs READY rose 2.26 ns (ss) and
       0.78 ns (tt) after an edge.
     - style
     - Left as it is; the check's guard of 0.2 ns stands.
     - reading
   * - 48
     - Seed 17 read wrong cold at the hot code; calibration added two taps, not the specification's one.
     - departs from the specification
     - A 0.35 um RX makes the fixed rows as slow as mismatched data; one tap.
     - drift record; Icarus code-rule test
