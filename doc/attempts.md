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
2. Shorter replica path and a stronger replica (this commit). The first split of one calibration read at tt
   (scratch copy of the access deck of the sign-off run of commit 8bb29d9, truncated to the calibration
   clocks, internal nets saved) put the read word line at -0.62 ns from SAE at tap 0, the replica bitline at
   the detector's trip at -0.46, the detector at -0.35, the mux output at -0.19, and the fixed row's sense
   master settled at -0.12 ns, so tap 0 passed with a tap step of 0.095 ns. We then tried, each a scratch
   run of the same deck with the whole calibration:
   - Fixed rows' RX at minimum width (1.39 to 1.53 times slower than a data cell): the master settled at
     -0.08 ns, still tap 0.
   - Plus a shorter replica path in alym_sae_timer (detector PMOS 3 um, AOI22 NMOS 0.6 um, NAND4 PMOS 1.2 um,
     a pulse gate of 1.5/2 um and a 5 um SAE driver of minimum length, tap stages with a PMOS of minimum
     length): word line to SAE 0.51 ns instead of 0.62, tap step 0.06 to 0.08 ns. First passing tap 1 at tt
     and ff, 0 at fs.
   - Plus the replica's read stack at eight fingers and its foot at 9.6 um (the layout redrawn, DRC and LVS
     passing): first passing tap 2 at tt, 3 at ss, 2 at ff, 3 at sf and 2 at fs. This is the design kept.
   The figures of the row itself come from the macro bench in the sign-off run; the scratch runs used the
   schematic array with the wire loads of the old extraction. In the `.ci/run` of commit 5779938, on the
   extracted array, the first passing tap was 2 at tt, 2 at ss, 3 at ff, 3 at sf and 1 at fs, so the row is
   met. The fs corner and the fs, 0.9 V, -40 C crossing sit at its lower end.
