# Mismatch record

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
| 18 | stopped unfinished | | | |
| 19 | stopped unfinished | | | |
| 20 | stopped unfinished | | | |

- 17 of the 20 samples finished. Samples 18 to 20 were stopped unfinished to free the machine for CI.
- Worst access time 5.238 ns (sample 15), against the 6 ns limit. Every finished sample read the four words
  right at its chosen tap (the waveform check fails on a wrong word). Every sample is above the 5 ns aim, by
  up to 0.24 ns.
- The first passing tap was 4 in 16 samples and 5 in one (sample 15), one or two taps later than without
  mismatch. The slowest of the 16 fixed cells that discharge their bitlines sets it, and under mismatch that
  cell is slower than the nominal one. The widest spread across the finished samples is 1 tap, and each sample
  read its words right one tap after its own first passing tap.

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
- Samples 9 to 20 were not run: each finished sample took 2990 to 3300 s of wall time on one core, beside
  other runs, so the twelve others need about 10 more core-hours.
