# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that went in.
Block-level figures come from scratch decks at the corner named; macro figures name their bench.

## Cell and bitline periphery

- **Sense stage tripped at 0.45 VDD.** A longer NMOS in the first stage was meant to weaken it, but the
  reverse short-channel effect made it stronger. Fixed with a stack of two minimum NMOS under a
  1.0/0.25 um PMOS, which trips at 0.54 to 0.59 VDD over the five corners.
- **Sense slave missed a 0.2 ns SAE pulse at tt.** The local SAEB came late and the slave loop carried
  the Q load. Fixed with a stronger SAE inverter and slave input, and a light loop inverter apart from the
  Q driver.
- **Wider write access lowered the write margin.** The 0.15 um NMOS has the lowest threshold, so a wider
  WA pulled less. WA stays at 0.15 um and the pull-up was made longer (L 1.0 um) instead.
- **Write bench gave no figure at ff for one mismatch sample.** The cell flipped as the write word line
  rose with both write bitlines high. The bench now starts the WBL ramp with the word line, so such a
  cell counts as flipping at VDD. It follows that a write word line must never rise unless the write
  drivers hold the bitlines, which alym_ctrl ensures by raising WDEN first.

## Timing and control

- **Tap step alternated 109 and 176 ps at tt.** The series PMOS of the mux AOI22 coupled its middle node
  for even taps only. Fixed by an NMOS of 0.6 um and a PMOS of 0.3 um in the AOI22.
- **Pass-gate tap mux cost about 0.5 ns at ss.** It also loaded the weaker taps unevenly. Replaced by
  one-hot enables, AOI22 and NAND4.
- **Replica detector tripped at 0.26 V at ss.** The detector was a plain 1.0/0.15 um inverter. It is now
  a copy of the sense stage's first stage, so it trips at 0.56 VDD like the data columns.
- **Busy latch did not set.** The clock-edge pulse was too short to drive the AOI21 latch and its load.
  Fixed with a five-stage pulse delay and a 1.0 um PMOS in the AOI21.
- **Read outlasted a 12 ns period at ss.** DONE was still high at the next edge, and the reset-wins busy
  latch would have refused the next read. Fixed by resetting read-busy on the rising edge of DONE only,
  and by a CLR line that clears every tap as soon as the replica is restored. Not yet rerun at ss.
- **SAE pulse was a runt in the macro at tt.** With sixteen real sense stages on SAE, the pulse reached
  only 0.76 V and no read was captured, so calibration ended with FAIL at tap 7. Two more delay stages
  before the pulse gate widened the pulse to about 0.4 ns at tt, and the macro then calibrated at tap 0.
- **Device names clashed.** ngspice ignores case in instance names, so two devices whose names differed
  only in case were refused. Device names are now unique without regard to case.

## Calibration logic and power gating

- **Yosys reported undriven outputs.** It did not know the kit cells. The Liberty is now read with
  read_liberty -lib before synthesis.
- **No single header meets the drop target and the leakage budget.** A 60 mV drop at the logic's 1.12 mA
  peak needs at most about 54 Ohm, which costs at least about 169 nA off. The header is 20 um wide with a
  1.94 pF MIM capacitor on VDDF, and the drop measured 3.6% at tt and 4.4% at ff.
- **calpower leaked 79 nA of its own at ff.** A plain 19-stage inverter chain and single off devices
  leaked about 2.2 nA each. Stacked devices brought it to about 29 nA.
- **Power came back 5.9 ns after RST_N fell.** RST_N could rise before the logic had power. A bypass
  from RST_N into the sequence chain restores VDDF within 2.8 ns at tt.
- **An operating point left the latches metastable.** A .nodeset start drew 43 uA through the output
  inverters. Latch states are now set by a transient with .ic.

## Benches and build

- **The DC operating point of the whole macro failed.** Gmin and source stepping both failed after about
  three minutes, and the transient operating point then gave no solution. The macro-level benches now
  ramp both supplies from 0 V in 2 ns with every node at 0 V (uic), as at power-up, with RST_N low.
- **Netlists came out with missing symbols.** The shell's PDK variable named another kit, so xschem read
  the wrong symbol library and wrote "IS MISSING" devices. The Makefile now sets PDK itself and refuses a
  netlist with unresolved symbols.

## Standby

- **Standby current is 3.29 uA at ff against 3 uA.** Scratch copies of the sign-off run's standby deck at ff,
  each with a 0 V source in one supply branch (2026-12-24), split it as follows with the clock stopped
  high (stopped low in brackets): current out of the array's VSS, which holds the cells' own leakage and
  the bitlines' leakage into the cells, 1.73 uA (1.73 uA), against the plan's 0.9 uA; the rest of the
  macro, by subtraction from the total, 1.56 uA (1.50 uA), against 0.85 uA for the periphery and the gated logic together. The cells
  leak about 5.6 to 7 nA each, twice the plan's 2.9 nA. Not fixed yet: it stays in `signoff/pending`.
- **The standby bench reads the gated logic before its supply has settled.** In the same runs VDDF was
  still at 0.95 V (clock low window) and 0.90 V (clock high window) after the header had turned off, and
  0.52 to 0.61 uA still flowed out of the logic's VSS. That charge comes from the 1.94 pF capacitor on
  VDDF, not from VDD, so the printed figure counts the header's off current at that VDDF, not at the
  lower VDDF of a long standby. The windows of 75 ns each are too short for a supply that decays at about
  0.4 V/us. Not fixed yet: it stays in `signoff/pending` as standby_settling.
