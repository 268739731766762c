# Drift record

Calibration adds two taps to the first tap at which both fixed rows read right (since commit 313a04d; one
tap before), so that the code still holds when the temperature moves after reset and a data cell slower
than the fixed rows still reads right. The corner crossings record showed the first passing tap moving by
one tap between -40 and 125 C at several combinations of process and supply, so a code chosen at one end
may leave the data rows no margin at the other. The drift record measures that margin directly.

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
calibrations first (the ss, 0.9 V, 125 C calibration serves the mismatch case too), spread over `-j` runs
side by side (`make drift` passes `JOBS`, all the cores unless set), each one ngspice process on one
thread. It then runs the twelve forced reads and the samples side by side, three eighths of the jobs for
the reads and the rest for the samples. The samples command runs the nominal draw as well, so it is 21
runs.

## Runs on the two-tap code

The record ran on the sources of commit 313a04d (two-tap code, extracted array, the other blocks as
schematics) on 2026-12-26, at the lowest priority (nice 19) and beside one `.ci/run` from 21:20 to
23:10. `make drift JOBS=8` ran the twelve calibrations from 20:45 to 21:20 and started the first forced
reads and the samples. With CI holding the cores, its split would have run the 21 sample runs five at a
time, so it was stopped at 21:52 after about 200 s of CPU in each run, and the remaining runs were started
by hand with the commands that `tools/run_drift.py` prints: the samples as one command with `-j 8`, each
forced read as its own command with `-j 1`. Seven of the forced reads were paused (SIGSTOP) until the
samples had cores: the four at ff and sf at 1.32 V, left out below, and three more. Two of those three (ff, 0.9 V, calibrated at 125 C and read at -40 C; sf, 0.9 V, calibrated at
-40 C and read at 125 C) were then stopped unfinished at 00:31, because they could not end within the
session. The third (fs, 1.32 V, calibrated at 125 C and read at -40 C) was let run from 00:31 and ended at 01:16.
Each of the three reads at a code one above the code that calibration chose at its reading end, where that
end's own calibration run read rows 0 and 15 right, so they measure margin rather than a risk. The two
stopped ones are still to run (`signoff/pending`). The figures are what `tools/check_drift.py` wrote in each run's `post.log`; the fixed
rows' result at the forced code is FAIL at the end of the run's waveform (low: both fixed rows read right
at that code).

### Calibrations

The access bench on nominal devices, one run a temperature:

| Process, supply | Temperature | first passing tap | code | access (ns) | calibration clocks |
|---|---|---|---|---|---|
| ff, 0.9 V | -40 C | 1 | 3 | 2.468 | 7 |
| ff, 0.9 V | 125 C | 2 | 4 | 2.44 | 9 |
| ff, 1.32 V | -40 C | 2 | 4 | 1.1 | 9 |
| ff, 1.32 V | 125 C | 2 | 4 | 1.26 | 9 |
| fs, 1.32 V | -40 C | 1 | 3 | 1.241 | 7 |
| fs, 1.32 V | 125 C | 2 | 4 | 1.512 | 9 |
| sf, 0.9 V | -40 C | 3 | 5 | 3.759 | 11 |
| sf, 0.9 V | 125 C | 2 | 4 | 3.196 | 9 |
| sf, 1.32 V | -40 C | 2 | 4 | 1.308 | 9 |
| sf, 1.32 V | 125 C | 2 | 4 | 1.481 | 9 |
| ss, 0.9 V | -40 C | 3 | 5 | 5.061 | 11 |
| ss, 0.9 V | 125 C | 2 | 4 | 4.197 | 9 |

The first passing tap moved with temperature at ss, ff and sf at 0.9 V and at fs at 1.32 V. At ff and sf at
1.32 V it was 2 at both ends, so the code is 4 at both ends, and each end's own calibration run already read
rows 0 and 15 right at code 4. Those four forced reads were started and then stopped unfinished, to leave
the cores to the samples, and are not in the record.

### Codes read at the other end

| Calibrated at | Read at | code | fixed rows at the code | lowest code that reads right | bit errors from the code down to 0 | access from the code down to 0 (ns) |
|---|---|---|---|---|---|---|
| ss, 0.9 V, -40 C | 125 C | 5 | pass | 0 | 0, 0, 0, 0, 0, 0 | 4.358, 4.194, 3.999, 3.791, 3.631, 3.527 |
| ss, 0.9 V, 125 C | -40 C | 4 | pass | 0 | 0, 0, 0, 0, 0 | 4.851, 4.614, 4.385, 4.196, 4.071 |
| ff, 0.9 V, -40 C | 125 C | 3 | pass | 0 | 0, 0, 0, 0 | 2.311, 2.167, 2.079, 2.018 |
| sf, 0.9 V, 125 C | -40 C | 4 | pass | 0 | 0, 0, 0, 0, 0 | 3.612, 3.429, 3.24, 3.103, 3.063 |
| fs, 1.32 V, -40 C | 125 C | 3 | pass | 0 | 0, 0, 0, 0 | 1.44, 1.354, 1.299, 1.256 |
| fs, 1.32 V, 125 C | -40 C | 4 | pass | 0 | 0, 0, 0, 0, 0 | 1.303, 1.239, 1.167, 1.12, 1.084 |

