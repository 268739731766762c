import math
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "check_rules.py"
sys.path.insert(0, str(ROOT / "tools"))
import check_rules  # noqa: E402

# Layer numbers as the kit's layer map gives them, kept here to cross-check the map reading
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.2, -0.2, 1.2, 1.2))]

SPACING_RULES = [
    # rule, layer, wider than, run above, space, step (um)
    ("M1.e", "Metal1", 0.3, 1.0, 0.22, 0.01),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6, 0.1),
    *[(f"M{number}.{rule}", f"Metal{number}", width, run, space, step)
      for number in range(2, 6)
      for rule, width, run, space, step in (("e", 0.39, 1.0, 0.24, 0.01), ("f", 10.0, 10.0, 0.6, 0.1))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 0.5),
]


# LAYOUT HELPERS
def write_gds(path, boxes, cells=("TOP",)):
    """The boxes go into the last of the cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
    for layer, (left, bottom, right, top) in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def lines(layer, first_width, space, second_width, first_length, second_length):
    """Two vertical lines side by side, both starting at y = 0."""
    return [(layer, (0, 0, first_width, first_length)),
            (layer, (first_width + space, 0, first_width + space + second_width, second_length))]


def check(path, capsys):
    code = check_rules.main([str(path)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        rule, *fields = line.split()
        figures[rule] = dict(field.split("=") for field in fields)
    return code, figures


def worst(figures, rule):
    return float(figures[rule]["worst_um"])


def violations(figures, rule):
    return int(figures[rule]["violations"])


# LU.b
def test_tie_within_reach(tmp_path, capsys):
    code, figures = check(write_gds(tmp_path / "near.gds", TIE + [("Activ", (16, 0, 18, 2))]), capsys)
    assert worst(figures, "LU.b") == pytest.approx(math.hypot(18 - 1, 2 - 1), abs=0.002)
    assert violations(figures, "LU.b") == 0
    assert code == 0


def test_tie_out_of_reach(tmp_path, capsys):
    code, figures = check(write_gds(tmp_path / "far.gds", TIE + [("Activ", (26, 0, 28, 2))]), capsys)
    assert worst(figures, "LU.b") == pytest.approx(math.hypot(28 - 1, 2 - 1), abs=0.002)
    assert violations(figures, "LU.b") == 1
    assert code == 1


def test_far_end_of_a_near_area(tmp_path, capsys):
    code, figures = check(write_gds(tmp_path / "bar.gds", TIE + [("Activ", (6, 0, 28, 2))]), capsys)
    assert worst(figures, "LU.b") == pytest.approx(math.hypot(28 - 1, 2 - 1), abs=0.002)
    assert violations(figures, "LU.b") == 1
    assert code == 1


def test_far_point_between_two_ties(tmp_path, capsys):
    boxes = TIE + [("Activ", (31, 0, 32, 1)), ("pSD", (30.8, -0.2, 32.2, 1.2)), ("Activ", (2, 0, 30, 1))]
    code, figures = check(write_gds(tmp_path / "between.gds", boxes), capsys)
    assert worst(figures, "LU.b") == pytest.approx(15.0, abs=0.002)
    assert violations(figures, "LU.b") == 0
    assert code == 0


def test_bent_tie(tmp_path, capsys):
    boxes = [("Activ", (0, 0, 1, 10)), ("Activ", (0, 0, 10, 1)), ("pSD", (-0.2, -0.2, 10.2, 10.2)),
             ("Activ", (15, 15, 16, 16))]
    code, figures = check(write_gds(tmp_path / "bent.gds", boxes), capsys)
    assert worst(figures, "LU.b") == pytest.approx(math.hypot(16 - 1, 16 - 10), abs=0.002)
    assert violations(figures, "LU.b") == 0
    assert code == 0


def test_tie_in_a_subcell(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top, tap = layout.create_cell("TOP"), layout.create_cell("TAP")
    for layer, box in TIE:
        tap.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(-5, 0))))
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(16, 0, 18, 2))
    layout.write(str(tmp_path / "subcell.gds"))
    code, figures = check(tmp_path / "subcell.gds", capsys)
    assert worst(figures, "LU.b") == pytest.approx(math.hypot(18 + 4, 2 - 1), abs=0.002)
    assert violations(figures, "LU.b") == 1
    assert code == 1


def test_nwell_area_ignored(tmp_path, capsys):
    boxes = TIE + [("Activ", (16, 0, 18, 2)), ("Activ", (26, 0, 28, 2)), ("NWell", (25, -1, 29, 3))]
    code, figures = check(write_gds(tmp_path / "nwell.gds", boxes), capsys)
    assert worst(figures, "LU.b") == pytest.approx(math.hypot(18 - 1, 2 - 1), abs=0.002)
    assert violations(figures, "LU.b") == 0
    assert code == 0


def test_no_nplus_area(tmp_path, capsys):
    code, figures = check(write_gds(tmp_path / "tie_only.gds", TIE), capsys)
    assert figures["LU.b"]["worst_um"] == "0.000"
    assert violations(figures, "LU.b") == 0
    assert code == 0


def test_no_tie(tmp_path, capsys):
    boxes = [("Activ", (16, 0, 18, 2)), ("Activ", (26, 0, 28, 2))]
    code, figures = check(write_gds(tmp_path / "no_tie.gds", boxes), capsys)
    assert figures["LU.b"]["worst_um"] == "inf"
    assert violations(figures, "LU.b") == 2
    assert code == 1


def test_tie_inside_nwell_is_no_tie(tmp_path, capsys):
    boxes = TIE + [("NWell", (-1, -1, 2, 2)), ("Activ", (16, 0, 18, 2))]
    code, figures = check(write_gds(tmp_path / "nwell_tie.gds", boxes), capsys)
    assert figures["LU.b"]["worst_um"] == "inf"
    assert violations(figures, "LU.b") == 1
    assert code == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_areas_in_either_order(tmp_path, capsys, order):
    areas = [("Activ", (11, 0, 12, 1)), ("Activ", (-14, -14, -13, -13))][::order]
    code, figures = check(write_gds(tmp_path / "two.gds", TIE + areas), capsys)
    assert worst(figures, "LU.b") == pytest.approx(math.hypot(14, 14), abs=0.002)
    assert violations(figures, "LU.b") == 0
    assert code == 0


# WIDE-METAL SPACING
def assert_only(figures, rule, count):
    assert violations(figures, rule) == count
    assert all(violations(figures, other) == 0 for other in figures if other != rule)


@pytest.mark.parametrize("rule, layer, width, run, space, step", SPACING_RULES)
def test_wide_line_too_close(tmp_path, capsys, rule, layer, width, run, space, step):
    wide, narrow, long_run = round(1.1 * width, 2), round(0.9 * width, 2), round(1.1 * run, 2)
    boxes = lines(layer, wide, space - step, narrow, long_run, long_run)
    code, figures = check(write_gds(tmp_path / "close.gds", boxes), capsys)
    assert worst(figures, rule) == pytest.approx(space - step, abs=0.001)
    assert_only(figures, rule, 1)
    assert code == 1


@pytest.mark.parametrize("rule, layer, width, run, space, step", SPACING_RULES)
def test_wide_line_clear(tmp_path, capsys, rule, layer, width, run, space, step):
    wide, narrow, long_run = round(1.1 * width, 2), round(0.9 * width, 2), round(1.1 * run, 2)
    boxes = lines(layer, wide, space + step, narrow, long_run, long_run)
    code, figures = check(write_gds(tmp_path / "clear.gds", boxes), capsys)
    assert worst(figures, rule) == pytest.approx(space + step, abs=0.001)
    assert_only(figures, rule, 0)
    assert code == 0


@pytest.mark.parametrize("rule, layer, width, run, space, step", SPACING_RULES)
def test_two_wide_lines_count_once(tmp_path, capsys, rule, layer, width, run, space, step):
    wide, long_run = round(1.1 * width, 2), round(1.1 * run, 2)
    boxes = lines(layer, wide, space - step, wide, long_run, long_run)
    code, figures = check(write_gds(tmp_path / "both.gds", boxes), capsys)
    assert worst(figures, rule) == pytest.approx(space - step, abs=0.001)
    assert_only(figures, rule, 1)
    assert code == 1


@pytest.mark.parametrize("rule, layer, width, run, space, step", SPACING_RULES)
def test_narrow_lines_close(tmp_path, capsys, rule, layer, width, run, space, step):
    narrow, long_run = round(0.9 * width, 2), round(1.1 * run, 2)
    boxes = lines(layer, narrow, space - step, narrow, long_run, long_run)
    code, figures = check(write_gds(tmp_path / "narrow.gds", boxes), capsys)
    assert figures[rule]["worst_um"] == "none"
    assert_only(figures, rule, 0)
    assert code == 0


@pytest.mark.parametrize("rule, layer, width, run, space, step", SPACING_RULES)
def test_short_run_close(tmp_path, capsys, rule, layer, width, run, space, step):
    wide, narrow = round(1.1 * width, 2), round(0.9 * width, 2)
    boxes = lines(layer, wide, space - step, narrow, round(1.1 * run, 2), round(0.9 * run, 2))
    code, figures = check(write_gds(tmp_path / "short.gds", boxes), capsys)
    assert figures[rule]["worst_um"] == "none"
    assert_only(figures, rule, 0)
    assert code == 0


@pytest.mark.parametrize("rule, layer, width, run, space, step", SPACING_RULES)
def test_offset_run_close(tmp_path, capsys, rule, layer, width, run, space, step):
    wide, narrow = round(1.1 * width, 2), round(0.9 * width, 2)
    boxes = [(layer, (0, 0, wide, 2 * run)),
             (layer, (wide + space - step, 1.1 * run, wide + space - step + narrow, 3.1 * run))]
    code, figures = check(write_gds(tmp_path / "offset.gds", boxes), capsys)
    assert figures[rule]["worst_um"] == "none"
    assert_only(figures, rule, 0)
    assert code == 0


def test_long_run_close(tmp_path, capsys):
    code, figures = check(write_gds(tmp_path / "long.gds", lines("Metal2", 0.43, 0.23, 0.2, 30, 30)), capsys)
    assert worst(figures, "M2.e") == pytest.approx(0.23, abs=0.001)
    assert_only(figures, "M2.e", 1)
    assert code == 1


def test_nearest_neighbour_sets_worst(tmp_path, capsys):
    boxes = lines("Metal1", 11, 0.7, 0.16, 11, 11) + [("Metal1", (12.06, 0, 12.22, 11))]
    code, figures = check(write_gds(tmp_path / "nearest.gds", boxes), capsys)
    assert worst(figures, "M1.f") == pytest.approx(0.7, abs=0.001)
    assert_only(figures, "M1.f", 0)
    assert code == 0


def test_inductor_topmetal2_not_wide(tmp_path, capsys):
    boxes = lines("TopMetal2", 5.5, 4.5, 4.5, 55, 55) + [("IND", (-1, -1, 12, 56))]
    code, figures = check(write_gds(tmp_path / "inductor.gds", boxes), capsys)
    assert figures["TM2.bR"]["worst_um"] == "none"
    assert code == 0


# BAD INPUT
def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, env=dict(os.environ, **(environment or {})))


def garbled_file(path):
    path.write_text("not a layout\n" * 20)
    return path


def truncated_gds(path):
    write_gds(path, TIE + [("Activ", (16, 0, 18, 2))])
    path.write_bytes(path.read_bytes()[:60])
    return path


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "no such file"),
    (lambda path: path.write_bytes(b"") or path, "empty file"),
    (garbled_file, "not a GDS file"),
    (truncated_gds, "unreadable GDS"),
    (lambda path: write_gds(path, [], cells=()), "no top cell"),
    (lambda path: write_gds(path, [], cells=("TOP",)), "holds no shapes"),
    (lambda path: write_gds(path, TIE, cells=("TOP", "OTHER")), "several top cells"),
])
def test_bad_layout(tmp_path, make, message):
    result = run_script(make(tmp_path / "bad.gds"))
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_unknown_top_cell(tmp_path):
    result = run_script(write_gds(tmp_path / "near.gds", TIE), "--top", "NOKIT_TOP")
    assert result.returncode == 2
    assert "no cell NOKIT_TOP" in result.stderr


def test_chosen_top_cell(tmp_path):
    path = write_gds(tmp_path / "two_tops.gds", TIE + [("Activ", (16, 0, 18, 2))], cells=("OTHER", "TOP"))
    result = run_script(path, "--top", "TOP")
    assert result.returncode == 0
    rule, worst_field, violations_field, _ = result.stdout.splitlines()[0].split()
    assert rule == "LU.b" and violations_field == "violations=0"
    assert float(worst_field.removeprefix("worst_um=")) == pytest.approx(math.hypot(17, 1), abs=0.002)


def test_missing_layer_map(tmp_path):
    result = run_script(write_gds(tmp_path / "near.gds", TIE), environment={"PDK_ROOT": str(tmp_path)})
    assert result.returncode == 2
    assert "no layer map" in result.stderr
