#!/usr/bin/env python3
"""Reads the pin waveforms of the macro-level benches and prints their figures.

    python3 tools/check_waves.py macro|access|standby|reset [FILE] [--vdd V]

FILE defaults to BENCH.txt in $SIGNOFF_DIR; the supply defaults to
$SIGNOFF_VDD. The standby bench also reads standby_cells.txt beside FILE.
Any missing, short or garbled input is an error (exit 1).
"""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import alym_stimulus as stim  # noqa: E402

BITS = 16
SAMPLE_BEFORE_EDGE_NS = 0.05
WINDOW_GUARD_NS = stim.WINDOW_GUARD_NS
CELL_SAMPLE_NS = 0.5      # the stored nodes must be sampled this close to a window's end
EDGE_GUARD_NS = 0.2       # READY this close before the CLK pin's edge leaves that edge's source undecided
SAE = "xalym.sae"          # the sense-enable net that every sense stage shares
LATCHED_PINS = ["ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]


class WaveError(Exception):
    pass


def number_rows(path, lines, width):
    """Split lines after a header as numbers, each `width` long."""
    rows = []
    for number, row in enumerate(lines, start=2):
        if len(row) != width:
            raise WaveError(f"{path}:{number}: {len(row)} values for {width} columns")
        try:
            rows.append([float(value) for value in row])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {' '.join(row)!r}") from None
    return rows


def read_waves(path):
    """wrdata output with wr_singlescale and wr_vecnames: a header, then columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: no waveform data")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise WaveError(f"{path}: first column is {header[0]!r}, not time")
    columns = {name: [] for name in header}
    for values in number_rows(path, lines[1:], len(header)):
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def read_cells(path, instants):
    """The standby bench's Q - QB of every data cell, one row an instant: [(time sampled, {(row, column): volts})]."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    cells = [(row, column) for row in range(stim.WORDS) for column in range(stim.BITS)]
    expected = ["sampled"] + [f"r{row}c{column}" for row, column in cells]
    if not lines or [name.lower() for name in lines[0]] != expected:
        raise WaveError(f"{path}: header is not sampled and the {len(cells)} cells r0c0 to r15c15 in order")
    if len(lines) - 1 != instants:
        raise WaveError(f"{path}: {len(lines) - 1} rows, the bench samples the cells at {instants} instants")
    return [(values[0], dict(zip(cells, values[1:]))) for values in number_rows(path, lines[1:], len(expected))]


def column(waves, node):
    name = f"v({node})"
    if name not in waves:
        raise WaveError(f"waveform has no {name}")
    return waves[name]


def current(waves, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in waves:
            return waves[name]
    raise WaveError(f"waveform has no current of {source}")


def average(time, values, start, end):
    """Trapezoidal mean over [start, end], interpolated at both ends."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"window {start * 1e9:.1f} to {end * 1e9:.1f} ns lies outside the waveform")
    points = [(start, value_at(time, values, start))]
    points += [(at, value) for at, value in zip(time, values) if start < at < end]
    points.append((end, value_at(time, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise WaveError(f"no sample at {at * 1e9:.3f} ns (waveform spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising=True, after=None, before=None):
    found = []
    for index in range(1, len(time)):
        first, second = values[index - 1], values[index]
        if (first < level <= second) if rising else (first > level >= second):
            at = time[index - 1] + (level - first) / (second - first) * (time[index] - time[index - 1])
            if (after is None or at > after) and (before is None or at < before):
                found.append(at)
    return found


def word_at(waves, prefix, bits, at, vdd):
    time = waves["time"]
    word = 0
    for bit in range(bits):
        if value_at(time, column(waves, f"{prefix}{bit}"), at) > vdd / 2:
            word |= 1 << bit
    return word


def clock_edges(waves, vdd, ops, first=stim.FIRST_OP_EDGE):
    """Rising clock edges, enough for the sequence, with READY high at the first access."""
    time = waves["time"]
    edges = crossings(time, column(waves, "clk"), vdd / 2)
    needed = first + len(ops) + 1
    if len(edges) < needed:
        raise WaveError(f"waveform has {len(edges)} clock edges, the sequence needs {needed}")
    if value_at(time, column(waves, "ready"), edges[first]) < vdd / 2:
        raise WaveError(f"READY is low at the first access (edge {first})")
    return edges


def first_access_edge(waves, vdd):
    """Edge of the first access in a bench that waits for READY (benches/gen_benches.py, wait_for_ready).

    The bench looks for READY from stim.READY_SEARCH_NS on, and starts the accesses' inputs at the first
    rising edge after READY rises, so the first access is the edge after that one.
    """
    time, half = waves["time"], vdd / 2
    ready = column(waves, "ready")
    start = stim.READY_SEARCH_NS * 1e-9
    if value_at(time, ready, start) > half:
        seen = start
    else:
        rises = crossings(time, ready, half, after=start)
        if not rises:
            raise WaveError("READY never rose, so the bench made no access")
        seen = rises[0]
    return access_edge_after(crossings(time, column(waves, "clk"), half), seen)


def access_edge_after(edges, seen):
    """Edge of the first access when READY was seen at `seen`: the inputs start on the next edge."""
    later = [index for index, at in enumerate(edges) if at > seen]
    if not later:
        raise WaveError(f"no clock edge after READY rose at {seen * 1e9:.3f} ns")
    if edges[later[0]] - seen < EDGE_GUARD_NS * 1e-9:
        raise WaveError(f"READY rose {(edges[later[0]] - seen) * 1e9:.3f} ns before a clock edge, "
                        "too close to tell on which edge the bench started")
    return later[0] + 1


def read_errors(waves, vdd, ops, edges, first=stim.FIRST_OP_EDGE):
    errors = 0
    for edge, word in stim.expected_reads(ops, first):
        sampled = word_at(waves, "q", BITS, edges[edge + 1] - SAMPLE_BEFORE_EDGE_NS * 1e-9, vdd)
        errors += bin(sampled ^ word).count("1")
    return errors


def calibration(waves, vdd, edges):
    """Tap chosen, and when FAIL stays low, the clocks taken and the first passing tap."""
    time = waves["time"]
    half = vdd / 2
    release = edges[stim.RESET_CLOCKS - 1]
    ready_rises = crossings(time, column(waves, "ready"), half, after=release)
    if not ready_rises:
        return {}
    ready = ready_rises[0]
    fail_high = any(value > half for at, value in zip(time, column(waves, "fail")) if at >= ready)
    before_ready = [at for at in edges if release < at < ready]
    figures = {"tap": word_at(waves, "tap", 3, time[-1], vdd)}
    if not fail_high:
        figures["calibration_clocks"] = len(before_ready)
        figures["first_tap"] = word_at(waves, "tap", 3, before_ready[-1] - SAMPLE_BEFORE_EDGE_NS * 1e-9, vdd)
    return figures


def check_macro(waves, vdd):
    ops = stim.macro_ops()
    first = first_access_edge(waves, vdd)
    edges = clock_edges(waves, vdd, ops, first)
    figures = {"bit_errors": read_errors(waves, vdd, ops, edges, first)}
    figures.update(applied_timing(waves, vdd, ops, edges, first))
    figures.update(calibration(waves, vdd, edges))
    return figures


def applied_timing(waves, vdd, ops, edges, first):
    """Period, low time, setup and hold seen at the macro pins over the accesses, against the ports' table.

    setup_ns and hold_ns are the tightest over every latched pin. limits_excess_ns is the most by which
    any of them was looser than the table: the period and the low time, and for each pin and each
    direction of its move its tightest setup and its tightest hold. A pin that never moves one way
    within a clock before or after an access edge has no figure there, which is an error.
    """
    time = waves["time"]
    half = vdd / 2
    clock = column(waves, "clk")
    accesses = range(first, first + len(ops))
    setups, holds = {}, {}
    for pin in LATCHED_PINS:
        levels = column(waves, pin)
        moves = sorted([(at, True) for at in crossings(time, levels, half)]
                       + [(at, False) for at in crossings(time, levels, half, rising=False)])
        for edge in accesses:
            before = [move for move in moves if edges[edge - 1] < move[0] < edges[edge]]
            after = [move for move in moves if edges[edge] < move[0] < edges[edge + 1]]
            if before:
                at, rising = before[-1]
                setups[pin, rising] = min(setups.get((pin, rising), 1.0), edges[edge] - at)
            if after:
                at, rising = after[0]
                holds[pin, rising] = min(holds.get((pin, rising), 1.0), at - edges[edge])
    for name, found in (("setup", setups), ("hold", holds)):
        for pin in LATCHED_PINS:
            for rising in (True, False):
                if (pin, rising) not in found:
                    raise WaveError(f"{pin.upper()} never {'rose' if rising else 'fell'} at its {name} "
                                    "around an access edge")
    lows = []
    for edge in accesses:
        falls = crossings(time, clock, half, rising=False, after=edges[edge - 1], before=edges[edge])
        if not falls:
            raise WaveError(f"the clock did not fall before edge {edge}")
        lows.append(edges[edge] - falls[-1])
    periods = [edges[edge + 1] - edges[edge] for edge in accesses]

    column_index = 0 if vdd < stim.FAST_FROM_VDD else 1
    table = {name: values[column_index] * 1e-9 for name, values in stim.INPUT_TIMING_NS.items()}
    excess = [max(periods) - table["period"], max(lows) - table["low"]]
    excess += [value - table["setup"] for value in setups.values()]
    excess += [value - table["hold"] for value in holds.values()]
    return {"period_ns": min(periods) * 1e9, "low_ns": min(lows) * 1e9,
            "setup_ns": min(setups.values()) * 1e9, "hold_ns": min(holds.values()) * 1e9,
            "limits_excess_ns": max(excess) * 1e9}


def check_access(waves, vdd):
    """Worst delay from the CLK pin to the last Q pin that changes, over every read."""
    time = waves["time"]
    half = vdd / 2
    first = first_access_edge(waves, vdd)
    edges = clock_edges(waves, vdd, stim.access_ops(), first)
    reads = stim.expected_reads(stim.access_ops(), first)

    worst = None
    for edge, word in reads:
        start, end = edges[edge], edges[edge + 1]
        before = word_at(waves, "q", BITS, start, vdd)
        after = word_at(waves, "q", BITS, end - SAMPLE_BEFORE_EDGE_NS * 1e-9, vdd)
        if after != word:
            raise WaveError(f"read at edge {edge} gave {after:04x}, expected {word:04x}")
        for bit in range(BITS):
            if (before ^ word) >> bit & 1:
                rising = bool(word >> bit & 1)
                moved = crossings(time, column(waves, f"q{bit}"), half, rising, after=start, before=end)
                if not moved:
                    raise WaveError(f"Q{bit} changed before the clock edge of the read at edge {edge}")
                delay = moved[-1] - start
                worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise WaveError("no Q pin changed in any read")
    figures = {"access_ns": worst * 1e9}
    if f"v({SAE})" in waves:
        figures.update(sense_pulse(waves, vdd, [(edges[edge], edges[edge + 1]) for edge, _ in reads]))
    return {**figures, **calibration(waves, vdd, edges)}


def sense_pulse(waves, vdd, cycles):
    """Narrowest SAE pulse above VDD/2 and its lowest peak, over the given (start, end) cycles.

    A cycle in which SAE never reaches VDD/2 counts as a pulse of zero width.
    """
    time, sae = waves["time"], column(waves, SAE)
    widths, peaks = [], []
    for start, end in cycles:
        inside = [value for at, value in zip(time, sae) if start <= at <= end]
        peaks.append(max(inside) if inside else value_at(time, sae, start))
        rises = crossings(time, sae, vdd / 2, after=start, before=end)
        falls = crossings(time, sae, vdd / 2, rising=False, after=rises[0], before=end) if rises else []
        if rises and not falls:
            raise WaveError(f"SAE rose at {rises[0] * 1e9:.3f} ns and was still high at the next edge")
        widths.append(falls[0] - rises[0] if rises else 0.0)
    return {"sae_width_ns": min(widths) * 1e9, "sae_peak_v": min(peaks)}


def check_standby(waves, vdd, cells_path):
    """Supply current and every cell's Q - QB at the end of each stretch of stopped clock, and the reads after each stop."""
    time = waves["time"]
    ops = stim.standby_ops()
    edges = clock_edges(waves, vdd, ops)
    falls = crossings(time, column(waves, "clk"), vdd / 2, rising=False)
    supply, gated = current(waves, "vdd"), column(waves, "xalym.vddf")
    stops = [stim.FIRST_OP_EDGE + index for index, (kind, _, _) in enumerate(ops) if kind == "stop"]
    held = [next(word for kind, _, word in reversed(ops[:edge - stim.FIRST_OP_EDGE]) if kind == "write")
            for edge in stops]
    window, guard = stim.WINDOW_US * 1e-6, WINDOW_GUARD_NS * 1e-9

    figures, instants = {}, []
    for stored, edge, word in zip(("zeros", "ones"), stops, held):
        fall = next(at for at in falls if at > edges[edge])
        quiet_from = next(at for at in reversed(falls) if at < edges[edge])
        for level, end, begins in (("low", edges[edge] - guard, quiet_from), ("high", fall - guard, edges[edge])):
            start = end - window
            if start < begins + guard:
                raise WaveError(f"the clock stopped {level} after edge {edge} for less than the window")
            name = f"{stored}_{level}"
            figures[f"idd_ua_{name}"] = -1e6 * average(time, supply, start, end)
            figures[f"vddf_drop_mv_{name}"] = 1e3 * (value_at(time, gated, start) - value_at(time, gated, end))
            instants.append((end, word))
    figures["idd_ua"] = max(value for name, value in figures.items() if name.startswith("idd_ua_"))
    after_reads = len(stim.STANDBY_READ_ROWS) + 1
    instants += [(edges[edge + after_reads] - stim.READBACK_SAMPLE_NS * 1e-9, word) for edge, word in zip(stops, held)]
    figures.update(retention(read_cells(cells_path, len(instants)), instants, vdd))
    figures["readback_errors"] = read_errors(waves, vdd, ops, edges) + BITS * dead_reads(waves, vdd, ops, edges)
    return figures


def dead_reads(waves, vdd, ops, edges):
    """Reads in which SAE did not pulse, or the addressed row's read word line did not, or another's did.

    Every row holds the same word in the standby bench, so Q alone cannot tell a read that never
    happened, or one of the wrong row, from a good one.
    """
    time, half = waves["time"], vdd / 2
    sae = column(waves, SAE)
    lines = {row: column(waves, f"xalym.rwl{row}") for row in stim.STANDBY_READ_ROWS}
    dead = 0
    for index, (kind, row, _word) in enumerate(ops):
        if kind != "read":
            continue
        start, end = edges[stim.FIRST_OP_EDGE + index], edges[stim.FIRST_OP_EDGE + index + 1]
        others = [line for other, line in lines.items() if other != row]
        fired = read_pulse(time, [sae], vdd, start, end) and read_pulse(time, [lines[row]], vdd, start, end)
        quiet = all(max([value for at, value in zip(time, line) if start <= at <= end], default=0.0) < half
                    for line in others)
        dead += not (fired and quiet)
    return dead


def retention(samples, instants, vdd):
    """Cells whose Q - QB is on the wrong side or under VDD/4, counted once per instant, and the smallest |Q - QB|.

    The bench takes each row at the first time point after its instant (a window's end, or a moment
    before the edge after the reads that follow a stop), as it knows it from the clock source; the
    instant found here, at the CLK pin, is a buffer's delay later.
    """
    errors, weakest = 0, None
    for (sampled, cells), (end, word) in zip(samples, instants):
        if abs(sampled - end) > CELL_SAMPLE_NS * 1e-9:
            raise WaveError(f"cells sampled at {sampled * 1e9:.3f} ns, the window ends at {end * 1e9:.3f} ns")
        for (_row, bit), difference in cells.items():
            held = difference if word >> bit & 1 else -difference
            errors += held < vdd / 4
            weakest = abs(difference) if weakest is None else min(weakest, abs(difference))
    return {"retention_errors": errors, "retention_mv": 1e3 * weakest}


def read_pulse(time, lines, vdd, start, end):
    """True when one of the word lines rises above VDD/2 and falls back inside (start, end)."""
    for line in lines:
        for rise in crossings(time, line, vdd / 2, after=start, before=end):
            if crossings(time, line, vdd / 2, rising=False, after=rise, before=end):
                return True
    return False


def check_reset(waves, vdd):
    """Releases after which calibration's reads did not run, the taps chosen, and the accesses after a warm reset.

    Every release must reach RSTS_N while CLK is low, that is on a falling edge, and the releases must
    be taken at both of the falling edges that they lie between, one or two clocks after the release,
    or the pack of phases no longer straddles the synchroniser's switching point. After each of the
    first stim.RESET_CUT releases, calibration's first read must raise row A's read word line and drop
    it inside its own clock while row B's stays low, and each read requested after it before RST_N
    falls again must run. The first read's data is not judged, since that read tests tap 0. The next
    release must run every read the logic requests and end with READY high and FAIL low. When RST_N
    falls before the last, warm, release, READY, FAIL and TAP must still hold the cold calibration's
    result, and the logic's header must be off with VDDF below VDD/4 (the bench drains VDDF as a long
    standby would). The warm release must then request as many reads as the cold one and choose the
    same tap. The reads of the accesses after it give the bit errors.
    """
    time, half = waves["time"], vdd / 2
    edges = crossings(time, column(waves, "clk"), half)
    clock = column(waves, "clk")
    rst = column(waves, "rst_n")
    releases = crossings(time, rst, half)
    asserts = crossings(time, rst, half, rising=False)
    if len(releases) != len(stim.RESET_PHASES):
        raise WaveError(f"RST_N rose {len(releases)} times, the bench releases it {len(stim.RESET_PHASES)} times")
    request, ready, fail = column(waves, "xalym.ce_cal"), column(waves, "ready"), column(waves, "fail")
    row_a, row_b = column(waves, "xalym.rwl16"), column(waves, "xalym.rwl17")
    gate, supply, synced = column(waves, "xalym.xcalpower.hdr"), column(waves, "xalym.vddf"), column(waves, "xalym.rsts_n")
    before = SAMPLE_BEFORE_EDGE_NS * 1e-9
    period = (edges[-1] - edges[0]) / (len(edges) - 1)

    # WARM ASSERTION
    warm = [at for at in asserts if releases[-2] < at < releases[-1]]
    if not warm:
        raise WaveError("RST_N did not fall between the last two releases")
    warm_at = warm[0] - before
    drained = value_at(time, gate, warm_at) > half and value_at(time, supply, warm_at) < vdd / 4

    # SYNCHRONISED RELEASES
    ends = [next((at for at in asserts if at > release), time[-1]) for release in releases]
    off_edge, clocks_to_sync = 0, []
    for release, end in zip(releases, ends):
        rises = crossings(time, synced, half, after=release, before=end)
        if not rises:
            off_edge += 1
            continue
        off_edge += value_at(time, clock, rises[0]) > half
        clocks_to_sync.append(round((rises[0] - release) / period))
    if off_edge == 0 and len(set(clocks_to_sync)) < 2:
        raise WaveError(f"every release reached RSTS_N {clocks_to_sync[0]} clocks later: the phases no longer "
                        "straddle the synchroniser's switching point")

    hangs, reads = off_edge, 0
    taps, counts = [], []
    for number, (release, end) in enumerate(zip(releases, ends)):
        cycles = [(start, stop) for start, stop in zip(edges, edges[1:]) if release < start and stop < end]
        requested = [(start, stop) for start, stop in cycles if value_at(time, request, start - before) > half]
        if number < stim.RESET_CUT:
            if not requested:
                hangs += 1
                continue
            start, stop = requested[0]
            reads += len(requested)
            row_b_quiet = max([value for at, value in zip(time, row_b) if start <= at <= stop], default=0.0) < half
            later_ran = all(read_pulse(time, [row_a, row_b], vdd, start, stop) for start, stop in requested[1:])
            hangs += not (read_pulse(time, [row_a], vdd, start, stop) and row_b_quiet and later_ran)
            continue

        reads += len(requested)
        done = all(read_pulse(time, [row_a, row_b], vdd, start, stop) for start, stop in requested)
        rises = crossings(time, ready, half, after=release, before=end)
        ended = bool(rises) and max(value for at, value in zip(time, fail) if rises[0] <= at <= end - before) < half
        good = bool(requested) and done and ended
        taps.append(word_at(waves, "tap", 3, end - before, vdd))
        counts.append(len(requested))
        if number == len(releases) - 1:
            held = (value_at(time, ready, warm_at) > half and value_at(time, fail, warm_at) < half
                    and word_at(waves, "tap", 3, warm_at, vdd) == taps[0])
            good = good and drained and held and counts[1] == counts[0] and taps[1] == taps[0]
        hangs += not good

    figures = {"hangs": hangs, "releases": len(releases), "reads": reads, "tap_cold": taps[0], "tap_warm": taps[1],
               "vddf_v": value_at(time, supply, warm_at)}

    # ACCESSES AFTER THE WARM RESET
    rises = crossings(time, ready, half, after=releases[-1])
    if not rises:
        raise WaveError("READY never rose after the warm release, so the bench made no access")
    ops = stim.reset_ops()
    first = access_edge_after(edges, rises[0])
    if len(edges) < first + len(ops) + 1:
        raise WaveError(f"waveform has {len(edges)} clock edges, the accesses need {first + len(ops) + 1}")
    figures["bit_errors"] = read_errors(waves, vdd, ops, edges, first)
    return figures


def print_figures(figures):
    """One 'name = value' line a figure, as the sign-off command reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["macro", "access", "standby", "reset"])
    parser.add_argument("file", nargs="?")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("check_waves: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.txt")
    try:
        waves = read_waves(path)
        cells = pathlib.Path(path).with_name("standby_cells.txt")
        checks = {"macro": check_macro, "access": check_access, "reset": check_reset,
                  "standby": lambda waves, vdd: check_standby(waves, vdd, cells)}
        figures = checks[args.bench](waves, vdd)
    except WaveError as error:
        print(f"check_waves: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
