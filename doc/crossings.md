# Corner crossings

The five sign-off corners cover the specification's ranges only at chosen combinations. A self-timed loop
can break at another one, so the macro is also run at the other crossings of process (tt, ss, ff, sf, fs),
supply (0.9 and 1.32 V) and temperature (-40 and 125 C), twenty in all, outside CI.

Every run below ran on earlier sources, with the code rule of today (one tap of margin) but with the fixed
rows' RX at minimum length. The fixed rows now read slower (RX 0.35 um long), so
the first passing tap and the tap chosen sit up to two taps higher than in the tables below. On the
current sources only the access bench has run at crossings, at twelve of them, as the drift record's
calibrations (drift record note).

## The march at the input limits, ss, 1.2 V, -40 C

The macro bench that runs its march at the ports' table limits (sources of commit 3f25367, one idle clock, D
at 0 on reads) stopped at ss, 1.2 V, -40 C, the crossing at which the table's 1.2 V column is measured:
"timestep too small" at 283.7 ns, node xalym.xctrl.clkdb, 1.2 ns after the edge of the upward read of row
14, with 1025 of its 6749 time points rejected (`signoff sim signoff/alym.toml macro --corner ss --at
vdd=1.2 -j 1`, 2026-12-27). The same deck ran whole at tt and ss, and a copy at ss, 1.2 V with the clock at
4.5 ns, low 1.7 ns and setup 0.6 ns ran whole with 0 bit errors (input timing note, run 6). A copy that
saved the control's and the timer's nets (the same deck, only `.save` and `wrdata` added, run alone after
the `.ci/run` of commit b48f5f5) stopped at the same time point. It splits the stop: read word line 14 was
up (1.19 V), the replica bitline fell from 0.91 V at 283.5 ns to 0.30 V at 283.65 ns, and the replica
detector was switching (DET 0.93 V, DETB 0.78 V at the last accepted point), while the last two accepted
steps had grown to the 100 ps cap. The step that failed was the next 100 ps step over the detector's
switching, and ngspice cut it down to the minimum from there. That is the mechanism of the second review
(a long step over the replica detector's switching); the control's delayed clock CLKDB, which ngspice named,
sat at 0 V and is only the first unconverged node in node order. No setting was changed. The crossing stays
in `signoff/pending` with the others, which run once on the final code, where trtol=1 or a breakpoint
window after each edge (tool and kit notes, second review) is the next thing to try.

## On the sources with the reset repair

The reset synchroniser, the idle reset state of the calibration logic and the shorter read cycle (design
failures note, "Read-busy held clear by DONE dropped reads at the minimum period") change the read cycle's
end and the first clocks after reset, so the crossings have to be run again; every table further below ran
on earlier sources. The macro bench ran whole at five of the nine 1.32 V crossings other than the ff
sign-off corner on the sources of commit d424c4d, on 2026-12-26, one crossing per run, with
`signoff sim signoff/alym.toml macro --corner P --at vdd=1.32 --at temp=T -j 1`, beside that commit's CI
run (configuration options unchanged: reltol 1e-3, gear, KLU, 100 ps maximum step; CPU from GNU time):

| Crossing | bit errors | timestep too small | tap | first passing tap | calibration clocks | CPU time |
|---|---|---|---|---|---|---|
| ss, 1.32 V, -40 C | 0 | no | 3 | 2 | 9 | 3160 s |
| ff, 1.32 V, -40 C | 0 | no | 3 | 2 | 9 | 3167 s |
| sf, 1.32 V, 125 C | 0 | no | 4 | 3 | 11 | 2862 s |
| fs, 1.32 V, 125 C | 0 | no | 3 | 2 | 9 | 2855 s |
| tt, 1.32 V, -40 C | 0 | no | 3 | 2 | 9 | 3096 s |

ss, 1.32 V, -40 C is the crossing at which the macro bench of commit 0dbd598 stopped with "timestep too
small" at 728.9 ns with these options. ss and tt at 1.32 V and 125 C and sf and fs at 1.32 V and -40 C are not run on these
sources, nor any crossing at 0.9 V other than the sign-off corners (`signoff/pending`). On 2026-12-26 the
session after those runs gave the machine to `make mismatch` (82,500 s of CPU) and to one `.ci/run`,
and the four remaining 1.32 V crossings (about 12,000 s) did not fit beside them, so they were not started.

## The access bench at every crossing

The access bench is the shortest macro-level bench that reads data rows: it calibrates, then reads
alternating inverse words from rows 0 and 15, so every Q bit toggles on each read. It was run whole at all
twenty crossings on the sources of commit 4db7913 (extracted array, the other blocks as schematics, 50 ps
maximum step), on 2026-12-25, with

    signoff sim signoff/alym.toml access --corner tt,ss,ff --at vdd=0.9,1.32 --at temp=-40,125 -j 2 --out build/cross_access_a
    signoff sim signoff/alym.toml access --corner sf,fs --at vdd=0.9,1.32 --at temp=-40,125 -j 1 --out build/cross_access_b

beside other runs. The waveform check fails a run on any wrong word, so every row below read its words
right. Besides the access time it prints the narrowest pulse of the sense enable SAE above VDD/2 over the
reads and the lowest peak that SAE reached.

| Crossing | access_ns | SAE width (ns) | SAE peak (V) | tap | first passing tap | calibration clocks |
|---|---|---|---|---|---|---|
| tt, 0.9 V, -40 C | 3.345 | 0.609 | 0.926 | 3 | 2 | 7 |
| tt, 0.9 V, 125 C | 3.006 | 0.576 | 0.917 | 3 | 2 | 7 |
| tt, 1.32 V, -40 C | 1.249 | 0.260 | 1.354 | 3 | 2 | 7 |
| tt, 1.32 V, 125 C | 1.427 | 0.314 | 1.332 | 3 | 2 | 7 |
| ss, 0.9 V, -40 C (sign-off corner ss) | 4.851 | 0.842 | 0.925 | 4 | 3 | 9 |
| ss, 0.9 V, 125 C | 3.995 | 0.777 | 0.919 | 3 | 2 | 7 |
| ss, 1.32 V, -40 C | 1.482 | 0.317 | 1.358 | 3 | 2 | 7 |
| ss, 1.32 V, 125 C | 1.695 | 0.375 | 1.346 | 3 | 2 | 7 |
| ff, 0.9 V, -40 C | 2.325 | 0.448 | 0.927 | 2 | 1 | 5 |
| ff, 0.9 V, 125 C | 2.319 | 0.448 | 0.918 | 3 | 2 | 7 |
| ff, 1.32 V, -40 C | 1.045 | 0.220 | 1.343 | 3 | 2 | 7 |
| ff, 1.32 V, 125 C (sign-off corner ff) | 1.265 | 0.268 | 1.332 | 4 | 3 | 9 |
| sf, 0.9 V, -40 C (sign-off corner sf) | 3.618 | 0.655 | 0.927 | 4 | 3 | 9 |
| sf, 0.9 V, 125 C | 3.043 | 0.621 | 0.919 | 3 | 2 | 7 |
| sf, 1.32 V, -40 C | 1.244 | 0.280 | 1.364 | 3 | 2 | 7 |
| sf, 1.32 V, 125 C | 1.482 | 0.332 | 1.351 | 4 | 3 | 9 |
| fs, 0.9 V, -40 C | 3.129 | 0.552 | 0.916 | 2 | 1 | 6 |
| fs, 0.9 V, 125 C (sign-off corner fs; run alone, `--out build/sae_fs`) | 2.870 | 0.546 | 0.913 | 2 | 1 | 5 |
| fs, 1.32 V, -40 C | 1.174 | 0.245 | 1.345 | 2 | 1 | 5 |
| fs, 1.32 V, 125 C | 1.446 | 0.299 | 1.325 | 3 | 2 | 7 |

- No run stopped with "timestep too small"; every calibration ended with READY and FAIL low.
- The first passing tap lies between 1 and 3 at every crossing, inside the calibration_range row's 1 to 6.
  It is 1 at ff 0.9 V -40 C and at fs 0.9 V (both temperatures) and 1.32 V -40 C, the crossings with the
  least room below.
- The slowest read is at ss, 0.9 V, -40 C, the sign-off corner of the access_time row: 4.851 ns.
- SAE reaches the supply at every crossing (its lowest peak is at or above VDD). The narrowest
  pulse, 0.220 ns, is at ff, 1.32 V, -40 C, where the reads are fastest; at fs, 0.9 V, 125 C, the crossing
  of the second design review's finding 16, it is 0.546 ns.
- The macro bench ran whole at some of the other crossings, on the sources of the branch reset-fix (next
  section); at the rest, only the truncated runs further below cover it (calibration and five writes).

## The whole macro bench at the other crossings

The macro bench (calibration, then the checkerboard, its inverse and one-hot words, every row written and
read) ran whole on the sources of commit fc1b62a, on 2026-12-26: the product's sources with the calibration
logic's reset fix, which is kept on the branch reset-fix and is not in the product (design failures note),
extracted array, the other blocks as schematics, 100 ps maximum step. One crossing per run, with

    signoff sim signoff/alym.toml macro --corner P --at vdd=V --at temp=T -j 1 --out /work/runs/xm/P_V_T

beside the mismatch and standby runs and, for the last ones, below the priority of a CI run. The four
sign-off corners among the crossings run in CI. A run that was stopped to free the machine is listed as such.

| Crossing | bit_errors | tap | first passing tap | calibration clocks | timestep too small |
|---|---|---|---|---|---|
| ff, 0.9 V, 125 C | 0 | 3 | 2 | 7 | no |
| ss, 0.9 V, 125 C | 0 | 3 | 2 | 7 | no |
| fs, 0.9 V, -40 C | 0 | 2 | 1 | 5 | no |
| tt, 0.9 V, -40 C | 0 | 3 | 2 | 7 | no |
| tt, 0.9 V, 125 C | 0 | 3 | 2 | 7 | no |
| ff, 0.9 V, -40 C | 0 | 3 | 2 | 7 | no |
| sf, 0.9 V, 125 C | stopped unfinished by the sign-off command's 90-minute limit, while below a CI run | | | | no |
| ss, 1.32 V, -40 C | stopped unfinished by the sign-off command's 90-minute limit, while below a CI run | | | | no |
| ss, 1.32 V, 125 C | stopped unfinished to free the machine | | | | no |
| ff, 1.32 V, -40 C | stopped unfinished to free the machine | | | | no |
| sf, 1.32 V, -40 C | stopped unfinished to free the machine | | | | no |
| sf, 1.32 V, 125 C | stopped unfinished to free the machine | | | | no |
| fs, 1.32 V, -40 C | stopped unfinished to free the machine | | | | no |
| fs, 1.32 V, 125 C | stopped unfinished to free the machine | | | | no |
| tt, 1.32 V, -40 C | not run | | | | |
| tt, 1.32 V, 125 C | not run | | | | |

- Six crossings, all at 0.9 V, ran whole: every word right, calibration with READY and FAIL low, first
  passing tap 1 to 2, and no "timestep too small". The runs at 1.32 V did not finish; none of them had
  stopped with "timestep too small" when it was stopped.
- These runs are of the branch's sources, not the product's; with the same fix, the macro bench at ff
  (1.32 V, 125 C) stopped with "timestep too small" in CI.

## The cell's hold and write benches at every crossing

The hold bench (butterfly of the cell alone, 50 mismatch samples) and the write bench (both polarities,
50 samples) ran at all twenty crossings on the sources of commit 4db7913, on 2026-12-25, with `signoff sim
signoff/alym.toml hold write --corner tt,ss,ff,sf,fs --at vdd=0.9,1.32 --at temp=-40,125 -j 2 --out
build/cross_cell`. The worst sample of each (limits: hold at least 120 mV, write at least 150 mV):

| Crossing | hold, worst of 50 (mV) | write, worst of 50 (mV) |
|---|---|---|
| tt, 0.9 V, -40 C | 371.6 | 241.51 |
| tt, 0.9 V, 125 C | 291.3 | 336.31 |
| tt, 1.32 V, -40 C | 462.7 | 551.49 |
| tt, 1.32 V, 125 C | 369.2 | 652.28 |
| ss, 0.9 V, -40 C | 387.5 | 183.75 |
| ss, 0.9 V, 125 C | 337.2 | 273.08 |
| ss, 1.32 V, -40 C | 516.1 | 495.79 |
| ss, 1.32 V, 125 C | 428.2 | 586.57 |
| ff, 0.9 V, -40 C | 334.2 | 295.81 |
| ff, 0.9 V, 125 C | 245.1 | 402.5 |
| ff, 1.32 V, -40 C | 407.6 | 615.45 |
| ff, 1.32 V, 125 C | 312.3 | 693.46 |
| sf, 0.9 V, -40 C | 360.8 | 198.24 |
| sf, 0.9 V, 125 C | 320.4 | 288.51 |
| sf, 1.32 V, -40 C | 490.6 | 510.02 |
| sf, 1.32 V, 125 C | 403.6 | 609.32 |
| fs, 0.9 V, -40 C | 347 | 283.95 |
| fs, 0.9 V, 125 C | 259.1 | 383.82 |
| fs, 1.32 V, -40 C | 432 | 594.86 |
| fs, 1.32 V, 125 C | 334.8 | 672.25 |

The worst hold margin, 245.1 mV, is at ff, 0.9 V, 125 C, and the worst write margin, 183.8 mV, at ss,
0.9 V, -40 C, both at the low supply, and both equal the worst figures of the hold_margin and write_margin
rows in the sign-off runs.

## Truncated macro bench at the other crossings

### How the runs are made

Each run is a copy of the macro bench's deck as the sign-off command writes it (`signoff sim
signoff/alym.toml macro --corner tt`), with its `cells.spice`, which holds the extracted array, and with only the
model sections, `.temp`, `.param vdd` and the stop time changed. Resistor, capacitor and bipolar sections
follow the process as in the locked corners (wcs with ss, bcs with ff, typical otherwise), and the diode
section is the process's own where the kit has one (tt for sf and fs). The stop time is 32 clock edges:
the supply ramp, reset, the whole calibration window of 25 clocks and the first five writes. The options
are the sign-off ones (`reltol=1e-3 method=gear klu`, 100 ps maximum step). Each run is one ngspice
process on one thread; its pins are read with `tools/check_waves.py`'s functions.

### Results

Sources of commit 7186e61 (eight-finger replica, the shorter sense-enable path, minimum-width RX, the extracted
array), with the deck and `cells.spice` of `signoff sim signoff/alym.toml macro --corner tt` run on
2026-12-25, two to four crossings at a time beside other runs. The stop time of 32 edges covers calibration
and the first five writes; no read of a data row falls inside it. CPU time is user time from
`/usr/bin/time`.

| Crossing | Finished | timestep too small | READY | FAIL | tap | first passing tap | CPU time |
|---|---|---|---|---|---|---|---|
| ff, 0.9 V, -40 C | yes | no | after 7 clocks | low | 3 | 2 | 776 s |
| ff, 0.9 V, 125 C | yes | no | after 7 clocks | low | 3 | 2 | 761 s |
| ss, 1.32 V, -40 C | yes | no | after 7 clocks | low | 3 | 2 | 861 s |
| ss, 1.32 V, 125 C | yes | no | after 9 clocks | low | 4 | 3 | 798 s |
| sf, 1.32 V, -40 C | yes | no | after 10 clocks | low | 4 | 3 | 937 s |
| sf, 1.32 V, 125 C | yes | no | after 9 clocks | low | 4 | 3 | 839 s |
| fs, 1.32 V, -40 C | yes | no | after 7 clocks | low | 3 | 2 | 848 s |
| fs, 1.32 V, 125 C | yes | no | after 7 clocks | low | 3 | 2 | 767 s |
| sf, 0.9 V, 125 C | yes | no | after 9 clocks | low | 4 | 3 | 731 s |
| fs, 0.9 V, -40 C | yes | no | after 5 clocks | low | 2 | 1 | 654 s |
| tt, 0.9 V, -40 C | yes | no | after 7 clocks | low | 3 | 2 | 656 s |
| tt, 1.32 V, 125 C | yes | no | after 7 clocks | low | 3 | 2 | 684 s |
| tt, 0.9 V, 125 C | yes | no | after 7 clocks | low | 3 | 2 | 657 s |
| tt, 1.32 V, -40 C | yes | no | after 7 clocks | low | 3 | 2 | 762 s |
| ff, 1.32 V, -40 C | yes | no | after 7 clocks | low | 3 | 2 | 778 s |
| ss, 0.9 V, 125 C | yes | no | after 7 clocks | low | 3 | 2 | 652 s |

The sign-off corners (ss 0.9 V -40 C, ff 1.32 V 125 C, sf 0.9 V -40 C, fs 0.9 V 125 C) are the other four
crossings and run in CI. No crossing stopped with "timestep too small", and calibration ended with READY and
FAIL low at every one. The first passing tap lay between 1 and 3. The lowest, 1, is at fs, 0.9 V, -40 C, which leaves that crossing
the least calibration range; its cause was not split. These truncated runs are of the product's sources; the whole macro bench ran at six
crossings only on the branch reset-fix (above).

## Earlier results

Sources of commit 2f3fb28, with the shared read-stack foot line, the first cut's read path and the wire loads
estimated before the array was extracted, run on 2026-12-25:

| Crossing | Finished | timestep too small | READY | FAIL | tap | first passing tap | CPU time |
|---|---|---|---|---|---|---|---|
| ff, 0.9 V, -40 C | yes | no | after 3 clocks | low | 1 | 0 | 649 s |
| ff, 0.9 V, 125 C | yes | no | after 3 clocks | low | 1 | 0 | 608 s |
| ff, 1.32 V, -40 C | yes | no | after 3 clocks | low | 1 | 0 | 712 s |

The other seventeen crossings were started and stopped unfinished at that time. A first pass of all
twenty, 20 clock edges each, on a netlist in which the array's supply was not connected (see "Design failures", Timing and
control), finished at every crossing without "timestep too small" and ended every calibration with FAIL,
which is how that fault was found.

The crossing that stopped the first cut's macro bench with "timestep too small" was not seen again at
the three crossings above. The step and options are unchanged.
