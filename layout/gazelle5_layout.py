# Gazelle5 drawn blocks: core, band switches, buffer and varactor, one GDS each

import os
import klayout.db as db

# Sizes
CORE = {
    "m1_w": 300, "m1_ng": 60,
    "m2_w": 213.12, "m2_ng": 64,
    "cd_side": 38, "cd_count": 4,
    "cc_side": 6.5,
    # room between M1 and M2 for the drain stack to TopMetal1
    "strap_gap": 6.0,
    "rb_w": 0.5, "rb_l": 2.5,
}
BAND = {"unit_side": 9.3, "switch_w": 70, "switch_ng": 12, "hold_w": 0.5, "hold_l": 96}
BUFFER = {
    # gain stages: NMOS and PMOS as (w, fingers), coupling cap side, bias resistor length,
    # and the interior strip widths of NMOS and PMOS for their current at fast (0.61, 0.61
    # and 0.50 mA running, two fingers to a strip, against Metal1's 1 mA/um; the NMOS's
    # drain strip is doubled on Metal2). Each 0.01 um wider costs about 0.2 points of swing
    # at slow, so the stages' PMOS have eight fingers, which halves a strip's current for
    # the same drain area and side-wall length.
    "stages": [
        {"n": (8, 2), "p": (12, 8), "cap": 8, "bias": 30, "strip": (0.27, 0.25)},
        {"n": (8, 2), "p": (12, 8), "cap": 8, "bias": 30, "strip": (0.27, 0.25)},
    ],
    "output": {"n": (10, 2), "p": (20, 4), "cap": 18, "feedback": 20, "trim": 48, "strip": (0.25, 0.27)},
    "switch_w": 0.5,
    # vbn reference: PMOS mirrored from vbp, NMOS diode; the divider from each PMOS gate to
    # its footer on pdb, in four strips
    "reference": {"mirror": 1.1, "diode": 1},
    "divider": 60, "footer": 1,
}
VARACTOR = {"cells": 56, "w": 3.74, "l": 0.3, "rw_w": 2, "rw_l": 7.3, "cw_side": 36, "cw_count": 2}

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut, cut space, enclosure below, enclosure above, smallest pad above
CUTS = {
    "Via1": (0.19, 0.29, 0.05, 0.05, 0.40), "Via2": (0.19, 0.29, 0.05, 0.05, 0.40),
    "Via3": (0.19, 0.29, 0.05, 0.05, 0.40), "Via4": (0.19, 0.29, 0.05, 0.05, 0.62),
    "TopVia1": (0.42, 0.42, 0.10, 0.42, 1.64),
}
# depth of a wide MOS's gate plate below its channel; 3 um put 2 fF more on g and 3 fF
# more on gp for 0.08 ohm less in M1's gate path
GATE_DEPTH = 2.0
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def inset(box, margin):
    left, bottom, right, top = box
    return left + margin, bottom + margin, right - margin, top - margin


