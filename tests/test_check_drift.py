import bisect
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import check_drift  # noqa: E402
import gen_drift as drift  # noqa: E402

VDD = 1.2
TCK = 8e-9
RAMP = 20e-12
CASES = ROOT / "tests" / "cases" / "waves"


def edge(index):
    return TCK * (index + 0.5)


def base_delay_ns(code):
    """Clock-to-Q of the ideal macro: 0.5 ns longer for each code step."""
    return 1.2 + 0.5 * code


class Pins:
    """Ideal pins as level steps, written as 20 ps ramps at each step with flat stretches between."""

    def __init__(self, end):
        self.end = end
        names = ["clk"] + [f"q{bit}" for bit in range(16)] + ["ready", "fail"] + [f"code{bit}" for bit in range(3)]
        self.steps = {name: [(0.0, 0)] for name in names}
        index = 0
        while edge(index) + TCK / 2 < end:
            self.set("clk", edge(index), 1)
            self.set("clk", edge(index) + TCK / 2, 0)
            index += 1

    def set(self, name, at, level):
        self.steps[name].append((at, level))

    def set_word(self, prefix, bits, at, word, delays=None):
        for bit in range(bits):
            self.set(f"{prefix}{bit}", at + (delays or {}).get(bit, 0.0), word >> bit & 1)

    def write(self, path):
        for name in self.steps:
            self.steps[name].sort()
        times = sorted({0.0, self.end} | {at for steps in self.steps.values() for at, _ in steps[1:]})
        points = sorted({at for at in times + [at + RAMP for at in times] if at < self.end} | {0.0, self.end})
        rows = ["time " + " ".join(f"v({name})" for name in self.steps)]
        for at in points:
            levels = []
            for steps in self.steps.values():
                # A step at t ramps from the old to the new level over (t, t + RAMP).
                moments = [when for when, _ in steps]
                index = bisect.bisect_left(moments, at) - 1
                levels.append(VDD * steps[max(index, 0)][1])
            rows.append(f"{at:.6e} " + " ".join(f"{level:g}" for level in levels))
        path.write_text("\n".join(rows) + "\n")
        return path


def drift_pins(code, wrong=(), slow=None, ready_edge=12, pins_code=None):
    """An ideal macro: each group's Q at base_delay_ns(code) after its edges.

    wrong holds (forced code, read index) pairs whose word comes out with bit 5 flipped; slow is
    (forced code, read index, extra ns) for bit 9 of one read.
    """
    pins = Pins(edge(drift.group_edge(code + 1) + 1) + TCK / 4)
    pins.set("ready", edge(ready_edge) + 0.6e-9, 1)
    for index in range(code + 1):
        forced = code - index if pins_code is None else pins_code(code - index)
        at = 0.0 if index == 0 else edge(drift.group_edge(index)) + 0.3e-9
        pins.set_word("code", 3, at, forced)
    for index in range(code + 1):
        forced = code - index
        for position, (read_edge, word) in enumerate(drift.group_reads(index)):
            delays = None
            if slow and slow[:2] == (forced, position):
                delays = {9: slow[2] * 1e-9}
            if (forced, position) in wrong:
                word ^= 1 << 5
            pins.set_word("q", 16, edge(read_edge) + base_delay_ns(forced) * 1e-9, word, delays)
    return pins


def run(tmp_path, capsys, pins, code):
    path = pins.write(tmp_path / "drift.txt")
    status = check_drift.main([str(path), "--vdd", str(VDD), "--code", str(code)])
    captured = capsys.readouterr()
    return status, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


# KNOWN ANSWERS

def test_every_code_right(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, drift_pins(3), 3)
    assert status == 0
    assert figures["code"] == "3" and figures["lowest_right"] == "0"
    for code in range(4):
        assert figures[f"bit_errors_c{code}"] == "0"
        assert float(figures[f"access_ns_c{code}"]) == pytest.approx(base_delay_ns(code), abs=0.03)


def test_code_1_wrong_stops_at_2(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, drift_pins(4, wrong={(1, 2)}), 4)
    assert status == 0
    assert figures["lowest_right"] == "2"
    assert [figures[f"bit_errors_c{code}"] for code in (4, 3, 2, 1, 0)] == ["0", "0", "0", "1", "0"]
    assert float(figures["access_ns_c4"]) == pytest.approx(3.2, abs=0.03)
    assert float(figures["access_ns_c3"]) == pytest.approx(2.7, abs=0.03)
    assert float(figures["access_ns_c2"]) == pytest.approx(2.2, abs=0.03)
    # the wrong bit is left out of its own read and of the next one, which it did not have to move
    assert float(figures["access_ns_c1"]) == pytest.approx(1.7, abs=0.03)


