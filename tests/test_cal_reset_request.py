"""alym_cal requests no read while RST_N is low (doc/failures.md, the read latch hung at reset release)."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "cal_reset" / "cal_reset_request_tb.sv"


def simulate(tmp_path, rtl):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path / "sim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(rtl)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    found = re.search(r"^errors = (\d+)$", run.stdout, re.M)
    assert found, f"no error count in the output:\n{run.stdout}{run.stderr}"
    return int(found.group(1)), run.stdout


def test_no_request_in_reset(tmp_path):
    errors, output = simulate(tmp_path, ROOT / "rtl" / "alym_cal.sv")
    assert errors == 0, output


def test_request_held_through_reset_is_caught(tmp_path):
    """Deliberate test bug: a copy whose CE lacks the RST_N gate (as before the fix) must fail the bench."""
    source = (ROOT / "rtl" / "alym_cal.sv").read_text()
    fixed = "assign CE    = RST_N & ~done & ~step[1];"
    assert fixed in source
    old = tmp_path / "alym_cal_old.sv"
    old.write_text(source.replace(fixed, "assign CE    = ~done & ~step[1];"))
    errors, _ = simulate(tmp_path, old)
    assert errors >= 3


def test_missing_source_fails(tmp_path):
    image = tmp_path / "sim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(tmp_path / "none.sv")],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode != 0
