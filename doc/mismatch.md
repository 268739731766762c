# Mismatch record

Every run below used the one-tap code (the first passing tap plus one). Since commit 313a04d the code is
the first passing tap plus two, so each read in these runs came a tap earlier than it does now, and
`make mismatch` has to run again on the two-tap code (`signoff/pending`, mismatch_runs). The first passing
taps below do not depend on the code rule.

## make mismatch on the repaired sources

`make mismatch` (`signoff sim mismatch/alym_mismatch.toml access macro --corner ss --out build/mismatch`,
all 8 cores, one ngspice thread a run) ran on the sources of commit ead8ca6 on 2026-12-26, started at
14:35: the access and macro benches at ss, 0.9 V, -40 C under 20 fixed-seed mismatch samples each,
extracted array, the other blocks as schematics, configuration options unchanged. The figures below are
what `tools/check_waves.py` wrote for each run (`post.log` in the run's folder).

### Access bench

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

### Macro bench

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

## Sample 15 on the repaired sources

Sample 15 of the macro bench, which hung at the release of reset in the record below, ran again on the
sources of commit d424c4d (reset synchroniser, idle reset state, read-busy held clear while the replica is
low, shorter read cycle) on 2026-12-26: the deck that `signoff sim mismatch/alym_mismatch.toml macro
--corner ss --samples 2` writes for its first sample, with only the seed changed to 15, as the command
numbers samples, and that commit's `cells.spice`, one ngspice process, 2789 s of CPU, read by
`tools/check_waves.py macro`.

| Sample | bit errors | tap | first passing tap | calibration clocks |
|---|---|---|---|---|
| 15 | 0 | 4 | 3 | 11 |

An intermediate form of the repair (DONE taken from the detector through an inverter of its own) had
calibrated this sample at tap 6 with a first passing tap of 5 and dropped every third read, 170 bit errors;
the design failures note gives the cause. `make mismatch` above reran all 20 samples of both benches on
these sources; the tables further below hold the earlier sources' figures.

## Earlier sources

The read path was run with mismatch at ss, 0.9 V, -40 C, where the access time is longest. Each sample is
the access bench (`benches/access.sp`) on the extracted array with the kit's mismatch sections and a fixed
seed per sample, from `signoff sim mismatch/alym_mismatch.toml access --corner ss -j 4 --out
build/mismatch_access` on the sources of commit 7186e61, on 2026-12-25. The bench calibrates, then reads
alternating inverse words from rows 0 and 15, so every Q bit toggles on each read, and prints the access
time with the tap chosen and the first passing tap.

Without mismatch the same deck gave 4.851 ns with a first passing tap of 3 (tap 4).

| Sample | access_ns | first passing tap | tap | calibration clocks |
|---|---|---|---|---|
| 1 | 5.079 | 4 | 5 | 11 |
| 2 | 5.095 | 4 | 5 | 11 |
| 3 | 5.147 | 4 | 5 | 12 |
| 4 | 5.120 | 4 | 5 | 11 |
| 5 | 5.180 | 4 | 5 | 12 |
| 6 | 5.134 | 4 | 5 | 11 |
| 7 | 5.128 | 4 | 5 | 11 |
| 8 | 5.140 | 4 | 5 | 11 |
| 9 | 5.121 | 4 | 5 | 11 |
| 10 | 5.049 | 4 | 5 | 11 |
| 11 | 5.158 | 4 | 5 | 12 |
| 12 | 5.157 | 4 | 5 | 11 |
| 13 | 5.153 | 4 | 5 | 11 |
| 14 | 5.163 | 4 | 5 | 12 |
| 15 | 5.238 | 5 | 6 | 13 |
| 16 | 5.125 | 4 | 5 | 12 |
| 17 | 5.066 | 4 | 5 | 11 |
| 18 | 5.249 | 4 | 5 | 12 |
| 19 | 5.142 | 4 | 5 | 11 |
| 20 | 5.336 | 5 | 6 | 13 |

- Samples 18 to 20 were stopped unfinished in the first run to free the machine for CI, and ran on
  2026-12-26 from copies of the deck that the sign-off command writes for a sample (sources of commit 535da45,
  whose access deck and extracted array are those of 7186e61 with the SAE pulse saved as well), with only the
  seed changed to the sample's number, as the command numbers them, one ngspice process each.
- All 20 samples finished. Worst access time 5.336 ns (sample 20), against the 6 ns limit. Every sample read
  the four words right at its chosen tap (the waveform check fails on a wrong word). Every sample is above the
  5 ns aim, by up to 0.34 ns.
- The first passing tap was 4 in 18 samples and 5 in two (samples 15 and 20), one or two taps later than
  without mismatch. The slowest of the 16 fixed cells that discharge their bitlines sets it, and under
  mismatch that cell is slower than the nominal one. The widest spread across the samples is 1 tap, and each
  sample read its words right one tap after its own first passing tap.

## Macro bench

The macro bench (`benches/macro.sp`: calibration, then the checkerboard, its inverse and one-hot words, every
row written and read) ran with mismatch at ss, 0.9 V, -40 C on the sources of commit d44c17e (extracted
array), on 2026-12-25, with `signoff sim mismatch/alym_mismatch.toml macro --corner ss --samples 8 -j 4 --out
build/mismatch_macro`, beside other runs. Only the first eight of the twenty fixed-seed samples were run, to
leave the machine for CI; samples 1 to 8 are the same draws as in a 20-sample run.

| Sample | bit_errors | first passing tap | tap | calibration clocks |
|---|---|---|---|---|
| none (same deck, no mismatch) | 0 | 2 | 3 | 7 |
| 1 | 0 | 4 | 5 | 11 |
| 2 | 0 | 4 | 5 | 12 |
| 3 | 0 | 4 | 5 | 12 |
| 4 | 0 | 4 | 5 | 11 |
| 5 | 0 | 4 | 5 | 12 |
| 6 | 0 | 4 | 5 | 12 |
| 7 | 0 | 4 | 5 | 12 |
| 8 | 0 | 4 | 5 | 12 |

- Every finished sample read every word right at its chosen tap.
- The first passing tap was 4 in every finished sample, two taps later than without mismatch (2) and one
  later than the access bench's nominal run (3). The spread across the finished samples is 0 taps.

Samples 9 to 20 ran on 2026-12-26, each from a copy of the deck that the sign-off command writes for a sample
(`signoff sim mismatch/alym_mismatch.toml macro --corner ss --samples 2`, sources of commit 535da45, whose
macro deck and extracted array are those of d44c17e), with only the seed changed to the sample's number, as the
command numbers them, one ngspice process each (folder `/work/runs/mm`, not kept in the project).

| Sample | bit_errors | first passing tap | tap | calibration clocks | CPU time |
|---|---|---|---|---|---|
| 9 | 0 | 4 | 5 | 11 | 2974 s |
| 10 | 0 | 4 | 5 | 11 | 2964 s |
| 11 | 0 | 4 | 5 | 12 | 2962 s |
| 12 | 0 | 4 | 5 | 11 | 2955 s |
| 13 | 0 | 3 | 4 | 9 | 2942 s |
| 14 | 0 | 4 | 5 | 12 | 2961 s |
| 15 | **496** | none: FAIL at tap 7 | 7 | - | 1996 s |
| 15, with the fix of branch reset-fix (commit fc1b62a), not in the product | 0 | 5 | 6 | 13 | 3248 s |
| 16 | 0 | 4 | 5 | 12 | 3137 s |
| 17 | 0 | 4 | 5 | 12 | 3176 s |
| 18 | 0 | 4 | 5 | 12 | 3269 s |
| 19 | 0 | 4 | 5 | 11 | 3211 s |
| 20 | 0 | 4 | 5 | 11 | 3186 s |

- **Sample 15 failed.** No word line, precharge or SAE moved after the third clock, Q stayed at all 1s, and
  calibration tried every tap and ended with FAIL at tap 7, so every read was wrong (496 bits). A copy of its
  deck that saved the control's nets and stopped at 100 ns showed the cause: the calibration logic requested
  a read while RST_N was low, so the control's read set pulse at the edge that released RST_N overlapped the
  end of its reset; the read-busy latch sat near mid-rail for 8 ns, its late read left DONE high into the
  next edge's read, and read-busy, which resets only on a rising edge of DONE, stayed set (design failures
  note, Timing and control; design review, finding 24).
- A fix in alym_cal (commit fc1b62a on the branch reset-fix: CE is low while RST_N is low) mends it: the
  same seed on the fixed sources read every word right, with a first passing tap of 5. Its deck differs
  only in the calibration logic's netlist, which the macro instantiates after the control, array and sense
  stages; that the draws of those devices are the same as before the fix is expected from that order and
  was not checked. The fix is not in the product, because with it the macro bench at ff stopped with
  "timestep too small" in CI (design failures note), so sample 15 stays a failing sample, listed in
  signoff/pending.
- The other samples ran on the product's sources.
- Over the nineteen samples that calibrated, the first passing tap was 3 in one (sample 13) and 4 in the
  other eighteen, a spread of 1 tap (2 taps, 3 to 5, with sample 15 on the fix branch), against a first passing tap of 2 without
  mismatch. Each of them read every word right one tap after its own first passing tap.
