import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import alym_stimulus as stim  # noqa: E402
import check_waves  # noqa: E402

VDD = 1.2


def macro_file(path, period=5e-9, low=2e-9, setup=0.8e-9, hold=0.2e-9, exceptions=(), calibration_edges=9,
               first_tap=2, fail=False, ready=True, rows_written=lambda row: [row], corrupt=None, edges_short=0,
               stop_writes=False, pin_limits=None, rows_read=lambda row: [row]):
    """Ideal macro pins under the march at the given limits, written at their breakpoints with 20 ps edges.

    The defaults are the ports' table from 1.2 V up, and READY comes after the bench starts to look for
    it. READY rises 0.6 ns after the edge that ends calibration, the first access comes two edges later,
    and each read puts its word on Q 2 ns after its edge. exceptions holds (pin, op index, setup, hold)
    for single intervals, and pin_limits maps a pin to the (setup, hold) of all its intervals. A write
    lands in every row that rows_written(row) gives, a read takes the AND of the rows that rows_read(row)
    gives (a read bitline falls when any selected cell holds 0), and
    corrupt(row, memory) replaces the word that a read returns. With stop_writes, the stop writes.
    """
    ops = stim.macro_ops()
    ready_edge = stim.RESET_CLOCKS + calibration_edges - 1
    first = ready_edge + 2
    count = first + len(ops) + 2 - edges_short
    rises = [period * (k + 0.5) for k in range(count)]
    special = {(pin, index): (pin_setup, pin_hold) for pin, index, pin_setup, pin_hold in exceptions}
    events = {name: [] for name in ["clk", "ready", "fail", "tap0", "tap1", "tap2"] + [f"q{bit}" for bit in range(16)]
              + check_waves.LATCHED_PINS}

    def step(name, at, old, new):
        events[name] += [(at - 10e-12, VDD * old), (at + 10e-12, VDD * new)]

    def word(prefix, bits, at, old, new):
        for bit in range(bits):
            step(f"{prefix}{bit}", at, old >> bit & 1, new >> bit & 1)

    for rise in rises:
        step("clk", rise, 0, 1)
        step("clk", rise + period - low, 1, 0)
    word("tap", 3, rises[ready_edge - 1] + 0.5e-9, 0, first_tap)
    word("tap", 3, rises[ready_edge] + 0.5e-9, first_tap, min(first_tap + 1, 7))
    if ready:
        step("ready", rises[ready_edge] + 0.6e-9, 0, 1)
    if fail:
        step("fail", rises[ready_edge] + 0.6e-9, 0, 1)

    memory, word_out, written = {}, 0, 0
    present = {pin: 0 for pin in check_waves.LATCHED_PINS}
    for pin in ("ce", "we"):
        present[pin] = 1
        events[pin].append((0.0, VDD))
    for index, (kind, row, data) in enumerate(ops):
        edge_index = first + index
        if edge_index >= count:
            break
        levels = {"ce": int(kind != "stop"), "we": int(kind in ("write", "stop"))}
        levels.update({f"a{bit}": row >> bit & 1 for bit in range(4)})
        # D carries the last word written through the reads, as in the bench
        written = data if kind == "write" else written
        levels.update({f"d{bit}": (written if kind == "read" else data) >> bit & 1 for bit in range(16)})
        for pin, level in levels.items():
            pin_setup, pin_hold = special.get((pin, index), (pin_limits or {}).get(pin, (setup, hold)))
            if present[pin] == level:
                step(pin, rises[edge_index - 1] + pin_hold, level, 1 - level)
            step(pin, rises[edge_index] - pin_setup, 1 - level, level)
            present[pin] = level
        if kind == "write" or (kind == "stop" and stop_writes):
            for target in rows_written(row):
                memory[target] = data
        elif kind == "read":
            shown = 0xFFFF
            for source in rows_read(row):
                shown &= memory[source]
            shown = shown if corrupt is None else corrupt(row, memory)
            word("q", 16, rises[edge_index] + 2e-9, word_out, shown)
            word_out = shown
    for pin, level in present.items():
        if level:
            step(pin, rises[min(first + len(ops), count) - 1] + hold, 1, 0)
    end = rises[-1] + 0.5e-9

    def level(steps, at):
        value = 0.0
        for when, step_level in steps:
            if when <= at:
                value = step_level
        return value

    for name in events:
        events[name].sort()
    names = list(events)
    times = sorted({at for steps in events.values() for at, _ in steps if at < end} | {0.0, end})
    rows = ["time " + " ".join(f"v({name})" for name in names)]
    rows += [f"{at:.9e} " + " ".join(f"{level(events[name], at):.6e}" for name in names) for at in times]
    path.write_text("\n".join(rows) + "\n")
    return path


