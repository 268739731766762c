#!/usr/bin/env python3
"""Measures latch-up tie distance and wide-metal spacing on a GDS against the kit's layout rules."""
import argparse
import math
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
GDS_HEADER = b"\x00\x06\x00\x02"

# LIMITS
# Rule names and derivations follow the kit's layout rules (sections 7.2 Latch-up, 5.16 Metal1,
# 5.17 Metaln, 5.25 TopMetal2) as its KLayout deck implements them.
TIE_REACH_UM = 20.0

WIDE_SPACING = [
    # rule, layer, wider than, run above, space (um)
    ("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1.drawing", 10.0, 10.0, 0.6),
    *[(f"M{number}.{rule}", f"Metal{number}.drawing", width, run, space)
      for number in range(2, 6)
      for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    # A recommended rule in the kit, with inductor TopMetal2 never counted as wide
    ("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0),
]

# Tie reach: 512 points a circle keep its arcs within 1 nm of a true circle at 20 um; sizing
# mode 5 cuts no corner off.
CIRCLE_POINTS = 512
NO_CUTOFF = 5


class RuleError(Exception):
    pass


# INPUTS
def read_layer_map(path):
    if not path.is_file():
        raise RuleError(f"{path}: no layer map")
    try:
        entries = ElementTree.parse(path).iter("properties")
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: unreadable layer map ({error})") from None
    layers = {}
    for entry in entries:
        source = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (entry.findtext("source") or "").strip())
        if entry.findtext("name") and source:
            layers[entry.findtext("name").strip()] = (int(source[1]), int(source[2]))
    return layers


def read_top_cell(path, top_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if not header:
        raise RuleError(f"{path}: empty file")
    if header != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path}: no top cell")
        if len(tops) > 1:
            names = " ".join(cell.name for cell in tops)
            raise RuleError(f"{path}: several top cells ({names}), choose one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


# LATCH-UP
def reach(ties, radius):
    """The area within the radius of a tie."""
    # A convex piece sized without corner cut-off, its outer corners rounded to the radius,
    # is its Minkowski sum with a disk; Region.minkowski_sum is far slower on many ties.
    pieces = [db.Polygon(piece) for tie in ties.each() for piece in tie.decompose_convex()]
    return db.Region([piece.sized(radius, radius, NO_CUTOFF).round_corners(0, radius, CIRCLE_POINTS)
                      for piece in pieces])


def beyond(area, ties, radius):
    """The part of the area farther than the radius from every tie."""
    return area - reach(ties.interacting(area.extents(radius)), radius)


def farthest(nplus, ties):
    """Smallest reach from the ties, in database units, that covers all of the N+ area."""
    # Each failed reach leaves only the part still beyond it to search further
    near, far, left = 0, 1024, nplus
    while not (outside := beyond(left, ties, far)).is_empty():
        near, far, left = far, 2 * far, outside
    while far - near > 1:
        middle = (near + far) // 2
        outside = beyond(left, ties, middle)
        if outside.is_empty():
            far = middle
        else:
            near, left = middle, outside
    return far


def check_tie_distance(shapes, dbu):
    # N+ area and ties as the deck derives nact_fet and ptap. Its ptap needs no contact, and its
    # LU.b flags only areas wholly beyond the reach; here any part beyond it fails the area.
    not_pwell = shapes("NWell.drawing") + shapes("PWell.block")
    nplus = shapes("Activ.drawing") - shapes("pSD.drawing") - shapes("nSD.block") - not_pwell
    ties = (shapes("Activ.drawing") & shapes("pSD.drawing")) - not_pwell

    if nplus.is_empty():
        worst = 0.0
    elif ties.is_empty():
        worst = math.inf
    else:
        worst = farthest(nplus, ties) * dbu
    violations = nplus.overlapping(beyond(nplus, ties, round(TIE_REACH_UM / dbu))).count()
    return worst, violations


# WIDE-METAL SPACING
def check_wide_spacing(metal, keepout, width, run, space, dbu):
    half_width = round(width / 2 / dbu)
    wide = (metal - keepout).sized(-half_width).sized(half_width)

    # Shielding is off: with it on, KLayout drops every pair of two wide lines, since a wide
    # line's edges coincide with its own metal edges. Pairs are searched up to twice the limit.
    pairs = metal.separation_check(wide, round(2 * space / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)
    worst = min((pair.distance() * dbu for pair in pairs.each()), default=None)

    # With two arguments KLayout takes the second as the inverse flag of an exact distance, so
    # the flag is given. Two wide lines give the same pair twice, once from each side.
    close = pairs.with_distance(0, round(space / dbu), False)
    violations = close.polygons().merged().count()
    return worst, violations


# REPORT
def measure(gds, top_name):
    layers = read_layer_map(LAYER_MAP)
    layout, top = read_top_cell(gds, top_name)

    def shapes(name):
        if name not in layers:
            raise RuleError(f"{LAYER_MAP}: no layer {name}")
        return db.Region(top.begin_shapes_rec(layout.layer(*layers[name])))

    worst, violations = check_tie_distance(shapes, layout.dbu)
    lines = [("LU.b", worst, violations, TIE_REACH_UM)]
    for rule, layer, width, run, space in WIDE_SPACING:
        keepout = shapes("IND.drawing") if layer == "TopMetal2.drawing" else db.Region()
        metal = shapes(layer)
        worst, violations = check_wide_spacing(metal, keepout, width, run, space, layout.dbu)
        lines.append((rule, worst, violations, space))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top")
    arguments = parser.parse_args(argv)
    try:
        lines = measure(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    for rule, worst, violations, limit in lines:
        shown = "none" if worst is None else f"{worst:.3f}"
        print(f"{rule} worst_um={shown} violations={violations} limit_um={limit:g}")
    return 1 if any(violations for _, _, violations, _ in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
