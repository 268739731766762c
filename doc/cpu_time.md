# CPU time of the sign-off benches

## Cuts of 2026-12-27 (commit 64751bc)

The CI service's run of commit 0cfa65d did not end within its 7200 s (design failures note). The runs
below split where the time goes and chose the cuts; each was one ngspice process on one thread, in a
scratch folder or through `signoff sim ... -j 1 --out`, with seven or eight such processes sharing the 8
cores, so their CPU seconds are higher than on an idle machine.

**The `.ci/run` of commit 64751bc** (clean clone, empty HOME, CI=true, 2026-12-27, 04:44 to 06:41, nothing
else on the machine until its last 16 minutes, when five to seven scratch runs joined it) exited 0 after
6962 s of wall time (`ci: wall time`), with every row met as in the run of 3610416 (figures in the
README). CPU seconds of each ngspice process, read every 20 s from `ps -o times`, so each is low by at
most 20 s; start and end are seconds after the macro configuration's first run started, 275 s after the
drawn array's:

| Bench | Corner | CPU time | Start | End |
|---|---|---|---|---|
| standby | ff | 5201 s | 1203 s | 6507 s |
| macro | ff | 3921 s | 0 s | 4024 s |
| macro | tt | 3916 s | 0 s | 4004 s |
| macro | sf | 3682 s | 0 s | 3763 s |
| macro | ss | 3568 s | 0 s | 3663 s |
| reset | ff | 3461 s | 1203 s | 4745 s |
| macro | fs | 3343 s | 0 s | 3422 s |
| reset | ss | 3113 s | 2307 s | 5486 s |
| timing | ss | 1522 s | 3426 s | 4965 s |
| timing | ff | 1383 s | 3679 s | 5065 s |
| access | ss, -40 C | 1172 s | 0 s | 1177 s |
| energy | tt | 1076 s | 1203 s | 2300 s |
| access | ss, 125 C | 1012 s | 0 s | 1016 s |
| access | tt | 813 s | 0 s | 816 s |
| array write (drawn array) | each corner | 228 to 248 s | 0 s | 249 s |

They add up to 38,363 s. Every bench cost about 1.4 times its clocks' worth in the run of 3610416 (the
timing bench, unchanged but for its words, 1383 s at ff against 986 s), so the machine was slower that
day, and the cuts show in the clocks, not in these seconds. The standby bench, at the 8 ns clock of the
other benches with its step held near 100 ps over the whole clock, started when the access bench at ss,
-40 C and the hold and write samples had freed cores (1203 s) and ended alone, 1021 s after the next run.
So commit 64751bc's CI was still over 60 minutes and, on a day like this one, close to the 7200 s limit.

**Then (the next commit):** the standby bench runs its accesses at the minimum period of the ports'
timing table (5 ns from 1.2 V up, 12 ns at 0.9 V), since with the step limiter a clock costs about in
proportion to its length; the macro bench at tt and ff and the reset bench at ff do too (they were at
8 ns), where a quiet clock costs fewer steps and the function is checked at the shortest clock; the
energy bench averages four reads instead of eight; and the reset bench releases RST_N every 8 clocks
instead of 9, which still leaves each release the three requested reads that its check counts (the first
request comes 3 or 4 edges after a release, read from the reset waveforms of the `.ci/run` of 3610416).
Each changed bench was then run once (`signoff sim signoff/alym.toml BENCH --corner C -j 1 --out ...`,
2026-12-27 from 06:25 to 07:40, seven to nine runs sharing the 8 cores, the first 16 minutes of them
beside the end of that `.ci/run`), wall time from its deck's to its log's last write, which is about its CPU time
there:

| Bench | Corner | Result | Time | In the `.ci/run` of 64751bc |
|---|---|---|---|---|
| standby (5 ns) | ff | 2.541 uA worst (all 0s, clock high), every row read back right | 4213 s | 5201 s |
| macro (5 ns) | tt | 0 bit errors, tap 4, calibration 9 clocks, first passing tap 2 | 3121 s | 3916 s |
| macro (5 ns) | ff | 0 bit errors, tap 5, calibration 11 clocks, first passing tap 3 | 3356 s | 3921 s |
| reset (8 clocks a release; 5 ns at ff) | ff | 0 hangs of 9 releases, 38 requested reads | 2591 s | 3461 s |
| reset (8 clocks a release) | ss | 0 hangs of 9 releases, 37 requested reads | 2742 s | 3113 s |
| energy (four reads) | tt | 1.700 pJ | 850 s | 1076 s |

