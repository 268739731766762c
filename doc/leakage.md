# Leakage per block

Standby is bound at ff, 1.32 V, 125 C, with the clock stopped. The leakage bench (`benches/leakage.sp`,
written by `benches/gen_benches.py`) runs each block alone at its idle input levels, on a supply of its
own, and averages the supply current from 15 to 20 us of a transient whose held nodes start at their idle
states. The array runs with its 16 write drivers and 17 precharge and foot cells, once holding all 0s and
once all 1s. The figures below are from `signoff sim signoff/alym.toml leakage --corner ff` on the
sources of commit e1a7b83 (first cut's read path), on 2026-12-25; a block used n times is counted n times.

| Block | Instances | Idle state | nA |
|---|---|---|---|
| array, from VDD | 1 | all 0s / all 1s | 801 / 800 |
| write drivers and floating write bitlines | 16 | all 0s / all 1s | 164 / 170 |
| precharge and feet, from the read bitlines | 17 | all 0s / all 1s | 49 / 45 |
| sense stages | 16 | Q = 0 / Q = 1 | 287 / 314 |
| word-line drivers | 34 | one selected | 225 |
| input latches without mux | 25 | open or closed, 0 or 1, worst | 199 |
| input latches with mux | 2 | worst | 22 |
| control | 1 | clock low / high | 254 / 262 |
| sense timer | 1 | code 2 | 171 |
| decoder | 1 | address 0 | 98 |
| sum of the worst states | | | 2306 |

The gated calibration logic and `alym_calpower` are not in the bench. The standby bench on the whole
macro (`signoff sim signoff/alym.toml standby --corner ff`, sources of commit 2f3fb28) gave 2.328 uA with
all 0s and the clock low, 2.423 uA with all 0s and the clock high, 2.331 uA and 2.382 uA with all 1s, so
about 0.1 uA goes to the gated logic, its header and the always-on latches.

## On the extracted array

The leakage bench now runs the array as extracted from its layout. `signoff sim signoff/alym.toml leakage
--corner ff` on the sources of commit 9a491dc gave 798 nA from VDD for the array holding all 0s and 798 nA
holding all 1s, 164 / 170 nA for the write drivers and floating write bitlines, and 49 / 45 nA for the
precharge and feet, all within 3 nA of the schematic array's figures above.

## The whole macro on the extracted array

The standby bench on the whole macro with the extracted array (in the `.ci/run` of commit 35ab6a6, and the
same figures from `signoff sim signoff/alym.toml standby --corner ff` on those sources) gave 2.480 uA with
all 0s and the clock low, 2.574 uA with all 0s and the clock high, 2.490 uA and 2.533 uA with all 1s. The
worst, 2.574 uA, is 0.13 uA above the 2.44 uA that the leakage bench puts on the blocks' worst states with
the resized sense timer, which leaves the gated logic, its header and the always-on latches about the same
0.1 uA as before.

## With the reset synchroniser

The leakage bench now also runs alym_rstsync (the two flops released, so RSTS_N is high and the clear is
off), with the clock low and high. `signoff sim signoff/alym.toml leakage --corner ff -j 1` on the sources
of commit 53975da, on 2026-12-26 (extracted array, the other blocks as schematics):

| Block | Instances | Idle state | nA |
|---|---|---|---|
| array, from VDD | 1 | all 0s / all 1s | 797 / 796 |
| write drivers and floating write bitlines | 16 | all 0s / all 1s | 164 / 170 |
| precharge and feet, from the read bitlines | 17 | all 0s / all 1s | 69 / 66 |
| sense stages | 16 | Q = 0 / Q = 1 | 287 / 314 |
| word-line drivers | 34 | one selected | 225 |
| input latches without mux | 25 | open or closed, 0 or 1, worst | 199 |
| input latches with mux | 2 | worst | 22 |
| control | 1 | clock low / high | 234 / 242 |
| sense timer | 1 | idle | 301 |
| decoder | 1 | address 0 | 98 |
| reset synchroniser | 1 | clock low / high | 33 / 31 |
| sum of the worst states | | | 2471 |

The worst state of each block, summed, is 2.47
uA; the synchroniser adds 33 nA of it. The standby bench on the whole macro gave 2.543 uA in the `.ci/run`
of commit d424c4d, so about 0.07 uA is left for the gated logic, its header and the always-on latches.

## Where the standby current went

The first cut drew 3.29 uA. Its array alone drew 1.76 uA holding all 1s and 2.10 uA holding all 0s (review
of the first cut); with its write drivers, precharge and feet it now draws about 1.0 uA, because the write
bitlines float while idle and each column's read stacks stand on a foot line that is pulled down only in a read.
The 25 input latches that never take the calibration input lost their mux, and the sense stages' slave
loop got a long pull-up. What is left is spread over the cells' own latches (about 2.6 nA a cell) and the
periphery, of which the sense stages, the word-line drivers and the input latches are the largest.
