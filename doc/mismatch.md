# Mismatch record

`make mismatch` runs the access and macro benches at ss, 0.9 V, -40 C under 20 fixed-seed mismatch
samples each (`signoff sim mismatch/alym_mismatch.toml access macro --corner ss --out build/mismatch`).
It has not run whole on the current sources, whose fixed rows read through an RX 0.35 um long
(`signoff/pending`, mismatch_runs). Its last whole run, below, had the code rule of today (the first
passing tap plus one) with RX at minimum length. A partial run of the access bench with RX at 0.37 um
comes first; the drift record note holds the mismatch samples of the forced-code reads.

## Access bench with RX at 0.37 um

`signoff sim mismatch/alym_mismatch.toml access --corner ss -j 8` ran on the sources of commit 081ca97
(RX 0.37 um, one-tap code) on 2026-12-28 beside the drift record's runs, at low priority. Five samples
(12, 14, 17, 18 and 19) ran past the command's 60-minute limit for the bench and gave no figure; their
reruns by hand, and sample 20, were stopped unfinished when the machine restarted, which also removed
the run folders. The figures below were read from each run's `post.log` before the restart.

| Sample | access_ns | first passing tap | tap |
|---|---|---|---|
| none (nominal) | 4.866 | 3 | 4 |
| 1 | 5.089 | 4 | 5 |
| 2 | 5.322 | 5 | 6 |
| 3 | 5.167 | 4 | 5 |
| 4 | 5.380 | 5 | 6 |
| 5 | 5.325 | 5 | 6 |
| 6 | 5.573 | 6 | 7 |
| 7 | 5.176 | 4 | 5 |
| 8 | 5.430 | 5 | 6 |
| 9 | 5.088 | 4 | 5 |
| 10 | 5.303 | 5 | 6 |
| 11 | 5.238 | 4 | 5 |
| 13 | 5.372 | 5 | 6 |
| 15 | 5.231 | 4 | 5 |
| 16 | 5.136 | 4 | 5 |

- Every finished sample read its words right at the tap that it chose, with FAIL low, and stayed under
  the 6 ns limit; the worst was sample 6, 5.573 ns at tap 7 (first passing tap 6, 19 calibration clocks).
- Against the minimum-length RX below, the first passing tap under the same seed number is one tap higher in seven
  of these fourteen samples, two in sample 6 (4 to 6) and the same in six, as the fixed rows read slower.
  At 0.35 um the fixed stacks draw about 1% more current than at 0.37 um (DC currents at ss, -40 C), so a
  sample's first passing tap is expected to stay or fall; that was not run.

## The last whole run: RX at minimum length