The macro's sign-off now also runs a quarter more runs than cores side by side (`make check`,
`SIGNOFF_JOBS`), so that the standby bench starts with the hold and write samples instead of after them.
A model of the run (each run at its time above, the other runs as in the table of 64751bc, the cores
shared evenly, the sign-off command's order) puts the macro configuration at about 5550 s with 8 runs at
a time and 5280 s with 10, against 6507 s measured for 64751bc; with the 370 s before it and the faults
after it, about 97 minutes on a day like this one. That is a model, not a run: the whole `.ci/run` of
this commit was not run, since it takes longer than the session had left. Its start was: a clean clone of
commit a8fe8f4 ran `.ci/run` (env -i, empty HOME, CI=true) through the tests and the drawn array's sign-off
(SIGNOFF PASS) into the macro's, which started 10 runs (five macro, three access, two hold samples); the
standby and energy benches started about 430 s into the macro configuration instead of 1203 s. It was then
stopped by hand, 13 minutes in.

**Where a macro bench's time goes.** The first 60 ns of the macro bench at tt (the deck of the `.ci/run` of
commit 3610416, with `rusage all`) took 254.8 s: 4174 Newton iterations over 966 time points (863
accepted, 103 rejected), 219 s of it loading the devices (86%), 25.6 s factoring and 2.5 s solving. That
is 61 ms an iteration, about 10 us for each of the 5214 MOS devices (2732 of them in the array). So the
cost is set by the number of iterations, that is by the clocks simulated and the steps in each.

**Settings tried and not taken** (the same deck for its first 40 clocks, four copies started together and
stopped at about 309 s of CPU each): gear with KLU reached 64.0 ns, trapezoidal integration 72.2 ns (about
10% faster; not taken, since it stopped the standby bench in the supply ramp before, design failures
note), the Sparse solver 41.5 ns, and `abstol=1e-10` 64.2 ns. `.option bypass=1` left the first 20 ns
unchanged (1015 iterations and 61.3 s against 61.7 s): the kit's devices come through OSDI, which has no
bypass.

**Clocks cut.** The macro bench's march has 80 accesses where its three passes had 96. The macro, access
and energy benches start on the second rising edge after READY instead of at edge 22, and end two clocks
after their last access; the reset bench ends two clocks after READY rises after its last release instead
of 22 clocks after that release. At the sign-off corners calibration takes 7 to 11 clocks, so each of
these runs skips about ten idle clocks; a run that has to wait longer now may, up to the 32 clocks that
the specification allows. The runs that checked the new benches (`signoff sim signoff/alym.toml BENCH
--corner C -j 1`, sources of commit 64751bc less its step limiter):

| Bench | Corner | Result | Clocks | CPU time |
|---|---|---|---|---|
| macro | tt | 0 bit errors, tap 4, calibration 9 clocks, first passing tap 2; the run ended at 748 ns | 93.5 (119.5 before) | about 3900 s |
| access | tt, 27 C | 1.679 ns, tap 4 (1.670 ns in the CI run of 3610416) | 19.5 (29.5 before) | not read |
| access | tt, -40 C and 125 C | 1.534 ns and 1.770 ns | 19.5 | about 730 and 810 s |
| timing | ss and ff | 0 bit errors with the new words; setup 1.496 and 0.8007 ns, hold 0.198 and 0.1939 ns at the pins | 39.5 (unchanged) | about 1600 and 1480 s |

The timing bench at ff cost 986 s in the CI run of commit 3610416 and about 1480 s here with only its words
changed, so these runs' seconds are not comparable with the tables below; the clocks are.

**The standby bench's step.** Copies of the standby deck of the `.ci/run` of commit 3610416 (ff), changed
only in the way the step is held short after each edge, ran together; the progress of each was read every
30 s from its simulated time and `ps`:

