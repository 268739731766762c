import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import alym_stimulus as stim  # noqa: E402
import check_waves  # noqa: E402

VDD = 1.2
TCK = 8e-9
WINDOW_GUARD = check_waves.WINDOW_GUARD_NS * 1e-9
CASES = ROOT / "tests" / "cases" / "waves"


def edge(index):
    return TCK * (index + 0.5)


class Pins:
    """Ideal pin waveforms on a 20 ps grid: each pin is a list of (time, level) steps."""

    def __init__(self, edges):
        self.end = edge(edges) + TCK / 4
        self.steps = {name: [(0.0, 0)] for name in
                      [f"q{bit}" for bit in range(16)] + ["ready", "fail", "tap0", "tap1", "tap2"]}

    def set(self, name, at, level):
        self.steps[name].append((at, level))

    def set_word(self, prefix, bits, at, word, delays=None):
        for bit in range(bits):
            delay = (delays or {}).get(bit, 0.0)
            self.set(f"{prefix}{bit}", at + delay, word >> bit & 1)

    def level(self, name, at):
        value = 0
        for when, level in sorted(self.steps[name]):
            if when <= at:
                value = level
        return value

    def write(self, path):
        names = list(self.steps)
        rows = ["time v(clk) " + " ".join(f"v({name})" for name in names)]
        step = 20e-12
        for index in range(int(self.end / step)):
            at = index * step
            phase = (at - TCK / 2) % TCK
            clock = VDD if at >= TCK / 2 and phase < TCK / 2 else 0.0
            rows.append(f"{at:.6e} {clock} " + " ".join(str(VDD * self.level(name, at)) for name in names))
        path.write_text("\n".join(rows) + "\n")
        return path


def first_access(ready_edge):
    """Edge of the first access when READY rises 0.6 ns after edge ready_edge: the bench starts the
    inputs on the first rising edge after READY, and the macro takes them on the next one."""
    return ready_edge + 2