def grid(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def wire(self, name, points, width):
        """Manhattan wire through points, square ends half its width past each."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, name, text, x, y):
        number, _ = LAYERS[name]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, grid(x), grid(y)))

    def pcell(self, kind, x, y, rotation=0, mirror=False, **params):
        # One PCell at a time, with its parameters as strings such as '2u', which is what the
        # kit's PCells read correctly. SVaricap is the exception and takes Nx as an integer.
        params = {key: value if key == "Nx" else str(value) for key, value in params.items()}
        variant = self.layout.create_cell(kind, "SG13_dev", params)
        trans = db.DCplxTrans(1, rotation, mirror, grid(x), grid(y))
        self.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        self.placed = (variant, trans)
        return trans

    def plate(self):
        """Top plate of the MIM just placed; its inset from the MIM edge varies with size."""
        variant, trans = self.placed
        return variant.dbbox_per_layer(self.layer("TopMetal1")).transformed(trans)

    def cuts(self, via, x1, y1, x2, y2):
        size, space, _, _, _ = CUTS[via]
        count_x = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
        count_y = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
        start_x = grid((x1 + x2) / 2 - (count_x * size + (count_x - 1) * space) / 2)
        start_y = grid((y1 + y2) / 2 - (count_y * size + (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(via, x, y, x + size, y + size)

    def column(self, via, x, y1, y2):
        """One cut wide, so each cut has two neighbours and takes the plain 0.22 um spacing."""
        size = CUTS[via][0]
        count = max(1, int((y2 - y1 + 0.22) / (size + 0.22) + 1e-6))
        start = grid((y1 + y2) / 2 - (count * size + (count - 1) * 0.22) / 2)
        for j in range(count):
            y = start + j * (size + 0.22)
            self.box(via, x - size / 2, y, x + size / 2, y + size)

    def stack(self, x, y, bottom, top, width=0.0, height=0.0):
        """Vias from metal bottom to metal top over a box centred on (x, y), with their pads."""
        for level in range(METALS.index(bottom), METALS.index(top)):
            via = VIA_ABOVE[METALS[level]]
            size, _, below, above, pad = CUTS[via]
            cut_w, cut_h = max(width, size), max(height, size)
            self.cuts(via, x - cut_w / 2, y - cut_h / 2, x + cut_w / 2, y + cut_h / 2)
            for metal, enclosure, least in ((METALS[level], below, 0.4), (METALS[level + 1], above, pad)):
                half_w = max(cut_w / 2 + enclosure, least / 2)
                half_h = max(cut_h / 2 + enclosure, least / 2)
                self.box(metal, x - half_w, y - half_h, x + half_w, y + half_h)

    def folded(self, kind, w, ng, x, y, mirror):
        """Place the kit's MOS PCell of ng fingers at (x, y). Returns the finger width, the
        device's width across its fingers, the sign of the channel's direction (mirror
        flips it) and place(x1, y1, x2, y2), which maps a box in the device's own
        coordinates, y along the fingers away from the gate strap, to absolute ones."""
        self.pcell(kind, x, y, mirror=mirror, w=f"{w:g}u", l="0.13u", ng=ng)
        sign = -1 if mirror else 1

        def place(x1, y1, x2, y2):
            return x + x1, y + sign * y1, x + x2, y + sign * y2

        return w / ng, 0.51 * ng + 0.3, sign, place

    def mos(self, kind, w, ng, x, y, mirror=False, stubs=True):
        """An sg13_lv MOS with its gate strap below the channel and its terminals brought out.

        With one finger the source (left) and drain (right) leave on Metal1 stubs, or on none
        if stubs is false. With more, they are collected by two Metal2 bars across the fingers,
        source low and drain high."""
        finger, width, _, place = self.folded(kind, w, ng, x, y, mirror)

        first, last = 0.405, 0.405 + 0.51 * (ng - 1)
        self.box("GatPoly", *place(first - 0.15, -0.62, last + 0.15, -0.18))
        for j in range(ng):
            centre = 0.405 + 0.51 * j
            self.box("Cont", *place(centre - 0.08, -0.48, centre + 0.08, -0.32))
        gate = self.box("Metal1", *place(min(first - 0.13, (first + last) / 2 - 0.2), -0.53,
                                         max(last + 0.13, (first + last) / 2 + 0.2), -0.27))
        if ng == 1 and not stubs:
            return {"g": gate}
        if ng == 1:
            source = self.box("Metal1", *place(-0.6, 0, 0.23, finger))
            drain = self.box("Metal1", *place(0.58, 0, width + 0.6, finger))
            return {"g": gate, "s": source, "d": drain}
        bars = {}
        for name, level, strips in (("s", 0.5, range(0, ng + 1, 2)), ("d", finger - 0.5, range(1, ng + 1, 2))):
            for i in strips:
                centre = 0.15 + 0.51 * i
                self.box("Metal1", *place(centre - 0.125, level - 0.145, centre + 0.125, level + 0.145))
                self.box("Via1", *place(centre - 0.095, level - 0.095, centre + 0.095, level + 0.095))
            bars[name] = self.box("Metal2", *place(0, level - 0.25, width, level + 0.25))
        return {"g": gate, **bars}

    def rf_mos(self, kind, w, ng, x, y, mirror=False, split=0.5):
        """A wide sg13_lv MOS whose every finger is strapped up to Metal3.

        Each source and drain strip gets a Via1 column up to a Metal2 strip of its own.
        The source strips drop to Metal3 over the part of the finger next to the gate
        strap (split of its width) and the drain strips over the rest, so the caller
        lays a source plate and a drain plate side by side on Metal3. The gate strap
        has two rows of contacts, and its Metal1 and Metal2 run on below the strap
        as a plate with a via array, for the caller's gate stack. Returns the
        absolute boxes of those regions and the strips' centres."""
        finger, width, sign, place = self.folded(kind, w, ng, x, y, mirror)

        def region(x1, y1, x2, y2):
            left, bottom, right, top = place(x1, y1, x2, y2)
            return min(left, right), min(bottom, top), max(left, right), max(bottom, top)

        # gate strap, two contact rows, Metal1 and Metal2 gate plates with a Via1 array
        first, last = 0.405, 0.405 + 0.51 * (ng - 1)
        self.box("GatPoly", *place(first - 0.15, -1.02, last + 0.15, -0.18))
        for j in range(ng):
            centre = 0.405 + 0.51 * j
            for low in (-0.48, -0.84):
                self.box("Cont", *place(centre - 0.08, low, centre + 0.08, low + 0.16))
        self.box("Metal1", *place(0.05, -GATE_DEPTH, width - 0.05, -0.27))
        self.box("Metal2", *place(0.05, -GATE_DEPTH, width - 0.05, -0.25))
        self.cuts("Via1", *region(0.2, -GATE_DEPTH + 0.1, width - 0.2, -1.12))

        # strips, Via1 columns, and the Via2 columns of each plate
        near = split * finger
        strips = {"s": [], "d": []}
        for i in range(ng + 1):
            centre = 0.15 + 0.51 * i
            name = "s" if i % 2 == 0 else "d"
            strips[name].append(x + centre)
            self.box("Metal1", *place(centre - 0.125, 0, centre + 0.125, finger))
            self.box("Metal2", *place(centre - 0.125, 0, centre + 0.125, finger))
            ends = (0.08, finger - 0.08)
            self.column("Via1", x + centre, *sorted(y + sign * end for end in ends))
            ends = (0.08, near - 0.125) if name == "s" else (near + 0.125, finger - 0.08)
            self.column("Via2", x + centre, *sorted(y + sign * end for end in ends))
        return {
            "gate": region(0.05, -GATE_DEPTH, width - 0.05, -0.27),
            "s": region(0, 0, width, near - 0.12),
            "d": region(0, near + 0.12, width, finger),
            "channel": region(0, 0, width, finger),
            "strips": strips,
        }

    def comb_mos(self, kind, w, ng, x, y, source_to, drain_to, right=1.3, mirror=False, strip=0.27):
        """A folded sg13_lv MOS wired as two interleaved Metal1 combs.

        The source strips run out over the gate strap into a source column on Metal1 and
        Metal2 that reaches source_to and widens to the right by right once clear of the
        gate pads; widened to the left as well, under the gate stack, it cost the stage
        0.3 points of swing at slow. The drain strips run the other way to drain_to. The
        gate strap stays on poly under the source strips and is contacted beyond both ends
        of the device, so nothing crosses the source path. The strips stay on Metal1 but
        for a two-finger device's drain: a Metal2 strip beside every drain would add to
        its side-wall capacitance, which the stage's swing pays for. Returns the gate pads,
        left and right, and the source column."""
        finger, width, sign, place = self.folded(kind, w, ng, x, y, mirror)

        far = (source_to - y) * sign
        # two contacts on the left, where the coupling cap drives the gate, one on the right
        self.box("GatPoly", *place(-1.34, -0.62, width + 0.68, -0.18))
        for centre in (-0.75, -1.11):
            self.box("Cont", *place(centre - 0.08, -0.48, centre + 0.08, -0.32))
        self.box("Cont", *place(width + 0.37, -0.48, width + 0.53, -0.32))
        pads = [self.box("Metal1", *place(-1.29, -0.53, -0.57, -0.27)),
                self.box("Metal1", *place(width + 0.27, -0.53, width + 0.63, -0.27))]
        self.box("Metal1", *place(-0.3, -0.85, width + 0.1, -1.25))
        column = self.box("Metal1", *place(-0.3, -1.25, width + right, far))
        self.box("Metal2", column.left, column.bottom, column.right, column.top)
        # Rows of Via1 0.9 um apart: Magic lumps one array into a single contact at one node.
        row = -1.4
        while row > far + 0.5:
            low, high = sorted((y + sign * row, y + sign * (row - 0.2)))
            self.cuts("Via1", column.left + 0.1, low, column.right - 0.1, high)
            row -= 0.9
        # Current density: an interior strip takes two fingers' current, up to 0.61 mA in a
        # stage's NMOS at fast, against Metal1's 1 mA/um. Interior strips are strip wide,
        # and the one drain of a two-finger device takes a Metal2 strip over a Via1 column
        # as well. The outer source strips widen outward.
        half = strip / 2
        for i in range(0, ng + 1, 2):
            centre = 0.15 + 0.51 * i
            x1 = -0.3 if i == 0 else centre - half
            x2 = width + 0.05 if i == ng else centre + (0.125 if i == 0 else half)
            self.box("Metal1", *place(x1, -1.25, x2, finger))
        for i in range(1, ng + 1, 2):
            centre = 0.15 + 0.51 * i
            self.box("Metal1", *place(centre - half, 0.0, centre + half, (drain_to - y) * sign))
            if ng == 2:
                self.box("Metal2", *place(centre - half, 0.0, centre + half, (drain_to - y) * sign))
                self.column("Via1", x + centre, *sorted(y + sign * end for end in (0.08, finger - 0.08)))
        return {"pads": pads, "column": column, "width": width}

    def save(self):
        os.makedirs(OUT, exist_ok=True)
        self.layout.write(os.path.join(OUT, f"{self.cell.name}.gds"))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


# Band switches
def draw_band():
    band = Drawing(new_layout(), "gazelle5_band")
    side = BAND["unit_side"]
    left = 14.0
    cap_y = 25.0
    switch_y = 15.5
    # 0.6 um between bottom plates once they pass 10 um wide (the wide-line rule)
    pitch = max(11.0, side + 2.0)
    caps = [left + 1 + pitch * k for k in range(5)]

    # unit caps, dummies at both ends
    for x in caps:
        band.pcell("cmim", x, cap_y, w=f"{side:g}u", l=f"{side:g}u")

    # g over the three live units
    # g bar 1.5 um above the plates, clear of the dummies' top plates (TM1.b)
    g_bar = cap_y + side + 1.5
    band.box("TopMetal1", 5.6, g_bar, caps[3] + side - 0.47, g_bar + 2.4)
    for x in caps[1:4]:
        band.box("TopMetal1", x + 0.47, cap_y + side - 1.0, x + side - 0.47, g_bar + 1.0)

    # dummies shorted to vss
    for x in (caps[0], caps[4]):
        band.box("Metal5", x - 0.6, 13.0, x + side + 0.6, cap_y)
        band.box("TopMetal1", x + 0.47, cap_y - 3.0, x + side - 0.47, cap_y + 1.0)
        band.cuts("TopVia1", x + 1.0, cap_y - 2.6, x + side - 1.0, cap_y - 1.4)
        band.stack(x + side / 2, 13.5, "Metal1", "Metal5", width=3.0)

    # switches: drain strips rise on Metal1 into a plate under their unit, and source
    # strips, doubled on Metal2 over a column of Via1, fall into the vss strap
    finger = BAND["switch_w"] / BAND["switch_ng"]
    channel_top = switch_y + finger
    plate_bottom, plate_top = channel_top - 0.75, cap_y - 0.1
    strap_bottom, strap_top = 12.75, switch_y - 0.2
    switches = []
    for k in (1, 2, 3):
        x = caps[k] + 2.06
        pins = band.mos("nmos", BAND["switch_w"], BAND["switch_ng"], x, switch_y)
        for i in range(BAND["switch_ng"] + 1):
            centre = x + 0.15 + 0.51 * i
            if i % 2:
                band.box("Metal1", centre - 0.11, switch_y, centre + 0.11, channel_top + 0.3)
                continue
            band.box("Metal1", centre - 0.105, switch_y, centre + 0.105, channel_top)
            band.box("Metal2", centre - 0.145, strap_top, centre + 0.145, plate_bottom - 0.24)
            for n in range(8):
                row = switch_y + 0.5 + 0.48 * n
                band.box("Via1", centre - 0.095, row - 0.095, centre + 0.095, row + 0.095)

        # drain plate from Metal1 to the unit's bottom plate
        plate_left, plate_right = caps[k] + 0.4, caps[k] + 8.9
        band.box("Metal1", plate_left, channel_top + 0.25, plate_right, plate_top)
        for metal in ("Metal2", "Metal3", "Metal4"):
            band.box(metal, plate_left, plate_bottom, plate_right, plate_top)
        band.box("Metal5", plate_left, plate_bottom, plate_right, cap_y)
        band.cuts("Via1", plate_left + 0.05, channel_top + 0.3, plate_right - 0.05, plate_top - 0.05)
        for via in ("Via2", "Via3", "Via4"):
            band.cuts(via, plate_left + 0.05, plate_bottom + 0.05, plate_right - 0.05, plate_top - 0.05)
        switches.append((x, pins))

    # vss strap under the switches, Metal2 to Metal4
    strap_left, strap_right = caps[1] + 0.4, caps[3] + 8.9
    for metal in ("Metal2", "Metal3", "Metal4"):
        band.box(metal, strap_left, strap_bottom, strap_right, strap_top)
    for via in ("Via2", "Via3"):
        band.cuts(via, strap_left + 0.05, strap_bottom + 0.05, strap_right - 0.05, strap_top - 0.05)

    # vss rails and substrate ties
    # The rail is cut where each enable rises on Metal1 under the strap to its switch's gate.
    risers = [x - 0.4 for x, _ in switches]
    ends = [left] + [edge for riser in risers for edge in (riser - 0.45, riser + 0.45)] + [caps[4] + side + 0.5]
    for start, stop in zip(ends[::2], ends[1::2]):
        band.box("Metal1", start, 13.05, stop, 13.95)
        if stop > strap_left and start < strap_right:
            band.cuts("Via1", max(start, strap_left) + 0.05, 13.1, min(stop, strap_right) - 0.05, 13.9)
    for x in (left + 0.5, caps[1] - 0.5, caps[2] - 0.7, caps[3] - 0.7, caps[4] - 1.0, caps[4] + side - 0.5):
        band.pcell("ptap1", x, 13.0, w="1u", l="1u")
    band.box("Metal1", 22.5, 0.6, 43.5, 1.4)
    for x in (23.0, 27.0, 31.0, 35.0, 39.0, 42.5):
        band.pcell("ptap1", x - 0.5, 0.5, w="1u", l="1u")
    band.box("Metal1", 20.0, 0.6, 20.6, 13.95)
    band.box("Metal1", 20.0, 0.6, 22.5, 1.4)

    # hold resistors, two segments each, s end on the left strip
    length = BAND["hold_l"] / 2
    resistor_y = 1.0
    heads = {}
    for index, net in enumerate(("s1a", "s0", "s1b")):
        a = 1.0 + 4 * index
        for x in (a, a + 2):
            band.pcell("rppd", x, resistor_y, w=f"{BAND['hold_w']:g}u", l=f"{length:g}u")
        band.box("Metal1", a + 0.02, resistor_y - 0.43, a + 2.48, resistor_y - 0.13)
        heads[net] = (a + 0.25, resistor_y + length + 0.28)
        band.stack(a + 0.25, resistor_y + length + 0.28, "Metal1", "Metal3")
        band.stack(a + 2.25, resistor_y + length + 0.28, "Metal1", "Metal4")
    top = resistor_y + length + 0.28
    band.box("Metal4", 3.05, top - 0.2, 11.45, top + 0.2)
    band.stack(7.25, top, "Metal4", "TopMetal1")
    band.box("TopMetal1", 6.43, g_bar, 8.07, top + 0.82)

    # s lines from the drain plates up under their own units, then over to the resistor heads
    for (x, pins), k, net, level in zip(switches, (1, 2, 3), ("s1a", "s0", "s1b"), (39.2, 40.2, 41.2)):
        head_x, head_y = heads[net]
        rise_x = caps[k] + 8.4
        band.wire("Metal3", [(rise_x, plate_top - 0.5), (rise_x, level), (head_x, level), (head_x, head_y)], 0.3)
        # labelled, so that benches can probe the switch drains of the extracted cell
        band.label("Metal3", net, head_x, level)

    # enable gates, one NAND and inverter for each bit
    enables = {}
    for bit, bx in (("1", 24.0), ("0", 36.0)):
        nb = band.mos("nmos", 1, 1, bx, 3.0)
        na = band.mos("nmos", 1, 1, bx + 1.8, 3.0)
        nc = band.mos("nmos", 1, 1, bx + 4.2, 3.0)
        pb = band.mos("pmos", 1, 1, bx, 7.0)
        pa = band.mos("pmos", 1, 1, bx + 1.8, 7.0)
        pc = band.mos("pmos", 2, 1, bx + 4.2, 7.0)
        # vss and vdd
        band.box("Metal1", bx - 0.6, 0.6, bx - 0.2, 4.0)
        band.box("Metal1", bx + 3.6, 0.6, bx + 3.9, 4.0)
        band.box("Metal1", bx - 0.6, 7.0, bx - 0.2, 10.95)
        band.box("Metal1", pa["d"].left, 7.0, pc["s"].right, 8.0)
        band.box("Metal1", pc["s"].left, 7.0, pc["s"].right, 10.95)
        # pdb and band inputs
        for device_n, device_p in ((nb, pb), (na, pa)):
            gx = device_n["g"].center().x
            band.stack(gx, device_n["g"].center().y, "Metal1", "Metal2")
            band.stack(gx, device_p["g"].center().y, "Metal1", "Metal2")
            band.wire("Metal2", [(gx, device_n["g"].center().y), (gx, device_p["g"].center().y)], 0.3)
        # n
        band.stack(bx + 2.8, 3.5, "Metal1", "Metal2")
        band.stack(bx + 1.2, 7.5, "Metal1", "Metal2")
        band.wire("Metal2", [(bx + 2.8, 3.5), (bx + 2.8, 7.5), (bx + 1.2, 7.5)], 0.3)
        ngx = nc["g"].center().x
        band.stack(ngx, nc["g"].center().y, "Metal1", "Metal2")
        band.stack(ngx, pc["g"].center().y, "Metal1", "Metal2")
        band.wire("Metal2", [(bx + 2.8, pc["g"].center().y), (ngx, pc["g"].center().y), (ngx, nc["g"].center().y)], 0.3)
        # en
        band.stack(bx + 5.3, 3.5, "Metal1", "Metal2")
        band.stack(bx + 5.3, 8.0, "Metal1", "Metal2")
        band.wire("Metal2", [(bx + 5.3, 3.5), (bx + 5.3, 8.0)], 0.3)
        enables[bit] = bx + 5.3
        band.label("Metal2", "band" + bit, na["g"].center().x, 5.0)
    band.box("Metal1", 22.5, 10.05, 43.5, 10.95)
    # The kit grows nBuLay under NWell deeper than 1.5 um, so the ties sit wholly inside it.
    for x in (24.0, 30.5, 33.0, 37.0, 42.0):
        band.pcell("ntap1", x - 0.5, 10.0, w="1u", l="1u")
    band.box("NWell", 22.3, 6.3, 43.7, 12.4)
    band.stack(24.405, 5.5, "Metal2", "Metal3")
    band.stack(36.405, 5.5, "Metal2", "Metal3")
    band.wire("Metal3", [(24.405, 5.5), (36.405, 5.5)], 0.4)

    # enables to the switch gates, on Metal1 under the vss strap
    for (x, pins), riser in zip(switches, risers):
        gate = pins["g"]
        band.box("Metal1", riser - 0.15, 12.1, riser + 0.15, gate.top)
        band.box("Metal1", riser - 0.15, gate.bottom, gate.left, gate.top)
    en0, en1 = enables["0"], enables["1"]
    band.wire("Metal2", [(en0, 8.0), (en0, 12.3), (risers[1], 12.3)], 0.3)
    band.stack(risers[1], 12.3, "Metal1", "Metal2")
    band.wire("Metal2", [(en1, 8.0), (en1, 12.3)], 0.3)
    band.stack(en1, 12.3, "Metal2", "Metal3")
    band.wire("Metal3", [(risers[0], 12.3), (risers[2], 12.3)], 0.4)
    band.stack(risers[0], 12.3, "Metal1", "Metal3")
    band.stack(risers[2], 12.3, "Metal1", "Metal3")

    # ports
    band.label("TopMetal1", "g", 30.0, g_bar + 1.2)
    band.label("Metal3", "pdb", 30.0, 5.5)
    band.label("Metal1", "vdd", 30.0, 10.5)
    band.label("Metal3", "vss", (strap_left + strap_right) / 2, (strap_bottom + strap_top) / 2)
    band.save()
    return band


# Core
def draw_core():
    """M1 below and M2 above a drain strap that C_d's four plates reach on TopMetal1.
    The g port is M1's gate plate under the device, and a riser at the right takes g
    up to C_c, which sits over M2's gate."""
    core = Drawing(new_layout(), "gazelle5_core")
    nmos_finger = CORE["m1_w"] / CORE["m1_ng"]
    pmos_finger = CORE["m2_w"] / CORE["m2_ng"]
    nmos_width = 0.51 * CORE["m1_ng"] + 0.3
    pmos_width = 0.51 * CORE["m2_ng"] + 0.3
    side, cc_side = CORE["cd_side"], CORE["cc_side"]
    gap = CORE["strap_gap"]
    assert CORE["cd_count"] == 4

    # M1 below the strap, M2 above it, drains inward
    cap_left = 0.6
    pmos_x = cap_left + side + 0.6 + 1.0 + 3.5
    nmos_x = pmos_x + (pmos_width - nmos_width) / 2
    strap = 2.0 + side
    nmos_y = strap - gap / 2 - nmos_finger
    pmos_bottom = strap + gap / 2
    pmos_y = pmos_bottom + pmos_finger
    cap_right = pmos_x + pmos_width + 3.5 + 1.0 + 0.6
    lower, upper = strap - 2.0 - side, strap + 2.0
    m1 = core.rf_mos("nmos", CORE["m1_w"], CORE["m1_ng"], nmos_x, nmos_y)
    m2 = core.rf_mos("pmos", CORE["m2_w"], CORE["m2_ng"], pmos_x, pmos_y, mirror=True)
    nmos_right = nmos_x + nmos_width
    pmos_right = pmos_x + pmos_width
    centre = nmos_x + nmos_width / 2
    m1_top = nmos_y + nmos_finger

    # C_d, top plates to a TopMetal1 plate over the strap and M2
    for x in (cap_left, cap_right):
        for y in (lower, upper):
            core.pcell("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")
        plate = core.plate()
        core.box("TopMetal1", plate.left, strap - 2.6, plate.right, strap + 2.6)
    # The plate starts 0.6 um above the lower pair's MIM edge and flush with their top plates,
    # and keeps 1.64 um from the vss band over M1.
    core.box("TopMetal1", cap_left + side - 0.1, lower + side + 0.6, cap_right + 0.1, pmos_y + GATE_DEPTH)

    # vss: one Metal5 sheet of C_d's bottom plates and everything between the lower pair up to
    # M1's drains, with a TopMetal1 band over M1 between the C_d columns
    for x in (cap_left, cap_right):
        core.box("Metal5", x - 0.6, lower + side, x + side + 0.6, upper)
    # The sheet between the lower pair stops 29 um below M1's drains, short of the 30 um
    # that needs a slit.
    core.box("Metal5", cap_left + side, m1_top - 29.0, cap_right, m1_top)
    band = (cap_left + side + 1.6, m1["gate"][1], cap_right - 1.6, lower + side + 0.6 - 1.64)
    core.box("TopMetal1", *band)
    core.cuts("TopVia1", band[0] + 0.45, band[1] + 0.45, band[2] - 0.45, band[3] - 0.45)

    # M1 sources: Metal3 plate, Metal4 and Metal5 over the whole device
    core.box("Metal3", *m1["s"])
    core.cuts("Via3", *inset(m1["s"], 0.1))
    core.box("Metal4", *m1["channel"])
    core.cuts("Via4", *inset(m1["channel"], 0.1))

    # drains: one Metal3 plate from M1 through the strap to M2, and a full stack to TopMetal1 in the strap
    core.box("Metal3", *m1["d"])
    core.box("Metal3", *m2["d"])
    core.box("Metal3", pmos_x, m1_top, pmos_right, pmos_bottom)
    stack = (pmos_x, m1_top + 0.6, pmos_right, pmos_bottom - 0.6)
    core.cuts("Via3", *inset(stack, 0.1))
    core.box("Metal4", *stack)
    core.cuts("Via4", *inset(stack, 0.1))
    core.box("Metal5", *stack)
    core.cuts("TopVia1", stack[0] + 0.45, lower + side + 0.6 + 0.45, stack[2] - 0.45, stack[3] - 0.1)

    # M2 sources: Metal3 to Metal5 over the device and its gate plate, clear of the gp stack at the left
    gp_stack = (pmos_x + 0.05, m2["gate"][1], pmos_x + 2.0, m2["gate"][3])
    vdd_plate = (gp_stack[2] + 0.6, m2["gate"][1] + 0.3, pmos_right, m2["gate"][3])
    core.box("Metal3", *m2["s"])
    core.box("Metal3", vdd_plate[0], m2["s"][3], pmos_right, vdd_plate[1])
    core.box("Metal3", *vdd_plate)
    core.cuts("Via3", *inset(m2["s"], 0.1))
    core.cuts("Via3", *inset(vdd_plate, 0.1))
    for metal, via in (("Metal4", "Via4"), ("Metal5", None)):
        core.box(metal, *m2["channel"])
        core.box(metal, *vdd_plate)
        core.box(metal, vdd_plate[0], m2["channel"][3], pmos_right, vdd_plate[1])
        if via:
            core.cuts(via, *inset(m2["channel"], 0.1))
            core.cuts(via, *inset(vdd_plate, 0.1))
    core.box("Metal5", pmos_x - 2.0, pmos_bottom, pmos_x, pmos_y)

    # substrate ties beside M1, well ties beside M2, each strapped to the outer source strip
    for x, strip in ((nmos_x - 2.0, nmos_x + 0.15), (nmos_right + 1.0, nmos_right - 0.15)):
        core.pcell("ptap1", x, nmos_y, w="1u", l="1u")
        core.box("Metal1", min(x + 0.5, strip), nmos_y + 0.35, max(x + 0.5, strip), nmos_y + 0.65)
        core.stack(x + 0.5, nmos_y + 0.5, "Metal1", "Metal2")
    # The kit grows nBuLay under NWell deeper than 1.5 um, so the ties sit wholly inside it.
    for x, strip in ((pmos_x - 2.0, pmos_x + 0.15), (pmos_right + 1.0, pmos_right - 0.15)):
        core.pcell("ntap1", x, pmos_y - 1.0, w="1u", l="1u")
        core.box("Metal1", min(x + 0.5, strip), pmos_y - 0.65, max(x + 0.5, strip), pmos_y - 0.35)
    core.stack(pmos_x - 1.5, pmos_y - 0.5, "Metal1", "Metal5")
    core.box("NWell", pmos_x - 3.5, pmos_bottom - 1.0, pmos_right + 3.5, pmos_y + 1.5)

    # M1's gate: the Metal1 and Metal2 plate under the device is the g port. Metal3 and
    # Metal4 over it, under the vss sheet, put 14 fF more on g, which the tuning range
    # cannot spare (design notes, tuning lost to the wiring's capacitance).
    gate = m1["gate"]
    joint = (gate[2] - 2.0, gate[1], gate[2], gate[3])
    core.cuts("Via2", *inset(joint, 0.1))

    # g riser on Metal4 at the right, up to C_c's top plate; 2.85 um wide on Metal3 and
    # Metal4 it carried 6.5 fF more
    cc_x, cc_y = pmos_x + 0.6, m2["gate"][3] + 1.7
    riser = (pmos_right + 0.65, gate[1], pmos_right + 1.85, cc_y + cc_side - 1.0)
    core.box("Metal3", gate[2] - 2.0, gate[1], riser[2], gate[3])
    core.box("Metal4", *riser)
    core.cuts("Via3", riser[0] + 0.1, gate[1] + 0.1, riser[2] - 0.1, gate[3] - 0.1)
    head = (riser[0], cc_y + 1.0, riser[2], riser[3])
    core.cuts("Via4", *inset(head, 0.1))
    core.box("Metal5", *head)
    core.cuts("TopVia1", head[0] + 0.45, head[1] + 0.2, head[2] - 0.45, head[3] - 0.2)
    core.pcell("cmim", cc_x, cc_y, w=f"{cc_side:g}u", l=f"{cc_side:g}u")
    plate = core.plate()
    core.box("TopMetal1", plate.right - 1.0, head[1] - 0.3, riser[2] + 0.3, head[3] + 0.3)

    # gp: C_c's bottom plate down a stack at the left end of M2's gate plate, and R_b to vbp
    core.cuts("Via2", *inset(gp_stack, 0.1))
    for via, metal in (("Via3", "Metal3"), ("Via4", "Metal4"), (None, "Metal5")):
        core.box(metal, *gp_stack)
        if via:
            core.cuts(via, *inset(gp_stack, 0.1))
    core.box("Metal5", gp_stack[0], gp_stack[1], gp_stack[2], cc_y + 1.0)
    rb_x = cc_x + cc_side + 1.5
    core.pcell("rppd", rb_x, cc_y, w=f"{CORE['rb_w']:g}u", l=f"{CORE['rb_l']:g}u")
    core.stack(rb_x + 0.25, cc_y - 0.28, "Metal1", "Metal5")
    core.box("Metal5", cc_x + cc_side - 1.0, cc_y - 0.6, rb_x + 0.6, cc_y + 1.0)
    vbp_y = cc_y + CORE["rb_l"] + 0.28
    core.box("Metal1", rb_x + 0.02, vbp_y - 0.15, rb_x + 0.48, vbp_y + 2.0)

    # ports
    core.label("Metal2", "g", centre, (gate[1] + gate[3]) / 2)
    core.label("TopMetal1", "d", centre, strap)
    core.label("Metal1", "vbp", rb_x + 0.25, vbp_y + 1.5)
    core.label("Metal5", "vdd", (pmos_x + pmos_right) / 2, pmos_y - pmos_finger / 2)
    core.label("Metal5", "vss", centre, nmos_y + nmos_finger / 2)
    core.save()
    return core


# Buffer
def draw_buffer():
    """Signal flows left to right: coupling caps, the stage's NMOS and PMOS with their drains
    meeting in the middle, its bias resistors, then the next stage's caps."""
    buffer = Drawing(new_layout(), "gazelle5_buffer")
    mid = 12.0
    vss_y, vdd_y, vbn_y = mid - 7.6, mid + 7.6, mid - 6.8
    # Supply bands, Metal1 to TopMetal1, beyond everything else: every stage's sources
    # reach them down a column of their own, and the ports sit at their middle.
    vss_band, vdd_band = (mid - 16.1, mid - 13.4), (mid + 11.4, mid + 14.1)
    buses = {("pdb", "low"): mid - 8.7, ("pd", "low"): mid - 9.6,
             ("pdb", "high"): mid + 8.7, ("pd", "high"): mid + 9.6}
    taps = {"ptap1": [], "ntap1": []}
    wells = []
    reach = {key: [] for key in buses}
    vbn_reach = []

    def bus(net, side, x, y):
        """A Metal2 drop from (x, y) to one of the pd and pdb buses."""
        level = buses[(net, side)]
        buffer.wire("Metal2", [(x, y), (x, level)], 0.2)
        buffer.stack(x, level, "Metal2", "Metal3")
        reach[(net, side)].append(x)

    def to_vbn(x, y):
        buffer.wire("Metal2", [(x, y), (x, vbn_y)], 0.2)
        buffer.stack(x, vbn_y, "Metal2", "Metal3")
        vbn_reach.append(x)

    def stage(x, n, p, strips, p_right=1.3):
        """Folded NMOS below and PMOS above the middle, drains joined there on Metal1 and
        Metal2, sources straight out to their bands; gate levels and right pads returned."""
        (wn, ngn), (wp, ngp) = n, p
        fn, fp = wn / ngn, wp / ngp
        nmos = buffer.comb_mos("nmos", wn, ngn, x, mid - 0.8 - fn, vss_band[1], mid, strip=strips[0])
        pmos = buffer.comb_mos("pmos", wp, ngp, x, mid + 0.8 + fp, vdd_band[0], mid, p_right,
                               mirror=True, strip=strips[1])
        width = max(nmos["width"], pmos["width"])
        for metal in ("Metal1", "Metal2"):
            buffer.box(metal, x + 0.025, mid - 0.3, x + width - 0.025, mid + 0.3)
        buffer.cuts("Via1", x + 0.075, mid - 0.25, x + width - 0.075, mid + 0.25)
        gates = []
        for pins in (nmos, pmos):
            left, right = pins["pads"]
            level = left.center().y
            buffer.box("Metal1", x - 2.0, level - 0.13, left.right, level + 0.13)
            gates.append((level, right.left + 0.2))
        taps["ptap1"].append(x + 0.3)
        taps["ntap1"].append(x + 0.3)
        wells.append((x - 1.2, x + pmos["width"] + 0.9))
        return gates

    def cap_gate(x_cap, x_device, level):
        """Metal5 tab from a coupling cap's bottom plate to the gate stack left of the device.
        Two cuts a level: with one, the stack's 36 ohm in series with the gate cost swing at
        slow, and with four their pads' capacitance cost more than the resistance saved."""
        buffer.stack(x_device - 1.8, level, "Metal1", "Metal5", width=0.7, height=0.2)
        buffer.box("Metal5", x_cap, level - 0.5, x_device - 1.49, level + 0.5)

    def resistor(x, length, heads_at, level, strips=2, kind="rppd"):
        """Poly resistor folded into an even number of strips side by side, both heads at level."""
        part = length / strips
        y = level + 0.28 if heads_at == "bottom" else level - 0.28 - part
        far = y + part + 0.28 if heads_at == "bottom" else y - 0.28
        for index in range(strips):
            buffer.pcell(kind, x + 1.6 * index, y, w="0.5u", l=f"{part:g}u")
        for index in range(strips - 1):
            end = far if index % 2 == 0 else level
            left = x + 1.6 * index
            buffer.box("Metal1", left + 0.02, end - 0.15, left + 2.08, end + 0.15)
        return x + 0.25, x + 1.6 * (strips - 1) + 0.25

    def switch(kind, w, x, left, gate, right):
        """One-finger device beside the middle, gate outward; rail terminals go to their rail,
        others come back as Metal2 points."""
        if kind == "nmos":
            origin, rail = mid - 0.8 - w, vss_y
            pins = buffer.mos("nmos", w, 1, x, origin, stubs=False)
            centre = origin + w / 2
        else:
            origin, rail = mid + 0.8 + w, vdd_y
            pins = buffer.mos("pmos", w, 1, x, origin, mirror=True, stubs=False)
            centre = origin - w / 2
            wells.append((x - 0.9, x + 1.7))
        (taps["ptap1"] if kind == "nmos" else taps["ntap1"]).append(x + 0.1)
        pad = min(0.5, w)
        points = {}
        for net, strip, outer, via_x in ((left, (-0.6, 0.23), (-0.6, -0.2), x - 0.3),
                                         (right, (0.58, 1.41), (1.0, 1.41), x + 1.1)):
            buffer.box("Metal1", x + strip[0], centre - pad / 2, x + strip[1], centre + pad / 2)
            if net in ("vss", "vdd"):
                buffer.box("Metal1", x + outer[0], centre, x + outer[1], rail)
            else:
                buffer.stack(via_x, centre, "Metal1", "Metal2")
                points[net] = (via_x, centre)
        level = pins["g"].center().y
        buffer.stack(x + 0.405, level, "Metal1", "Metal2")
        points[gate] = (x + 0.405, level)
        return points

    def stack_up(x, level, width, height):
        """Metal2 to TopMetal1, for an output that feeds the next coupling caps: a via array,
        since one cut a level (29 ohm) into their 0.2 to 0.5 pF is a pole near 5 GHz."""
        buffer.stack(x, level, "Metal2", "TopMetal1", width=width, height=height)

    # gain stages
    x_cap = 1.0
    for index, sizes in enumerate(BUFFER["stages"], 1):
        side = sizes["cap"]
        out, n_gate, p_gate = f"s{index}", f"n{index}", f"p{index}"
        # The previous output comes up between the two caps into their joined top plates.
        for y in (mid - 1.5 - side, mid + 1.5):
            buffer.pcell("cmim", x_cap, y, w=f"{side:g}u", l=f"{side:g}u")
        buffer.box("TopMetal1", x_cap + 0.5, mid - 2.5, x_cap + 2.7, mid + 2.5)
        if index > 1:
            stack_up(x_cap + 1.6, mid, 1.2, 0.2)
        if index == 1:
            buffer.label("TopMetal1", "g", x_cap + 1.6, mid)
        x = x_cap + side + 3.2
        (n_level, n_end), (p_level, p_end) = stage(x, sizes["n"], sizes["p"], sizes["strip"])
        cap_gate(x_cap + side, x, n_level)
        cap_gate(x_cap + side, x, p_level)

        # bias resistors: vbn to the NMOS gate below, the stage output to the PMOS gate above
        x_res = x + 4.0 + 0.51 * (max(sizes["n"][1], sizes["p"][1]) - 4)
        n_head, vbn_head = resistor(x_res, sizes["bias"], "bottom", n_level)
        p_head, out_head = resistor(x_res + 3.6, sizes["bias"], "top", p_level)
        buffer.box("Metal1", n_end - 0.2, n_level - 0.13, n_head, n_level + 0.13)
        buffer.box("Metal1", p_end - 0.2, p_level - 0.13, p_head, p_level + 0.13)
        buffer.stack(vbn_head, n_level, "Metal1", "Metal2")
        to_vbn(vbn_head, n_level)
        buffer.stack(out_head, p_level, "Metal1", "Metal2")
        buffer.wire("Metal2", [(out_head, p_level), (out_head, mid)], 0.2)

        # divider from the PMOS gate to its footer: tapped on Metal3 between the gate pad and the
        # bias resistors, whose heads hold the Metal1 at this level
        x_div = x_res + 7.2
        tap = p_end + 0.5
        top_head, dv_head = resistor(x_div, BUFFER["divider"], "top", p_level, strips=4)
        buffer.stack(tap, p_level, "Metal1", "Metal3")
        buffer.stack(top_head, p_level, "Metal1", "Metal3")
        buffer.wire("Metal3", [(tap, p_level), (top_head, p_level)], 0.2)
        # the divider's footer, off in power-down, reached on Metal3 across the stage output
        x_foot = x_div + 6.8
        footer = switch("nmos", BUFFER["footer"], x_foot, "vss", "pdb", f"dv{index}")
        bus("pdb", "low", *footer["pdb"])
        buffer.stack(dv_head, p_level, "Metal1", "Metal3")
        buffer.stack(*footer[f"dv{index}"], "Metal2", "Metal3")
        buffer.wire("Metal3", [(dv_head, p_level), (dv_head, footer[f"dv{index}"][1]),
                               footer[f"dv{index}"]], 0.2)

        # park switch to vdd, then up to the next caps
        x_park = x_foot + 2.6
        points = switch("pmos", BUFFER["switch_w"], x_park, "vdd", "pdb", out)
        bus("pdb", "high", *points["pdb"])
        x_top = x_park + 2.5
        x_cap = x_top + 2.2
        last = index == len(BUFFER["stages"])
        buffer.wire("Metal2", [(x + 1.0, mid), (x_top if last else x_cap + 1.6, mid)], 0.6)
        buffer.wire("Metal2", [points[out], (points[out][0], mid)], 0.2)
        if last:
            stack_up(x_top, mid, 0.7, 1.2)
            buffer.box("TopMetal1", x_top - 0.82, mid - 1.1, x_cap + 2.7, mid + 1.1)

    # output inverter, its gates on the bottom plate of the big coupling cap
    sizes = BUFFER["output"]
    side = sizes["cap"]
    buffer.pcell("cmim", x_cap, mid - side / 2, w=f"{side:g}u", l=f"{side:g}u")
    x = x_cap + side + 3.2
    # og's park switch sits just right of the PMOS
    (n_level, n_end), (p_level, p_end) = stage(x, sizes["n"], sizes["p"], sizes["strip"], p_right=0.1)
    cap_gate(x_cap + side, x, n_level)
    cap_gate(x_cap + side, x, p_level)

    # og parked at vdd, drain on the left next to the PMOS gate
    x_park = x + 3.2
    points = switch("pmos", BUFFER["switch_w"], x_park, "og", "pdb", "vdd")
    bus("pdb", "high", *points["pdb"])
    og_x, og_y = points["og"]
    buffer.wire("Metal2", [(og_x, og_y), (og_x, p_level)], 0.2)
    buffer.stack(og_x, p_level, "Metal1", "Metal2")
    buffer.box("Metal1", p_end - 0.2, p_level - 0.13, og_x, p_level + 0.13)

    # pull-up from og to vdd, which evens out the duty
    x_trim = x_park + 2.6
    # six strips, so that its far end stays clear of the vss rail
    og_trim, vdd_trim = resistor(x_trim, sizes["trim"], "top", p_level, strips=6, kind="rhigh")
    buffer.stack(og_x, p_level, "Metal2", "Metal3")
    buffer.stack(og_trim, p_level, "Metal1", "Metal3")
    buffer.wire("Metal3", [(og_x, p_level), (og_trim, p_level)], 0.2)
    buffer.box("Metal1", vdd_trim - 0.23, p_level, vdd_trim + 0.23, vdd_y)

    # R_fb from og to fb, heads at the NMOS gate
    x_res = x_trim + 10.0
    og_head, fb_head = resistor(x_res, sizes["feedback"], "bottom", n_level)
    buffer.box("Metal1", n_end - 0.2, n_level - 0.13, og_head, n_level + 0.13)

    # transmission gate from fb to out
    x_gate = x_res + 4.0
    lower = switch("nmos", BUFFER["switch_w"], x_gate, "fb", "pdb", "out")
    upper = switch("pmos", BUFFER["switch_w"], x_gate, "fb", "pd", "out")
    bus("pdb", "low", *lower["pdb"])
    bus("pd", "high", *upper["pd"])
    buffer.stack(fb_head, n_level, "Metal1", "Metal3")
    fb_x = lower["fb"][0]
    buffer.wire("Metal3", [(fb_head, n_level), (fb_x, n_level), (fb_x, upper["fb"][1])], 0.2)
    for point in (lower["fb"], upper["fb"]):
        buffer.stack(*point, "Metal2", "Metal3")
    # The feedback tap carries R_fb's current alone; drawn 0.6 um wide, it cost 0.17 points
    # of swing at slow.
    out_x = lower["out"][0]
    buffer.wire("Metal2", [(x + 1.0, mid), (out_x, mid)], 0.2)
    buffer.wire("Metal2", [lower["out"], upper["out"]], 0.2)
    # out is taken at the inverter's own drain bar; the feedback branch taps it further on
    buffer.label("Metal2", "out", x + 1.0, mid)

    # vbn reference: PMOS on vbp into the NMOS diode, and vbn's park switch
    reference = BUFFER["reference"]
    x_ref = x_gate + 3.5
    mirror = switch("pmos", reference["mirror"], x_ref, "vdd", "vbp", "vbn")
    buffer.label("Metal2", "vbp", *mirror["vbp"])
    diode = switch("nmos", reference["diode"], x_ref, "vss", "gate", "vbn")
    to_vbn(*diode["gate"])
    to_vbn(*diode["vbn"])
    to_vbn(*mirror["vbn"])
    x_park = x_ref + 2.6
    park = switch("nmos", BUFFER["switch_w"], x_park, "vss", "pd", "vbn")
    bus("pd", "low", *park["pd"])
    to_vbn(*park["vbn"])
    right = x_park + 3.0

    # buses, rails, ties and wells
    for (net, side), xs in reach.items():
        end = right if net == "pd" else right + 1.0
        xs = xs + [end]
        buffer.box("Metal3", min(xs) - 0.2, buses[(net, side)] - 0.1, max(xs) + 0.2, buses[(net, side)] + 0.1)
        buffer.stack(end, buses[(net, side)], "Metal3", "Metal4")
    for net, x in (("pd", right), ("pdb", right + 1.0)):
        buffer.wire("Metal4", [(x, buses[(net, "low")]), (x, buses[(net, "high")])], 0.2)
        buffer.label("Metal3", net, x, buses[(net, "high")])
    buffer.box("Metal3", min(vbn_reach) - 0.2, vbn_y - 0.1, max(vbn_reach) + 0.2, vbn_y + 0.1)
    buffer.box("Metal1", 0.0, vss_y - 0.4, right + 2.0, vss_y + 0.4)
    buffer.box("Metal1", 0.0, vdd_y - 0.4, right + 2.0, vdd_y + 0.4)
    for x in taps["ptap1"]:
        buffer.pcell("ptap1", x, vss_y - 0.5, w="1u", l="1u")
    for x in taps["ntap1"]:
        # The kit grows nBuLay under NWell deeper than 1.5 um, so the ties sit wholly inside it.
        buffer.pcell("ntap1", x, vdd_y - 0.5, w="1u", l="1u")
    for left, right_edge in wells:
        buffer.box("NWell", left, mid + 0.45, right_edge, vdd_y + 1.8)
    for net, (low, high) in (("vss", vss_band), ("vdd", vdd_band)):
        for metal in METALS:
            buffer.box(metal, 0.0, low, right + 2.0, high)
        # Cuts in blocks 2 um apart rather than one array: Magic lumps an array into a single
        # contact at one node, which would join the layers at one point of the band only.
        for start in range(0, int(right + 2.0) - 1, 2):
            for via in ("Via1", "Via2", "Via3", "Via4"):
                buffer.cuts(via, start + 0.2, low + 0.05, start + 1.4, high - 0.05)
            buffer.cuts("TopVia1", start + 0.45, low + 0.42, start + 1.73, high - 0.42)
        buffer.label("TopMetal1", net, (right + 2.0) / 2, (low + high) / 2)
    buffer.save()
    return buffer


# Varactor
def draw_varactor():
    varactor = Drawing(new_layout(), "gazelle5_varactor")
    columns = 8
    rows, spare = divmod(VARACTOR["cells"], columns)
    assert not spare, "the varactor array holds whole rows of 8 cells"
    width, height = 2.15, 4.77
    # Wells 2.5 um apart, because the kit's LVS deck marks each device by its NWell grown by 1 um.
    pitch_x, pitch_y = width + 2.5, height + 2.73
    left, bottom = 3.0, 4.0
    top_row = bottom + pitch_y * (rows - 1)

    # cells, g on Metal2 lines at both gate ends, well on Metal3 columns
    for j in range(rows):
        y = bottom + pitch_y * j
        for i in range(columns):
            x = left + pitch_x * i
            varactor.pcell("SVaricap", x, y, model="sg13_hv_svaricap", w=f"{VARACTOR['w']:g}u",
                           l=f"{VARACTOR['l']:g}u", Nx=1, bn="sub!")
            varactor.box("NWell", x, y - 0.1, x + width, y + height + 0.1)
            for gate_y in (0.14, 4.63):
                varactor.box("Via1", x + 1.06, y + gate_y - 0.095, x + 1.25, y + gate_y + 0.095)
            varactor.box("Metal1", x + 0.15, y + 2.2, x + 0.49, y + 2.57)
            varactor.stack(x + 0.32, y + 2.385, "Metal1", "Metal3")
        last = left + pitch_x * (columns - 1) + 1.56
        for gate_y in (0.14, 4.63):
            varactor.box("Metal2", 1.25, y + gate_y - 0.15, last, y + gate_y + 0.15)
    varactor.box("Metal2", 1.25, bottom, 1.75, top_row + 4.78)
    well_y = top_row + height + 2.0
    for i in range(columns):
        x = left + pitch_x * i + 0.32
        varactor.box("Metal3", x - 0.2, bottom + 2.385, x + 0.2, well_y)
    right = left + pitch_x * (columns - 1) + width

    # C_w, top plates on the well bar
    cap = VARACTOR["cw_side"]
    # 0.6 um between the two wide bottom plates (Metal5 beside a line over 10 um wide)
    caps = [right + 3.0 + (cap + 2.0) * k for k in range(VARACTOR["cw_count"])]
    # the bar that joins the top plates runs at the well strap's height, above the plates
    bar_y = max(cap + 3.6, well_y - 1.0)
    for x in caps:
        varactor.pcell("cmim", x, 2.0, w=f"{cap:g}u", l=f"{cap:g}u")
        plate = varactor.plate()
        varactor.box("TopMetal1", x + 2.0, plate.top - 1.0, x + cap - 2.0, bar_y + 2.0)
        varactor.box("Metal5", x - 0.6, 0.5, x + cap + 0.6, 2.0)
        for k in range(1, 6):
            varactor.stack(x + cap * k / 6, 0.9, "Metal1", "Metal5")
    varactor.box("Metal3", left + 0.12, well_y - 0.3, right + 1.5, well_y + 0.3)
    varactor.stack(right + 1.0, well_y, "Metal3", "TopMetal1")
    varactor.box("TopMetal1", right + 0.18, bar_y, caps[-1] + cap - 2.0, bar_y + 2.0)

    # R_w from vtune to the well
    resistor_x, resistor_y = 12.0, well_y + 3.5
    varactor.pcell("rppd", resistor_x, resistor_y, rotation=270, w=f"{VARACTOR['rw_w']:g}u", l=f"{VARACTOR['rw_l']:g}u")
    head_y = resistor_y - VARACTOR["rw_w"] / 2
    well_head = resistor_x + VARACTOR["rw_l"] + 0.28
    varactor.stack(well_head, head_y, "Metal1", "Metal3")
    varactor.box("Metal3", well_head - 0.2, well_y, well_head + 0.2, head_y)

    # vss rail and substrate ties
    varactor.box("Metal1", 1.0, 0.5, caps[-1] + cap + 0.6, 1.3)
    for x in range(2, int(caps[-1] + cap), 6):
        varactor.pcell("ptap1", x, 0.4, w="1u", l="1u")

    # ports
    varactor.label("Metal2", "g", 1.5, bottom + 10.0)
    varactor.label("Metal1", "vtune", resistor_x - 0.28, head_y)
    varactor.label("Metal1", "vss", 2.5, 0.9)
    varactor.label("Metal3", "well", left + 2.0, well_y)
    varactor.save()
    return varactor


if __name__ == "__main__":
    draw_band()
    draw_core()
    draw_buffer()
    draw_varactor()
