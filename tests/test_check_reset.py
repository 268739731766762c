import bisect
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import alym_stimulus as stim  # noqa: E402
import check_waves  # noqa: E402

VDD = 1.2
TCK = 5e-9
STEP = 20e-12
SWITCH = 0.12e-9          # a release this long after a falling edge is still taken at that edge
VDDF_OFF = 0.05           # the logic's supply at the warm assertion, drained by the bench
COLUMNS = (["clk", "rst_n", "ready", "fail", "tap0", "tap1", "tap2"] + [f"q{bit}" for bit in range(16)]
           + ["xalym.ce_cal", "xalym.rwl16", "xalym.rwl17", "xalym.vddf", "xalym.xcalpower.hdr", "xalym.rsts_n"])
ROW_A, ROW_B = "xalym.rwl16", "xalym.rwl17"


def rising(index):
    return TCK * (index + 0.5)


def next_rising(at):
    return rising(math.floor(at / TCK - 0.5) + 1)


def taken_edge(release, switch=SWITCH):
    """Falling edge at which the synchroniser's first flop takes a release."""
    falling = TCK * math.floor(release / TCK)
    return falling if release - falling <= switch else falling + TCK


def first_read(release, switch=SWITCH):
    """Edge of calibration's first read: the synchroniser lets go on the second falling edge it takes."""
    return taken_edge(release, switch) + TCK + 1.5 * TCK


class Waves:
    def __init__(self):
        self.steps = {name: [(0.0, 0.0)] for name in COLUMNS}
        self.steps["xalym.vddf"] = [(0.0, VDD)]

    def set(self, name, at, level):
        self.steps[name].append((at, level))

    def word(self, prefix, bits, at, value):
        for bit in range(bits):
            self.set(f"{prefix}{bit}", at, VDD * (value >> bit & 1))

    def pulse(self, line, at, end):
        self.set(line, at + 1e-9, VDD)
        self.set(line, min(at + 2.5e-9, end), 0.0)

    def synchronise(self, release, switch=SWITCH, off_edge=False):
        """RSTS_N rises 0.3 ns after the second falling edge, or half a clock later, with CLK high."""
        self.set("xalym.rsts_n", taken_edge(release, switch) + TCK + 0.3e-9 + (TCK / 2 if off_edge else 0), VDD)

    def calibrate(self, release, reads, ready=True, fail=False, tap=0, missing=None, silent=False, switch=SWITCH):
        """Requests on `reads` edges in a row, alternating rows A and B, then READY; returns READY's rise."""
        self.synchronise(release, switch)
        edge = first_read(release, switch)
        if silent:
            reads = 0
        else:
            self.set("xalym.ce_cal", edge - TCK + 0.3e-9, VDD)
        for index in range(reads):
            if index != missing:
                self.pulse(ROW_A if index % 2 == 0 else ROW_B, edge + index * TCK, math.inf)
        last = edge + (reads - 1) * TCK
        if not ready:
            return None
        self.set("xalym.ce_cal", last + 0.3e-9, 0.0)
        rise = last + TCK + 0.6e-9
        self.set("ready", rise, VDD)
        self.word("tap", 3, rise, tap)
        if fail:
            self.set("fail", rise, VDD)
        return rise

    def write(self, path, end, drop=None):
        for name in self.steps:
            self.steps[name].sort(key=lambda step: step[0])
        columns = [name for name in COLUMNS if name != drop]
        times = {name: [at for at, _ in self.steps[name]] for name in columns}
        rows = ["time " + " ".join(f"v({name})" for name in columns)]
        for index in range(int(end / STEP) + 1):
            at = index * STEP
            values = []
            for name in columns:
                if name == "clk":
                    phase = (at - TCK / 2) % TCK
                    values.append(VDD if at >= TCK / 2 and phase < TCK / 2 else 0.0)
                else:
                    values.append(self.steps[name][bisect.bisect_right(times[name], at) - 1][1])
            rows.append(f"{at:.6e} " + " ".join(f"{value:g}" for value in values))
        path.write_text("\n".join(rows) + "\n")
        return path


