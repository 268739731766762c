"""Reset synchroniser and calibration logic in Icarus: releases at every phase of the clock, and the code."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cal_reset"
BENCH = CASES / "cal_reset_tb.sv"
RTL = {"alym_rstsync": ROOT / "rtl" / "alym_rstsync.sv", "alym_cal": ROOT / "rtl" / "alym_cal.sv"}

NONE = 8  # no tap reads the row right


def simulate(tmp_path, sources, passing_taps=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path / "sim.vvp"
    parameters = []
    if passing_taps is not None:
        parameters = ["-P", f"cal_reset_tb.PASSING_TAP_A={passing_taps[0]}",
                      "-P", f"cal_reset_tb.PASSING_TAP_B={passing_taps[1]}"]
    build = subprocess.run(["iverilog", "-g2012", *parameters, "-o", str(image), str(BENCH), *map(str, sources)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    found = re.search(r"^errors = (\d+)$", run.stdout, re.M)
    assert found, f"no error count in the output:\n{run.stdout}{run.stderr}"
    return int(found.group(1)), run.stdout


def patched(tmp_path, block, patch_name):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / f"{block}.sv"
    result = subprocess.run(["patch", "-o", str(copy), str(RTL[block]), str(CASES / patch_name)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def test_release_at_every_phase(tmp_path):
    errors, output = simulate(tmp_path, RTL.values())
    assert errors == 0, output


# First passing taps of rows A and B; the later one sets the code.
@pytest.mark.parametrize("passing_taps", [(0, 0), (1, 1), (2, 2), (3, 3), (4, 4), (5, 5), (6, 6), (7, 7), (1, 4), (4, 1)])
def test_code_is_first_passing_tap_plus_one_saturated(tmp_path, passing_taps):
    errors, output = simulate(tmp_path, RTL.values(), passing_taps)
    assert errors == 0, output


@pytest.mark.parametrize("passing_taps", [(NONE, NONE), (3, NONE), (NONE, 3)])
def test_no_passing_tap_ends_with_fail_at_tap_7(tmp_path, passing_taps):
    errors, output = simulate(tmp_path, RTL.values(), passing_taps)
    assert errors == 0, output


def test_code_of_two_taps_of_margin_is_caught(tmp_path):
    buggy = patched(tmp_path, "alym_cal", "two_taps_of_margin.patch")
    errors, output = simulate(tmp_path, [RTL["alym_rstsync"], buggy])
    assert "calibration ended READY=1 FAIL=0 TAP=4" in output
    assert errors == 1


def test_request_in_reset_is_caught(tmp_path):
    buggy = patched(tmp_path, "alym_cal", "request_in_reset.patch")
    errors, output = simulate(tmp_path, [RTL["alym_rstsync"], buggy])
    assert "read requested at the first edge after the release" in output
    assert errors >= 16


def test_release_on_the_rising_edge_is_caught(tmp_path):
    buggy = patched(tmp_path, "alym_rstsync", "release_on_rising_edge.patch")
    errors, output = simulate(tmp_path, [buggy, RTL["alym_cal"]])
    assert "RSTS_N rose while CLK was high" in output
    assert errors >= 16


def test_missing_source_fails(tmp_path):
    image = tmp_path / "sim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(tmp_path / "none.sv")],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode != 0
