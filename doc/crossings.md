# Corner crossings

The five sign-off corners cover the specification's ranges only at chosen combinations. A self-timed loop
can break at another one, so the macro is also run at the other crossings of process (tt, ss, ff, sf, fs),
supply (0.9 and 1.32 V) and temperature (-40 and 125 C), twenty in all, outside CI.

## How the runs are made

Each run is a copy of the macro bench's deck as the sign-off command writes it (`signoff sim
signoff/alym.toml macro --corner tt`), with its `cells.spice`, which holds the extracted array, and with only the
model sections, `.temp`, `.param vdd` and the stop time changed. Resistor, capacitor and bipolar sections
follow the process as in the locked corners (wcs with ss, bcs with ff, typical otherwise), and the diode
section is the process's own where the kit has one (tt for sf and fs). The stop time is 32 clock edges:
the supply ramp, reset, the whole calibration window of 25 clocks and the first five writes. The options
are the sign-off ones (`reltol=1e-3 method=gear klu`, 100 ps maximum step). Each run is one ngspice
process on one thread; its pins are read with `tools/check_waves.py`'s functions.

## Results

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
the least calibration range; its cause was not split. The whole macro bench has not been run at any crossing.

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
