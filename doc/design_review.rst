Design review
=============

The plan was read by reviewers who had no part in it, and later by a second reading of the plan and the
specification. Each finding below is a failing case that was worked by hand. The table keeps what we
changed and where the case is exercised in this project. A case marked *open* is not covered by any run
yet and stands in ``signoff/pending``.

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
     - The README's timing table gives the setup, hold, low time and period that the benches apply.
       These are not limits yet: none was run at its edge.
     - *open*: the transistor deck at those limits and the model's checks are not built yet
       (``timing_limits`` in ``signoff/pending``)