| Step regime | Writes before the first stretch | A 4 us stretch | Read-back |
|---|---|---|---|
| a corner every 100 ps from 1.5 to 4 ns after each edge, 2 ns maximum step | 45 s a clock | about 270 s | not reached |
| a corner every 50 ps, only after the edges of calibration and of reads | slower than the row above in calibration (62 against 78 ns at 480 s) | not reached | not reached |
| an RC driven by a 2 GHz sine, gated off over the stretches, 2 ns maximum step | like the first row in calibration | not reached | not reached |
| the same with a 20 ns maximum step (the bench now) | 52 s a clock | about 120 s | about 60 s a clock, through the first read-back to 8.38 us |

None of these ran to its end: the second was stopped to free a core, the first and third by a kill that
was meant for the third alone, and the last to free the cores for CI. A fifth copy, corners every 100 ps
after the edges of calibration and reads only, ran like the first row until it was stopped. The sine costs about 15% more a clock than corners every 100 ps and saves about 150 s a stretch.
The bench's original window (a corner every 50 ps after every edge) was not run again; it costs more
than the second row.

## Run of commit 3610416

CPU seconds of each ngspice process in the `.ci/run` of a clean clone of commit 3610416 (2026-12-26, 21:20
to 23:10, the two-tap code), read every 20 s from `ps -o times`, so each is low by at most 20 s. The run
exited 0 after 6591 s of wall time (`ci: wall time`). The drift record's runs, up to thirteen at a time,
shared the 8 cores at the lowest priority (nice 19). They took almost no CPU while CI had eight runs going, but every CI run
came out 15 to 30% dearer than in the run of commit 5751f12, the array's write bench (which does not
depend on the code) included, so the sharing slowed CI's own processes as well. Neither figure is CI's
own. Start and end are seconds after the first ngspice process of the run started.

| Bench | Corner | CPU time | Start | End |
|---|---|---|---|---|
| standby | ff | 4820 s | 1582 s | 6468 s |
| macro | tt | 3551 s | 236 s | 3883 s |
| macro | ff | 3545 s | 236 s | 3883 s |
| macro | sf | 3387 s | 236 s | 3723 s |
| macro | ss | 3339 s | 237 s | 3663 s |
| macro | fs | 3179 s | 236 s | 3502 s |
| reset | ff | 2577 s | 3521 s | 6107 s |
| reset | ss | 2354 s | 2717 s | 5105 s |
| access | ss, -40 C | 1309 s | 237 s | 1577 s |
| access | ss, 125 C | 1189 s | 236 s | 1456 s |
| timing | ss | 1088 s | 1584 s | 2700 s |
| energy | tt | 1007 s | 1583 s | 2620 s |
| timing | ff | 986 s | 2630 s | 3643 s |
| access | tt | 905 s | 237 s | 1156 s |
| array write (drawn array) | each corner | up to 212 s | 0 s | 213 s |

The processes add up to 34,220 s: macro 17,000 s, reset 4930 s, standby 4820 s, access 3400 s, timing
2070 s, energy 1010 s, the drawn array's write bench 980 s.

This trace confirms what the run order predicted. The macro benches and the access benches take the 8 cores
first. The standby bench starts only when the access bench at ss, -40 C frees its core, 1582 s in, and is
the last run to end, so its start plus its own length sets the wall time. The reset benches start later
but end earlier. CI ends under 60 minutes only if the standby bench gets much cheaper or starts at once,
and if the total CPU also falls, because at this run's 34,000 s (28,600 s unshared) even 8 fully busy cores
need about an hour for the simulations alone.

## Run of commit 5751f12

CPU seconds of each ngspice process in the `.ci/run` of a clean clone of commit 5751f12 (2026-12-26, 17:07
to 19:01), read every 20 s from `ps -o times`, so each is low by at most 20 s. The run exited 0 after 6808 s
of wall time, but it shared the 8 cores with the last six, then four, macro samples of `make mismatch` for
its first 75 minutes, so its wall time says little about CI alone; the CPU times are the better guide,
though sharing the memory also raises them a little (macro ff 3102 s against 2926 s in the run below).

| Bench | Corner | CPU time |
|---|---|---|
| standby | ff | 3835 s |
| macro | ff | 3102 s |
| macro | tt | 3021 s |
| macro | ss | 2868 s |
| macro | sf | 2838 s |
| macro | fs | 2712 s |
| reset | ff | 2046 s |
| reset | ss | 1974 s |
| access | ss, -40 C | 1056 s |
| access | ss, 125 C | 1002 s |
| timing | ss | 923 s |
| energy | tt | 889 s |
| timing | ff | 844 s |
| access | tt | 781 s |
| array write (drawn array) | each corner | up to 145 s |