def figures_of(path, capsys):
    code = check_waves.main(["macro", str(path), "--vdd", str(VDD)])
    return code, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_clean_run(tmp_path, capsys):
    code, figures = figures_of(macro_file(tmp_path / "macro.txt"), capsys)
    assert code == 0
    assert figures["bit_errors"] == "0"
    assert figures["tap"] == "3" and figures["calibration_clocks"] == "9" and figures["first_tap"] == "2"
    assert float(figures["period_ns"]) == pytest.approx(5.0, abs=0.01)
    assert float(figures["low_ns"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["setup_ns"]) == pytest.approx(0.8, abs=0.01)
    assert float(figures["hold_ns"]) == pytest.approx(0.2, abs=0.01)
    assert abs(float(figures["limits_excess_ns"])) < 0.01


@pytest.mark.parametrize("limits, excess", [
    ({"d3": (0.8e-9, 0.5e-9), "we": (1.0e-9, 0.2e-9)}, 0.3),
    ({"d3": (0.8e-9, 0.3e-9), "we": (1.2e-9, 0.2e-9)}, 0.4),
    ({"a0": (1.6e-9, 0.2e-9)}, 0.8)])
def test_excess_takes_the_loosest_pin_in_either_order(tmp_path, capsys, limits, excess):
    code, figures = figures_of(macro_file(tmp_path / "macro.txt", pin_limits=limits), capsys)
    assert code == 0 and float(figures["limits_excess_ns"]) == pytest.approx(excess, abs=0.01)


def test_excess_sees_a_long_period(tmp_path, capsys):
    code, figures = figures_of(macro_file(tmp_path / "macro.txt", period=5.5e-9), capsys)
    assert code == 0 and float(figures["limits_excess_ns"]) == pytest.approx(0.5, abs=0.01)


def test_excess_at_the_slow_column(tmp_path, capsys):
    path = macro_file(tmp_path / "macro.txt", period=12e-9, low=5e-9, setup=1.5e-9, calibration_edges=4)
    code = check_waves.main(["macro", str(path), "--vdd", "0.9"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # levels are written at 1.2 V, so the pins cross 0.45 V a few ps from their steps
    assert code == 0 and abs(float(figures["limits_excess_ns"])) < 0.02


def test_excess_sees_a_pin_that_never_leaves_its_level_at_the_hold_limit(tmp_path, capsys):
    # D5 held to the next setup instant: its first move after each edge is at the setup limit
    code, figures = figures_of(macro_file(tmp_path / "macro.txt", pin_limits={"d5": (0.8e-9, 4.1e-9)}), capsys)
    assert code == 0 and float(figures["limits_excess_ns"]) > 3


def test_counts_each_wrong_bit(tmp_path, capsys):
    def one_bad_bit(row, memory):
        return memory[row] ^ (1 << 5) if row == 7 else memory[row]
    code, figures = figures_of(macro_file(tmp_path / "macro.txt", corrupt=one_bad_bit), capsys)
    # row 7 is read in both read elements of the march
    assert code == 0 and figures["bit_errors"] == "2"


def test_sees_a_decoder_that_ignores_a1(tmp_path, capsys):
    # both rows of each pair that differs in A1 hold the word written last to either
    path = macro_file(tmp_path / "macro.txt", rows_written=lambda row: [row & ~0b10, row | 0b10])
    code, figures = figures_of(path, capsys)
    assert code == 0 and int(figures["bit_errors"]) > 0


# With checkerboard words, rows of the same parity hold the same word except while the upward element
# inverts them. A write that also lands in a higher row, or a read that also reaches a lower one, reads
# wrong there. Listed misses: a write that lands one way only in a lower row, or a read that reaches a
# higher one, leaves no wrong word; the march of 80 accesses caught them in its downward element, which wrote.
WRITE_INTO_LOWER = pytest.mark.xfail(reason="a one-way write into a lower row of the same parity is not seen by "
                                     "the 64-access march", strict=True)
READ_FROM_HIGHER = pytest.mark.xfail(reason="a one-way read into a higher row of the same parity is not seen by "
                                     "the 64-access march", strict=True)


@pytest.mark.parametrize("port, source, also", [
    ("write", 4, 6), ("write", 0, 14), ("read", 6, 4), ("read", 14, 0),
    pytest.param("write", 6, 4, marks=WRITE_INTO_LOWER), pytest.param("write", 14, 0, marks=WRITE_INTO_LOWER),
    pytest.param("read", 0, 2, marks=READ_FROM_HIGHER), pytest.param("read", 4, 6, marks=READ_FROM_HIGHER)])
def test_sees_one_port_reaching_a_second_row(tmp_path, capsys, port, source, also):
    def rows(row):
        return [row, also] if row == source else [row]
    path = macro_file(tmp_path / "macro.txt", **{f"rows_{'written' if port == 'write' else 'read'}": rows})
    code, figures = figures_of(path, capsys)
    assert code == 0 and int(figures["bit_errors"]) > 0


# A short between two write word lines writes both rows from either address.
@pytest.mark.parametrize("pair", [(4, 6), (3, 4), (0, 15)])
def test_sees_two_shorted_write_word_lines(tmp_path, capsys, pair):
    path = macro_file(tmp_path / "macro.txt", rows_written=lambda row: list(pair) if row in pair else [row])
    code, figures = figures_of(path, capsys)
    assert code == 0 and int(figures["bit_errors"]) > 0


# The row decoder's selects drive both ports, so its faults select a second row for reads and writes
# alike, one way or both.
@pytest.mark.parametrize("source, also", [(4, 6), (6, 4), (0, 14), (14, 0), (3, 5)])
def test_sees_a_decoder_select_that_also_fires_for_another_address(tmp_path, capsys, source, also):
    def rows(row):
        return [row, also] if row == source else [row]
    path = macro_file(tmp_path / "macro.txt", rows_written=rows, rows_read=rows)
    code, figures = figures_of(path, capsys)
    assert code == 0 and int(figures["bit_errors"]) > 0


def test_sees_a_write_taken_at_the_stop(tmp_path, capsys):
    # a CE latched late turns the stop into a write of the checkerboard word, which the next read sees
    code, figures = figures_of(macro_file(tmp_path / "macro.txt", stop_writes=True), capsys)
    assert code == 0 and figures["bit_errors"] == "16"


def test_ideal_macro_reads_right(tmp_path, capsys):
    code, figures = figures_of(macro_file(tmp_path / "macro.txt", period=5e-9, low=2e-9, calibration_edges=9), capsys)
    assert code == 0 and figures["bit_errors"] == "0"


# A pin shows a hold only where it keeps its level from one access to the next.
@pytest.mark.parametrize("early, late, worst_setup, worst_hold", [
    (("a2", 3, 0.4e-9, 0.2e-9), ("d7", 20, 0.8e-9, 0.1e-9), 0.4, 0.1),
    (("d7", 20, 0.8e-9, 0.1e-9), ("a2", 41, 0.4e-9, 0.2e-9), 0.4, 0.1),
    (("ce", 3, 0.5e-9, 0.05e-9), ("a0", 60, 0.3e-9, 0.25e-9), 0.3, 0.05),
    (("a0", 1, 0.3e-9, 0.25e-9), ("ce", 60, 0.5e-9, 0.05e-9), 0.3, 0.05)])
def test_takes_the_tightest_pin_in_either_order(tmp_path, capsys, early, late, worst_setup, worst_hold):
    code, figures = figures_of(macro_file(tmp_path / "macro.txt", exceptions=(early, late)), capsys)
    assert code == 0
    assert float(figures["setup_ns"]) == pytest.approx(worst_setup, abs=0.01)
    assert float(figures["hold_ns"]) == pytest.approx(worst_hold, abs=0.01)


def test_fail_hides_calibration_clocks(tmp_path, capsys):
    code, figures = figures_of(macro_file(tmp_path / "macro.txt", first_tap=7, fail=True), capsys)
    assert code == 0
    assert "calibration_clocks" not in figures and figures["tap"] == "7"


def test_takes_the_slowest_calibration_in_time(tmp_path, capsys):
    # the bench waits as long as the specification allows calibration to take
    slowest = stim.CALIBRATION_CLOCKS_MAX
    path = macro_file(tmp_path / "macro.txt", calibration_edges=slowest, first_tap=7)
    code, figures = figures_of(path, capsys)
    assert code == 0 and figures["calibration_clocks"] == str(slowest)
    assert figures["bit_errors"] == "0"


def test_fails_when_the_run_ends_before_the_last_access(tmp_path, capsys):
    path = macro_file(tmp_path / "macro.txt", edges_short=3)
    assert check_waves.main(["macro", str(path), "--vdd", str(VDD)]) == 1
    assert "clock edges" in capsys.readouterr().err


def test_without_ready_fails(tmp_path, capsys):
    path = macro_file(tmp_path / "macro.txt", ready=False)
    assert check_waves.main(["macro", str(path), "--vdd", str(VDD)]) == 1
    assert "READY never rose" in capsys.readouterr().err


def test_without_input_pins_fails(tmp_path, capsys):
    path = macro_file(tmp_path / "macro.txt")
    path.write_text(path.read_text().replace("v(a3)", "v(x3)"))
    assert check_waves.main(["macro", str(path), "--vdd", str(VDD)]) == 1
    assert "no v(a3)" in capsys.readouterr().err