def reset_waves(path, stuck=(), no_pulse=(), wrong_row=(), both_rows=(), silent=(), cold_reads=7, warm_reads=7,
                cold_fail=False, cold_endless=False, warm_fail=False, warm_endless=False, cold_missing=None, header_on=False,
                vddf_off=VDDF_OFF, taps=(4, 4), flips=None, drop=None, later_missing=(), off_edge=(),
                switch=SWITCH, ready_drops=False, tap_changes=False):
    """An ideal macro under the reset bench's schedule.

    Each of the first releases requests reads on every edge from its first read on, and RST_N cuts the
    third; `stuck` leaves the first word line up until then, `no_pulse` never raises it, `wrong_row`
    raises row B's instead and `both_rows` both; `later_missing` drops the second read. The cold and the
    warm release calibrate whole. RSTS_N follows each release on the second falling edge that the first
    flop takes (a release up to `switch` after a falling edge is taken at it), or with CLK high for the
    releases in `off_edge`. The header turns off and VDDF drains 3 ns after READY, where `ready_drops`
    drops READY and `tap_changes` moves TAP, and the warm assertion falls a quarter clock after the next
    rising edge. `flips` maps a read of the accesses to the Q bits it returns inverted.
    """
    waves = Waves()
    phases, edges = stim.RESET_PHASES, stim.reset_release_edges()

    # CUT RELEASES
    for number in range(stim.RESET_CUT):
        release = TCK * (edges[number] + 1) + phases[number] * 1e-9
        cut = rising(edges[number] + stim.RESET_RELEASE_CLOCKS) + stim.RESET_ASSERT_SHARE * TCK
        waves.set("rst_n", release, VDD)
        waves.set("rst_n", cut, 0.0)
        waves.synchronise(release, switch, number in off_edge)
        waves.set("xalym.rsts_n", cut + 0.3e-9, 0.0)
        if number in silent:
            continue
        edge = first_read(release, switch)
        waves.set("xalym.ce_cal", edge - TCK + 0.3e-9, VDD)
        waves.set("xalym.ce_cal", cut, 0.0)
        for index in range(math.ceil((cut - edge) / TCK)):
            at = edge + index * TCK
            line = ROW_A if index % 2 == 0 else ROW_B
            if index == 0:
                if number in no_pulse:
                    continue
                if number in stuck:
                    waves.set(line, at + 1e-9, VDD)
                    waves.set(line, cut, 0.0)
                    break
                if number in wrong_row:
                    line = ROW_B
                if number in both_rows:
                    waves.pulse(ROW_B, at, cut)
            if index == 1 and number in later_missing:
                continue
            waves.pulse(line, at, cut)

    # COLD CALIBRATION
    release = TCK * (edges[-1] + 1) + phases[-2] * 1e-9
    waves.set("rst_n", release, VDD)
    ready = waves.calibrate(release, cold_reads, ready=not cold_endless, fail=cold_fail, tap=taps[0],
                            missing=cold_missing, silent=stim.RESET_CUT in silent, switch=switch)
    if ready is None:
        return waves.write(path, release + 40 * TCK, drop)

    # WARM RESET
    off = ready + 3e-9
    if not header_on:
        waves.set("xalym.xcalpower.hdr", off, VDD)
        waves.set("xalym.vddf", off + 1e-9, vddf_off)
    if ready_drops:
        waves.set("ready", off + 1e-9, 0.0)
    if tap_changes:
        waves.word("tap", 3, off + 1e-9, taps[0] ^ 0b010)
    warm = next_rising(off) + stim.RESET_ASSERT_SHARE * TCK
    waves.set("rst_n", warm, 0.0)
    waves.set("xalym.rsts_n", warm + 0.3e-9, 0.0)
    for name in ("ready", "fail", "xalym.xcalpower.hdr"):
        waves.set(name, warm + 0.5e-9, 0.0)
    waves.set("xalym.vddf", warm + 1e-9, VDD)
    release = warm + (0.5 - stim.RESET_ASSERT_SHARE) * TCK + phases[-1] * 1e-9
    waves.set("rst_n", release, VDD)
    ready = waves.calibrate(release, warm_reads, ready=not warm_endless, fail=warm_fail, tap=taps[1], switch=switch)
    if ready is None:
        return waves.write(path, release + 40 * TCK, drop)

    # ACCESSES
    ops = stim.reset_ops()
    start = next_rising(ready)
    for index, (kind, _row, word) in enumerate(ops):
        if kind == "read":
            waves.word("q", 16, start + (index + 1) * TCK + 1.5e-9, word ^ (flips or {}).get(index, 0))
    return waves.write(path, start + (len(ops) + 1) * TCK + 0.2e-9, drop)


