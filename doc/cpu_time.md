# CPU time of the sign-off benches

The sign-off is planned as a count of simulated macro-level clocks. At the 5 ns clock a clock of a
macro-level bench costs about 100 time points and 550 Newton iterations, about 20 s of CPU on a quiet day,
and the same deck has cost up to 1.7 times as much on a busy one. About 86% of that goes into loading the
5214 MOS devices (2732 of them in the extracted array), about 10 us each an iteration, so the cost follows
the number of clocks and the steps within them, not the step cap: 100 ps, 300 ps and 1 ns caps gave the
same time points at 5 ns, and 1 ns stopped in the supply ramp. A 4 us stretch of stopped clock in the
standby bench counts as 6 clocks, about what it costs. Seconds are compared only between runs made side by
side.

## Plan

No run is over 90 clocks, and the sum stays at or under 700 with room for a calibration that ends a tap
later (about two clocks more in each of the 15 calibrations, below).

Before is the count in the design review of the sign-off's cost (the sources of commit 5dadf12); now is
the `.ci/run` of commit f684209 below.

| Bench | Runs | Clocks a run before | Clocks a run now | What changed |
|---|---|---|---|---|
| macro | 5 (every corner) | 95 (80 accesses) | 76.5 to 80.6 (64 accesses and two idle clocks) | timing limits taken on; march of 64 |
| timing | 2 (ss, ff) | 40 | none | bench removed, its checks on the macro bench |
| reset | 2 (ss, ff) | 88 (nine releases, three reads each) | 54.5 (ss) and 58.6 (ff) | six releases, two whole calibrations, a warm reset and four accesses |
| standby | 1 (ff) | 90 and four stretches, 114 | 61.5 and four stretches, 85.5 | retention from the stored nodes, two reads after each stop |
| access | 3 (tt; ss at -40 and 125 C) | 21 | 18.5 to 20.5 | ends just after the last read's edge |
| energy | 1 (tt) | 21 | 18.6 | as the access bench; step 100 ps |
| all | 14 runs before, 12 now | 929 | 667.5 | |

## The `.ci/run` of commit f684209

`.ci/run` on a clean clone of commit f684209 (2026-12-27, 14:34 to 15:18, `env -i` with an empty HOME and
CI=true, nothing else running on the 8 cores) exited 0 after 2657 s of wall time (`ci: wall time`). The
drawn array's configuration ended SIGNOFF PASS and the macro's SIGNOFF OPEN, with 15 of 21 rows met and the
six rows not built yet open (figures in the README). The table gives each ngspice run of the macro's
configuration: clocks simulated from time 0 to the end of its waveform, time points and Newton iterations
from ngspice's `rusage` at the end of the run (the energy bench writes no waveform, and its end is READY's
edge, printed in its log, plus seven clocks), and CPU seconds from `ps -o times`, read every 10 s, so each
is low by at most 10 s.

| Bench | Corner | Clocks | Time points (accepted) | Iterations | CPU | Start | End |
|---|---|---|---|---|---|---|---|
| macro | tt | 78.6 | 10017 (8291) | 52200 | 1954 s | 210 s | 2378 s |
| macro | ss | 78.5 | 11758 (11611) | 55362 | 2059 s | 210 s | 2488 s |
| macro | ff | 80.6 | 11197 (9116) | 56885 | 2127 s | 210 s | 2558 s |
| macro | sf | 78.5 | 12351 (11972) | 57966 | 2164 s | 210 s | 2608 s |
| macro | fs | 76.5 | 11988 (11598) | 53828 | 2012 s | 210 s | 2458 s |
| access | tt | 18.6 | 3483 (3336) | 13394 | 529 s | 210 s | 873 s |
| access | ss, -40 C | 20.5 | 5207 (5206) | 20069 | 779 s | 210 s | 1204 s |
| access | ss, 125 C | 18.5 | 4703 (4702) | 16775 | 668 s | 210 s | 1074 s |
| energy | tt | 18.6 | 2572 (2212) | 12269 | 492 s | 491 s | 1134 s |
| standby | ff | 61.5 and four 4 us stretches: 85.5 | 13399 (9743) | 47915 | 1813 s | 491 s | 2498 s |
| reset | ff | 58.6 | 6691 (5488) | 31820 | 1197 s | 883 s | 2157 s |
| reset | ss | 54.5 | 7486 (7398) | 33148 | 1217 s | 1084 s | 2338 s |
| hold and write samples, the drawn array's write bench at five corners, and the planted fault's reruns | | | | | 661 s | 50 s | 2648 s |
| all | | 667.5 | | | 17672 s | | |