The ngspice processes add up to about 28,600 s: macro 14,540 s (51%), reset 4020 s, standby 3835 s,
access 2840 s, timing 1770 s, energy 890 s, the drawn array's write bench 690 s. The three longest are the
standby bench at ff and the macro bench at ff and tt.

## Where CI's wall time goes

The CI run of commit ead8ca6 (the project's CI service, 2026-12-26, on its own machine) passed in 4806 s of
wall time, 80 minutes, against the 60 that CI aims at; its per-bench CPU is not on record. The CPU of the
local `.ci/run` of commit d424c4d below, about 27,200 s, would take 3400 s on 8 cores if every core were busy
all the time, so the order of the runs matters as much as their sum.

The comment in `signoff/alym.toml` says it: the sign-off command starts the runs in the order of the rows,
the specification's rows first and the project's own rows after them, each run as soon as a core is free.
Read that way (an estimate from the run order and the CPU table below, not a timed trace):

- the spec rows' runs (macro at five corners, access, hold, write, the drawn array's write bench, standby,
  timing, energy) fill the 8 cores for about the first 2900 s; the standby bench at ff (3836 s) starts
  about 1500 s in;
- the project's reset bench at ss and ff (about 1900 to 2050 s each) comes last in the queue, so it starts
  when the queue drains and ends near 4800 s.

So the reset bench and the standby bench together set CI's wall time, and a cheaper macro bench alone would
not bring it under 60 minutes. Two levers, neither tried yet:

- split the reset bench's nine releases over two runs of the same bench (a parameter that chooses the
  phases, so that the row reset_release reads the worst of both), which halves its part of the critical
  path with the same CPU;
- give the standby bench the macro bench's step regime across each active clock (a breakpoint every
  100 ps over the whole period) in place of the 50 ps window from 1.5 to 4 ns after each edge: it has about
  88 clocks against the macro bench's 118 and costs 3836 s against about 2900 s, so about 44 s a clock against
  25 s. Whether that still carries the bench through the replica's restore has to be shown at ff first.

## The reset bench in two runs (tried, not kept)

On 2026-12-26 the reset bench's nine releases were split over two runs of the same bench, chosen by a
parameter of the row: the four releases just after the rising edge and the one at a quarter period, then
the other four, each run ending with a whole calibration. Both parts ran at ss with
`signoff sim signoff/alym.toml reset --corner ss --at part=N -j 1` on the sources of commit 313a04d, at
normal priority beside eight runs of `make drift` at the lowest priority. Times are the wall times of the
run folders, one ngspice process on one core.

| Part | Releases | Clocks | hangs | requested reads | Time |
|---|---|---|---|---|---|
| 1 | 5 | 60 | 0 | 26 | about 1760 s |
| 2 | 4 | 51 | 0 | 20 | about 1345 s |

Together that is about 3100 s against 1974 s for the single run in the CI run of commit 5751f12, because
each part repeats the reset, the calibration at its end and the start-up. The split shortens the reset
bench's own tail, but CI's wall time is set by the standby bench (run of commit 3610416 above), so at ss and ff it would add about
2200 s of CPU for no gain in wall time. It was not kept, and the reset bench still runs as one run a corner.

## Run of commit d424c4d

CPU seconds of each ngspice process in the `.ci/run` of a clean clone of commit d424c4d (2026-12-26, every
macro bench on the extracted array), read every 20 s from `ps -o times`, so each is low by at most 20 s. The
whole `.ci/run` took 5583 s of wall time and the macro configuration's rows 5322 s. It did not have the
machine to itself: one mismatch run and a reviewer's two block decks ran beside it for its first 35
minutes, and five macro runs at the 1.32 V crossings for its last 40, so every process had less than a whole
core for part of the time.

| Bench | Corner | CPU time |
|---|---|---|
| standby | ff | 3836 s |
| macro | ff | 2926 s |
| macro | tt | 2851 s |
| macro | ss | 2695 s |
| macro | sf | 2644 s |
| macro | fs | 2546 s |
| reset | ff | 2047 s |
| reset | ss | 1894 s |
| access | ss, -40 C | 973 s |
| timing | ss | 907 s |
| access | ss, 125 C | 904 s |
| energy | tt | 847 s |
| timing | ff | 783 s |
| access | tt | 700 s |
| array write (drawn array) | each corner | up to 122 s |

