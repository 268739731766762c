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

## One mismatch draw of the cold read at the hot code

Before the record, one case of its mismatch part was run on 2026-12-26, on the sources of commit ead8ca6
(extracted array): the deck that `signoff sim drift/alym_drift.toml drift --corner ss --at vdd=0.9 --at
temp=-40 --at code=3 --samples 2` writes for its first sample, with only the seed changed to 17, run by
ngspice directly in a scratch folder, one thread, and read by `tools/check_drift.py`. Code 3 is the tap that
calibration chose at ss, 0.9 V, 125 C without mismatch (access bench, `.ci/run` of commit d424c4d). A
second copy of the same deck started at code 7 and also saved cell r15c9's nodes and read bitline 9 (the
draw does not change: same seed, same devices).

| Start code | lowest code that reads right | bit errors at codes 7 to 0 | CPU time |
|---|---|---|---|
| 3 | none (-1) | -, -, -, -, 2, 2, 2, 10 | 1683 s |
| 7 | 4 | 0, 0, 0, 0, 2, 2, 2, 10 | 2528 s |

- Calibration at the forced code 3 ended with READY high and FAIL low, so both fixed rows read right at
  code 3 in this draw.
- Every wrong read at codes 3 to 1 is bit 9 of row 15 (0x5555 read as 0x5755), twice a group. The cell's
  Q node held 0.9 V before every read and its read bitline discharged at every code, so the write took and
  the read is late.
- Read bitline 9 falls to half supply 3.17 ns after the CLK pin at every code. At the rise of SAE (50%)
  it stands at 0.250 V at code 3, which reads wrong, and at 0.181 V at code 4, which reads right; SAE rises
  3.86 and 4.10 ns after CLK. The design failures note puts the sense stage's trip at 0.54 to 0.59 of the
  supply (a figure of an earlier form of the stage, not rechecked here), above both levels, so the bitline
  alone does not explain the late read: the column's sense stage under mismatch, and its slave's capture,
  have not been split.
- So in this draw a data cell with its column needs code 4 at -40 C where the fixed rows pass at 3. A code
  chosen hot (3) then reads wrong cold, which is the case the record is for; and since the fixed rows'
  first passing tap in this draw was not measured, it is not known whether calibration at -40 C itself
  would have chosen 4 (first passing tap 3) or less. The record's rule applies: the design needs more
  margin (a second tap, or fixed rows slowed further), chosen by the whole record, with access kept under
  6 ns worst of mismatch at ss. Not changed yet (`signoff/pending`, drift_record).