### Cold reads at the hot code under mismatch

Calibrated at ss, 0.9 V, 125 C on nominal devices (code 4), read at ss, 0.9 V, -40 C with code 4 under the
20 fixed-seed samples, with the seeds 1 to 20 that `make mismatch` also uses (whether one seed draws the
same devices in this deck and in the access deck was not checked):

| Sample | fixed rows at code 4 | lowest code that reads right | bit errors at codes 4 to 0 | access at code 4 (ns) | access at the lowest right code (ns) |
|---|---|---|---|---|---|
| none (nominal) | pass | 0 | 0, 0, 0, 0, 0 | 4.851 | 4.071 |
| 1 | pass | 2 | 0, 0, 0, 4, 10 | 4.882 | 4.392 |
| 2 | pass | 2 | 0, 0, 0, 2, 20 | 5.019 | 4.561 |
| 3 | pass | 2 | 0, 0, 0, 6, 12 | 5.028 | 4.563 |
| 4 | pass | 2 | 0, 0, 0, 6, 16 | 4.959 | 4.507 |
| 5 | pass | 2 | 0, 0, 0, 3, 18 | 4.916 | 4.458 |
| 6 | pass | 2 | 0, 0, 0, 5, 12 | 4.94 | 4.441 |
| 7 | pass | 2 | 0, 0, 0, 2, 14 | 4.933 | 4.459 |
| 8 | pass | 2 | 0, 0, 0, 1, 6 | 4.974 | 4.51 |
| 9 | pass | 2 | 0, 0, 0, 4, 8 | 4.984 | 4.559 |
| 10 | pass | 3 | 0, 0, 2, 2, 8 | 4.956 | 4.72 |
| 11 | pass | 1 | 0, 0, 0, 0, 12 | 4.974 | 4.725 |
| 12 | fail | 3 | 0, 0, 2, 4, 8 | 4.966 | 4.733 |
| 13 | pass | 2 | 0, 0, 0, 6, 16 | 4.84 | 4.411 |
| 14 | pass | 3 | 0, 0, 2, 4, 12 | 4.938 | 4.677 |
| 15 | pass | 2 | 0, 0, 0, 6, 16 | 4.956 | 4.497 |
| 16 | pass | 2 | 0, 0, 0, 6, 12 | 5.022 | 4.117 |
| 17 | pass | 4 | 0, 2, 2, 2, 10 | 4.922 | 4.293 |
| 18 | pass | 2 | 0, 0, 0, 2, 14 | 4.927 | 4.126 |
| 19 | - | not finished | | | |
| 20 | - | not finished | | | |

Every forced read that finished read rows 0 and 15 right at its code and at every code below it, down to
0, and the fixed rows read right at the code. At ss the code chosen hot (4) leaves four taps unused cold
on nominal devices: access 4.851 ns at code 4 against 4.071 ns at code 0.

Samples 1 to 15 each read every word right at code 4. Their lowest right code is 1 to 3, so every one of
them keeps at least one tap below the hot code. The fixed rows read right at code 4 in 14 of them. In sample
12 they read wrong there (FAIL at the end of calibration), while its data rows read right down to code 3,
so in that draw the fixed rows are slower than the cells of rows 0 and 15, as they are meant to be. The
record reads only those two data rows, 32 of the 256 data cells. The worst are
samples 10, 12 and 14, which read wrong at code 2 and right from code 3. Under the one-tap code (hot code
3) those three would have had no tap to spare. Access at code 4 under mismatch was 4.84 to 5.03 ns.

Samples 16 to 20 had not finished when the session ended, seed 17 among them. Sample 17 was then run on
2026-12-27 from the run folder's deck as `signoff sim` wrote it (seed 17, code 4, ss, 0.9 V, -40 C), by
ngspice directly in a scratch folder at nice 5 beside other scratch runs (about 3300 s of CPU), and read by
`python3 tools/check_drift.py drift.txt --vdd 0.9 --code 4`; the fixed rows' result is FAIL at the first
access, read from the same waveform. Seed 17 reads right at the hot code 4 and wrong at every code below
it (2 bits at codes 3 to 1, 10 at code 0), and its fixed rows read right at code 4. So the two-tap code
holds at seed 17, the draw that read wrong on the one-tap code, with no tap to spare: its lowest right
code is the hot code itself, as the one-tap record below had already shown. Samples 16 and 18 ran the same
way on 2026-12-27 (each from its own run folder's deck, at nice 19 beside the sign-off runs of that day):
both read right down to code 2, with their fixed rows right at code 4. Samples 19 and 20 were started and
stopped unfinished to free cores for CI, so `signoff/pending` keeps drift_record for them and for the two
forced reads.

## One mismatch draw on the one-tap code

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
  would have chosen 4 (first passing tap 3) or less. The record's rule applied: the design needed more
  margin. We took a second tap in the calibration logic (design failures note), and the record above ran
  on it.
