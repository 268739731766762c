import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_drift  # noqa: E402

# Lines as `signoff sim signoff/alym.toml access --corner ss` printed them on 2026-12-26
OUTPUT = """access ss temp=-40: access_ns=4.89, sae_width_ns=0.8439, sae_peak_v=0.9255, tap=4, calibration_clocks=11, first_tap=3
access ss temp=125: access_ns=4.025, sae_width_ns=0.7739, sae_peak_v=0.9177, tap=3, calibration_clocks=9, first_tap=2
row access_time, met on the schematic: 4.89 ns (at most 6) at ss temp=-40; 2 values from 4.025 to 4.89
"""


def test_figures_of_each_corner_in_order():
    found = run_drift.figures_of(OUTPUT, "access")
    assert [corner for corner, _ in found] == ["ss temp=-40", "ss temp=125"]
    assert found[0][1]["tap"] == "4" and found[1][1]["tap"] == "3"
    assert found[0][1]["access_ns"] == "4.89"


def test_runs_that_disagree_fail():
    found = run_drift.figures_of(OUTPUT, "access")
    assert run_drift.agreed(found[:1], "tap")["tap"] == "4"
    with pytest.raises(run_drift.RunError):
        run_drift.agreed(found, "tap")
    with pytest.raises(run_drift.RunError):
        run_drift.agreed(found[:1], "lowest_right")


def test_another_bench_is_not_taken():
    with pytest.raises(run_drift.RunError):
        run_drift.figures_of(OUTPUT, "drift")


def test_row_takes_the_access_at_the_calibrated_code():
    figures = {"lowest_right": "1", "access_ns_c3": "4.6", "access_ns_c2": "4.4"}
    assert run_drift.row("case", 3, "2", figures) == "| case | 3 | 2 | 1 | 4.6 |"
    assert run_drift.row("case", 2, "1", figures) == "| case | 2 | 1 | 1 | 4.4 |"


def test_every_moving_crossing_is_run_both_ways(capsys):
    assert run_drift.main(["--dry-run"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 * len(run_drift.CROSSINGS) + 1
    assert "calibrate at -40 C, read at 125 C" in lines[0] and "calibrate at 125 C, read at -40 C" in lines[1]


def test_each_calibration_end_is_run_once_in_order():
    cases = [("ss", 0.9, -40, 125), ("ss", 0.9, 125, -40), ("ff", 1.32, 125, -40)]
    assert run_drift.calibration_ends(cases + [("ss", 0.9, 125, -40)]) == [
        ("ss", 0.9, -40), ("ss", 0.9, 125), ("ff", 1.32, 125)]
    every = [(p, v, hot, cold) for p, v in run_drift.CROSSINGS
             for hot, cold in (run_drift.TEMPERATURES, run_drift.TEMPERATURES[::-1])]
    ends = run_drift.calibration_ends(every + [run_drift.MISMATCH])
    assert len(ends) == 2 * len(run_drift.CROSSINGS) and run_drift.MISMATCH[:3] in ends


def test_jobs_below_one_fail():
    with pytest.raises(SystemExit):
        run_drift.main(["-j", "0"])


def test_jobs_are_shared_by_the_reads_and_the_samples():
    assert run_drift.split_jobs(1) == (None, 1)
    assert run_drift.split_jobs(2) == (1, 1)
    assert run_drift.split_jobs(8) == (3, 5)
    for jobs in range(2, 33):
        reading, sampling = run_drift.split_jobs(jobs)
        assert reading >= 1 and sampling >= 1 and reading + sampling == jobs