@pytest.mark.parametrize("position", [0, 3])
def test_wrong_read_anywhere_in_its_group(tmp_path, capsys, position):
    status, figures, _ = run(tmp_path, capsys, drift_pins(3, wrong={(2, position)}), 3)
    assert status == 0
    assert figures["lowest_right"] == "3" and figures["bit_errors_c2"] == "1"


def test_start_code_wrong_gives_minus_one(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, drift_pins(3, wrong={(3, 0)}), 3)
    assert status == 0
    assert figures["lowest_right"] == "-1"


def test_right_code_below_a_wrong_one_does_not_count(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, drift_pins(4, wrong={(3, 1)}), 4)
    assert status == 0
    assert figures["lowest_right"] == "4"
    assert figures["bit_errors_c2"] == "0" and figures["bit_errors_c1"] == "0"


def test_only_code_0_wrong(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, drift_pins(2, wrong={(0, 3)}), 2)
    assert status == 0
    assert figures["lowest_right"] == "1"


def test_start_code_0_runs_one_group(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, drift_pins(0), 0)
    assert status == 0
    assert set(figures) == {"code", "lowest_right", "bit_errors_c0", "access_ns_c0"}
    assert figures["lowest_right"] == "0"
    assert float(figures["access_ns_c0"]) == pytest.approx(1.2, abs=0.03)


@pytest.mark.parametrize("position", [0, 3])
def test_access_takes_the_slowest_read_of_its_group(tmp_path, capsys, position):
    status, figures, _ = run(tmp_path, capsys, drift_pins(3, slow=(2, position, 1.1)), 3)
    assert status == 0
    assert float(figures["access_ns_c2"]) == pytest.approx(3.3, abs=0.03)
    assert float(figures["access_ns_c3"]) == pytest.approx(2.7, abs=0.03)
    assert float(figures["access_ns_c1"]) == pytest.approx(1.7, abs=0.03)



def test_access_takes_the_last_crossing_of_a_pin_that_bounces(tmp_path, capsys):
    # Q9 rises early, falls back and rises for good 1.1 ns after the other pins.
    pins = drift_pins(3, slow=(3, 0, 1.1))
    read_edge, word = drift.group_reads(0)[0]
    assert word >> 9 & 1
    pins.set("q9", edge(read_edge) + 0.8e-9, 1)
    pins.set("q9", edge(read_edge) + 1.0e-9, 0)
    status, figures, _ = run(tmp_path, capsys, pins, 3)
    assert status == 0
    assert float(figures["access_ns_c3"]) == pytest.approx(3.8, abs=0.03)

# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("end", [edge(drift.group_edge(3) + 2), edge(drift.group_edge(4)) - 1e-9])
def test_waveform_that_ends_before_the_last_group_fails(tmp_path, capsys, end):
    pins = drift_pins(3)
    pins.end = end
    status, _, err = run(tmp_path, capsys, pins, 3)
    assert status == 1 and "clock edges" in err


def test_code_pins_that_do_not_step_fail(tmp_path, capsys):
    status, _, err = run(tmp_path, capsys, drift_pins(3, pins_code=lambda forced: 3), 3)
    assert status == 1 and "CODE pins read 3" in err


def test_start_code_other_than_the_pins_fails(tmp_path, capsys):
    pins = drift_pins(3)
    path = pins.write(tmp_path / "drift.txt")
    assert check_drift.main([str(path), "--vdd", str(VDD), "--code", "2"]) == 1
    assert "CODE pins read 3" in capsys.readouterr().err


def test_ready_after_the_first_access_fails(tmp_path, capsys):
    status, _, err = run(tmp_path, capsys, drift_pins(2, ready_edge=drift.FIRST_OP_EDGE + 1), 2)
    assert status == 1 and "READY" in err


@pytest.mark.parametrize("code", ["8", "-1", "2.5", "x"])
def test_start_code_outside_the_taps_fails(tmp_path, capsys, code):
    path = drift_pins(2).write(tmp_path / "drift.txt")
    assert check_drift.main([str(path), "--vdd", str(VDD), "--code", code]) == 1
    assert "code" in capsys.readouterr().err


def test_no_start_code_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    path = drift_pins(1).write(tmp_path / "drift.txt")
    assert check_drift.main([str(path), "--vdd", str(VDD)]) == 1
    assert "no code given" in capsys.readouterr().err


def test_settings_come_from_signoff(tmp_path, capsys, monkeypatch):
    drift_pins(1).write(tmp_path / "drift.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CODE", "1.0")
    assert check_drift.main([]) == 0
    assert "lowest_right = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert check_drift.main([str(tmp_path / "none.txt"), "--vdd", str(VDD), "--code", "1"]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("column", ["v(code1)", "v(q7)", "v(ready)", "v(clk)"])
