#!/usr/bin/env python3
"""Largest-square hold margin of an SRAM cell from its two butterfly curves."""

import math
import os
import sys

USAGE = "usage: butterfly.py [CURVE_Q CURVE_QB]  (default: hold_q.txt and hold_qb.txt in $SIGNOFF_DIR)"
GRID = 4000


class CurveError(Exception):
    pass


def read_curve(path):
    """Rows of (sweep, q, qb); one header line of names is allowed."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}")
    if lines and not _numeric(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 3:
        raise CurveError(f"{path}: fewer than 3 data rows")
    points = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 3 or not all(_numeric(field) for field in fields):
            raise CurveError(f"{path}: data row {number} is not three numbers: {' '.join(fields)}")
        q, qb = float(fields[1]), float(fields[2])
        if not (math.isfinite(q) and math.isfinite(qb)):
            raise CurveError(f"{path}: data row {number} is not finite")
        points.append((q, qb))
    return points


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def interpolate(c, cs, xs):
    """x at diagonal offset c on a curve sampled at ascending cs."""
    low, high = 0, len(cs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if cs[middle] <= c:
            low = middle
        else:
            high = middle
    if cs[high] == cs[low]:
        return xs[low]
    share = (c - cs[low]) / (cs[high] - cs[low])
    return xs[low] + share * (xs[high] - xs[low])


def diagonal(points):
    """The curve as x against c = qb - q, sorted by c."""
    pairs = sorted((qb - q, q) for q, qb in points)
    return [c for c, _ in pairs], [x for _, x in pairs]


def lobes(curve_q, curve_qb):
    """Sides of the largest squares in the upper (q low) and lower (q high) lobes.

    Along each line qb - q = c the side of a square is the q distance between the two
    curves: positive where the q-driven curve lies to the right (upper lobe), negative
    in the lower lobe.
    """
    cs_q, xs_q = diagonal(curve_q)
    cs_qb, xs_qb = diagonal(curve_qb)
    start, stop = max(cs_q[0], cs_qb[0]), min(cs_q[-1], cs_qb[-1])
    if stop <= start:
        raise CurveError("the two curves do not overlap along the diagonal")
    offsets = [start + (stop - start) * k / GRID for k in range(GRID + 1)]
    offsets += [c for c in cs_q + cs_qb if start <= c <= stop]
    upper = lower = 0.0
    for c in offsets:
        side = interpolate(c, cs_q, xs_q) - interpolate(c, cs_qb, xs_qb)
        upper = max(upper, side)
        lower = max(lower, -side)
    return upper, lower


def main(argv):
    if len(argv) == 2:
        paths = argv
    elif not argv:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"butterfly: no files given and SIGNOFF_DIR is not set\n{USAGE}", file=sys.stderr)
            return 2
        paths = [os.path.join(folder, "hold_q.txt"), os.path.join(folder, "hold_qb.txt")]
    else:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        upper, lower = lobes(read_curve(paths[0]), read_curve(paths[1]))
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {1000 * min(upper, lower):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
