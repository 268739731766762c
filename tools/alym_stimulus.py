"""Pin sequences shared by the bench generator and the waveform checks."""

RESET_CLOCKS = 2          # edges 0 and 1 with RST_N low
# RST_N reaches the logic two falling edges after its release, and the logic waits one clock more,
# so the first fixed-row read starts at edge 4. A tap that fails row A costs two clocks and one that
# passes it three, so a first pass at tap k ends calibration by edge 7 + 2k, or 7 + 3k when row A
# passed at every tap below. Every bench allows 20 clocks, which covers tap 7 in the first case and
# tap 5 in the second, and gives no figure unless READY is high before its first access.
# The macro, access and energy benches wait for READY instead, and start on the second rising edge after
# it (benches/gen_benches.py and tools/check_waves.py); their runs allow the specification's 32 clocks.
CAL_WINDOW = 20
FIRST_OP_EDGE = RESET_CLOCKS + CAL_WINDOW
CALIBRATION_CLOCKS_MAX = 32
READY_SEARCH_NS = 40      # the benches that wait for READY look for it from here on
INPUT_DELAY_NS = 0.2      # inputs change this long after each rising edge
IDLE_US = 4               # each stretch of the stopped clock in the standby bench
WINDOW_US = 1             # standby current is averaged over the end of each stretch
WINDOW_GUARD_NS = 1.0     # a standby window ends this long before the clock moves
READBACK_SAMPLE_NS = 0.5  # the standby bench samples every cell again this long before the edge after its reads
STANDBY_READ_ROWS = (0, 15)  # read at the pins after each stop; every address bit changes between them
WORDS = 16
BITS = 16
CHECKERBOARD = 0x5555


def checkerboard_word(row):
    return CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ 0xFFFF


# Row before whose downward read the march idles two clocks with CE low (stops)
STOP_ROW = 8


def macro_ops():
    """Checkerboard and its inverse as a march: write upwards, read and invert upwards, read downwards.

    A write that also lands in a higher row of the same parity reads wrong in the upward element, and
    a read that also reaches a lower row of the same parity reads a mixed word there, so a fault of the
    row decoder, whose selects drive both ports, shows in either direction. Before row STOP_ROW's
    downward read the march idles two clocks with CE low while WE, the address and the data present a
    write of the checkerboard word into that row. Between the stops CE rises at the hold limit, so a
    CE whose setup or hold fails at either stop overwrites the inverse word that the read expects.
    """
    ops = [("write", row, checkerboard_word(row)) for row in range(WORDS)]
    for row in range(WORDS):
        ops += [("read", row, checkerboard_word(row)), ("write", row, checkerboard_word(row) ^ 0xFFFF)]
    for row in reversed(range(WORDS)):
        if row == STOP_ROW:
            ops += [("stop", row, checkerboard_word(row))] * 2
        ops.append(("read", row, checkerboard_word(row) ^ 0xFFFF))
    return ops


def access_ops():
    """Rows 0 and 15 hold inverse words, so every Q bit toggles on each read."""
    ops = [("write", 0, CHECKERBOARD), ("write", 15, CHECKERBOARD ^ 0xFFFF)]
    ops += [("read", 15, CHECKERBOARD ^ 0xFFFF), ("read", 0, CHECKERBOARD)] * 2
    return ops


def energy_ops(reads=4):
    ops = [("write", 0, CHECKERBOARD), ("write", 1, CHECKERBOARD ^ 0xFFFF)]
    ops += [("read", index % 2, checkerboard_word(index % 2)) for index in range(reads)]
    return ops


def standby_ops():
    """All 0s, clock stopped low then high, rows 0 and 15 read back; then the same with all 1s.

    A stop is one clock edge with CE low, with the clock held low for IDLE_US before it and
    held high for IDLE_US after it. Retention of every cell is judged from its stored nodes at the
    end of each stretch and again after the reads that follow it, so the pins read back only the
    first accesses after each stop.
    """
    ops = []
    for word in (0, 0xFFFF):
        ops += [("write", row, word) for row in range(WORDS)] + [("stop", None, None)]
        ops += [("read", row, word) for row in STANDBY_READ_ROWS]
    return ops


# Releases of RST_N in the reset bench, in ns after a falling edge of the clock source. The first flop of
# alym_rstsync takes a release at the falling edge it lies next to only up to a point just after that edge,
# and a clock later beyond it. At the pins that point lies between 0.13 and 0.21 ns at ss and between -0.01
# and 0.07 ns at ff (the pins see a release 0.04 ns and 0.01 ns earlier than the sources). After the first
# flop every phase gives the same sequence, so the releases are packed on both sides of that point at both
# corners instead of spread over the period.
RESET_PHASES = [0.0, 0.17, 0.08, 0.25, -0.1, 0.35]
# The first releases are cut after calibration's first read. RST_N falls again a quarter clock after the
# fifth rising edge after each release, in the second or third read, and rises at the next phase.
RESET_RELEASE_CLOCKS = 5
RESET_CUT = 4             # releases cut short; the next runs a whole calibration, the last a warm one
RESET_ASSERT_SHARE = 0.25  # RST_N falls this share of a clock after a rising edge
RESET_BOUND_CLOCKS = 110  # the run ends here at the latest, when calibration does not end
# Before the warm reset a bench NMOS drains the logic's gated supply for this many clocks, as a long
# standby would through leakage, and RST_N falls a clock after it lets go.
RESET_BLEED_CLOCKS = 2


def reset_release_edges():
    """Rising edge after which each fixed release of the reset bench falls (all but the warm one)."""
    return [RESET_CLOCKS - 1 + RESET_RELEASE_CLOCKS * index for index in range(RESET_CUT + 1)]


def reset_ops():
    """Accesses after the warm calibration: four words that give each data bit its own signature, read back."""
    rows = sorted(TIMING_SIGNATURE_BIT, key=TIMING_SIGNATURE_BIT.get)
    return [("write", row, timing_word(row)) for row in rows] + [("read", row, timing_word(row)) for row in rows]


# Input timing of the ports' table in ns, below 1.2 V and from 1.2 V up; the macro bench applies it
FAST_FROM_VDD = 1.199
INPUT_TIMING_NS = {"period": (12.0, 5.0), "low": (5.0, 2.0), "setup": (1.5, 0.8), "hold": (0.2, 0.2)}
# Rows whose words the timing bench reads, each with the bit of a data bit's signature that it holds:
# bit i of these words is bit k of (7 i + 3) mod 16, so the four words give the 16 data bits 16
# different signatures and any two data bits swapped between D and Q read wrong.
TIMING_SIGNATURE_BIT = {0: 0, 5: 1, 3: 2, 2: 3}


def timing_word(row):
    """Rows at complementary addresses hold complementary words."""
    if row in TIMING_SIGNATURE_BIT:
        k = TIMING_SIGNATURE_BIT[row]
        return sum((((7 * bit + 3) % 16 >> k) & 1) << bit for bit in range(16))
    return 0xFFFF ^ timing_word(15 - row)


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


def expected_reads(ops, first=FIRST_OP_EDGE):
    """(edge index, word) for every read when the first access is at edge `first`; the data is due before the next edge."""
    return [(first + index, word)
            for index, (kind, _row, word) in enumerate(ops) if kind == "read"]