Start and end are seconds after `.ci/run` began; the tests and the drawn array's configuration took the
first 210 s. The longest run, the macro bench at sf, ended 49 s before `.ci/run` did (the planted fault
took 39 s after it). The macro, energy and reset benches cost 20 to 28 s of CPU a clock, the access bench
at ss 36 to 38 s (its 50 ps step at a 12 ns clock), and the standby bench 21 s a clock-equivalent.

The `.ci/run` of commit b48f5f5 an hour before, whose decks differ from these only in where the reset
bench echoes its first edge, gave every figure, time point and iteration count the same, in 2306 s of wall
time and 16,096 s of CPU: the machine was about 10% slower for the second run. Against the `.ci/run` of
commit 5dadf12 on a quiet day (3374 s of wall time and 21284 s of CPU, design review of the sign-off's
cost), wall time fell by 21 to 32% and CPU by 17 to 24% over the two runs; the clocks fell by 28%. The
one-tap margin of calibration may add a first passing tap or two: a tap more costs about two clocks in each
of the 15 calibrations (13 runs, the reset bench's two), 30 clocks, which fits under 700; two taps (about
60) would reach about 727.

## Levers taken

- The timing limits on the macro bench: its march runs at the ports' table's minimum period and low time
  at every corner, with every latched input moved to its next level at the setup limit and to the inverse
  of that level at the hold limit, and `timing_limits` reads the macro bench at ss and ff. The timing
  bench (2 x 40 clocks) is gone. An unloaded source keeps a corner at every setup and hold instant, since
  a source moved while the run goes loses its corners as breakpoints.
- The march at 64 accesses of the checkerboard (write up, read and invert up, read down) and two idle
  clocks with CE low, for the CE setup and hold that the timing bench's stop edge checked. What the 80
  caught and the 64 does not is listed in the design review (rows 34 and 39).
- The reset bench: six releases packed around the synchroniser's sampling edge, each judged by the reads
  before RST_N falls again five clocks later, a whole calibration after the fifth, and a warm reset after
  READY with the logic's supply drained, whose recalibration is followed by four accesses with the data-bit
  signature words that the timing bench used to carry.
- The standby bench: retention judged from every cell's Q - QB at the end of each stretch and after the
  reads, and two reads at the pins after each stop instead of 16, so 38 accesses instead of 66.
- The benches that wait for READY end just after the edge at which the last read's data is due instead of
  two clocks after the last access.
- The energy bench steps at 100 ps instead of 50 ps: 1.697 pJ against 1.700 pJ at 50 ps, in about half the
  CPU (`signoff sim signoff/alym.toml energy --corner tt` on 2026-12-27, about 400 s beside six other runs).

## Levers left

- The access bench's step stays at 50 ps. At 100 ps it read 1.667 ns at tt (1.679 ns at 50 ps in the
  `.ci/run` of 5dadf12) in about half the CPU, but at ss, -40 C it chose tap 4 instead of 5 (first passing
  tap 2 instead of 3) and read 4.982 ns against 5.060 ns, so the step moves the calibration decision there,
  and the binding figure keeps the step it was checked at (`signoff sim signoff/alym.toml access --corner tt
  --at temp=27` and `--corner ss --at temp=-40`, 2026-12-27).
- Calibration at fewer clocks a tap was not tried: a tap that fails row A already costs two clocks and
  only the passing tap three, so checking one fixed row while the next is read saves about one clock a
  calibration, and it changes the calibration logic that the logic bench will verify.
- The macro-level clocks of the access and energy benches at 1.2 V stay at 8 ns; a shorter clock saves
  CPU, not clocks.
- The first access could start on the first edge after READY instead of the second, one clock a run, but
  the inputs would then jump at an arbitrary time inside a clock when READY is seen.
