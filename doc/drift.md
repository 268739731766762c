# Drift record

Calibration adds one tap to the first tap at which both fixed rows read right, so that the code still holds
when the temperature moves after reset. The fixed rows read through a slower stack than a data cell (RX,
0.35 um), so a data cell under mismatch is meant to need no tap of its own. The first passing tap moves by
one tap between -40 and 125 C at each of the six combinations of process and supply below (calibrations
table), so a code chosen at one end may leave the data rows no margin at the other. The drift record
measures that margin directly, on nominal devices and under mismatch.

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

## Runs

The runs below are of 2026-12-28, one ngspice process on one thread each, started by hand with the
commands that `tools/run_drift.py` prints (`signoff sim ... -j 1`; the samples as one command with `-j 6`),
beside one another on the 8 cores. They ran on two trees:

- the sources of commit 8f4a84d (RX 0.35 um, the product as it stands): the twelve calibrations and the
  forced reads at 1.32 V;
- the sources of commit 081ca97 (RX 0.37 um, otherwise the same): the mismatch samples and the forced
  reads at 0.9 V. RX lies only in the fixed rows' read stacks. The forced reads of rows 0 and 15 use no
  fixed row, and each fixed cell puts the same RA drain on its bitline at either length, so those reads
  ran the data path of the product as it stands; only the fixed rows' result at the forced code
  (calibration's FAIL) and the code that calibration chooses depend on RX. The calibrations on 8f4a84d
  chose the same code as on 081ca97 at each of the twelve ends.

The figures are what `tools/check_drift.py` and `tools/check_waves.py` wrote in each run's `post.log`; the
fixed rows' result at the forced code is FAIL at the end of the run's waveform (low: both fixed rows read
right at that code).

### Calibrations

The access bench on nominal devices, sources of commit 8f4a84d, one run a temperature:

| Process, supply | Temperature | first passing tap | code | access (ns) | calibration clocks |
|---|---|---|---|---|---|
| ff, 0.9 V | -40 C | 2 | 3 | 2.479 | 9 |
| ff, 0.9 V | 125 C | 3 | 4 | 2.462 | 11 |
| ff, 1.32 V | -40 C | 3 | 4 | 1.113 | 11 |
| ff, 1.32 V | 125 C | 4 | 5 | 1.318 | 13 |
| fs, 1.32 V | -40 C | 3 | 4 | 1.321 | 11 |
| fs, 1.32 V | 125 C | 4 | 5 | 1.59 | 13 |
| sf, 0.9 V | -40 C | 3 | 4 | 3.625 | 11 |
| sf, 0.9 V | 125 C | 4 | 5 | 3.317 | 13 |
| sf, 1.32 V | -40 C | 3 | 4 | 1.307 | 11 |
| sf, 1.32 V | 125 C | 4 | 5 | 1.544 | 13 |
| ss, 0.9 V | -40 C | 3 | 4 | 4.866 | 11 |
| ss, 0.9 V | 125 C | 4 | 5 | 4.37 | 13 |

The first passing tap is one higher at 125 C than at -40 C at each of the six combinations.

### Codes read at the other end

| Process, supply | Calibrated at | Read at | code | fixed rows at the code | lowest code that reads right | access at the code (ns) | access at code 0 (ns) | sources |
|---|---|---|---|---|---|---|---|---|
| ff, 0.9 V | -40 C | 125 C | 3 | pass | 0 | 2.317 | 2.022 | 081ca97, folder lost |
| ff, 0.9 V | 125 C | -40 C | 4 | pass | 0 | 2.599 | 2.157 | 081ca97, folder lost |
| ff, 1.32 V | -40 C | 125 C | 4 | pass | 0 | 1.257 | 1.053 | 8f4a84d |
| ff, 1.32 V | 125 C | -40 C | 5 | pass | 0 | 1.133 | 0.919 | 8f4a84d |
| fs, 1.32 V | -40 C | 125 C | 4 | pass | 0 | 1.511 | 1.261 | 8f4a84d |
| fs, 1.32 V | 125 C | -40 C | 5 | pass | 0 | 1.352 | 1.086 | 8f4a84d |
| sf, 0.9 V | -40 C | 125 C | 4 | pass | 0 | 3.201 | 2.73 | 081ca97, folder lost |
| sf, 0.9 V | 125 C | -40 C | 5 | pass | 0 | 3.761 | 3.056 | 081ca97 |
| sf, 1.32 V | -40 C | 125 C | 4 | pass | 1 | 1.479 | 1.524 | 8f4a84d |
| sf, 1.32 V | 125 C | -40 C | 5 | pass | 0 | 1.356 | 1.109 | 8f4a84d |
| ss, 0.9 V | -40 C | 125 C | 4 | pass | 0 | 4.201 | 3.53 | 081ca97, folder lost |
| ss, 0.9 V | 125 C | -40 C | 5 | pass | 0 | 5.061 | 4.069 | 081ca97 |

Every forced read that ran read rows 0 and 15 right at its code and at every code below it down to 0, but
one (sf, 1.32 V, read at 125 C), whose code 0 read 2 bits wrong and code 1 right. The fixed rows read right
at the code in each. A code chosen cold equals the hot end's first passing tap, so it reads there with no
tap to spare for the fixed rows, and the data rows read right at it with three or four taps below it. The
four 0.9 V reads marked "folder lost" ran on 2026-12-28 before the machine restarted, which removed their
run folders; their figures were read from each run's `post.log` before that, and only the access times at
the code and at code 0 were kept.

### Cold reads at the hot code under mismatch

Calibrated at ss, 0.9 V, 125 C on nominal devices (code 5), read at ss, 0.9 V, -40 C with code 5 under the
20 fixed-seed samples (`signoff sim drift/alym_drift.toml drift --corner ss --at vdd=0.9 --at temp=-40 --at
code=5 --samples 20 -j 6`, sources of commit 081ca97), with the seeds 1 to 20 that `make mismatch` also
uses:

| Sample | fixed rows at code 5 | lowest code that reads right | bit errors at codes 5 to 0 | access at code 5 (ns) | access at the lowest right code (ns) |
|---|---|---|---|---|---|
| none (nominal) | pass | 0 | 0, 0, 0, 0, 0, 0 | 5.061 | 4.069 |
| 1 | pass | 1 | 0, 0, 0, 0, 0, 6 | 5.119 | 4.229 |
| 2 | fail | 2 | 0, 0, 0, 0, 2, 16 | 5.254 | 4.592 |
| 3 | pass | 1 | 0, 0, 0, 0, 0, 18 | 5.217 | 4.58 |
| 4 | pass | 2 | 0, 0, 0, 0, 8, 16 | 5.077 | 4.461 |
| 5 | pass | 1 | 0, 0, 0, 0, 0, 9 | 5.156 | 4.385 |
| 6 | pass | 2 | 0, 0, 0, 0, 2, 8 | 5.176 | 4.481 |
| 7 | pass | 1 | 0, 0, 0, 0, 0, 14 | 5.149 | 4.298 |
| 8 | pass | 2 | 0, 0, 0, 0, 4, 10 | 5.245 | 4.518 |
| 9 | pass | 2 | 0, 0, 0, 0, 6, 14 | 5.195 | 4.575 |
| 10 | pass | 2 | 0, 0, 0, 0, 1, 4 | 5.194 | 4.495 |
| 11 | pass | 2 | 0, 0, 0, 0, 4, 18 | 5.143 | 4.351 |
| 12 | pass | 2 | 0, 0, 0, 0, 2, 16 | 5.105 | 4.461 |
| 13 | fail | 2 | 0, 0, 0, 0, 4, 14 | 5.088 | 4.422 |
| 14 | pass | 2 | 0, 0, 0, 0, 2, 6 | 5.154 | 4.489 |
| 15 | pass | 2 | 0, 0, 0, 0, 2, 8 | 5.169 | 4.475 |
| 16 | pass | 3 | 0, 0, 0, 2, 4, 16 | 5.197 | 4.703 |
| 17 | pass | 1 | 0, 0, 0, 0, 0, 6 | 5.158 | 4.427 |
| 18 | pass | 2 | 0, 0, 0, 0, 4, 16 | 5.109 | 4.427 |
| 19 | pass | 3 | 0, 0, 0, 2, 6, 12 | 5.199 | 4.746 |
| 20 | pass | 3 | 0, 0, 0, 2, 6, 20 | 4.979 | 4.568 |

Every sample read rows 0 and 15 right at code 5, the code chosen hot, and at every code down to 3 at
least. The lowest right code is 1 in five samples, 2 in twelve and 3 in three (16, 19 and 20), so every sample keeps at least two taps below the hot code.
Access at code 5 under mismatch was 4.979 to 5.254 ns, against 5.061 ns on nominal devices. The fixed rows read wrong at code 5 at -40 C
in samples 2 and 13 (FAIL at the end of calibration), while their data rows read right down to code 2: in those
draws a fixed cell is slower than every cell of rows 0 and 15, as the fixed rows are meant to be. The
record reads only rows 0 and 15, 32 of the 256 data cells.

Seed 17, which on earlier sources read right only from code 4 (RX at minimum length, the deck started at
code 3 to 7; design failures note), reads right down to code 1 here. The cells of rows 0 and 15 and their
columns did not change between those sources and these, the deck's stimulus did (`tools/alym_stimulus.py`),
and whether the seed draws the same devices in both decks was not checked, so that change is not split.