def figures(path, capsys):
    code = check_waves.main(["reset", str(path), "--vdd", str(VDD)])
    output = capsys.readouterr()
    assert code == 0, output.err
    return dict(line.split(" = ") for line in output.out.splitlines())


def fails(path, capsys, message):
    assert check_waves.main(["reset", str(path), "--vdd", str(VDD)]) == 1
    assert message in capsys.readouterr().err


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return reset_waves(tmp_path_factory.mktemp("reset") / "reset.txt")


def test_clean_run(clean, capsys):
    found = figures(clean, capsys)
    assert found["hangs"] == "0"
    assert found["releases"] == str(len(stim.RESET_PHASES))
    # two reads run before the cut after releases 0 and 2, one after 1 and 3 (taken a clock later)
    assert found["reads"] == str(6 + 7 + 7)
    assert (found["tap_cold"], found["tap_warm"]) == ("4", "4")
    assert float(found["vddf_v"]) == pytest.approx(VDDF_OFF, abs=1e-3)
    assert found["bit_errors"] == "0"


@pytest.mark.parametrize("taps", [(2, 6), (6, 2)])
def test_a_warm_calibration_that_chooses_another_tap_counts(tmp_path, capsys, taps):
    found = figures(reset_waves(tmp_path / "reset.txt", taps=taps), capsys)
    assert (found["tap_cold"], found["tap_warm"]) == tuple(str(tap) for tap in taps)
    assert found["hangs"] == "1"


@pytest.mark.parametrize("warm_reads", [1, 9])
def test_a_warm_calibration_of_another_length_counts(tmp_path, capsys, warm_reads):
    assert figures(reset_waves(tmp_path / "reset.txt", warm_reads=warm_reads), capsys)["hangs"] == "1"


@pytest.mark.parametrize("which", [[0], [2]])
def test_a_later_read_before_the_cut_that_does_not_run(tmp_path, capsys, which):
    assert figures(reset_waves(tmp_path / "reset.txt", later_missing=which), capsys)["hangs"] == "1"


@pytest.mark.parametrize("which", [[0], [2, 3]])
def test_a_release_off_the_falling_edge_counts(tmp_path, capsys, which):
    assert figures(reset_waves(tmp_path / "reset.txt", off_edge=which), capsys)["hangs"] == str(len(which))


# every phase taken at the falling edge it lies next to
@pytest.mark.parametrize("switch", [0.5e-9, 1e-9])
def test_phases_that_no_longer_straddle_the_switching_point_fail(tmp_path, capsys, switch):
    fails(reset_waves(tmp_path / "reset.txt", switch=switch), capsys, "no longer straddle")


def test_ready_lost_while_the_logic_supply_drains(tmp_path, capsys):
    assert figures(reset_waves(tmp_path / "reset.txt", ready_drops=True), capsys)["hangs"] == "1"


def test_tap_moved_while_the_logic_supply_drains(tmp_path, capsys):
    assert figures(reset_waves(tmp_path / "reset.txt", tap_changes=True), capsys)["hangs"] == "1"


@pytest.mark.parametrize("which", [[0], [stim.RESET_CUT - 1], [1, 2]])
def test_first_word_line_left_up(tmp_path, capsys, which):
    assert figures(reset_waves(tmp_path / "reset.txt", stuck=which), capsys)["hangs"] == str(len(which))


@pytest.mark.parametrize("which", [[0], [stim.RESET_CUT - 1]])
def test_first_word_line_never_rises(tmp_path, capsys, which):
    assert figures(reset_waves(tmp_path / "reset.txt", no_pulse=which), capsys)["hangs"] == "1"


