"""Pin sequences shared by the bench generator and the waveform checks."""

RESET_CLOCKS = 2          # edges 0 and 1 with RST_N low
# RST_N reaches the logic two falling edges after its release, and the logic waits one clock more,
# so the first fixed-row read starts at edge 4. A tap that fails row A costs two clocks and one that
# passes it three, so a first pass at tap k ends calibration by edge 7 + 2k, or 7 + 3k when row A
# passed at every tap below. Every bench allows 20 clocks, which covers tap 7 in the first case and
# tap 5 in the second, and gives no figure unless READY is high before its first access.
CAL_WINDOW = 20
FIRST_OP_EDGE = RESET_CLOCKS + CAL_WINDOW
INPUT_DELAY_NS = 0.2      # inputs change this long after each rising edge
IDLE_US = 4               # each stretch of the stopped clock in the standby bench
WINDOW_US = 1             # standby current is averaged over the end of each stretch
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


def standby_ops():
    """All 0s, clock stopped low then high, every row read back; then the same with all 1s.

    A stop is one clock edge with CE low, with the clock held low for IDLE_US before it and
    held high for IDLE_US after it.
    """
    ops = []
    for word in (0, 0xFFFF):
        ops += [("write", row, word) for row in range(WORDS)] + [("stop", None, None)]
        ops += [("read", row, word) for row in range(WORDS)]
    return ops


# Releases of RST_N in the reset bench, each as (share of the clock period, ns) after a rising edge:
# four just after the edge, where a release once raced the first read, both sides of the falling edge
# on which the synchroniser samples, and the rest of the period. The last release runs a whole
# calibration.
RESET_PHASES = [(0, 0.05), (0, 0.2), (0, 0.3), (0, 0.45), (0.25, 0), (0.5, -0.05), (0.5, 0.05), (0.75, 0),
                (1, -0.1)]
RESET_RELEASE_CLOCKS = 9  # release to release; RST_N falls again half a clock before the next
# After the last release the bench runs 22 clocks, and calibration must end inside them. That is
# tighter than the 32 clocks that the specification allows, and holds any first passing tap up to 7
# when row A fails below it.
RESET_LAST_CLOCKS = 22
RESET_READS = 3           # requested reads that each release must carry out


def reset_release_edges():
    """Rising edge after which each release of the reset bench falls."""
    return [1 + RESET_RELEASE_CLOCKS * index for index in range(len(RESET_PHASES))]


# Input timing of the timing bench in ns, at 0.9 V and at 1.2 V and above
INPUT_TIMING_NS = {"period": (12.0, 5.0), "low": (5.0, 2.0), "setup": (1.5, 0.8), "hold": (0.2, 0.2)}
TIMING_ROWS = [0, 15, 5, 10, 3, 12]


def timing_word(row):
    return (row * 0x1111) ^ 0x3C5A


def timing_ops():
    """Writes of six rows, a stop, the six read back in reverse order, then a write and two reads.

    The address changes on every edge, and rows at complementary addresses hold complementary words.
    """
    ops = [("write", row, timing_word(row)) for row in TIMING_ROWS]
    ops.append(("stop", None, None))
    ops += [("read", row, timing_word(row)) for row in reversed(TIMING_ROWS)]
    ops += [("write", 2, 0xFFFF ^ timing_word(2)), ("read", 15, timing_word(15)), ("read", 2, 0xFFFF ^ timing_word(2))]
    return ops


def idle_stretches_before(ops, edge):
    """Held stretches of the stopped clock that lie before rising edge `edge`."""
    stretches = 0
    for index, (kind, _row, _word) in enumerate(ops):
        here = FIRST_OP_EDGE + index
        if kind == "stop" and here < edge:
            stretches += 2
        elif kind == "stop" and here == edge:
            stretches += 1
    return stretches


def expected_reads(ops):
    """(edge index, word) for every read; the data is due before the next edge."""
    return [(FIRST_OP_EDGE + index, word)
            for index, (kind, _row, word) in enumerate(ops) if kind == "read"]
