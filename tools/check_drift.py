#!/usr/bin/env python3
"""Reads the pin waveforms of the drift bench and prints, for each forced code, its bit errors and access time."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_drift as drift  # noqa: E402
from check_waves import (SAMPLE_BEFORE_EDGE_NS, WaveError, column, crossings, print_figures, read_waves,  # noqa: E402
                         value_at, word_at)

BITS = 16


def group_figures(waves, vdd, edges, index):
    """Bit errors over a group's reads, and the latest Q pin to reach its right level after the CLK pin."""
    time = waves["time"]
    errors, worst = 0, None
    for edge, word in drift.group_reads(index):
        start, end = edges[edge], edges[edge + 1]
        before = word_at(waves, "q", BITS, start, vdd)
        after = word_at(waves, "q", BITS, end - SAMPLE_BEFORE_EDGE_NS * 1e-9, vdd)
        errors += bin(after ^ word).count("1")
        for bit in range(BITS):
            if (before ^ word) >> bit & 1 and not (after ^ word) >> bit & 1:
                rising = bool(word >> bit & 1)
                moved = crossings(time, column(waves, f"q{bit}"), vdd / 2, rising, after=start, before=end)
                if not moved:
                    raise WaveError(f"Q{bit} changed before the clock edge of the read at edge {edge}")
                delay = moved[-1] - start
                worst = delay if worst is None else max(worst, delay)
    return errors, worst


def check_drift(waves, vdd, code):
    """Figures of the groups from the start code down to 0.

    A group that reads wrong still gets its access time, over the Q pins that did reach their level.
    """
    if code not in range(drift.TOP_CODE + 1):
        raise WaveError(f"start code {code} lies outside 0 to {drift.TOP_CODE}")
    time = waves["time"]
    edges = crossings(time, column(waves, "clk"), vdd / 2)
    needed = drift.group_edge(code + 1) + 1
    if len(edges) < needed:
        raise WaveError(f"waveform has {len(edges)} clock edges, the reads down to code 0 need {needed}")
    if value_at(time, column(waves, "ready"), edges[drift.FIRST_OP_EDGE]) < vdd / 2:
        raise WaveError(f"READY is low at the first access (edge {drift.FIRST_OP_EDGE})")

    figures = {"code": code}
    errors_by_code, access_by_code = {}, {}
    for index in range(code + 1):
        forced = code - index
        for edge, _word in drift.group_reads(index):
            pins = word_at(waves, "code", 3, edges[edge], vdd)
            if pins != forced:
                raise WaveError(f"the CODE pins read {pins} at edge {edge}, where the bench forces {forced}")
        errors_by_code[forced], access_by_code[forced] = group_figures(waves, vdd, edges, index)

    lowest = -1
    for forced in range(code, -1, -1):
        if errors_by_code[forced]:
            break
        lowest = forced
    figures["lowest_right"] = lowest
    for forced in range(code, -1, -1):
        figures[f"bit_errors_c{forced}"] = errors_by_code[forced]
        if access_by_code[forced] is not None:
            figures[f"access_ns_c{forced}"] = access_by_code[forced] * 1e9
    return figures


def setting(given, variable, kind, name):
    text = given if given is not None else os.environ.get(variable)
    if text is None:
        raise WaveError(f"no {name} given (--{name} or {variable})")
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"{name} {text!r} is not a number") from None
    if kind is int:
        if value != int(value):
            raise WaveError(f"{name} {text!r} is not a whole number")
        return int(value)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", nargs="?", help="wrdata output (default: drift.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--code", help="start code of the run (default: $SIGNOFF_CODE)")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "drift.txt")
    try:
        vdd = setting(args.vdd, "SIGNOFF_VDD", float, "vdd")
        code = setting(args.code, "SIGNOFF_CODE", int, "code")
        figures = check_drift(read_waves(path), vdd, code)
    except WaveError as error:
        print(f"check_drift: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