`make mismatch` (`signoff sim mismatch/alym_mismatch.toml access macro --corner ss --out build/mismatch`,
all 8 cores, one ngspice thread a run) ran on the sources of commit ead8ca6 on 2026-12-26, started at
14:35: the access and macro benches at ss, 0.9 V, -40 C under 20 fixed-seed mismatch samples each,
extracted array, the other blocks as schematics, configuration options unchanged. The figures below are
what `tools/check_waves.py` wrote for each run (`post.log` in the run's folder).

### Access bench, RX at minimum length

Without mismatch the same run gave 4.867 ns, tap 4, first passing tap 3, 11 calibration clocks.

| Sample | access_ns | first passing tap | tap | calibration clocks |
|---|---|---|---|---|
| 1 | 5.133 | 4 | 5 | 14 |
| 2 | 5.120 | 4 | 5 | 13 |
| 3 | 5.264 | 4 | 5 | 13 |
| 4 | 5.176 | 4 | 5 | 14 |
| 5 | 5.060 | 4 | 5 | 13 |
| 6 | 5.149 | 4 | 5 | 13 |
| 7 | 5.107 | 4 | 5 | 13 |
| 8 | 5.164 | 4 | 5 | 13 |
| 9 | 5.064 | 4 | 5 | 14 |
| 10 | 5.130 | 4 | 5 | 14 |
| 11 | 5.201 | 4 | 5 | 14 |
| 12 | 5.108 | 4 | 5 | 13 |
| 13 | 5.401 | 5 | 6 | 17 |
| 14 | 5.387 | 5 | 6 | 15 |
| 15 | 4.967 | 3 | 4 | 11 |
| 16 | 5.191 | 4 | 5 | 14 |
| 17 | 5.454 | 5 | 6 | 15 |
| 18 | 5.416 | 5 | 6 | 17 |
| 19 | 5.256 | 4 | 5 | 13 |
| 20 | 5.057 | 4 | 5 | 14 |

- All 20 samples read their words right at the tap that calibration chose (the waveform check fails a
  run on any wrong word), and every calibration ended with READY high and FAIL low.
- Worst access time 5.454 ns (sample 17), 0.55 ns under the 6 ns limit. The aim of 5 ns was set for the
  schematic array, to leave room for the drawn wiring; these runs have the drawn array, extracted, and 19
  of 20 samples are over 5 ns.
- The first passing tap is 4 in 15 samples, 5 in four (13, 14, 17, 18) and 3 in one (15), against 3
  without mismatch. The highest tap chosen is 6, one below the last of the eight.
- Calibration took 11 to 17 clocks, inside the 20 that the bench allows before its first access.

### Macro bench, RX at minimum length

Without mismatch the same run gave 0 bit errors, tap 3, first passing tap 2, 9 calibration clocks.

| Sample | bit_errors | first passing tap | tap | calibration clocks |
|---|---|---|---|---|
| 1 | 0 | 4 | 5 | 14 |
| 2 | 0 | 3 | 4 | 11 |
| 3 | 0 | 4 | 5 | 13 |
| 4 | 0 | 4 | 5 | 14 |
| 5 | 0 | 4 | 5 | 13 |
| 6 | 0 | 4 | 5 | 13 |
| 7 | 0 | 4 | 5 | 14 |
| 8 | 0 | 4 | 5 | 13 |
| 9 | 0 | 4 | 5 | 14 |
| 10 | 0 | 4 | 5 | 14 |
| 11 | 0 | 3 | 4 | 11 |
| 12 | 0 | 4 | 5 | 13 |
| 13 | 0 | 4 | 5 | 14 |
| 14 | 0 | 5 | 6 | 15 |
| 15 | 0 | 3 | 4 | 11 |
| 16 | 0 | 3 | 4 | 11 |
| 17 | 0 | 4 | 5 | 13 |
| 18 | 0 | 4 | 5 | 15 |
| 19 | 0 | 4 | 5 | 13 |
| 20 | 0 | 4 | 5 | 14 |

- **20 of 20 samples read every word right**: calibration, then the checkerboard, its inverse and one-hot
  words, every row written and read, with READY high and FAIL low at the first access.
- The first passing tap is 4 in fifteen samples, 3 in four and 5 in one, against 2 without mismatch; taps
  chosen 4 to 6; 11 to 15 calibration clocks.
- The two benches give a sample different first passing taps (sample 2: 4 in the access bench, 3 in the
  macro bench), as they do without mismatch (3 and 2), so the tables are not compared sample by sample.
  Whether a seed draws the same devices in both decks was not checked. Sample 15, which hung before the
  reset repair, read right in both.
- The command's summary lines: `row access_mismatch, met: 5.454 ns (at most 6) at ss temp=-40 sample 17;
  20 values from 4.967 to 5.454` and `row macro_mismatch, met: 0 (at most 0) ... 20 values from 0 to 0`.
  The same run also printed access_time_typical as missed at ss: that row is the tt stretch row, taken at
  ss only because the command line forces the corner.
- `make mismatch` took 230 minutes of wall time and 82,500 s of CPU (GNU time of the make), with one
  ngspice process of a scratch drift run beside it for about 80 minutes, and a `.ci/run` for its last 75.

