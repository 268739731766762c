import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "butterfly"
SCRIPT = ROOT / "tools" / "butterfly.py"
sys.path.insert(0, str(ROOT / "tools"))

import butterfly  # noqa: E402


def run(*paths, folder=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, env=env)


def lobes(name):
    return butterfly.lobes(butterfly.read_curve(CASES / f"{name}_q.txt"),
                           butterfly.read_curve(CASES / f"{name}_qb.txt"))


# KNOWN SQUARES

def test_gain_of_two_inverters():
    # Transfer 1.5 - 2x between 0.25 and 0.75 V: the square runs from (0, 0.75) to (0.25, 1).
    upper, lower = lobes("gain2")
    assert upper == pytest.approx(0.25, abs=1e-3)
    assert lower == pytest.approx(0.25, abs=1e-3)


def test_unequal_lobes_each_assigned():
    # Trips at 0.4 V (q curve) and 0.6 V (qb curve): sides 0.35 and 0.55 V.
    assert lobes("upper_small") == pytest.approx((0.35, 0.55), abs=1e-3)
    assert lobes("lower_small") == pytest.approx((0.55, 0.35), abs=1e-3)


@pytest.mark.parametrize("name", ["upper_small", "lower_small"])
def test_smaller_lobe_printed(name):
    result = run(CASES / f"{name}_q.txt", CASES / f"{name}_qb.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "snm_mv = 350.0\n"


def test_run_folder_from_environment(tmp_path):
    for suffix in ("q", "qb"):
        (tmp_path / f"hold_{suffix}.txt").write_text((CASES / f"gain2_{suffix}.txt").read_text())
    result = run(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "snm_mv = 250.0\n"


# BAD INPUT

@pytest.mark.parametrize("bad", ["missing.txt", "empty.txt", "garbled.txt"])
def test_bad_curve_fails(bad):
    result = run(CASES / "gain2_q.txt", CASES / bad)
    assert result.returncode != 0
    assert result.stdout == ""
    assert bad in result.stderr


def test_missing_run_folder_files_fail(tmp_path):
    result = run(folder=tmp_path)
    assert result.returncode != 0
    assert "hold_q.txt" in result.stderr


def test_no_arguments_and_no_folder_fails():
    result = run()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