The ngspice processes add up to about 27200 s. By bench: macro 13660 s (50%), reset 3940 s, standby
3840 s, access 2580 s, timing 1690 s, energy 850 s, the drawn array's write bench 610 s; hold and write
samples take well under a second each. The three longest are the standby bench at ff and the macro bench
at ff and tt. The standby bench sets the wall time: the sign-off command starts it only once the access
benches have freed their cores, about 1500 s into the rows, and it then runs alone for over an hour. Its
cost comes from the read-back (32 more clocks) and the step window after each edge (design failures note);
the reset bench is new. On 8 cores CI cannot end under about 90 minutes while the standby bench starts that
late and costs that much, which is over the 60 minutes that CI aims at, and leaves no room for the model
bench yet.

## Settings for the simulator's stops

The macro bench at ff was run three ways on 2026-12-26, each one ngspice process on one thread, on the
working sources with the first form of the reset repair (synchroniser and idle reset state in, read-busy
held clear by the timer's first DONE; these sources did not land, the later change shortened the read
cycle). Each run is the deck that `signoff sim signoff/alym.toml macro --corner ff` wrote, with only the
change named, in a scratch folder beside it, timed with GNU time (the first from the deck's and the
waveform file's times, at about one CPU second per second).

| Change | CPU time | Output points | bit_errors | tap | first passing tap | calibration clocks |
|---|---|---|---|---|---|---|
| none (reltol 1e-3, gear, KLU, 100 ps step) | about 2790 s | 15686 | 0 | 4 | 3 | 11 |
| a corner every 50 ps from 1.5 to 4 ns after each rising edge | 4406 s | 38337 | 0 | 4 | 3 | 11 |
| `.option trtol=1` | 4830 s | 29982 | 0 | 3 | 2 | 9 |

Both changes carried the bench, and both cost 58 to 73% more CPU. trtol=1 also moved the first passing
tap by one at ff, where a tap is 70 to 80 ps, so the step still moves the calibration decision there. The
configuration keeps its options, and only the standby bench carries the window (design failures note).

## Run of commit 35ab6a6

CPU seconds of each ngspice process in the `.ci/run` of a clean clone of commit 35ab6a6 (2026-12-25, every
macro bench on the extracted array), read every 20 s from `ps -o times`, so each is low by at most 20 s. The
whole `.ci/run` took 3297 s of wall time and the macro configuration's spec rows 3075 s. The standby bench
(2 ns step, ending with its last stretch) started about 1140 s into the macro configuration's runs, after
the access, hold and write runs had freed their cores, and ended about when the macro benches did.

| Bench | Corner | CPU time |
|---|---|---|
| macro | ff | 2950 s |
| macro | tt | 2909 s |
| macro | sf | 2777 s |
| macro | ss | 2734 s |
| macro | fs | 2616 s |
| standby | ff | 1728 s |
| access | ss, -40 C | 1148 s |
| access | ss, 125 C | 1080 s |
| timing | ss | 955 s |
| energy | tt | 914 s |
| timing | ff | 850 s |
| access | tt | 841 s |
| array write (drawn array) | each corner | up to 143 s |

The three longest are the macro bench at ff, tt and sf.

## Run of commit 5779938

CPU seconds of each ngspice process in the `.ci/run` of a clean clone of commit 5779938 (2026-12-25, every
macro bench on the extracted array), read every 20 s from `ps -o times`, so each is low by at most 20 s. The
access and energy benches ran at a 50 ps step. The whole `.ci/run` took 3271 s of wall time and the macro
configuration's rows 3008 s, but the standby bench stopped after 136 s with "timestep too small", so a whole
run, with the standby bench now at a 500 ps step, will take longer.

| Bench | Corner | CPU time |
|---|---|---|
| macro | ff | 2994 s |
| macro | tt | 2954 s |
| macro | sf | 2795 s |
| macro | ss | 2754 s |
| macro | fs | 2628 s |
| access | ss, -40 C | 1114 s |
| access | ss, 125 C | 1074 s |
| timing | ss | 972 s |
| timing | ff | 931 s |
| energy | tt | 927 s |
| access | tt | 835 s |
| array write (drawn array) | each corner | 151 to 171 s |
| standby | ff | 136 s, stopped |

The three longest are the macro bench at ff, tt and sf.

## Macro bench on the extracted array

`signoff sim signoff/alym.toml macro --corner tt` on the sources of commit 9a491dc (2026-12-25), with the
extracted array, took 3696 s of user CPU (GNU time, one ngspice thread) and gave bit_errors 0, tap 1,
calibration_clocks 3 and first_tap 0, as on the schematic array. It wrote 15535 output points against 15675
in the run of commit 8bb29d9, and its Q edges lie within 16 ps of that run's (7 ps earlier on average) and
its SAE edges within 29 ps, read by a short script over both waveform files (not kept). That run's 2977 s is
not a fair base for the CPU time: the two ran on a shared machine under different loads.

| Array netlist | MOS devices | Capacitors | Nodes |
|---|---|---|---|
| schematic with estimated loads (commit 8bb29d9) | 2480 | 85 `cparasitic`, to VSS | 1037 |
| extracted, Magic, "c" | 2588 | 10227: 716 to VSS, 715 to VDD, 8796 between signal nets | 1037 |

The extraction has 108 more devices because each of the replica's two four-finger devices comes out as four
single fingers. Its capacitance totals 1672 fF, and 3296 of the capacitors are under 10 aF.

To compare like with like, the first 200 ns of the macro deck at tt (reset and part of calibration) ran one
after the other in scratch folders, each from the sign-off run's deck with only the array changed:

| Array in the deck | Analysis time | Iterations | Matrix factor time | Matrix non-zeroes |
|---|---|---|---|---|
| schematic with estimated loads | 577 s | 13657 | 22 s | 104200 |
| extracted | 633 s | 13834 | 65 s | 153686 |
| extracted, each capacitor not on VSS replaced by one from each end to VSS | 523 s | 13810 | 19 s | 106242 |

The extracted array costs about 10% more in this window. The step count hardly changes. The coupling
capacitors raise the matrix's non-zeroes from 104200 to 153686, about 32000 of them fill-in, and triple the
factor time, while device evaluation, about 85% of the time, stays the same within the spread of a shared
machine. No bench grounds the coupling capacitors: that run only locates the cost.

## Run of commit 8bb29d9

CPU seconds of each ngspice process in the `.ci/run` of a clean clone of commit 8bb29d9 (2026-12-25), read
every 20 s from `ps -o times`, so each is low by at most 20 s. The benches now allow 25 clocks of
calibration, and the standby bench holds the clock for four stretches of 4 us.

| Bench | Corner | CPU time |
|---|---|---|
| macro | ff | 3013 s |
| macro | tt | 2977 s |
| macro | ss | 2857 s |
| macro | sf | 2817 s |
| macro | fs | 2759 s |
| access | ss, -40 C | 2398 s |
| access | ss, 125 C | 2334 s |
| access | tt | 1691 s |
| energy | tt | over 1454 s (last reading) |
| standby | ff | over 1721 s (last reading) |

The three longest are the macro bench at ff, tt and ss. The macro benches, which the command starts first,
set the wall time of the models configuration, and the standby bench starts only once the access benches
have freed their cores. The whole `.ci/run` took 4396 s of wall time.

## Timing bench

The timing bench was run alone with `signoff sim signoff/alym.toml timing --corner C -j 1` under
`/usr/bin/time` on the tree of the commit that added it, one ngspice process on one thread. The CPU time
is the user time of the whole command, ngspice and the waveform check together. It has 44 clock edges,
27 of them before the first access, and a 100 ps maximum step.

| Corner | CPU time | Wall time |
|---|---|---|
| ss, 0.9 V, -40 C (clock 12 ns) | 1056 s | 17 min 35 s |
| ff, 1.32 V, 125 C (clock 5 ns) | 972 s | 16 min 11 s |

## Run of commit 466a8df

Each bench is one ngspice process on one thread. The figures below are the CPU seconds of each process in
the sign-off run of `.ci/run` on a clean clone of commit 466a8df (2026-12-24), read every 20 s from
`ps -o times` while it ran, so each is low by at most 20 s. Write gives its slowest sample from ngspice's own
"Total analysis time" (0.37 s); the hold logs print no such line, and `ps` showed 0 s for every hold sample. The run started the eight long decks together on an 8-core machine
with nothing else running, so wall time was about the same as CPU time.

| Bench | Corner | CPU time | Step (maximum) | `minutes` in signoff/alym.toml |
|---|---|---|---|---|
| macro | tt, 1.2 V, 27 C | 1925 s | 100 ps | 90 |
| macro | ss, 0.9 V, -40 C | 1848 s | 100 ps | 90 |
| macro | ff, 1.32 V, 125 C | 1942 s | 100 ps | 90 |
| macro | sf, 0.9 V, -40 C | 1867 s | 100 ps | 90 |
| macro | fs, 0.9 V, 125 C | 1789 s | 100 ps | 90 |
| access | tt | 690 s | 20 ps | 60 |
| access | ss, -40 C | 1030 s | 20 ps | 60 |
| access | ss, 125 C | 1007 s | 20 ps | 60 |
| energy | tt | 713 s (721 s analysis) | 20 ps | 40 |
| standby | ff | 258 s (253 s analysis) | 200 ps | 40 |
| hold | 50 samples at each of 5 corners | under 1 s a sample (`ps` showed 0 s) | DC sweep, 2.5 mV | 2 |
| write | 50 samples at each of 5 corners | at most 0.37 s a sample | 20 ps print step, 101 ns ramp | 2 |

The longest bench is the macro bench at ff: 1942 s of CPU, about 32.9 minutes of wall time (deck written
22:34:11, waveforms written 23:07:05). The whole `.ci/run` took 1993 s of wall time and 222.5 minutes of
user CPU time. Each bench's `minutes` is about 2.7 times or more its time in this run.

## Step of the macro bench

The macro bench at tt was run with four maximum steps, each from the deck that the sign-off run wrote
(`build/signoff/alym/spec/macro/tt/run.sp`) with only the `.tran` line changed (100 ps is the sign-off run itself), one ngspice process each in
a scratch folder, and its waveforms read by `tools/check_waves.py macro`:

| Maximum step | bit_errors | tap | first_tap | calibration_clocks | CPU time | Output points |
|---|---|---|---|---|---|---|
| 400 ps | - | - | - | - | 40 s | aborted at 1.1 ns, in the supply ramp: "timestep too small", node xbclk.net1 (the clock pin's kit buffer) |
| 200 ps | 0 | 1 | 0 | 3 | 1891 s | 11498 |
| 100 ps (the bench, in the sign-off run) | 0 | 1 | 0 | 3 | 1925 s | 13416 |
| 10 ps (reference) | 0 | 1 | 0 | 3 | 7005 s (1 h 59 min wall) | 89512 |

Against the 10 ps reference, the 100 ps run has the same bit_errors, tap, first_tap and calibration_clocks,
the same number of crossings of 0.6 V on the 16 Q pins (557), and each crossing within 45 ps of the
reference's (read by a short script over both waveform files, not kept). The access bench, whose figure is a
delay, keeps a 20 ps step.

The largest step tried that leaves bit_errors and tap unchanged is 200 ps. It saves only 2% of the CPU time
against 100 ps, and it lies one factor of 2 from a step that does not start at all, so the bench keeps
100 ps. That 200 ps saves so little suggests that the circuit's edges, not the maximum step, set the time
step at 100 ps and above; this was not checked further.

## Step of the access and energy benches

The access and energy benches now run at a 50 ps maximum step instead of 20 ps, because at 20 ps they spent
three times the macro bench's CPU time per clock edge, mostly in the idle clocks of the calibration window.
The access bench at tt was run at both steps on the same deck and `cells.spice` (sources of commit 7186e61,
extracted array; the 50 ps run from `signoff sim signoff/alym.toml access --corner tt`, the 20 ps run a copy
of its deck with only the `.tran` line changed, read by `tools/check_waves.py access`):

| Maximum step | access_ns | tap | first_tap | CPU time |
|---|---|---|---|---|
| 20 ps | 1.567 | 3 | 2 | 1792 s |
| 50 ps | 1.590 | 3 | 2 | 835 s (in the `.ci/run` of commit 5779938) |

The 50 ps step reads the access 23 ps (1.5%) later, on the side of the limit.
