import bisect
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import alym_stimulus as stim  # noqa: E402
import check_waves  # noqa: E402

VDD = 1.2
TCK = 8e-9
STEP = 20e-12
COLUMNS = ["clk", "rst_n", "ready", "fail", "xalym.ce_cal", "xalym.rwl16", "xalym.rwl17"]


def edge(index):
    return TCK * (index + 0.5)


def reset_waves(path, hang=(), no_pulse=(), silent=(), ready_clocks=9, fail=False, releases=None):
    """An ideal macro under the reset bench's schedule.

    After each release the synchronised reset rises at the second falling edge, the logic requests a
    read from the next rising edge on, and each request raises a fixed row's word line from 1 to 2.5 ns
    after its edge. A release in `hang` leaves the first word line up; one in `no_pulse` never raises
    it; one in `silent` requests nothing. READY rises `ready_clocks` clocks after the last release.
    """
    schedule = stim.reset_release_edges()
    edges_total = schedule[-1] + stim.RESET_LAST_CLOCKS + 1
    steps = {name: [(0.0, 0)] for name in COLUMNS}
    chosen = list(zip(stim.RESET_PHASES, schedule))[:releases]
    for number, ((share, offset), start) in enumerate(chosen):
        release = edge(start) + share * TCK + offset * 1e-9
        last = number == len(chosen) - 1
        steps["rst_n"].append((release, 1))
        again = TCK * (start + stim.RESET_RELEASE_CLOCKS)
        if not last:
            steps["rst_n"].append((again, 0))
        falls = [TCK * (index + 1) for index in range(edges_total) if TCK * (index + 1) > release]
        synced = falls[1]
        rises = [edge(index) for index in range(edges_total) if edge(index) > synced]
        stop = edges_total * TCK if last else again
        line = "xalym.rwl16"
        if number not in silent:
            steps["xalym.ce_cal"] += [(rises[0] + 0.3e-9, 1), (stop, 0)]
            for count, at in enumerate(rises[1:]):
                if at + TCK > stop:
                    break
                line = "xalym.rwl17" if line == "xalym.rwl16" else "xalym.rwl16"
                if number in no_pulse:
                    continue
                steps[line].append((at + 1e-9, 1))
                if not (number in hang and count == 0):
                    steps[line].append((at + 2.5e-9, 0))
                elif number in hang:
                    steps[line].append((stop, 0))
                    break
        if last:
            ready = release + ready_clocks * TCK
            steps["ready"].append((ready, 1))
            if fail:
                steps["fail"].append((ready, 1))

    for name in steps:
        steps[name].sort()
    times = {name: [at for at, _ in steps[name]] for name in COLUMNS}
    rows = ["time " + " ".join(f"v({name})" for name in COLUMNS)]
    for index in range(int(edges_total * TCK / STEP)):
        at = index * STEP
        phase = (at - TCK / 2) % TCK
        values = [VDD if at >= TCK / 2 and phase < TCK / 2 else 0.0]
        for name in COLUMNS[1:]:
            position = bisect.bisect_right(times[name], at) - 1
            values.append(VDD * steps[name][position][1])
        rows.append(f"{at:.6e} " + " ".join(f"{value:g}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(path, capsys):
    code = check_waves.main(["reset", str(path), "--vdd", str(VDD)])
    output = capsys.readouterr()
    assert code == 0, output.err
    return dict(line.split(" = ") for line in output.out.splitlines())


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return reset_waves(tmp_path_factory.mktemp("reset") / "reset.txt")


def test_clean_run_has_no_hang(clean, capsys):
    found = figures(clean, capsys)
    assert found["hangs"] == "0"
    assert found["releases"] == str(len(stim.RESET_PHASES))
    assert int(found["reads"]) >= stim.RESET_READS * len(stim.RESET_PHASES)


@pytest.mark.parametrize("which", [[0], [4], [8], [1, 5]])
def test_a_word_line_left_up_counts_once_per_release(tmp_path, capsys, which):
    found = figures(reset_waves(tmp_path / "reset.txt", hang=which), capsys)
    assert found["hangs"] == str(len(which))


def test_requests_without_reads_count(tmp_path, capsys):
    found = figures(reset_waves(tmp_path / "reset.txt", no_pulse=[2]), capsys)
    assert found["hangs"] == "1"


def test_a_release_that_requests_nothing_counts(tmp_path, capsys):
    found = figures(reset_waves(tmp_path / "reset.txt", silent=[3, 6]), capsys)
    assert found["hangs"] == "2"


def test_last_calibration_must_end_inside_the_bench(tmp_path, capsys):
    assert figures(reset_waves(tmp_path / "a.txt", ready_clocks=stim.RESET_LAST_CLOCKS - 2), capsys)["hangs"] == "0"
    assert figures(reset_waves(tmp_path / "b.txt", ready_clocks=stim.RESET_LAST_CLOCKS + 2), capsys)["hangs"] == "1"


def test_last_calibration_ending_in_fail_counts(tmp_path, capsys):
    assert figures(reset_waves(tmp_path / "reset.txt", fail=True), capsys)["hangs"] == "1"


def test_missing_release_fails(tmp_path, capsys):
    path = reset_waves(tmp_path / "reset.txt", releases=len(stim.RESET_PHASES) - 1)
    assert check_waves.main(["reset", str(path), "--vdd", str(VDD)]) == 1
    assert "RST_N rose" in capsys.readouterr().err


def test_missing_word_line_fails(clean, tmp_path, capsys):
    lines = clean.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(xalym.rwl17)"]
    cut = tmp_path / "reset.txt"
    cut.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    assert check_waves.main(["reset", str(cut), "--vdd", str(VDD)]) == 1
    assert "rwl17" in capsys.readouterr().err
