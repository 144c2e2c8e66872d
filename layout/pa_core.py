#!/usr/bin/env python3
"""Draws pa_core, the output cascode with its replica and self-bias, as a GDS: pa_core.py OUT.gds"""
import json
import os
import sys

import gdstk

# device sizes in um, as in spice/pa_core.spice
SIZES = {
    "base_resistor": (1.64, 0.5),     # XRB<n>, XRBR<n>: w, l
    "ballast": (4.0, 2.81),           # XRE<n>, XRER<n>
    "bypass": (37.0, 37.0),           # XCE<n>, XCER<n>
    "divider_top": (1.0, 8.79),       # XRT
    "divider_bottom": (1.0, 55.28),    # XRB
    "r1": (3.35, 0.5),                # XR1
    "c1": (10.0, 10.0),               # XC1
}

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "salblock": (28, 0),
    "extblock": (111, 0), "polyres": (128, 0), "heatres": (52, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "mim": (36, 0), "vmim": (129, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25), "tm2": (134, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

PITCH = 15.0          # unit pitch, set by the unit's own devices
COLUMNS = 11          # a dummy at each end, the replica in the middle
REPLICA_COLUMN = 5
PLATE_GAP = 0.6       # wide Metal5 spacing, also the MIM enclosure
LEFT = -20.0          # left edge of the unit array
FIELD_GAP = 2.0       # island to the first row of bypass capacitors
CAP_PITCH = SIZES["bypass"][1] + 3.0
CAP_ROWS = 3
RISER = (-3.8, -1.4)  # emitter island
RISER_WIDTH = 6.0     # TopMetal2 from the island to the bypass capacitor
CBB_METAL = "m5"

# Heights in um of each routing metal's bottom over the top of the metal that returns its RF current,
# from the kit's typical interconnect stack (libs.tech/parasitics/itf/sg13g2_typ.itf): TopMetal2 over
# the Metal5 plane (ox5 1.34 less Metal5's 0.49, and oxTopMetal1 4.8), and Metal4 and Metal5 over the
# Metal1 of the substrate ties, taken as the common-base track's return, which is drawn as no plane
# (ox1 to ox4 less Metal1).
RETURN_HEIGHT = {"tm2": 5.65, "m5": 3.59, "m4": 2.56}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def array(self, layer, x0, y0, x1, y1, size, space, margin):
        """Cuts of one size, centred in the box less its margin."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def vias(self, lower, x0, y0, x1, y1):
        self.array(VIAS[lower], x0, y0, x1, y1, 0.19, 0.29, 0.06)

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Metal on every level from bottom to top over the box, with vias between."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            self.vias(metal, x0, y0, x1, y1)

    def top_via(self, x0, y0, x1, y1):
        """Metal5 to TopMetal1 over the box."""
        self.box("m5", x0, y0, x1, y1)
        self.box("tm1", x0, y0, x1, y1)
        self.array("tv1", x0, y0, x1, y1, 0.42, 0.42, 0.42)

    def label(self, metal, text, x, y):
        number, texttype = TEXT[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def rppd(self, x0, y0, w, l):
        """Vertical rppd with its body from y0 to y0 + l; returns the lower and upper Metal1 heads."""
        x1, y1 = x0 + w, y0 + l
        self.box("gatpoly", x0, y0 - 0.43, x1, y0)
        self.box("gatpoly", x1, y1, x0, y1 + 0.43)
        self.box("polyres", x0, y0, x1, y1)
        self.box("heatres", x0, y0, x1, y1)
        self.box("salblock", x0 - 0.2, y0, x1 + 0.2, y1)
        self.box("psd", x0 - 0.18, y0 - 0.61, x1 + 0.18, y1 + 0.61)
        self.box("extblock", x0 - 0.18, y0 - 0.61, x1 + 0.18, y0)
        self.box("extblock", x0 - 0.2, y0, x1 + 0.2, y1)
        self.box("extblock", x0 - 0.18, y1, x1 + 0.18, y1 + 0.61)
        lower = (x0 + 0.02, y0 - 0.43, x1 - 0.02, y0 - 0.13)
        upper = (x0 + 0.02, y1 + 0.13, x1 - 0.02, y1 + 0.43)
        for head, cut in ((lower, (y0 - 0.36, y0 - 0.2)), (upper, (y1 + 0.2, y1 + 0.36))):
            self.box("cont", x0 + 0.07, cut[0], x1 - 0.07, cut[1])
            self.box("m1", *head)
        return lower, upper

    def cmim(self, x0, y0, w, l):
        """MIM with its Metal5 bottom plate and TopMetal1 top plate; returns the plate boxes."""
        self.box("mim", x0, y0, x0 + w, y0 + l)
        bottom = (x0 - PLATE_GAP, y0 - PLATE_GAP, x0 + w + PLATE_GAP, y0 + l + PLATE_GAP)
        top = (x0 - 0.04, y0 - 0.04, x0 + w + 0.04, y0 + l + 0.04)
        self.box("m5", *bottom)
        self.box("tm1", *top)
        self.array("vmim", x0, y0, x0 + w, y0 + l, 0.42, 0.84, 0.36)
        return bottom, top

    def ptap(self, x0, y0, x1, y1):
        """Substrate tie with a column of contacts along its length."""
        self.box("activ", x0, y0, x1, y1)
        self.box("psd", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        self.array("cont", x0, y0, x1, y1, 0.16, 0.22, 0.07)
        self.box("m1", x0, y0, x1, y1)


class Placed(Drawing):
    """Drawing mirrored about x = axis and shifted by dy."""

    def __init__(self, cell, axis, dy):
        super().__init__(cell)
        self.axis, self.dy = axis, dy

    def x(self, value):
        return self.axis - value

    def y(self, value):
        return value + self.dy

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, self.x(x0), self.y(y0), self.x(x1), self.y(y1))

    def label(self, metal, text, x, y):
        super().label(metal, text, self.x(x), self.y(y))


def unit_geometry():
    """Heights in the upper half of the channel, from its centre line."""
    rb_l = SIZES["base_resistor"][1]
    g = {"out": (-3.0, 3.0), "repc": (2.9, 3.7)}
    g["qc"] = g["repc"][1] + 1.2
    g["cbb"] = (g["qc"] + 3.33 + 0.8, g["qc"] + 3.33 + 2.3)
    g["qe"] = g["cbb"][1] + 0.8 + 3.78
    g["rb"] = g["qe"] + 4.5
    rb_top = g["rb"] + rb_l + 0.61
    g["in"] = (rb_top + 0.8, rb_top + 2.8)
    g["repb"] = (g["in"][1] + 0.8, g["in"][1] + 1.6)
    g["island"] = (g["repb"][1] + 1.0, g["repb"][1] + 3.4)
    g["plate"] = g["island"][1] + PLATE_GAP
    return g


def draw_unit(cell, npn, kind):
    """One cascode unit above the channel centre line: kind is output, replica or dummy."""
    d = Drawing(cell)
    g = unit_geometry()
    yc, ye = g["qc"], g["qe"]

    # transistors, collectors facing the channel centre
    for y in (yc, ye):
        if kind == "dummy":
            # A dummy HBT would sit at zero current, where the model's self-heating returns NaN and
            # stops the operating point, so the dummy keeps only the emitter's metal.
            d.box("m2", -0.925, y - 0.77, 0.925, y + 0.785)
        else:
            cell.add(gdstk.Reference(npn, (0, y), rotation=3.141592653589793))

    # collector stub to the output stack of the column, or to the replica collector track
    d.box("m1", -0.975, 0.5, 0.975, yc - 1.02)
    if kind == "replica":
        d.stack("m1", "m3", -0.975, g["repc"][0], 0.975, g["repc"][1])

    # common-base base to the CBB track
    d.box("m1", -5.2, yc + 1.01, -0.6, yc + 1.25)
    d.box("m1", -5.2, yc + 0.65, -3.6, yc + 1.25)
    d.box("m1", -5.2, yc + 0.65, -4.4, g["cbb"][1])
    if kind != "dummy":
        d.stack("m1", CBB_METAL, -5.2, g["cbb"][0], -4.4, g["cbb"][1])

    # cascode node X: common-base emitter up to the common-emitter collector
    d.box("m2", -0.925, yc - 0.785, 0.925, ye - 2.1)
    d.box("m1", -0.975, ye - 3.6, 0.975, ye - 1.02)
    d.vias("m1", -0.975, ye - 3.6, 0.975, ye - 2.1)

    # base resistor and its feed
    rb_w, rb_l = SIZES["base_resistor"]
    lower, upper = d.rppd(-rb_w / 2, g["rb"], rb_w, rb_l)
    d.box("m1", -0.48, ye + 1.01, 0.48, lower[1] + 0.1)
    feed_top = g["repb"][1] if kind == "replica" else sum(g["in"]) / 2 + 0.48
    d.box("m1", -0.48, upper[1], 0.48, feed_top)
    if kind == "output":
        centre = sum(g["in"]) / 2
        d.stack("m1", "m5", -0.48, centre - 0.48, 0.48, centre + 0.48)
        d.top_via(-0.48, centre - 0.48, 0.48, centre + 0.48)
        d.box("tm1", -1.0, g["in"][0], 1.0, g["in"][1])
        d.array("tv2", -1.0, g["in"][0], 1.0, g["in"][1], 0.9, 1.06, 0.5)
    elif kind == "replica":
        d.stack("m1", "m3", -0.48, g["repb"][0], 0.48, g["repb"][1])

    # ballast, emitter node E and the substrate tie
    re_w, re_l = SIZES["ballast"]
    re_x = -4.4 - re_w
    re_lower, re_upper = d.rppd(re_x, ye - 1.4, re_w, re_l)
    d.box("m2", -0.925, ye - 0.785, -2.0, ye + 0.77)
    d.box("m2", re_x, re_upper[1] - 0.15, -2.0, re_upper[3] + 0.15)
    d.vias("m1", *re_upper)
    d.box("m2", -3.2, ye - 0.785, -2.0, g["island"][1])
    tie = (re_x - 2.6, g["repc"][0], re_x - 1.2, g["island"][1])
    d.ptap(tie[0], tie[1], tie[2], g["island"][0] - 0.2)
    d.box("m1", tie[0], re_lower[1] - 0.3, re_lower[2], re_lower[3])

    # emitter stack up to TopMetal2, tie stack up to the Metal5 plane
    island = (RISER[0], g["island"][0], RISER[1], g["island"][1])
    d.stack("m2", "m4", *island)
    d.vias("m4", *island)
    d.top_via(*island)
    if kind != "dummy":
        d.box("tm2", *island)
        d.array("tv2", *island, 0.9, 1.06, 0.5)
    d.box("m1", tie[0], g["repc"][0], tie[2], g["island"][1])
    d.stack("m1", "m5", tie[0], g["island"][0], tie[2], g["island"][1])
    d.box("m5", tie[0], g["island"][0], tie[2], g["plate"])

    if kind == "dummy":
        # every node on the emitter net, which is tied to VSS across the ballast
        d.box("m2", -0.925, yc - 3.1, 0.925, yc - 0.785)
        d.vias("m1", -0.975, yc - 3.1, 0.975, yc - 1.4)
        d.box("m2", -5.2, yc + 0.65, 0.925, yc + 1.25)
        d.vias("m1", -5.2, yc + 0.65, -3.6, yc + 1.25)
        d.box("m2", -0.925, ye - 2.1, 0.925, ye - 0.7)
        d.box("m2", -0.48, ye + 0.77, 0.48, lower[1] - 0.6)
        d.vias("m1", -0.48, ye + 1.6, 0.48, lower[1] - 0.6)
        d.box("m2", -3.2, upper[3] + 0.3, 0.48, upper[3] + 1.2)
        d.vias("m1", -0.48, upper[3] + 0.3, 0.48, upper[3] + 1.2)
        d.box("m2", re_x, re_lower[1], -2.0, re_upper[3] + 0.15)
        d.vias("m1", *re_lower)


def build(path):
    pdk = os.environ["PDK_ROOT"]
    kit = gdstk.read_gds(f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    npn = kit["npn13G2"]
    library = gdstk.Library("pa_core", unit=1e-6, precision=1e-9)
    library.add(npn, *npn.dependencies(True))

    g = unit_geometry()
    cells = {}
    for kind in ("output", "replica", "dummy"):
        cells[kind] = gdstk.Cell(f"pa_core_{kind}")
        draw_unit(cells[kind], npn, kind)
        library.add(cells[kind])

    core = library.new_cell("pa_core")
    d = Drawing(core)

    # every strip that carries RF current, as drawn, for the wiring's inductance estimate
    strips = []

    def record(role, unit, metal, x0, y0, x1, y1, along):
        """A strip from its drawn box: along is "x" or "y", the direction of its current."""
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        width, length = (y1 - y0, x1 - x0) if along == "x" else (x1 - x0, y1 - y0)
        strips.append({"role": role, "unit": unit, "metal": metal, "box": [x0, y0, x1, y1], "along": along,
                       "width_um": round(width, 3), "length_um": round(length, 3),
                       "return_height_um": RETURN_HEIGHT[metal]})

    # 16 + 2 units in two mirrored rows of 11 columns
    for column in range(COLUMNS):
        kind = "dummy" if column in (0, COLUMNS - 1) else "replica" if column == REPLICA_COLUMN else "output"
        x = column * PITCH
        core.add(gdstk.Reference(cells[kind], (x, 0)))
        core.add(gdstk.Reference(cells[kind], (x, 0), x_reflection=True))
    last = (COLUMNS - 1) * PITCH
    left, right = LEFT, last + 4.0

    # channel tracks, joined at the left end; the replica tracks stop at the replica. The input
    # tracks are joined between the dummy and the first output column instead, to keep them short.
    inner = -9.5 - SIZES["ballast"][0]
    joints = {"repc": (inner, "m3"), "cbb": (inner - 2.0, CBB_METAL), "in": (PITCH / 2 - 1.0, "tm2"), "repb": (inner - 6.5, "m3")}
    ends = {"cbb": last - PITCH + 2.0, "in": last - PITCH + 1.0,
            "repc": REPLICA_COLUMN * PITCH + 2.0, "repb": REPLICA_COLUMN * PITCH + 2.0}
    for net, (x, metal) in joints.items():
        y0, y1 = g[net]
        for sign in (1, -1):
            d.box(metal, x, sign * y0, ends[net], sign * y1)
            if net in ("in", "cbb"):
                role = "input bus" if net == "in" else "common-base track"
                for column in range(1, COLUMNS - 1):
                    if column != REPLICA_COLUMN:
                        # each output unit's share runs from the joint at the left to its own column
                        record(role, f"output {column} {'upper' if sign > 0 else 'lower'}", metal,
                               x, sign * y0, column * PITCH, sign * y1, "x")
        d.box(metal, x, -y1, x + (2.0 if metal == "tm2" else 1.5), y1)

    # Output bus on TopMetal2, one stack a column for both rows. The lower metals of the stack are
    # kept short for less capacitance, and the top vias keep their count of 4 and 2 for the 2 mA.
    out_end = right + 1.0
    d.box("tm2", PITCH - 3.0, g["out"][0], out_end, g["out"][1])
    for column in range(1, COLUMNS - 1):
        if column != REPLICA_COLUMN:
            # each output column's share runs from its stack to the OUT end of the bus
            record("output bus", f"output {column}", "tm2", column * PITCH, g["out"][0], out_end, g["out"][1], "x")
    for column in range(1, COLUMNS - 1):
        if column != REPLICA_COLUMN:
            x = column * PITCH
            d.stack("m1", "m5", x - 0.975, -1.3, x + 0.975, 1.3)
            d.top_via(x - 0.975, -2.3, x + 0.975, 2.3)
            d.array("tv2", x - 0.975, -2.3, x + 0.975, 2.3, 0.9, 1.06, 0.5)

    # bypass capacitors in a field above each half, a column of CAP_ROWS over as many units
    field = g["plate"] + PLATE_GAP + FIELD_GAP
    cw, cl = SIZES["bypass"]
    plate_top = field + (CAP_ROWS - 1) * CAP_PITCH + cl + PLATE_GAP
    centres = [(CAP_ROWS * (index // CAP_ROWS) + (CAP_ROWS + 1) / 2) * PITCH + sum(RISER) / 2
               for index in range(COLUMNS - 2)]
    for sign in (1, -1):
        for column in range(1, COLUMNS - 1):
            index = column - 1
            centre = centres[index]
            y0 = field + (index % CAP_ROWS) * CAP_PITCH
            d.cmim(centre - cw / 2, sign * y0 if sign > 0 else -(y0 + cl), cw, cl)

            # Emitter riser on TopMetal2, landed along its own top plate only. The far rows
            # are reached across 85 um, so the riser is drawn wide to keep its inductance
            # small against the 3.3 Ohm of the bypass capacitor at 24 GHz.
            x0 = column * PITCH + sum(RISER) / 2 - RISER_WIDTH / 2
            x1 = x0 + RISER_WIDTH
            d.box("tm2", column * PITCH + RISER[0], sign * g["island"][0], column * PITCH + RISER[1], sign * field)
            d.box("tm2", x0, sign * (field - PLATE_GAP), x1, sign * (y0 + cl + 0.04))
            unit = f"{'replica' if column == REPLICA_COLUMN else 'output'} {column} {'upper' if sign > 0 else 'lower'}"
            record("emitter stub", unit, "tm2", column * PITCH + RISER[0], sign * g["island"][0],
                   column * PITCH + RISER[1], sign * (field - PLATE_GAP), "y")
            # the riser's current leaves it along the capacitor's top plate, taken at the plate's centre
            record("emitter riser", unit, "tm2", x0, sign * (field - PLATE_GAP), x1, sign * (y0 + cl / 2), "y")
            plate = (max(x0, centre - cw / 2), min(x1, centre + cw / 2))
            d.array("tv2", plate[0], sign * y0, plate[1], sign * (y0 + cl), 0.9, 1.06, 0.5)

    # Metal5 plane over the field and a strip over the ties, joined at the left end. Metal5 wider
    # than 30 um outside a MIM needs slits, so the plane stops at the capacitors.
    field_left = centres[0] - cw / 2 - PLATE_GAP
    field_right = centres[-1] + cw / 2 + PLATE_GAP
    for sign in (1, -1):
        d.box("m5", left - 2.5, sign * g["plate"], right + 0.5, sign * (field - PLATE_GAP))
        d.box("m5", field_left, sign * g["plate"], field_right, sign * plate_top)
    d.box("m5", left - 2.5, -plate_top, left - 0.5, plate_top)

    # self-bias: divider, R1 and C1, drawn mirrored in the corner below the joints
    rt_w, rt_l = SIZES["divider_top"]
    rd_w, rd_l = SIZES["divider_bottom"]
    r1_w, r1_l = SIZES["r1"]
    c1_w, c1_l = SIZES["c1"]
    x_r1, x_rt, x_rd = left - 8.0, left - 12.0, left - 15.0
    y_mid = 1.0
    c1_x, c1_y = x_rd - 6.0 - c1_w, y_mid + 9.0
    axis = left + 0.5 + x_r1 + r1_w
    b = Placed(core, axis, -(field - PLATE_GAP) - 1.0 - (c1_y + c1_l + PLATE_GAP))
    r1_lower, r1_upper = b.rppd(x_r1, y_mid + 1.0, r1_w, r1_l)
    rt_lower, rt_upper = b.rppd(x_rt, y_mid + 1.0, rt_w, rt_l)
    rd_lower, rd_upper = b.rppd(x_rd, y_mid - rd_l, rd_w, rd_l)
    b.box("m1", x_rd + 0.02, y_mid - 0.4, x_r1 + r1_w - 0.02, y_mid + 0.4)
    b.box("m1", x_r1 + 0.02, y_mid - 0.4, x_r1 + r1_w - 0.02, r1_lower[3])
    b.box("m1", x_rt + 0.02, y_mid - 0.4, x_rt + rt_w - 0.02, rt_lower[3])
    b.box("m1", x_rd + 0.02, rd_upper[1], x_rd + rd_w - 0.02, y_mid + 0.4)

    # C1, its top plate on MID and its bottom plate the BYP port
    c1_bottom, c1_top = b.cmim(c1_x, c1_y, c1_w, c1_l)
    island = (x_rd - 4.4, y_mid + 4.0, x_rd - 2.0, y_mid + 6.4)
    b.box("m1", island[0], y_mid - 0.4, x_rd + 0.5, y_mid + 0.4)
    b.box("m1", island[0], y_mid - 0.4, island[0] + 1.0, island[3])
    b.stack("m1", "m5", *island)
    b.top_via(*island)
    b.box("tm1", c1_top[2] - 3.0, island[1], island[2], c1_top[1] + 3.0)

    # divider foot to the VSS joint, and the VCC port
    foot = (x_rd - 2.6, rd_lower[1] - 2.4, x_rd + rd_w + 1.0, rd_lower[1] - 1.0)
    b.ptap(*foot)
    b.box("m1", x_rd + 0.02, foot[1], x_rd + rd_w - 0.02, rd_lower[3])
    d.stack("m1", "m5", left - 2.5, b.y(foot[1] - 2.0), b.x(foot[0]), b.y(foot[1] + 0.6))
    d.box("m5", left - 2.5, min(-plate_top, b.y(foot[1] - 2.0)), left - 0.5, plate_top)
    vcc = (x_rt + 0.02, rt_upper[1], x_rt + rt_w - 0.02, rt_upper[3] + 2.0)
    b.box("m1", *vcc)

    # R1 up to the CBB joint on a narrow Metal4 track
    cbb_x = joints["cbb"][0]
    b.stack("m1", "m4", *r1_upper)
    route = (b.x(x_r1 + r1_w) + 2.3, b.x(x_r1 + r1_w) + 3.1)
    d.box("m4", route[0], b.y(r1_upper[1]), route[1], -g["cbb"][0])
    d.box("m4", route[0], -g["cbb"][1], cbb_x + 1.5, -g["cbb"][0])
    record("common-base track to R1", "all", "m4", route[0], b.y(r1_upper[1]), route[1], -g["cbb"][0], "y")
    record("common-base track to R1", "all", "m4", route[0], -g["cbb"][1], cbb_x + 1.5, -g["cbb"][0], "x")
    d.stack("m4", CBB_METAL, cbb_x, -g["cbb"][1], cbb_x + 1.5, -g["cbb"][0])

    # input feed from the left edge
    bias_left = left - 2.5
    in_feed = (-13.0, -11.0)
    d.box("tm2", bias_left, in_feed[0], joints["in"][0] + 2.0, in_feed[1])
    record("input feed", "all", "tm2", bias_left, in_feed[0], joints["in"][0] + 2.0, in_feed[1], "x")

    # ports and probed nets
    d.label("tm2", "IN", bias_left + 1.0, sum(in_feed) / 2)
    d.label("tm2", "OUT", out_end - 1.0, 0.0)
    d.label("m5", "VSS", field_right - 1.0, plate_top - 2.0)
    b.label("m5", "BYP", (c1_bottom[0] + c1_bottom[2]) / 2, c1_bottom[1] + 0.3)
    b.label("m1", "VCC", (vcc[0] + vcc[2]) / 2, vcc[3] - 0.5)
    d.label("m3", "REPB", joints["repb"][0] + 0.75, -20.0)
    d.label("m3", "REPC", joints["repc"][0] + 0.75, 0.0)
    d.label(CBB_METAL, "CBB", joints["cbb"][0] + 0.75, 10.0)
    b.label("m1", "MID", x_r1 + r1_w / 2, y_mid)
    unit = PITCH
    d.label("m2", "X1", unit, g["qe"] - 3.0)
    d.label("m1", "BI1", unit, g["qe"] + 2.5)
    d.label("m2", "E1", unit - 2.6, g["qe"] + 3.0)

    library.write_gds(path)
    # written beside the layout, and never committed
    with open(os.path.splitext(path)[0] + "_strips.json", "w") as handle:
        json.dump({"cell": "pa_core", "unit": "um", "pitch_um": PITCH, "strips": strips}, handle, indent=1)
    return core


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    core = build(target)
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"pa_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {target}")
