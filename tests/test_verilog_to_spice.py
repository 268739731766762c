import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import verilog_to_spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "verilog_to_spice"
CELLS = CASES / "cells.spice"
TINY_PORTS = "CLK RST_N A[0:2] Y[0:1] DONE"
KIT_CELLS = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
             / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")


def run(tmp_path, source, ports=TINY_PORTS, cells=CELLS, top="tiny"):
    output = tmp_path / "out.spice"
    code = verilog_to_spice.main([str(source), "--cells", str(cells), "--top", top,
                                  "--ports", ports, "-o", str(output)])
    return code, output


def test_known_netlist(tmp_path):
    code, output = run(tmp_path, CASES / "tiny.v")
    assert code == 0
    assert output.read_text() == (CASES / "tiny.expected.spice").read_text()


def test_pin_order_follows_library(tmp_path):
    code, output = run(tmp_path, CASES / "tiny.v")
    lines = {line.split()[0]: line.split() for line in output.read_text().splitlines()[2:-1]}
    assert lines["X_1_"] == ["X_1_", "_0_", "A0", "A1", "A2", "VDD", "VSS", "sg13g2_a21oi_1"]
    assert lines["X_3_"] == ["X_3_", "Y0", "CLK", "Y1", "RST_N", "VDD", "VSS", "sg13g2_dfrbpq_1"]


def test_constants_go_to_supplies(tmp_path):
    code, output = run(tmp_path, CASES / "tiny.v")
    lines = {line.split()[0]: line.split() for line in output.read_text().splitlines()[2:-1]}
    assert lines["X_2_"][3] == "VDD"
    assert lines["X_4_"][3] == "VSS"


def test_port_order_is_taken_from_the_list(tmp_path):
    code, output = run(tmp_path, CASES / "tiny.v", ports="DONE Y[1:0] A[2:0] RST_N CLK")
    assert code == 0
    assert output.read_text().splitlines()[1] == ".subckt tiny DONE Y1 Y0 A2 A1 A0 RST_N CLK VDD VSS"


@pytest.mark.skipif(not KIT_CELLS.is_file(), reason="kit not installed")
def test_kit_library_order(tmp_path):
    cells = verilog_to_spice.read_cell_pins(KIT_CELLS)
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    code, output = run(tmp_path, CASES / "tiny.v", cells=KIT_CELLS)
    assert code == 0
    assert output.read_text() == (CASES / "tiny.expected.spice").read_text()


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.v", "unknown cell 'sg13g2_inv_9'"),
    ("unconnected_pin.v", "pin A of _2_ (sg13g2_nand2_1) is unconnected"),
    ("missing_pin.v", "pin(s) A2 of _1_ (sg13g2_a21oi_1) unconnected"),
    ("extra_pin.v", "sg13g2_a21oi_1 has no pin 'C1'"),
    ("behavioural.v", "statement 'always' is not structural Verilog"),
    ("positional.v", "positional connection"),
    ("garbled.v", "expected ')', found ','"),
    ("undefined_constant.v", "undefined constant"),
    ("joined_ports.v", "assign joins ports"),
    ("floating_port.v", "port(s) DONE reach no cell pin"),
    ("out_of_range.v", "state[2] is outside [1:0]"),
    ("two_modules.v", "modules besides tiny: other"),
    ("empty.v", "no module found"),
    ("absent.v", "no such file"),
])
def test_bad_input_fails(tmp_path, capsys, case, message):
    code, output = run(tmp_path, CASES / case)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_port_list_mismatch_fails(tmp_path, capsys):
    code, _ = run(tmp_path, CASES / "tiny.v", ports="CLK RST_N A[0:1] Y[0:1] DONE")
    assert code == 1
    assert "not listed: A[2]" in capsys.readouterr().err


def test_garbled_cell_library_fails(tmp_path, capsys):
    library = tmp_path / "cells.spice"
    library.write_text("* nothing here\n")
    code, _ = run(tmp_path, CASES / "tiny.v", cells=library)
    assert code == 1
    assert "no .subckt found" in capsys.readouterr().err