def test_missing_column_fails(tmp_path, capsys, column):
    path = drift_pins(1).write(tmp_path / "drift.txt")
    lines = path.read_text().splitlines()
    drop = lines[0].split().index(column)
    path.write_text("\n".join(" ".join(word for index, word in enumerate(line.split()) if index != drop)
                              for line in lines) + "\n")
    assert check_drift.main([str(path), "--vdd", str(VDD), "--code", "1"]) == 1
    assert "check_drift:" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    path = drift_pins(1).write(tmp_path / "drift.txt")
    lines = path.read_text().splitlines()
    words = lines[len(lines) // 2].split()
    words[3] = "0.6.1"
    lines[len(lines) // 2] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    assert check_drift.main([str(path), "--vdd", str(VDD), "--code", "1"]) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "short_row.txt"])
def test_broken_files_fail(capsys, name):
    assert check_drift.main([str(CASES / name), "--vdd", str(VDD), "--code", "1"]) == 1
    assert "check_drift:" in capsys.readouterr().err


# FORCED NETLIST AND DECK

def test_forced_netlist_feeds_the_tap_latches_from_the_code_pins():
    source = (ROOT / "spice" / "alym.spice").read_text()
    forced = drift.forced_netlist(source)
    assert "generated by tools/gen_drift.py" in forced.splitlines()[0]
    assert ".subckt alym " not in forced and ".ends alym_forced" in forced
    header = " ".join(line for line in forced.splitlines() if line.startswith((".subckt", "+ Q0")))
    assert header.split()[-5:] == ["CODE0", "CODE1", "CODE2", "VDD", "VSS"]
    for bit in range(3):
        assert f"Xltap{bit} CODE{bit} LOPEN LOPENB TAP{bit}_L VDD VSS alym_inlatch_plain" in forced
    changed = set(forced.splitlines()) - set(source.splitlines())
    assert len(changed) == 2 + 2 + 3 + 1


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("Xltap1 TAP1 LOPEN", "Xltap1 TAP1_X LOPEN"),
    lambda text: text.replace("Xltap2 TAP2 LOPEN LOPENB TAP2_L VDD VSS alym_inlatch_plain\n", ""),
    lambda text: text.replace("Xltap0 TAP0", "Xltap0 TAP0 LOPEN LOPENB TAP0_L VDD VSS alym_inlatch_plain\nXltap0 TAP0"),
    lambda text: text.replace(".ends alym", ".ends"),
])
def test_forced_netlist_refuses_a_changed_top_level(damage):
    with pytest.raises(drift.ForcingError):
        drift.forced_netlist(damage((ROOT / "spice" / "alym.spice").read_text()))


def test_generator_fails_loudly_on_a_changed_top_level(tmp_path, capsys, monkeypatch):
    source = tmp_path / "alym.spice"
    source.write_text((ROOT / "spice" / "alym.spice").read_text().replace("Xltap0 TAP0", "Xltap0 TAPX"))
    monkeypatch.setattr(drift, "SOURCE", source)
    assert drift.main(tmp_path / "out") == 1
    assert "Xltap0" in capsys.readouterr().err and not (tmp_path / "out").exists()


def test_deck_steps_the_code_only_in_idle_clocks(tmp_path):
    assert drift.main(tmp_path) == 0
    deck = (tmp_path / "drift.sp").read_text()
    assert "generated by tools/gen_drift.py" in deck.splitlines()[1]
    assert ".include $ROOT/build/drift/alym_forced.spice" in deck and "spice/alym.spice" not in deck
    assert ".param code=7" in deck
    source = next(line for line in deck.splitlines() if line.startswith("Vcode0 "))
    moves = {float(word.split("*")[1].split("+")[0]) - 0.5 for word in source.split() if word.startswith("{tck*")}
    assert moves == {float(drift.group_edge(index)) for index in range(1, drift.TOP_CODE + 1)}
    for index in range(1, drift.TOP_CODE + 1):
        assert drift.drift_ops()[drift.group_edge(index) - drift.FIRST_OP_EDGE][0] == "stop"


@pytest.mark.parametrize("code", [0, 3, 7])
def test_deck_runs_one_clock_past_the_reads_of_code_0(tmp_path, code):
    assert drift.main(tmp_path) == 0
    line = next(line for line in (tmp_path / "drift.sp").read_text().splitlines() if line.startswith(".param tstop="))
    clocks = eval(line.split("=", 1)[1].strip("{}"), {"tck": 1.0, "code": code})
    assert clocks == drift.group_edge(code + 1) + 1.5
