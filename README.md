# ALYM

ALYM is a 16-word by 16-bit synchronous SRAM macro for a microcontroller on IHP SG13G2, built from sg13_lv
devices only. It runs from one supply of 0.9 to 1.32 V over -40 to 125 C. The cell is the read-decoupled
8T cell, and each row is one word, so no cell is ever half-selected.

The read timing is what sets the design apart. A replica read bitline, loaded like a data column, discharges
through a fixed-0 cell on the same read word line as the accessed word. Its discharge starts a delay line with
eight taps, and the selected tap fires a short sense-enable (SAE) pulse. At reset, a SystemVerilog state
machine reads two hard-wired words at each tap, picks the fastest tap that reads both correctly and adds one tap
of margin. The sense timing therefore follows process, supply and temperature through the replica.

## Block diagram

```
          A[3:0] CE WE D[15:0]              RST_N
                 |                            |
 CLK --> alym_ctrl <--- alym_inlatch <--- alym_cal (SystemVerilog, kit cells)
            |  |  \           |           behind alym_calpower --> READY FAIL TAP[2:0]
            |  |   \          v                         ^ Q[15:0]
            |  |  alym_decoder -> alym_wldrv x34 (RWL 0..17, WWL 0..15)
            |  |                      |
            |  |   +------------------v-----------------------------------+
            |  |   | alym_array: 16 data rows + fixed rows A and B         |
            |  |   | 16 data columns + 1 replica column at the far end     |
            |  |   +------------------------------------------------------+
            |  |      | RBL x16        | WBL, WBLB x16     | replica RBL
            |  +-> alym_precharge x17   alym_wdrv x16        v
            +---> alym_sense x16 <--- SAE pulse --- alym_sae_timer (8 taps)
                      |
                      v
                   Q[15:0]
```

## Results

RESULTS_TABLE

Every figure above comes from the schematic with estimated wire loads (the array is not drawn yet), in ngspice,
with the calibration logic simulated as the kit's standard cells. Rows that are not met, or whose bench is not
built yet, are listed with their reason in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | a rising edge starts an access |
| RST_N | input | asynchronous reset, active low; its release starts calibration, and it also ends any access left in progress at power-up |
| CE | input | access enable, sampled at the rising edge; ignored while READY is low |
| WE | input | 1 writes, 0 reads, sampled at the rising edge |
| A[3:0] | input | word address, sampled at the rising edge |
| D[15:0] | input | write data, sampled at the rising edge |
| Q[15:0] | output | read data, valid before the next rising edge and held until the next read |
| READY | output | calibration done |
| TAP[2:0] | output | sense-enable tap chosen by calibration |
| FAIL | output | set with READY when no tap read both fixed words |
| VDD, VSS | supply | 0.9 to 1.32 V |

Inputs pass through latches that are transparent while CLK is low and the previous access has ended, so the
address is decoded in the low phase. The timing below is what the benches apply. It is not yet characterised at
its limits (see `signoff/pending`).

| Parameter | 0.9 V | 1.2 V and above |
|---|---|---|
| minimum clock period | 12 ns | 8 ns |
| minimum low time | 6 ns | 4 ns |
| input setup to the rising edge | 11.8 ns | 7.8 ns |
| input hold after the rising edge | 0.2 ns | 0.2 ns |

## Building and testing

The flow needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Yosys with read_slang,
Python 3 with pytest and matplotlib (plots only), and the sign-off command `signoff`, which the project needs as
a tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic and the calibration logic, then runs the macro bench at tt and prints its figures |
| `make check` | the project's tests, then `signoff run signoff/alym.toml`, then prints `signoff/pending` (this is what CI runs) |
| `make plots` | the macro bench at tt, then the datasheet's read and write plots in `doc/` |

`.ci/run` installs what it uses and calls `make check`.

## Design files

| Path | Content |
|---|---|
| `xschem/` | one schematic per leaf block, with the reason for each size beside the device |
| `spice/alym.spice` | the top level, written by hand |
| `spice/alym_array.spice` | the 18 x 17 array with wire loads, written by `spice/gen_array.py` |
| `rtl/alym_cal.sv` | the calibration state machine |
| `syn/` | Yosys script and make rules that map it to the kit's cells; `tools/verilog_to_spice.py` turns the result into SPICE |
| `benches/` | sign-off decks; `macro`, `access`, `energy` and `standby` are written by `benches/gen_benches.py` |
| `tools/` | the waveform checks, the butterfly measurement and the plot script |
| `doc/` | design review, design failures, CPU times and plots |

The leaf schematics were typed out from device lists by short placement scripts during the first cut. Those
scripts are not kept, and the schematics are edited in xschem from here on. Their drawings are plain rows of
devices with net labels, not yet tidied.
