# Corner crossings

The five sign-off corners cover the specification's ranges only at chosen combinations. A self-timed loop
can break at another one, so the macro is also run at the other crossings of process (tt, ss, ff, sf, fs),
supply (0.9 and 1.32 V) and temperature (-40 and 125 C), twenty in all, outside CI.

## How the runs are made

Each run is a copy of the macro bench's deck as the sign-off command writes it (`signoff sim
signoff/alym.toml macro --corner ff --out build/crossgen`, stopped once `run.sp` exists), with only the
model sections, `.temp`, `.param vdd` and the stop time changed. Resistor, capacitor and bipolar sections
follow the process as in the locked corners (wcs with ss, bcs with ff, typical otherwise), and the diode
section is the process's own where the kit has one (tt for sf and fs). The stop time is 32 clock edges:
the supply ramp, reset, the whole calibration window of 25 clocks and the first five writes. The options
are the sign-off ones (`reltol=1e-3 method=gear klu`, 100 ps maximum step). Each run is one ngspice
process on one thread; its pins are read with `tools/check_waves.py`'s functions.

## Results

Sources of commit 2f3fb28, with the shared read-stack foot line, the first cut's read path and the wire loads
estimated before the array was extracted, run on 2026-12-25:

| Crossing | Finished | timestep too small | READY | FAIL | tap | first passing tap | CPU time |
|---|---|---|---|---|---|---|---|
| ff, 0.9 V, -40 C | yes | no | after 3 clocks | low | 1 | 0 | 649 s |
| ff, 0.9 V, 125 C | yes | no | after 3 clocks | low | 1 | 0 | 608 s |
| ff, 1.32 V, -40 C | yes | no | after 3 clocks | low | 1 | 0 | 712 s |

The other seventeen crossings were started and stopped unfinished to free the machine for the sign-off
runs; they are not run yet, and the item stays in `signoff/pending` as corner_crossings. A first pass of all
twenty, 20 clock edges each, on a netlist in which the array's supply was not connected (see "Design failures", Timing and
control), finished at every crossing without "timestep too small" and ended every calibration with FAIL,
which is how that fault was found.

The crossing that stopped the first cut's macro bench with "timestep too small" was not seen again at
the three crossings above. The step and options are unchanged.
