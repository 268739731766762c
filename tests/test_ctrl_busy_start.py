"""alym_ctrl woken with a read in progress must return to idle, by itself and after RST_N."""
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
BLOCKS = ["alym_ctrl", "alym_wldrv", "alym_precharge", "alym_sae_timer"]
VDD = 1.2


def run_deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    netlists = [ROOT / "build" / "netlist" / f"{block}.spice" for block in BLOCKS]
    for netlist in netlists:
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing: run make netlists first")
    header = [".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
              f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
              ".temp 27", ".option method=gear reltol=1e-4"]
    header += [f".include {netlist}" for netlist in netlists]
    body = (ROOT / "tests" / "cases" / "ctrl_busy_start.sp").read_text().splitlines()
    (tmp_path / "deck.sp").write_text("\n".join(body[:1] + header + body[1:]) + "\n")
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", result.stdout, re.M):
        figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_reset_ends_an_access_left_set_at_power_up(tmp_path):
    result, figures = run_deck(tmp_path)
    needed = ["pchb_start", "rbl_start", "pchb_f", "rst_f", "pchb_end", "rwl_end", "wwl_end", "lopen_end", "rbl_end"]
    missing = [name for name in needed if name not in figures]
    assert not missing, f"measures missing {missing}:\n{result.stdout[-2000:]}"

    # set at the start: precharge off, bitlines empty
    assert figures["pchb_start"] > 0.9 * VDD
    assert figures["rbl_start"] < 0.1 * VDD

    # The empty replica fires the timer, whose DONE clears read-busy before RST_N falls.
    assert figures["pchb_f"] < figures["rst_f"]

    # idle after it
    assert figures["pchb_end"] < 0.1 * VDD
    assert figures["rwl_end"] < 0.1 * VDD
    assert figures["wwl_end"] < 0.1 * VDD
    assert figures["lopen_end"] > 0.9 * VDD
    assert figures["rbl_end"] > 0.9 * VDD
