"""Small SG13G2 layouts for the LU.b and wide-line spacing checks."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL1, METAL2, METAL3, METAL4, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (134, 0)


def draw(cell, spec, *box):
    layout = cell.layout()
    cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))


def tie(cell, x=0.0):
    draw(cell, ACTIV, x, 0, x + 1, 1)
    draw(cell, PSD, x - 0.2, -0.2, x + 1.2, 1.2)


# Every case has a tie with an N+ diffusion and a Metal1 strap beside it, so
# that both required layers are there and both rules pass by default.
def base(cell):
    tie(cell)
    draw(cell, ACTIV, 2, 0, 3, 1)
    draw(cell, METAL1, 2.42, 0, 2.58, 1)


# LU.b
def lu_far(cell):
    draw(cell, ACTIV, 26, 0, 28, 1)


def lu_near(cell):
    draw(cell, ACTIV, 15, 0, 20.9, 1)


def lu_strip(cell):
    draw(cell, ACTIV, 4, 0, 30, 1)


def lu_nwell(cell):
    draw(cell, ACTIV, 26, 0, 28, 1)
    draw(cell, NWELL, 25, -1, 29, 2)


def lu_between(cell):
    tie(cell, 42)
    draw(cell, ACTIV, 4, 0, 41, 1)


# Wide-line spacing
def pair(spec, width, space, run, overlap=None):
    def case(cell):
        draw(cell, spec, 0, 10, width, 10 + run)
        draw(cell, spec, width + space, 10, width + space + 0.2, 10 + (overlap or run))
    return case


def m4_pair(cell):
    draw(cell, METAL4, 0, 10, 0.5, 13)
    draw(cell, METAL4, 0.72, 10, 1.22, 13)


def tm2(overlap, space=4.0, inductor=False):
    def case(cell):
        draw(cell, TOPMETAL2, 0, 10, 6, 70)
        draw(cell, TOPMETAL2, 6 + space, 10, 8 + space, 10 + overlap)
        if inductor:
            draw(cell, IND, -1, 9, 7, 71)
    return case


# Name: (drawing, LU.b violations, wide-space violations)
CASES = {
    "clean": (None, 0, 0),
    "lu_far": (lu_far, 1, 0),
    "lu_near": (lu_near, 0, 0),
    "lu_strip": (lu_strip, 1, 0),
    "lu_nwell": (lu_nwell, 0, 0),
    "lu_between": (lu_between, 1, 0),
    "m1_close": (pair(METAL1, 0.32, 0.2, 2), 0, 1),
    "m1_at_space": (pair(METAL1, 0.32, 0.22, 2), 0, 0),
    "m2_close": (pair(METAL2, 0.4, 0.2, 2), 0, 1),
    "m2_run_1um": (pair(METAL2, 0.4, 0.2, 2, overlap=1), 0, 0),
    "m2_narrow": (pair(METAL2, 0.39, 0.21, 20), 0, 0),
    "m3_plate": (pair(METAL3, 12, 0.4, 12), 0, 1),
    "m3_plate_run_10um": (pair(METAL3, 12, 0.4, 12, overlap=10), 0, 0),
    "m4_pair": (m4_pair, 0, 1),
    "tm2_close": (tm2(60), 0, 1),
    "tm2_run_50um": (tm2(50), 0, 0),
    "tm2_at_space": (tm2(60, space=5.0), 0, 0),
    "tm2_inductor": (tm2(60, inductor=True), 0, 0),
}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (drawing, _, _) in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        base(cell)
        if drawing:
            drawing(cell)
        layout.write(str(folder / f"{name}.gds"))

    # Files that must not pass
    layout = db.Layout()
    cell = layout.create_cell("no_activ")
    pair(METAL2, 0.4, 0.3, 2)(cell)
    layout.write(str(folder / "no_activ.gds"))

    db.Layout().write(str(folder / "no_cell.gds"))

    layout = db.Layout()
    for name in ("first", "second"):
        base(layout.create_cell(name))
    layout.write(str(folder / "two_tops.gds"))

    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    return folder


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/rules_cases")
