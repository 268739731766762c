# Drift record

Calibration adds one tap to the first tap at which both fixed rows read right, so that the code still
holds when the temperature moves after reset. The corner crossings record shows the first passing tap
moving by one tap between -40 and 125 C at six combinations of process and supply (ss, ff and sf at
0.9 V; ff, sf and fs at 1.32 V), so a code chosen at one end may leave the data rows no margin at the
other. The drift record measures that margin directly.

## Bench

`tools/gen_drift.py` writes a build-time copy of the top level, `alym_forced`, whose three tap latches
take their inputs from new ports CODE0 to CODE2 instead of from the calibration logic, and a deck on it
(`build/drift/drift.sp`). Nothing in the product changes. The deck runs reset and calibration as the
access bench does (calibration then ends with FAIL when the forced code lies below the first passing tap,
and the reads still run), writes rows 0 and 15 with inverse words, and then reads both rows twice at each
code from the start code down to 0, one group of reads per code. The code changes only in an idle clock,
while CLK is high. `tools/check_drift.py` prints for each code its bit errors and access time, and
`lowest_right`, the lowest code down to which every group read right.

`tools/run_drift.py` (`make drift`) runs the record: for each of the six combinations and in both
directions it calibrates with the access bench at one temperature, reads the `tap` that it chose, and
runs the drift deck at the other temperature with that code; it then calibrates at ss, 0.9 V, 125 C on
nominal devices and reads at ss, 0.9 V, -40 C under 20 fixed-seed mismatch samples with that code. It
writes `build/drift_record/record.md`, a table of the case, the code, the first passing tap where it was
calibrated, the lowest code that reads right and the access time at the code. It runs the twelve
calibrations first (the ss, 0.9 V, 125 C calibration serves the mismatch case too), then the twelve forced
reads, then the 20 samples, each stage spread over `-j` runs side by side (`make drift` passes
`JOBS`, all the cores unless set), each one ngspice process on one thread.

## Runs

The record has not been run yet. It holds 44 simulations, about 1200 s of CPU each at 1.32 V and 2000 s at
0.9 V, so about 70,000 s of CPU, and is listed in `signoff/pending`.

One run checked the tooling: `signoff sim drift/alym_drift.toml drift --corner tt --at code=3` on the
working sources of 2026-12-26 between the first and the final form of the reset repair (the control's
read-busy already held clear by DONE, DONE still the timer's first form; these sources did not land).
Rows 0 and 15 read right at every code from 3 down to 0, so `lowest_right` was 0, with access times of
1.590, 1.501, 1.438 and 1.390 ns at codes 3 to 0, in 1203 s of CPU. At tt the data rows therefore read
right three taps below code 3, the code that calibration chose at tt in the CI run of commit 35ab6a6, which
is more room than the tap of margin provides. The record will show whether that holds at the crossings
where the first passing tap moves.