@pytest.mark.parametrize("which", [[0], [stim.RESET_CUT - 1]])
def test_first_read_pulses_the_wrong_row(tmp_path, capsys, which):
    assert figures(reset_waves(tmp_path / "reset.txt", wrong_row=which), capsys)["hangs"] == "1"


def test_first_read_pulses_both_rows(tmp_path, capsys):
    assert figures(reset_waves(tmp_path / "reset.txt", both_rows=[2]), capsys)["hangs"] == "1"


# A cold calibration that goes wrong also leaves the warm one nothing to match, so it counts twice.
@pytest.mark.parametrize("which, hangs", [([1], "1"), ([stim.RESET_CUT], "2")])
def test_a_release_that_requests_nothing(tmp_path, capsys, which, hangs):
    assert figures(reset_waves(tmp_path / "reset.txt", silent=which), capsys)["hangs"] == hangs


def test_a_cold_read_that_does_not_run(tmp_path, capsys):
    assert figures(reset_waves(tmp_path / "reset.txt", cold_missing=3), capsys)["hangs"] == "1"


def test_cold_calibration_ending_in_fail(tmp_path, capsys):
    assert figures(reset_waves(tmp_path / "reset.txt", cold_fail=True), capsys)["hangs"] == "2"


def test_warm_calibration_ending_in_fail(tmp_path, capsys):
    found = figures(reset_waves(tmp_path / "reset.txt", warm_fail=True), capsys)
    assert found["hangs"] == "1"
    assert found["bit_errors"] == "0"


def test_warm_calibration_that_does_not_end(tmp_path, capsys):
    fails(reset_waves(tmp_path / "reset.txt", warm_endless=True), capsys, "READY never rose after the warm release")


def test_logic_supply_not_drained_at_the_warm_assertion(tmp_path, capsys):
    found = figures(reset_waves(tmp_path / "reset.txt", vddf_off=0.35), capsys)
    assert found["hangs"] == "1"
    assert float(found["vddf_v"]) == pytest.approx(0.35, abs=1e-3)


def test_logic_supply_drained_just_enough(tmp_path, capsys):
    found = figures(reset_waves(tmp_path / "reset.txt", vddf_off=0.25), capsys)
    assert found["hangs"] == "0"


def test_logic_supply_still_on_at_the_warm_assertion(tmp_path, capsys):
    found = figures(reset_waves(tmp_path / "reset.txt", header_on=True), capsys)
    assert found["hangs"] == "1"
    assert float(found["vddf_v"]) == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("flips", [{4: 1 << 3}, {7: 1 << 15}, {5: 1 << 0, 7: 0b11 << 8}])
def test_wrong_bits_in_the_accesses(tmp_path, capsys, flips):
    found = figures(reset_waves(tmp_path / "reset.txt", flips=flips), capsys)
    assert found["bit_errors"] == str(sum(bin(mask).count("1") for mask in flips.values()))
    assert found["hangs"] == "0"


def test_two_swapped_data_bits_read_wrong(tmp_path, capsys):
    ops = stim.reset_ops()
    flips = {index: word ^ (word & ~0b11 | (word & 1) << 1 | (word >> 1) & 1)
             for index, (kind, _row, word) in enumerate(ops) if kind == "read"}
    expected = sum(bin(mask).count("1") for mask in flips.values())
    assert expected > 0
    assert figures(reset_waves(tmp_path / "reset.txt", flips=flips), capsys)["bit_errors"] == str(expected)


@pytest.mark.parametrize("name", [ROW_B, "xalym.xcalpower.hdr", "xalym.vddf", "xalym.ce_cal", "xalym.rsts_n"])
def test_missing_column_fails(tmp_path, capsys, name):
    fails(reset_waves(tmp_path / "reset.txt", drop=name), capsys, name)


def test_short_file_fails(clean, tmp_path, capsys):
    lines = clean.read_text().splitlines()
    cut = tmp_path / "reset.txt"
    cut.write_text("\n".join(lines[:len(lines) - 400]) + "\n")
    fails(cut, capsys, "clock edges")


def test_cold_calibration_that_does_not_end(tmp_path, capsys):
    # the bench waits for READY before the warm reset, so that reset never comes
    fails(reset_waves(tmp_path / "reset.txt", cold_endless=True), capsys, "RST_N rose")