def run(tmp_path, capsys, bench, pins):
    path = pins.write(tmp_path / f"{bench}.txt")
    code = check_waves.main([bench, str(path), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines())


def access_pins(delays_by_read, ready_edge=stim.RESET_CLOCKS + 3):
    ops = stim.access_ops()
    first = first_access(ready_edge)
    pins = Pins(first + len(ops) + 2)
    pins.set("ready", edge(ready_edge) + 0.6e-9, 1)
    read_index = 0
    for index, (kind, _row, word) in enumerate(ops):
        if kind == "read":
            pins.set_word("q", 16, edge(first + index) + 2.0e-9, word,
                          delays=delays_by_read.get(read_index))
            read_index += 1
    return pins


ACCESS_FIRST = first_access(stim.RESET_CLOCKS + 3)


@pytest.mark.parametrize("slow_read", [0, 3])
def test_access_takes_the_slowest_bit_of_any_read(tmp_path, capsys, slow_read):
    code, figures = run(tmp_path, capsys, "access", access_pins({slow_read: {9: 1.1e-9}}))
    assert code == 0
    assert float(figures["access_ns"]) == pytest.approx(3.1, abs=0.03)


def test_access_counts_from_the_rising_edge(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "access", access_pins({}))
    assert code == 0
    assert float(figures["access_ns"]) == pytest.approx(2.0, abs=0.03)
    # READY rose after edge 5, with TAP still 0
    assert figures["calibration_clocks"] == "4" and figures["first_tap"] == "0"


def test_access_takes_a_bouncing_pin_at_its_last_crossing(tmp_path, capsys):
    pins = access_pins({})
    first_read = ACCESS_FIRST + 2
    pins.set("q1", edge(first_read) + 2.4e-9, 0)
    pins.set("q1", edge(first_read) + 2.9e-9, 1)
    code, figures = run(tmp_path, capsys, "access", pins)
    assert code == 0
    assert float(figures["access_ns"]) == pytest.approx(2.9, abs=0.03)


def test_access_wrong_word_fails(tmp_path, capsys):
    pins = access_pins({})
    pins.set("q3", edge(ACCESS_FIRST + 5) + 2.5e-9, 1)
    path = pins.write(tmp_path / "access.txt")
    assert check_waves.main(["access", str(path), "--vdd", str(VDD)]) == 1


def test_access_fails_when_ready_never_rises(tmp_path, capsys):
    pins = access_pins({})
    pins.steps["ready"] = [(0.0, 0)]
    path = pins.write(tmp_path / "access.txt")
    assert check_waves.main(["access", str(path), "--vdd", str(VDD)]) == 1
    assert "READY never rose" in capsys.readouterr().err


def test_access_fails_when_ready_rises_just_before_an_edge(tmp_path, capsys):
    pins = access_pins({})
    ready_edge = stim.RESET_CLOCKS + 3
    pins.steps["ready"] = [(0.0, 0), (edge(ready_edge + 1) - 0.1e-9, 1)]
    path = pins.write(tmp_path / "access.txt")
    assert check_waves.main(["access", str(path), "--vdd", str(VDD)]) == 1
    assert "too close" in capsys.readouterr().err


def test_access_ready_already_high_when_the_bench_looks_starts_at_that_time(tmp_path, capsys):
    # READY high before 40 ns: the bench starts on the first edge after 40 ns (edge 5 at 8 ns clocks)
    pins = access_pins({}, ready_edge=stim.RESET_CLOCKS + 1)
    code, figures = run(tmp_path, capsys, "access", pins)
    assert code == 1
    assert check_waves.first_access_edge(check_waves.read_waves(tmp_path / "access.txt"), VDD) == 6


def access_pins_with_sae(widths, peaks=None):
    """access_pins with an SAE pulse 1.5 ns after each read's edge, of the given width and peak (x VDD)."""
    pins = access_pins({})
    pins.steps["xalym.sae"] = [(0.0, 0)]
    reads = [ACCESS_FIRST + index for index, (kind, _, _) in enumerate(stim.access_ops()) if kind == "read"]
    for read, at in enumerate(reads):
        peak = (peaks or {}).get(read, 1.0)
        pins.set("xalym.sae", edge(at) + 1.5e-9, peak)
        pins.set("xalym.sae", edge(at) + 1.5e-9 + widths.get(read, 0.8e-9), 0)
    return pins


@pytest.mark.parametrize("narrow", [0, 3])
def test_access_takes_the_narrowest_sae_pulse_in_either_order(tmp_path, capsys, narrow):
    code, figures = run(tmp_path, capsys, "access", access_pins_with_sae({narrow: 0.4e-9}))
    assert code == 0
    assert float(figures["sae_width_ns"]) == pytest.approx(0.4, abs=0.03)
    assert float(figures["sae_peak_v"]) == pytest.approx(VDD, abs=0.01)


def test_access_sae_below_half_supply_has_no_width(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "access", access_pins_with_sae({}, peaks={2: 0.4}))
    assert code == 0
    assert float(figures["sae_width_ns"]) == 0
    assert float(figures["sae_peak_v"]) == pytest.approx(0.4 * VDD, abs=0.01)


def test_access_sae_that_stays_high_fails(tmp_path, capsys):
    pins = access_pins_with_sae({1: 20e-9})
    path = pins.write(tmp_path / "access.txt")
    assert check_waves.main(["access", str(path), "--vdd", str(VDD)]) == 1
    assert "still high" in capsys.readouterr().err


def test_access_without_sae_prints_no_pulse(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, "access", access_pins({}))
    assert code == 0 and "sae_width_ns" not in figures


# STANDBY

def standby_file(path, currents_ua, vddf_drops_mv=(0, 0, 0, 0), ready=True, flipped=(), cells=(), dead=(),
                 wrong_row=()):
    """Ideal standby waveform written at its breakpoints only, with the given current in each window.

    currents_ua are in the order zeros/low, zeros/high, ones/low, ones/high. Each read pulses SAE and its
    row's read word line and puts its word on Q 3 ns after its edge, with bit 0 inverted in the reads
    whose row is in `flipped` (as (word, row) pairs); a read in `dead` pulses neither, one in `wrong_row`
    pulses the other row's line. standby_cells.txt is written beside it (cells_file), with the changes
    in `cells`.
    """
    ops = stim.standby_ops()
    idle = stim.IDLE_US * 1e-6
    edges = stim.FIRST_OP_EDGE + len(ops) + 1
    rises = [edge(k) + idle * stim.idle_stretches_before(ops, k) for k in range(edges)]
    stops = [stim.FIRST_OP_EDGE + index for index, (kind, _, _) in enumerate(ops) if kind == "stop"]
    falls = [rise + TCK / 2 + (idle if k in stops else 0) for k, rise in enumerate(rises)]
    lines = [f"xalym.rwl{row}" for row in stim.STANDBY_READ_ROWS]
    events = {name: [(0.0, 0.0)] for name in ["clk", "ready", "fail", "tap0", "tap1", "tap2", "xalym.vddf",
                                              "xalym.sae"] + lines + [f"q{bit}" for bit in range(16)]}
    events["i(vdd)"] = [(0.0, -50e-6)]
    for rise, fall in zip(rises, falls):
        events["clk"] += [(rise, VDD), (fall, 0.0)]
    if ready:
        events["ready"].append((rises[stim.RESET_CLOCKS + 3] + 0.6e-9, VDD))
    stretches = []
    for k in stops:
        stretches += [(falls[k - 1], rises[k]), (rises[k], falls[k])]
    events["xalym.vddf"].append((rises[stim.FIRST_OP_EDGE - 1], VDD))
    for index, (kind, row, word) in enumerate(ops):
        if kind == "read":
            at = rises[stim.FIRST_OP_EDGE + index]
            shown = word ^ 1 if (word, row) in flipped else word
            for bit in range(16):
                events[f"q{bit}"].append((at + 3e-9, VDD * (shown >> bit & 1)))
            if (word, row) not in dead:
                line = 15 - row if (word, row) in wrong_row else row
                events[f"xalym.rwl{line}"] += [(at + 1e-9, VDD), (at + 2.5e-9, 0.0)]
                events["xalym.sae"] += [(at + 2e-9, VDD), (at + 2.4e-9, 0.0)]
    middle = WINDOW_GUARD + stim.WINDOW_US * 1e-6 / 2
    for (begin, end), value, drop in zip(stretches, currents_ua, vddf_drops_mv):
        events["i(vdd)"] += [(begin + 10e-9, -value * 1e-6), (end, -50e-6)]
        events["xalym.vddf"] += [(begin + idle / 4, 0.3), (end - middle, 0.3 - drop / 1000), (end, VDD)]
    times = sorted({at for steps in events.values() for at, _ in steps} | {at - 1e-12 for steps in events.values()
                                                                           for at, _ in steps if at > 0})
    times.append(falls[-1] + TCK)

    def level(steps, at):
        value = steps[0][1]
        for when, step in steps:
            if when <= at:
                value = step
        return value

    names = ["clk"] + [name for name in events if name != "clk"]
    header = "time " + " ".join(name if name.startswith("i(") else f"v({name})" for name in names)
    rows = [header] + [f"{at:.9e} " + " ".join(f"{level(events[name], at):.6e}" for name in names) for at in times]
    path.write_text("\n".join(rows) + "\n")
    after_reads = [rises[stop + len(stim.STANDBY_READ_ROWS) + 1] - stim.READBACK_SAMPLE_NS * 1e-9 for stop in stops]
    cells_file(path.with_name("standby_cells.txt"), [end - WINDOW_GUARD for _, end in stretches] + after_reads, cells)
    return path


def cells_file(path, instants, changes=()):
    """Q - QB of every cell at each window's end and after each stop's reads, as the bench writes it: all 0s
    held at -VDD at instants 0, 1 and 4, all 1s at +VDD at 2, 3 and 5, except the (instant, row, column,
    volts) in changes."""
    held = [[-VDD] * 256, [-VDD] * 256, [VDD] * 256, [VDD] * 256, [-VDD] * 256, [VDD] * 256]
    for instant, row, column, volts in changes:
        held[instant][16 * row + column] = volts
    rows = ["sampled " + " ".join(f"r{row}c{column}" for row in range(16) for column in range(16))]
    # the bench samples at the first time point after the end it computes, a little before the CLK pin's
    rows += [f"{at - 60e-12:.9e} " + " ".join(f"{value:.6e}" for value in values) for at, values in zip(instants, held)]
    path.write_text("\n".join(rows) + "\n")
    return path


def standby_figures(path, capsys):
    code = check_waves.main(["standby", str(path), "--vdd", str(VDD)])
    return code, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("currents, worst", [((1.0, 2.0, 3.0, 2.5), 3.0), ((3.0, 2.5, 2.0, 1.0), 3.0),
                                             ((0.5, 0.7, 0.6, 2.9), 2.9)])
def test_standby_takes_the_worst_window(tmp_path, capsys, currents, worst):
    code, figures = standby_figures(standby_file(tmp_path / "standby.txt", currents), capsys)
    assert code == 0
    assert float(figures["idd_ua"]) == pytest.approx(worst, rel=1e-3)
    assert float(figures["idd_ua_zeros_low"]) == pytest.approx(currents[0], rel=1e-3)
    assert float(figures["idd_ua_ones_high"]) == pytest.approx(currents[3], rel=1e-3)


def test_standby_clean_run(tmp_path, capsys):
    code, figures = standby_figures(standby_file(tmp_path / "standby.txt", (1, 1, 1, 1)), capsys)
    assert code == 0
    assert figures["readback_errors"] == "0" and figures["retention_errors"] == "0"
    assert float(figures["retention_mv"]) == pytest.approx(1e3 * VDD, abs=0.5)


def test_standby_reads_two_rows_after_each_stop():
    ops = stim.standby_ops()
    stops = [index for index, (kind, _, _) in enumerate(ops) if kind == "stop"]
    assert [ops[stop + 1:stop + 3] for stop in stops] == [[("read", 0, 0), ("read", 15, 0)],
                                                           [("read", 0, 0xFFFF), ("read", 15, 0xFFFF)]]
    # 22 clocks before the first access, 38 accesses and stop edges, one to end, four stretches at 6 each
    edges = stim.FIRST_OP_EDGE + len(ops) + 1
    assert edges + 6 * stim.idle_stretches_before(ops, edges) == 85


@pytest.mark.parametrize("flipped", [[(0, 0)], [(0xFFFF, 15)], [(0, 15), (0xFFFF, 0)]])
def test_standby_counts_each_wrong_read_after_a_stop(tmp_path, capsys, flipped):
    code, figures = standby_figures(standby_file(tmp_path / "standby.txt", (1, 1, 1, 1), flipped=flipped), capsys)
    assert code == 0
    assert figures["readback_errors"] == str(len(flipped)) and figures["retention_errors"] == "0"


# one wrong cell at each of two instants, the smaller |Q - QB| first and then second
@pytest.mark.parametrize("cells, weakest", [
    (((0, 3, 7, 0.2), (3, 12, 2, -0.5)), 200.0),
    (((0, 3, 7, 0.5), (3, 12, 2, -0.2)), 200.0),
    (((1, 0, 0, 0.45), (2, 15, 15, -0.3)), 300.0),
])
def test_standby_counts_a_wrong_cell_at_each_instant(tmp_path, capsys, cells, weakest):
    code, figures = standby_figures(standby_file(tmp_path / "standby.txt", (1, 1, 1, 1), cells=cells), capsys)
    assert code == 0
    assert figures["retention_errors"] == "2" and figures["readback_errors"] == "0"
    assert float(figures["retention_mv"]) == pytest.approx(weakest, abs=0.5)


# a read after a stop that never happened, or read the other row, leaves Q as it was and counts its 16 bits
@pytest.mark.parametrize("dead, wrong_row, errors", [([(0, 15)], [], 16), ([], [(0xFFFF, 0)], 16),
                                                     ([(0, 0), (0xFFFF, 15)], [], 32)])
def test_standby_counts_a_dead_read_after_a_stop(tmp_path, capsys, dead, wrong_row, errors):
    path = standby_file(tmp_path / "standby.txt", (1, 1, 1, 1), dead=dead, wrong_row=wrong_row)
    code, figures = standby_figures(path, capsys)
    assert code == 0 and figures["readback_errors"] == str(errors)


# a cell that the clock's restart or the reads after a stop disturb
@pytest.mark.parametrize("instant", [4, 5])
def test_standby_counts_a_cell_lost_after_the_reads(tmp_path, capsys, instant):
    path = standby_file(tmp_path / "standby.txt", (1, 1, 1, 1), cells=((instant, 7, 3, -0.5 if instant == 5 else 0.5),))
    code, figures = standby_figures(path, capsys)
    assert code == 0 and figures["retention_errors"] == "1"


def test_standby_counts_a_cell_lost_at_two_instants_twice(tmp_path, capsys):
    cells = ((0, 5, 9, 0.6), (1, 5, 9, 0.6))
    code, figures = standby_figures(standby_file(tmp_path / "standby.txt", (1, 1, 1, 1), cells=cells), capsys)
    assert code == 0 and figures["retention_errors"] == "2"


# right side, but under VDD/4 (0.3 V at 1.2 V) or just above it
@pytest.mark.parametrize("volts, errors", [(0.25, 1), (0.35, 0)])
def test_standby_counts_a_cell_under_a_quarter_of_the_supply(tmp_path, capsys, volts, errors):
    code, figures = standby_figures(standby_file(tmp_path / "standby.txt", (1, 1, 1, 1), cells=((2, 8, 4, volts),)),
                                    capsys)
    assert code == 0
    assert figures["retention_errors"] == str(errors)
    assert float(figures["retention_mv"]) == pytest.approx(1e3 * volts, abs=0.5)


@pytest.mark.parametrize("case", ["standby_cells_garbled.txt", "standby_cells_short.txt",
                                  "standby_cells_renamed.txt", "missing"])
def test_standby_bad_cells_file_fails(tmp_path, capsys, case):
    path = standby_file(tmp_path / "standby.txt", (1, 1, 1, 1))
    cells = tmp_path / "standby_cells.txt"
    cells.unlink()
    if case != "missing":
        cells.write_text((CASES / case).read_text())
    assert check_waves.main(["standby", str(path), "--vdd", str(VDD)]) == 1
    assert "standby_cells.txt" in capsys.readouterr().err


def test_standby_cells_sampled_away_from_the_window_end_fail(tmp_path, capsys):
    path = standby_file(tmp_path / "standby.txt", (1, 1, 1, 1))
    cells = tmp_path / "standby_cells.txt"
    lines = cells.read_text().splitlines()
    sampled, rest = lines[2].split(" ", 1)
    lines[2] = f"{float(sampled) + 2e-9:.9e} {rest}"
    cells.write_text("\n".join(lines) + "\n")
    assert check_waves.main(["standby", str(path), "--vdd", str(VDD)]) == 1
    assert "cells sampled at" in capsys.readouterr().err


def test_standby_reports_a_gated_supply_still_falling(tmp_path, capsys):
    path = standby_file(tmp_path / "standby.txt", (1, 1, 1, 1), vddf_drops_mv=(0, 40, 0, 0))
    check_waves.main(["standby", str(path), "--vdd", str(VDD)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vddf_drop_mv_zeros_high"]) == pytest.approx(40, abs=0.5)
    assert float(figures["vddf_drop_mv_zeros_low"]) == pytest.approx(0, abs=0.5)


def test_standby_without_ready_fails(tmp_path, capsys):
    path = standby_file(tmp_path / "standby.txt", (1, 1, 1, 1), ready=False)
    assert check_waves.main(["standby", str(path), "--vdd", str(VDD)]) == 1


def test_standby_without_supply_current_fails(tmp_path, capsys):
    path = standby_file(tmp_path / "standby.txt", (1, 1, 1, 1))
    text = path.read_text().replace("i(vdd)", "i(vbench)")
    path.write_text(text)
    assert check_waves.main(["standby", str(path), "--vdd", str(VDD)]) == 1
    assert "no current of vdd" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "short_row.txt", "missing.txt"])
def test_bad_input_fails(capsys, name):
    assert check_waves.main(["macro", str(CASES / name), "--vdd", str(VDD)]) == 1
    assert "check_waves:" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "macro.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n2e-9 0\n")
    assert check_waves.main(["macro", str(path), "--vdd", str(VDD)]) == 1


def test_no_supply_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert check_waves.main(["macro", str(CASES / "garbled.txt")]) == 1
