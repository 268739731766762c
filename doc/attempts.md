# Attempts at unmet rows

Each attempt at a row that is still unmet, with what changed and what it gave.

## calibration_range (first passing tap between 1 and 6 at every corner)

1. Replica, detector, delay line and pulse rebuilt (commit 039c135), with the fixed rows' read stacks
   slowed by a series device (commit be15931). The replica cell's read stack is four fingers of the cell's
   0.15 um; the detector is a PMOS of 2 um at L 0.25 um against three minimum NMOS in series and trips at
   0.58 to 0.60 VDD; the delay line's steps are 0.21 to 0.27 ns at ss, -40 C; the pulse has five stages. The
   first passing tap was 0 at tt, ss, ff, sf and fs in the macro bench (`signoff sim signoff/alym.toml
   macro access` on a clean clone of commit 039c135's tree, 2026-12-25), and 0 in the access bench at tt
   and at ss, -40 and 125 C. With the replica's stack at eight fingers, a scratch variant of the same
   timer gave 2 at ss, -40 and 125 C, 1 at tt and 0 at ff and fs (access bench and scratch reads of the
   fixed rows at fixed taps); it was not kept, because the drawn replica cell has four fingers.
   Analysis: from the detector to SAE the path has four stages and 48 fF, 0.31 ns at tt against 0.49 ns
   from the word line to the data being ready, and a static detector at 0.9 V does not trip much above
   0.6 VDD. The next attempt is structural: a tap-0 path that skips the mux, or a delay line whose entry
   the code selects and whose end drives the pulse gate.
