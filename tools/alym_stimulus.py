"""Pin sequences shared by the bench generator and the waveform checks."""

RESET_CLOCKS = 2          # edges 0 and 1 with RST_N low
# Calibration that passes at tap p takes 2p + 3 clocks, so 10 edges cover taps 0 to 3.
# A slower calibration fails the bench, which then reads before READY.
CAL_WINDOW = 10
FIRST_OP_EDGE = RESET_CLOCKS + CAL_WINDOW
# The energy (tt) and standby (ff) benches allow 8 edges, enough for a pass at tap 0 or 1,
# and give no figure unless READY is high when they start measuring.
FAST_CAL_WINDOW = 8
INPUT_DELAY_NS = 0.2      # inputs change this long after each rising edge
WORDS = 16
BITS = 16
CHECKERBOARD = 0x5555


def clock_period_ns(vdd):
    """Bench clock: 12 ns at 0.9 V, 8 ns at 1.2 V and above."""
    return 12.0 if vdd < 1.0 else 8.0


def checkerboard_word(row):
    return CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ 0xFFFF


def macro_ops():
    """Checkerboard, its inverse, then a one-hot word per address.

    The third pass catches a decoder that merges rows of equal parity and a
    swapped pair of data bits, which the checkerboard alone cannot see.
    """
    ops = []
    for invert in (0, 0xFFFF):
        ops += [("write", row, checkerboard_word(row) ^ invert) for row in range(WORDS)]
        ops += [("read", row, checkerboard_word(row) ^ invert) for row in range(WORDS)]
    ops += [("write", row, 1 << row) for row in range(WORDS)]
    ops += [("read", row, 1 << row) for row in range(WORDS)]
    return ops


def access_ops():
    """Rows 0 and 15 hold inverse words, so every Q bit toggles on each read."""
    ops = [("write", 0, CHECKERBOARD), ("write", 15, CHECKERBOARD ^ 0xFFFF)]
    ops += [("read", 15, CHECKERBOARD ^ 0xFFFF), ("read", 0, CHECKERBOARD)] * 2
    return ops


def energy_ops(reads=8):
    ops = [("write", 0, CHECKERBOARD), ("write", 1, CHECKERBOARD ^ 0xFFFF)]
    ops += [("read", index % 2, checkerboard_word(index % 2)) for index in range(reads)]
    return ops


def expected_reads(ops):
    """(edge index, word) for every read; the data is due before the next edge."""
    return [(FIRST_OP_EDGE + index, word)
            for index, (kind, _row, word) in enumerate(ops) if kind == "read"]
