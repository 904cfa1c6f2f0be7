#!/usr/bin/env python3
"""Substrate-tie reach (LU.b) and wide-line spacing on one SG13G2 GDS."""

# The kit's KLayout DRC deck checks both rules. Its LU.b (layout rules, section
# 7.2) grows the ties in 0.5 um octagon steps and flags an N+ shape only when no
# part of it reaches a grown tie, so a long N+ strip with a tie at one end
# passes there. We flag every part beyond 20 um, against a 128-gon inscribed in
# the 20 um circle, which errs by at most 6 nm on the strict side.
#
# Its M1.e and M1.f (section 5.16), Mn.e and Mn.f (5.17) and TM2.bR (5.25) find
# the wide parts and the run as we do. Its separation check is shielded, which
# hides the gap between two wide lines (two 0.5 um Metal4 lines 0.22 um apart
# pass it), so we turn shielding off and merge the markers. We use projection
# metrics where it uses Euclidean ones, which flags the same edges on Manhattan
# layouts. TM2.bR is one of the deck's recommended rules, which its run script
# can leave out, while here it always runs.

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

# Layers (layer, datatype) of the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Every drawn block has devices and Metal1. A file without them was most
# likely written with another layer map, and a check of nothing must not pass.
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

LU_B_REACH = 20.0
CIRCLE_POINTS = 128

# Wide-line tiers in um: (width above, run above, least space)
TIERS = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    **{name: [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
       for name in ("Metal2", "Metal3", "Metal4", "Metal5")},
    "TopMetal2": [(5.0, 50.0, 5.0)],
}


class CheckError(Exception):
    pass


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path} has several top cells ({names}), name one with --top")
    return layout, tops[0]


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


# LU.b

def distances(points, segments):
    start, end = segments[:, :2], segments[:, 2:]
    along = end - start
    length2 = np.maximum((along ** 2).sum(axis=1), 1e-12)
    offset = points[:, None, :] - start[None, :, :]
    t = np.clip((offset * along).sum(axis=2) / length2, 0.0, 1.0)
    nearest = start + t[:, :, None] * along
    return np.hypot(*(points[:, None, :] - nearest).transpose(2, 0, 1)).min(axis=1)


def sample(piece, steps=24):
    points = [(p.x, p.y) for p in piece.each_point_hull()]
    for hole in range(piece.holes()):
        points += [(p.x, p.y) for p in piece.each_point_hole(hole)]

    # The farthest point can lie inside a piece (midway between two ties), so
    # a grid is tried as well as the corners.
    box = piece.bbox()
    for x in np.linspace(box.left, box.right, steps):
        for y in np.linspace(box.bottom, box.top, steps):
            if piece.inside(db.Point(int(x), int(y))):
                points.append((int(x), int(y)))
    return np.array(points, dtype=float)


def lu_b(layout, cell):
    region = {spec: shapes(layout, cell, spec)
              for spec in (ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB)}

    # Derivations of the kit's deck
    digisub_gap = region[DIGISUB] - region[DIGISUB].sized(-1)
    pwell = db.Region(cell.bbox()) - region[PWELL_BLOCK] - region[NWELL] - digisub_gap
    nactiv = region[ACTIV] - (region[PSD] + region[NSD_BLOCK])
    ties = (region[ACTIV] & region[PSD]) & pwell
    nplus = nactiv & pwell

    reach = to_dbu(layout, LU_B_REACH)
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(reach * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    covered = ties.minkowski_sum(circle).merged()
    segments = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges().each()],
                        dtype=float).reshape(-1, 4)

    found = []
    for piece in (nplus - covered).merged().each():
        points = sample(piece)
        if len(segments):
            reach_of = distances(points, segments)
            worst = int(reach_of.argmax())
            found.append((*points[worst] * layout.dbu, reach_of[worst] * layout.dbu))
        else:
            center = piece.bbox().center()
            found.append((center.x * layout.dbu, center.y * layout.dbu, math.inf))
    return found


# Wide-line spacing

def wide_space(layout, cell):
    found = []
    inductor = shapes(layout, cell, IND)
    for name, spec in METALS.items():
        metal = shapes(layout, cell, spec)
        if metal.is_empty():
            continue

        # TopMetal2 under the inductor marker is no wide line, as in the deck,
        # so the turns of a kit inductor are not held to 5 um.
        wide_source = metal - inductor if name == "TopMetal2" else metal

        pairs = []
        for width, run, space in TIERS[name]:
            half = to_dbu(layout, width / 2)
            wide = wide_source.sized(-half).sized(half)
            checked = metal.separation_check(wide, to_dbu(layout, space), False,
                                             db.Metrics.Projection, None,
                                             to_dbu(layout, run) + 1, None, False)
            pairs += [(pair, space) for pair in checked.each()]

        # Both lines of a pair of wide lines, and both tiers, can flag the same
        # gap, so overlapping markers are merged into one place.
        markers = db.Region([pair.polygon(1) for pair, _ in pairs]).merged()
        for marker in markers.each():
            inside = []
            for pair, space in pairs:
                ends = (pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2)
                center = db.Point(sum(p.x for p in ends) // 4, sum(p.y for p in ends) // 4)
                if marker.inside(center):
                    gap = pair.distance() * layout.dbu
                    inside.append((space - gap, gap, space, center, pair))
            _, gap, space, center, pair = max(inside, key=lambda item: item[0])
            run = max(pair.first.length(), pair.second.length()) * layout.dbu
            found.append((name, center.x * layout.dbu, center.y * layout.dbu, gap, space, run))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--top", help="top cell (default: the file's single top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
        for layer, spec in REQUIRED.items():
            if shapes(layout, cell, spec).is_empty():
                raise CheckError(f"{args.gds}: cell {cell.name} has nothing on {layer} "
                                 f"({spec[0]}/{spec[1]})")
        lu = lu_b(layout, cell)
        spacing = wide_space(layout, cell)
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"lu_b_violations = {len(lu)}")
    for x, y, reach in lu:
        where = "no substrate tie in the cell" if math.isinf(reach) else \
            f"{reach:.3f} um from the nearest substrate tie"
        print(f"  N+ at ({x:.3f}, {y:.3f}) um, {where}")
    print(f"wide_space_violations = {len(spacing)}")
    for name, x, y, gap, space, run in spacing:
        print(f"  {name} at ({x:.3f}, {y:.3f}) um, space {gap:.3f} um beside a wide line "
              f"over a {run:.3f} um run, {space} um needed")
    return 1 if lu or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
