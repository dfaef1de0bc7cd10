#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lna_core.py  the drawn ouruwb core, in klayout.db
# ----------------------------------------------------------------------------
import json
import os
import sys

# The kit's PCells, under PDK_ROOT (/opt/pdk when unset or empty, as in the Makefile and .ci/run);
# without them the script stops with one line, before it imports or writes anything.
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
PDK_PY = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/python")
if not os.path.isdir(os.path.join(PDK_PY, "sg13g2_pycell_lib")):
    sys.exit(f"ouruwb: no IHP SG13G2 kit under PDK_ROOT={PDK_ROOT} (needs $PDK_ROOT/ihp-sg13g2); "
             "set PDK_ROOT to the folder that holds it")
sys.path += [PDK_PY, os.path.join(PDK_PY, "pycell4klayout-api/source/python")]

import tempfile

import klayout.db as db

# The kit's PCell library writes preprocessed modules under the temporary
# folder and deletes them; two builds at once (parallel fault copies) collide
# there, so each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="lna_core_")
import sg13g2_pycell_lib  # noqa: E402, F401, registers the library SG13_dev

# -- layers ------------------------------------------------------------------
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
         "TopMetal1": 126, "TopMetal2": 134}
VIA = {"Metal1": 19, "Metal2": 29, "Metal3": 49, "Metal4": 66, "Metal5": 125, "TopMetal1": 133}
VIA_NAME = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1",
            "TopMetal1": "TopVia2"}

# Via size, pitch, and the enclosure kept on every side (lower, upper metal).
VIA_RULE = {"Metal1": (0.19, 0.48, 0.06, 0.06), "Metal2": (0.19, 0.48, 0.06, 0.06),
            "Metal3": (0.19, 0.48, 0.06, 0.06), "Metal4": (0.19, 0.48, 0.06, 0.06),
            "Metal5": (0.42, 0.84, 0.1, 0.42), "TopMetal1": (0.9, 1.96, 0.5, 0.5)}

ly = db.Layout()
ly.dbu = 0.001
LIB = db.Library.library_by_name("SG13_dev")


def snap(value):
    return round(value / 0.005) * 0.005


def layer(name, datatype=0):
    return ly.layer(LAYER[name], datatype)


def box(cell, metal, x1, y1, x2, y2):
    cell.shapes(layer(metal)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut_grid(x1, y1, x2, y2, lower):
    """Columns and rows of cuts that fit in a box above the level lower."""
    size, pitch, inset_lo, inset_hi = VIA_RULE[lower]
    inset = max(inset_lo, inset_hi)
    return int((x2 - x1 - 2 * inset - size) // pitch) + 1, int((y2 - y1 - 2 * inset - size) // pitch) + 1


def cut_count(x1, y1, x2, y2, lower):
    nx, ny = cut_grid(x1, y1, x2, y2, lower)
    return nx * ny


def via(cell, x1, y1, x2, y2, lower, upper):
    """Metal on every level from lower to upper over the box, and via arrays
    between them; returns [(via layer, cuts)] from the lowest level up."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    counts = []
    for level in range(first, last):
        metal = METALS[level]
        size, pitch = VIA_RULE[metal][:2]
        nx, ny = cut_grid(x1, y1, x2, y2, metal)
        if nx < 1 or ny < 1:
            raise ValueError(f"via box {x1},{y1};{x2},{y2} too small for {metal}")
        ox = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        oy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        shapes = cell.shapes(ly.layer(VIA[metal], 0))
        for i in range(nx):
            for j in range(ny):
                shapes.insert(db.DBox(ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size))
        counts.append((VIA_NAME[metal], nx * ny))
    return counts


# -- wiring record ---------------------------------------------------------------
# The extraction gives wires no resistance, so the wires that carry the input
# pair's signal or large currents are recorded as they are drawn, and the wired
# bench puts them back. Nodes: CLASS.K.PIN is a terminal of the K-th instance of
# a class below, a name with '/' is a node of the wiring, any other is a net of
# the extraction.
DEVICES = {
    "Q1":    {"model": "npn13g2",  "nets": {"c": "c1", "b": "b1", "e": "E1"}, "count": 16},
    "Q2":    {"model": "npn13g2",  "nets": {"c": "out", "b": "xcas_b2q", "e": "c1"}, "count": 3},
    "Q3":    {"model": "npn13g2",  "nets": {"c": "VCC", "b": "out", "e": "xfol_e3"}, "count": 1},
    "Rstop": {"model": "rppd",     "nets": ["b1", "xhpf_bx"], "count": 4},
    "Rb2":   {"model": "rppd",     "nets": ["xcas_b2", "xcas_b2q"], "count": 1},
    "Cbyp":  {"model": "cap_cmim", "nets": ["E1", "xcas_b2"], "count": 1},
}
WIRES = []
PROBES = {}    # net: (metal, x, y) of a probed inner net's top-cell label, set where it is drawn


def wire(net, a, b, metals, length, width, distributed=False):
    """One strap from a to b, on each of metals in parallel; distributed when
    its current leaves evenly along it."""
    for metal in metals:
        element = {"net": net, "a": a, "b": b, "layer": metal, "length_um": round(length, 3),
                   "width_um": round(width, 3)}
        if distributed:
            element["distributed"] = True
        WIRES.append(element)


def stack(net, a, b, counts):
    """A via stack from a up to b, with the cut counts that via() drew."""
    nodes = [a] + [f"{a}/{layer}" for layer, _ in counts[:-1]] + [b]
    for (layer, cuts), lower, upper in zip(counts, nodes, nodes[1:]):
        WIRES.append({"net": net, "a": lower, "b": upper, "layer": layer, "cuts": cuts})


def ladder(net, metals, width, points):
    """A rail along y on metals, through (y, node) points in any order."""
    points = sorted(points)
    for (y1, a), (y2, b) in zip(points, points[1:]):
        wire(net, a, b, metals, y2 - y1, width)


def pin(cell, metal, x1, y1, x2, y2, name):
    box(cell, metal, x1, y1, x2, y2)
    cell.shapes(layer(metal, 2)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    cell.shapes(layer(metal, 25)).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def label(cell, metal, x, y, name):
    cell.shapes(layer(metal, 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


_variants = {}


def device(cell, pcell, x, y, rotation=0, mirror=False, **params):
    """Place one kit PCell with its origin at (x, y), turned over about y = 0
    first if mirror; variants are built once."""
    key = (pcell, tuple(sorted(params.items())))
    if key not in _variants:
        decl = LIB.layout().pcell_declaration(pcell)
        values = {p.name: p.default for p in decl.get_parameters()}
        values.update(params)
        _variants[key] = ly.create_cell(pcell, "SG13_dev", values)
    variant = _variants[key]
    trans = db.DTrans(rotation, mirror, db.DVector(x, y))
    cell.insert(db.DCellInstArray(variant.cell_index(), trans))
    return variant.dbbox().transformed(trans)


# -- floorplan ---------------------------------------------------------------
PITCH = 8.0              # HBT rows, 0.9 um between device outlines
ROW0 = 24.0              # origin of row 0
XA = 85.0                # column A: Q1 with Qref inside, then Q2
XB = 121.0               # column B: Q4, then Q3
ROWS_A = 26
ROWS_B = 27


def row_y(row):
    return ROW0 + row * PITCH


def hbt_right(nx):
    return 1.85 * (nx - 1) + 0.925


# -- matched HBT array ---------------------------------------------------------
def hbt(cell, x, y, nx, base=None, collector=None, emitter=None, dummy=None):
    """One npn13G2 at (x, y). base, collector: rail x on Metal2 (left, right);
    emitter: (x1, x2) of a rail over the bar, reached by Via2; dummy: rail x on
    the left that ties a shorted dummy to VEE."""
    device(cell, "npn13G2", x, y, Nx=nx)
    right = hbt_right(nx)
    if dummy is not None:
        box(cell, "Metal1", x - 0.975, y - 1.26, x + right + 0.05, y + 1.46)
        base = dummy
    if base is not None:
        box(cell, "Metal1", base, y - 1.26, x - 0.975, y - 1.02)
        via(cell, base - 0.3, y - 1.44, base + 0.3, y - 0.84, "Metal1", "Metal2")
    if collector is not None:
        box(cell, "Metal1", x + right, y + 1.02, collector + 0.3, y + 1.46)
        via(cell, collector - 0.3, y + 0.94, collector + 0.3, y + 1.54, "Metal1", "Metal2")
    if emitter is not None:
        x1, x2 = max(emitter[0], x - 0.825), min(emitter[1], x + right - 0.1)
        via(cell, x1, y - 0.785, x2, y + 0.77, "Metal2", "Metal3")
    return right


def collector_strip(cell, x, y, right, upper, cuts=None):
    """Cuts up from the collector strip, for a device whose current is too
    large for one: along the whole strip, or at `cuts` places spread over it
    (fewer Metal2 pads beside the emitter bar, so less collector-emitter
    capacitance)."""
    if cuts is None:
        return via(cell, x - 0.825, y + 1.02, x + right - 0.1, y + 1.46, "Metal1", upper)
    pitch = (right + 0.825 - 0.6) / (cuts - 1)
    for k in range(cuts):
        x1 = snap(x - 0.825 + k * pitch)
        via(cell, x1, y + 1.0, x1 + 0.6, y + 1.48, "Metal1", upper)


def rail(cell, metal, x, y1, y2, width=0.6):
    box(cell, metal, x - width / 2, y1, x + width / 2, y2)


# Rails beside each column (Metal2 unless named), x from the device origin
A_BR, A_VEE = XA - 5.4, XA - 7.8
A_B1 = (XA - 3.6, XA - 1.6)      # Q1's bases, Metal4 and Metal5, high to keep B1's capacitance down
A_B2Q = (XA - 7.2, XA - 2.0)     # Q2's bases, under a Metal3 and Metal4 bar from R_b2
A_C1 = (XA + 19.5, XA + 22.5)    # Q1's collectors to Q2's emitters, Metal2 to Metal5
A_IREF = XA + 23.6               # Qref's collectors
A_OUT = (XA + 25.0, XA + 27.6)   # Q2's collectors, Metal3, kept 2.5 um from C1
A_ER = (XA + 0.6, XA + 4.6)      # Metal3 and Metal4 over Qref's bars
QREF_PER_ROW, QREF_PITCH = 4, 5.6   # Qref's Nx=1 units in each of its rows
A_E1 = (XA + 7.0, XA + 17.2)     # Metal4 and Metal5 over Q1's bars, Metal3 only at the vias
B_VB3, B_OUT, B_VEE = XB - 4.2, XB - 5.4, XB - 6.6
B_E3 = (XB + 19.5, XB + 24.5)    # Q3's emitter to the sink's collectors
R4_X = XB + 27.0                 # Q4's emitter resistors
R4_STRIP = (XB + 29.0, XB + 39.0)  # their VEE, Metal4 and Metal5
Q3_PLATE = 7.5                   # Q3's collector plate, Metal3 and Metal4, above its row
Q2_BAR = []                      # Q2's base taps on R_b2's bar, (y, node)
VCC_PIN = 155.0                  # middle of the VCC pin on the upper edge

# PCell strips, from the device origin (npn13G2, Nx=10)
STRIP_B = (-0.975, 17.625)       # base, Metal1, 0.24 um
STRIP_C = (-0.925, 17.575)       # collector, Metal1, 0.44 um
BAR_E = (-0.925, 17.575)         # emitter, Metal2, 1.555 um

# Column A from the bottom: dummy, 20 matched places (Qref at 2, 7, 12 and 17,
# so its centroid is the array's), dummy, Q2 three times, dummy.
A_ORDER = ["D"] + ["R" if i in (2, 7, 12, 17) else "Q1" for i in range(20)] + ["D", "Q2", "Q2", "Q2", "D"]
B_ORDER = ["D"] + ["Q4"] * 24 + ["D", "Q3"]


def base_link(cell, x, y, rail, upper):
    """A wide base link from a rail (x1, x2) to the device's base strip, with
    two rows of cuts under the rail; returns the link's length and the cuts."""
    box(cell, "Metal1", rail[0], y - 1.84, x + STRIP_B[0] + 0.2, y - 1.02)
    counts = via(cell, rail[0], y - 1.84, rail[1], y - 1.02, "Metal1", upper)
    return x + STRIP_B[0] - (rail[0] + rail[1]) / 2, counts


def draw_array(cell):
    rows = {"A": {}, "B": {}}
    c1_tap = (A_C1[0] + 0.15, A_C1[1] - 0.15)
    index = {}
    points = {"b1": [], "E1": [], "c1": [], "b2q": []}

    def next_index(kind):
        index[kind] = index.get(kind, -1) + 1
        return index[kind]

    for row, kind in enumerate(A_ORDER):
        y = row_y(row)
        rows["A"].setdefault(kind, []).append(row)
        if kind == "D":
            hbt(cell, XA, y, 10, dummy=A_VEE)
        elif kind == "Q1":
            k = next_index("Q1")
            hbt(cell, XA, y, 10, emitter=A_E1)
            length, counts = base_link(cell, XA, y, A_B1, "Metal4")
            tap_b = f"b1/rail.{k}"
            stack("b1", f"Q1.{k}.b/link", tap_b, counts)
            wire("b1", f"Q1.{k}.b", f"Q1.{k}.b/strip", ["Metal1"], STRIP_B[1] - STRIP_B[0], 0.24, True)
            wire("b1", f"Q1.{k}.b/strip", f"Q1.{k}.b/link", ["Metal1"], length, 0.82)
            points["b1"].append((y - 1.43, tap_b))

            # Collector: the strip doubled in width above itself, since 0.44 um
            # of Metal1 would carry up to 0.47 mA under mismatch at ss, then a
            # link with two rows of cuts onto the C1 rail.
            box(cell, "Metal1", XA + STRIP_C[0], y + 1.02, c1_tap[1], y + 1.9)
            counts = via(cell, c1_tap[0], y + 1.02, c1_tap[1], y + 1.9, "Metal1", "Metal2")
            wire("c1", f"Q1.{k}.c", f"Q1.{k}.c/strip", ["Metal1"], STRIP_C[1] - STRIP_C[0], 0.88, True)
            wire("c1", f"Q1.{k}.c/strip", f"Q1.{k}.c/link", ["Metal1"],
                 sum(c1_tap) / 2 - XA - STRIP_C[1], 0.88)
            stack("c1", f"Q1.{k}.c/link", f"c1/rail.{k}", counts)
            points["c1"].append((y + 1.24, f"c1/rail.{k}"))

            # emitter: the bar, then Via2 and Via3 onto E1
            x1, x2 = max(A_E1[0], XA - 0.825), min(A_E1[1], XA + hbt_right(10) - 0.1)
            wire("E1", f"Q1.{k}.e", f"Q1.{k}.e/bar", ["Metal2"], BAR_E[1] - BAR_E[0], 1.555, True)
            stack("E1", f"Q1.{k}.e/bar", f"E1/rail.{k}", [
                ("Via2", cut_count(x1, y - 0.785, x2, y + 0.77, "Metal2")),
                ("Via3", cut_count(A_E1[0], y - 0.785, A_E1[1], y + 0.77, "Metal3"))])
            points["E1"].append((y, f"E1/rail.{k}"))
        elif kind == "R":
            # Four Nx=1 units, so Qref has sixteen instances to Q1's sixteen:
            # the kit gives each instance 10 % of area whatever its Nx, and four
            # Nx=4 units left the mirror's spread at 4 %. Their substrate rings
            # overlap; bases and collectors join on Metal1 along the row, and
            # the emitters on a Metal3 bar to ER's rail.
            for j in range(QREF_PER_ROW):
                hbt(cell, XA + j * QREF_PITCH, y, 1, base=A_BR if j == 0 else None,
                    collector=A_IREF if j == QREF_PER_ROW - 1 else None)
            last = XA + (QREF_PER_ROW - 1) * QREF_PITCH
            box(cell, "Metal1", XA, y - 1.26, last, y - 1.02)
            box(cell, "Metal1", XA, y + 1.02, last, y + 1.25)
            box(cell, "Metal3", XA - 0.925, y - 0.785, last + 0.925, y + 0.77)
            for j in range(QREF_PER_ROW):
                x = XA + j * QREF_PITCH
                via(cell, x - 0.825, y - 0.785, x + 0.825, y + 0.77, "Metal2", "Metal3")
        elif kind == "Q2":
            k = next_index("Q2")
            # emitter bar straight into C1 on Metal2, collector on Metal3 to OUT
            right = hbt(cell, XA, y, 10)

            # Q2's base is at AC ground, so its strip gets Metal1 below it and
            # a Metal2 strap with cuts along it, straight from the rail
            strip = (XA + STRIP_B[0], XA + STRIP_B[1])
            box(cell, "Metal1", strip[0], y - 2.3, strip[1], y - 1.02)
            counts = via(cell, strip[0] + 0.1, y - 2.3, strip[1] - 0.1, y - 1.2, "Metal1", "Metal2")
            box(cell, "Metal2", A_B2Q[0], y - 2.3, strip[1] - 0.1, y - 1.2)
            stack("xcas_b2q", f"Q2.{k}.b", f"Q2.{k}.b/strap", counts)
            wire("xcas_b2q", f"Q2.{k}.b/strap", f"Q2.{k}.b/end", ["Metal2"], strip[1] - strip[0], 1.1, True)
            wire("xcas_b2q", f"Q2.{k}.b/strap", f"Q2.{k}.b/end", ["Metal1"], strip[1] - strip[0], 1.28, True)
            wire("xcas_b2q", f"Q2.{k}.b/end", f"b2q/rail.{k}", ["Metal2"], strip[0] - sum(A_B2Q) / 2, 1.1)
            points["b2q"].append((y - 1.75, f"b2q/rail.{k}"))
            box(cell, "Metal2", XA + right, y - 0.785, A_C1[0] + 1.0, y + 0.77)
            # the extraction's C1 sits where the lowest Q2 meets the rail
            tap_e = "c1" if k == 0 else f"c1/rail.q2.{k}"
            wire("c1", f"Q2.{k}.e", f"Q2.{k}.e/bar", ["Metal2"], BAR_E[1] - BAR_E[0], 1.555, True)
            wire("c1", f"Q2.{k}.e/bar", tap_e, ["Metal2"], A_C1[0] + 1.0 - XA - BAR_E[1], 1.555)
            points["c1"].append((y, tap_e))
            collector_strip(cell, XA, y, right, "Metal3", cuts=6)
            box(cell, "Metal3", XA - 0.825, y + 1.0, A_OUT[1], y + 2.4)

    for row, kind in enumerate(B_ORDER):
        y = row_y(row)
        rows["B"].setdefault(kind, []).append(row)
        if kind == "D":
            hbt(cell, XB, y, 10, dummy=B_VEE)
        elif kind == "Q4":
            hbt(cell, XB, y, 10, base=B_VB3, collector=B_E3[0] + 0.6, emitter=(XB, R4_X - 0.5))
            box(cell, "Metal3", XB + 17.0, y - 0.785, R4_X - 0.5, y + 0.77)

            # R4 with cuts along both contacts: S4 on Metal3, VEE up to the strip
            s4, vee = resistor(cell, "rppd", R4_X, y - 0.25, 10.9, 0.5)
            box(cell, "Metal3", R4_X - 0.5, y - 0.785, s4[0] + 0.5, s4[3] + 0.1)
            via(cell, s4[0] + 0.04, s4[1] - 0.1, s4[2] - 0.04, s4[3] + 0.1, "Metal1", "Metal3")
            via(cell, R4_STRIP[0] + 0.1, vee[1] - 0.1, vee[2] - 0.04, vee[3] + 0.1, "Metal1", "Metal4")
        elif kind == "Q3":
            # Emitter up through Metal3 pads to Metal4 (E3), collector along its
            # strip to a Metal3 plate (VCC): each carries 7.5 to 9 mA.
            right = hbt_right(10)
            hbt(cell, XB, y, 10, base=B_OUT, emitter=(XB - 1.0, XB + right))
            via(cell, XB + 0.2, y - 0.785, XB + right - 0.2, y + 0.77, "Metal3", "Metal4")
            via(cell, B_E3[0], y - 0.785, B_E3[1], y + 0.77, "Metal2", "Metal4")
            box(cell, "Metal4", XB + 0.2, y - 0.785, B_E3[1], y + 0.77)
            counts = collector_strip(cell, XB, y, right, "Metal3")
            box(cell, "Metal3", XB - 0.825, y + 1.02, XB + right - 0.1, y + Q3_PLATE)
            stack("VCC", "Q3.0.c", "VCC/q3.plate", counts)

    def span(column, kinds):
        found = [row for kind in kinds for row in rows[column].get(kind, [])]
        return row_y(min(found)) - 1.6, row_y(max(found)) + 1.6

    # rails
    rail(cell, "Metal2", A_BR, *span("A", ["R"]))
    rail(cell, "Metal2", A_IREF, *span("A", ["R"]))
    rail(cell, "Metal2", B_VB3, *span("B", ["Q4"]))
    rail(cell, "Metal2", B_OUT, *span("B", ["Q3"]))
    for x, column in ((A_VEE, "A"), (B_VEE, "B")):
        rail(cell, "Metal2", x, *span(column, ["D"]))

    # B1 beside Q1, fed near its middle by R_stop's strap
    y1, y2 = span("A", ["Q1"])
    via(cell, A_B1[0], y1, A_B1[1], y2, "Metal4", "Metal5")
    ladder("b1", ["Metal4", "Metal5"], A_B1[1] - A_B1[0], points["b1"] + [(B1_FEED, "b1")])

    # Q2's bases: the rail, with cuts along it up to R_b2's bar, each device
    # taking its share of them
    y1, y2 = span("A", ["Q2"])
    cuts = cut_count(A_B2Q[0], y1, A_B2Q[1], y2, "Metal2")
    via(cell, A_B2Q[0], y1, A_B2Q[1], y2, "Metal2", "Metal3")
    for y, node in points["b2q"]:
        WIRES.append({"net": "xcas_b2q", "a": node, "b": node.replace("rail", "bar"), "layer": "Via2",
                      "cuts": cuts // len(points["b2q"])})
    Q2_BAR.extend((y, node.replace("rail", "bar")) for y, node in points["b2q"])

    # Wide straps where the current is large. E1 keeps to Metal4 and Metal5
    # between the rows, which holds its capacitance to ground down. C1 runs on
    # four levels up to the lowest Q2, and on Metal2, 4 and 5 past the others,
    # whose OUT plates cross it on Metal3, with Metal3 islands between them.
    y1, y2 = span("A", ["Q1", "Q2"])
    box(cell, "Metal2", A_C1[0], y1, A_C1[1], y2)
    q2_rows = [row_y(row) for row in rows["A"]["Q2"]]
    top = q2_rows[0] + 0.5
    via(cell, A_C1[0], span("A", ["Q1"])[0], A_C1[1], top, "Metal2", "Metal5")
    via(cell, A_C1[0], top + 0.4, A_C1[1], y2, "Metal4", "Metal5")
    for y in q2_rows[1:]:
        via(cell, A_C1[0], y - PITCH + 2.9, A_C1[1], y + 0.5, "Metal2", "Metal4")
    c1_points = sorted(points["c1"])
    ladder("c1", ["Metal2", "Metal3", "Metal4", "Metal5"], A_C1[1] - A_C1[0],
           [p for p in c1_points if p[0] <= q2_rows[0]])
    ladder("c1", ["Metal2", "Metal4", "Metal5"], A_C1[1] - A_C1[0], [p for p in c1_points if p[0] >= q2_rows[0]])
    y1, y2 = span("A", ["Q1"])
    via(cell, A_E1[0], y1, A_E1[1], y2, "Metal4", "Metal5")
    for row in rows["A"]["Q1"]:
        via(cell, A_E1[0], row_y(row) - 0.785, A_E1[1], row_y(row) + 0.77, "Metal3", "Metal4")
    # E1 on TopMetal1 too, from just above VEE's TopMetal2 on the lower edge
    via(cell, A_E1[0], E1_DROP, A_E1[1], E1_TOP, "Metal5", "TopMetal1")
    ladder("E1", ["Metal4", "Metal5", "TopMetal1"], A_E1[1] - A_E1[0],
           points["E1"] + [(E1_BYPASS, "E1/bypass"), (E1_DROP, "E1/drop")])
    ladder("E1", ["Metal4", "Metal5"], A_E1[1] - A_E1[0], [(0.0, "E1"), (E1_DROP, "E1/drop")])
    y1, y2 = span("A", ["R"])
    via(cell, A_ER[0], y1, A_ER[1], y2, "Metal3", "Metal4")
    y1, y2 = span("A", ["Q2"])
    box(cell, "Metal3", A_OUT[0], y1, A_OUT[1], y2)
    box(cell, "Metal2", B_E3[0], span("B", ["Q4"])[0], B_E3[1], row_y(B_ORDER.index("Q3")) + 0.77)
    via(cell, R4_STRIP[0], 8.5, R4_STRIP[1], span("B", ["Q4"])[1], "Metal4", "Metal5")
    box(cell, "Metal4", R4_STRIP[0], 1.0, R4_STRIP[1], 8.5)
    box(cell, "Metal5", R4_STRIP[0], 1.0, R4_STRIP[1], 8.5)
    return rows


# -- passive helpers -----------------------------------------------------------
def mim(cell, x, y, size):
    """cap_cmim with its MIM at (x, y); returns the top plate (TopMetal1) and
    bottom plate (Metal5) boxes."""
    device(cell, "cmim", x, y, w=f"{size}u", l=f"{size}u")
    return (x + 0.55, y + 0.55, x + size - 0.55, y + size - 0.55), (x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)


def rppd_contacts(x, y, w, l, rotation=0):
    """Bottom and top contact strips (Metal1) of a straight rppd at (x, y)."""
    bottom = (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
    top = (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)
    if rotation == 1:    # 90 degrees: (u, v) -> (x - v, y + u)
        bottom = (x + 0.13, y + 0.02, x + 0.43, y + w - 0.02)
        top = (x - l - 0.43, y + 0.02, x - l - 0.13, y + w - 0.02)
    return bottom, top


def resistor(cell, kind, x, y, w, l, rotation=0):
    device(cell, kind, x, y, rotation, w=f"{w}u", l=f"{l}u")
    if kind == "rsil":
        return (x + 0.02, y - 0.33, x + w - 0.02, y - 0.07), (x + 0.02, y + l + 0.07, x + w - 0.02, y + l + 0.33)
    return rppd_contacts(x, y, w, l, rotation)


def tap(cell, contact, upper, height=0.5):
    """Via stack along a resistor's whole contact strip (Metal1) up to upper."""
    x1, y1, x2, y2 = contact
    if y2 - y1 < x2 - x1:
        yc = (y1 + y2) / 2
        via(cell, x1 + 0.04, yc - height / 2, x2 - 0.04, yc + height / 2, "Metal1", upper)
    else:
        xc = (x1 + x2) / 2
        via(cell, xc - height / 2, y1 + 0.04, xc + height / 2, y2 - 0.04, "Metal1", upper)


# -- T high-pass ---------------------------------------------------------------
RSTOP_X, RSTOP_W = 60.4, 14.3    # R_stop units, 14 ohm each, at 3 um pitch from y = 120
BX_SPINE = (56.6, 59.8)          # Cext's side, Metal2 up to TopMetal1, 0.7 um from N1's wide Metal5
B1_STRAP = 75.3                  # B1's side, Metal4 and Metal5 to the rail
B1_FEED = 124.7                  # where the strap meets the rail
E1_BYPASS = 181.6                # where C_byp's strap meets E1
E1_DROP, E1_TOP = 9.0, 185.2     # E1's TopMetal1


def draw_hpf(cell):
    c1_top, c1_bottom = mim(cell, 8.0, 84.0, 27.7)       # N1 over RFIN
    cext_top, cext_bottom = mim(cell, 8.0, 122.0, 47.3)  # R_stop's far end over N1

    # N1 joins C1's top plate to Cext's bottom plate between them
    box(cell, "Metal5", 7.4, 114.5, 55.9, 121.4)
    box(cell, "TopMetal1", c1_top[0], c1_top[3] - 0.2, c1_top[2], 120.3)
    via(cell, 9.0, 115.0, 34.7, 120.3, "Metal5", "TopMetal1")
    box(cell, "Metal5", 0.0, 114.5, 7.4, 121.4)
    box(cell, "Metal5", 0.0, 90.0, 7.4, 100.0)

    # Base stopper: four R_stop units in parallel, combed. Each contact has two
    # rows of cuts up to Metal4 over its whole width, so neither side loses
    # the stopper's value again along a thin strip.
    y1, y2 = 120.0 - 1.1, 120.0 + 9.0 + 1.55
    for k in range(4):
        y = 120.0 + 3.0 * k
        resistor(cell, "rppd", RSTOP_X, y, RSTOP_W, 0.5)
        counts = via(cell, RSTOP_X, y - 1.1, RSTOP_X + RSTOP_W - 0.04, y - 0.13, "Metal1", "Metal4")
        for metal in ("Metal2", "Metal3", "Metal4"):
            box(cell, metal, BX_SPINE[1] - 0.2, y - 1.1, RSTOP_X + 0.5, y - 0.13)
        stack("xhpf_bx", f"Rstop.{k}.xhpf_bx", f"bx/finger.{k}", counts[:1])
        wire("xhpf_bx", f"bx/finger.{k}", "bx/spine", ["Metal2"], RSTOP_X + RSTOP_W - BX_SPINE[1], 0.97, True)
        counts = via(cell, RSTOP_X + 0.04, y + 0.63, B1_STRAP + 0.5, y + 1.55, "Metal1", "Metal4")
        stack("b1", f"Rstop.{k}.b1", f"b1/finger.{k}", counts)
        wire("b1", f"b1/finger.{k}", "b1/strap", ["Metal3", "Metal4"], B1_STRAP - RSTOP_X, 0.92, True)

    # Cext's side: the spine up to a TopMetal1 strap onto Cext's top plate,
    # which it meets inside the plate's own height
    counts = via(cell, BX_SPINE[0], y1, BX_SPINE[1], y2, "Metal2", "Metal5")
    counts += via(cell, BX_SPINE[0], 123.0, BX_SPINE[1], y2, "Metal5", "TopMetal1")
    box(cell, "TopMetal1", cext_top[2] - 1.0, 123.0, BX_SPINE[1], y2)
    stack("xhpf_bx", "bx/spine", "bx/strap", counts)
    wire("xhpf_bx", "bx/strap", "xhpf_bx", ["TopMetal1"], BX_SPINE[1] - cext_top[2], y2 - 123.0)

    # B1's side: one strap on Metal4 and Metal5 into the rail near its middle
    via(cell, B1_STRAP, y1, A_B1[0] - 0.3, y2, "Metal4", "Metal5")
    for metal in ("Metal4", "Metal5"):
        box(cell, metal, A_B1[0] - 0.4, y1, A_B1[0] + 0.5, y2)
    wire("b1", "b1/strap", "b1", ["Metal4", "Metal5"], sum(A_B1) / 2 - B1_STRAP, y2 - y1)


# -- bias ----------------------------------------------------------------------
RU_X, RU_Y, RU_L = 40.0, 80.0, 2.85
RU_ORDER = ["U1", "U2", "U3", "U4", "U5", "Riso", "U6", "U7", "U8", "U9", "U10"]
TRUNK = (65.4, 67.0)             # IREF on Metal4


def draw_bias(cell):
    cdec_top, cdec_bottom = mim(cell, 6.0, 14.0, 57.7)   # X over VEE
    box(cell, "Metal5", cdec_bottom[0], 0.0, cdec_bottom[2], cdec_bottom[1])
    box(cell, "TopMetal1", 0.0, 30.0, cdec_top[0], 36.0)

    # IREF trunk, Cdec to the resistor row and C_B
    box(cell, "Metal4", TRUNK[0], 26.0, TRUNK[1], 104.0)
    box(cell, "TopMetal1", cdec_top[2] - 1.0, 60.5, TRUNK[1] + 0.2, 69.5)
    via(cell, TRUNK[0], 60.5, TRUNK[1] + 0.2, 69.5, "Metal4", "TopMetal1")

    # R_b3 from X to VB3
    vb3, x = resistor(cell, "rppd", 68.0, 27.0, 1, 1.87)
    tap(cell, x, "Metal4")
    box(cell, "Metal4", TRUNK[0], x[1] - 0.1, x[2] - 0.04, x[3] + 0.1)
    tap(cell, vb3, "Metal5")
    box(cell, "Metal5", vb3[0] + 0.04, 13.0, vb3[2] - 0.04, vb3[3] + 0.1)
    via(cell, 67.5, 13.0, 69.5, 15.4, "Metal5", "TopMetal2")

    # R_E under the array, from Qref's emitters to VEE
    vee, er = resistor(cell, "rppd", 78.2, 13.0, 21.0, 0.5)
    # Cuts along both contacts; the taps are kept low so that the wide VEE
    # strap stays 0.6 um from ER.
    tap(cell, vee, "Metal3", height=0.44)
    box(cell, "Metal3", vee[0] + 0.04, 1.0, vee[2] - 0.04, 12.94)
    tap(cell, er, "Metal3", height=0.44)
    box(cell, "Metal3", er[0] + 0.04, 13.56, A_ER[1], 14.0)
    box(cell, "Metal3", A_ER[0], 13.56, A_ER[1], row_y(3) - 1.6)

    # R_B units and R_iso in one row, R_iso in the middle
    contacts = {}
    for k, name in enumerate(RU_ORDER):
        contacts[name] = resistor(cell, "rppd", RU_X + 2.2 * k, RU_Y, 1, RU_L)
    rbc = resistor(cell, "rppd", RU_X + 2.2 * len(RU_ORDER), RU_Y, 1, 10.25)
    contacts["RBc"] = rbc

    def bridge(a, b, end):
        first, second = contacts[a][end], contacts[b][end]
        box(cell, "Metal1", first[0], first[1], second[2], second[3])

    for a, b in (("U1", "U2"), ("U3", "U4"), ("U7", "U8"), ("U9", "U10")):
        bridge(a, b, 1)
    for a, b in (("U2", "U3"), ("U4", "U5"), ("U6", "U7"), ("U8", "U9"), ("U10", "RBc")):
        bridge(a, b, 0)

    # RB5 jumps R_iso on Metal2
    for name in ("U5", "U6"):
        tap(cell, contacts[name][1], "Metal2")
    box(cell, "Metal2", contacts["U5"][1][0] + 0.04, contacts["U5"][1][1] - 0.1,
        contacts["U6"][1][2] - 0.04, contacts["U6"][1][3] + 0.1)

    # X to U1 and R_iso on Metal2, then to the trunk
    for name in ("U1", "Riso"):
        tap(cell, contacts[name][0], "Metal2")
    bottom = contacts["U1"][0]
    box(cell, "Metal2", bottom[0] + 0.04, bottom[1] - 0.1, TRUNK[1], bottom[3] + 0.1)
    via(cell, TRUNK[0], bottom[1] - 0.1, TRUNK[1], bottom[3] + 0.1, "Metal2", "Metal4")

    # R_iso's head at B1, on Metal5 to the array
    head = contacts["Riso"][1]
    box(cell, "Metal1", head[0], head[1], head[2], 94.2)
    via(cell, head[0] + 0.04, 93.4, head[2] - 0.04, 94.2, "Metal1", "Metal5")
    box(cell, "Metal5", head[0] + 0.04, 93.4, A_B1[0] + 0.5, 94.2)

    # R_Bc's head at BR: the array's BR rail and C_B's bottom plate
    head = rbc[1]
    tap(cell, head, "Metal3")
    box(cell, "Metal3", head[0] + 0.04, head[1] - 0.1, A_BR + 0.3, head[3] + 0.1)
    via(cell, A_BR - 0.3, head[1] - 0.15, A_BR + 0.3, head[3] + 0.15, "Metal2", "Metal3")
    cb_top, cb_bottom = mim(cell, 56.0, 98.0, 8)
    box(cell, "Metal5", 60.0, 95.0, cb_bottom[2], cb_bottom[1])
    via(cell, 62.9, 95.2, 64.5, 96.9, "Metal3", "Metal5")
    box(cell, "Metal3", 62.9, head[1] - 0.1, head[2] - 0.04, 96.9)
    box(cell, "TopMetal1", cb_top[2] - 1.0, 100.0, TRUNK[1] + 0.2, 104.0)
    via(cell, TRUNK[0], 100.0, TRUNK[1] + 0.2, 104.0, "Metal4", "TopMetal1")

    # Qref's collectors cross the array on TopMetal2, above E1's TopMetal1
    box(cell, "TopMetal2", TRUNK[0], 59.2, A_IREF + 2.0, 61.2)
    via(cell, TRUNK[0], 59.2, TRUNK[0] + 2.0, 61.2, "TopMetal1", "TopMetal2")
    via(cell, A_IREF, 59.2, A_IREF + 2.0, 61.2, "Metal2", "TopMetal2")


# -- cascode passives ----------------------------------------------------------
R1_X, R1_Y, R1_L = 14.6, 230.0, 4.6   # R1: VCC up on Metal5 from its head, B2 on Metal3 from its foot


def draw_cascode(cell):
    cbyp_top, cbyp_bottom = mim(cell, 55.0, 176.0, 17.6)        # E1 over B2
    chf_top, chf_bottom = mim(cell, 54.6, 200.0, 18.0)          # B2 over BHF

    # B2 from C_byp's bottom plate to C_hf's top plate
    box(cell, "Metal5", 54.4, cbyp_bottom[1], 73.2, 197.2)
    box(cell, "TopMetal1", chf_top[0], 195.3, chf_top[2], chf_top[1] + 0.2)
    via(cell, chf_top[0] + 0.05, 195.3, chf_top[2] - 0.05, 197.2, "Metal5", "TopMetal1")

    # R_hf from BHF to VEE
    bhf, vee = resistor(cell, "rppd", 57.0, 222.4, 16, 0.6)
    box(cell, "Metal5", bhf[0] + 0.04, chf_bottom[3] - 0.2, bhf[2] - 0.04, bhf[3] + 0.1)
    tap(cell, bhf, "Metal5")
    tap(cell, vee, "Metal5")
    box(cell, "Metal5", vee[0] + 0.04, vee[1] - 0.1, vee[2] - 0.04, 249.6)

    # R_b2 stands beside the array, from B2 to Q2's bases. Both contacts get
    # two columns of cuts over their whole length: its head on a Metal3 and
    # Metal4 bar over Q2's base rail, its foot on Metal3 into B2's Metal5.
    b2q, b2 = resistor(cell, "rppd", 75.5, 150.0, 69, 0.5, rotation=1)
    y1, y2 = b2q[1] + 0.08, b2q[3] - 0.08
    counts = via(cell, b2q[0], y1, b2q[0] + 0.87, y2, "Metal1", "Metal4")
    # The bar keeps clear of B1's rail beside Q1, and widens over Q2's rows.
    narrow, wide_from = 79.0, 190.0
    via(cell, b2q[0] + 0.87, y1, narrow, wide_from - 0.4, "Metal3", "Metal4")
    via(cell, b2q[0] + 0.87, wide_from, A_B2Q[1], y2, "Metal3", "Metal4")
    centre = (y1 + y2) / 2
    stack("xcas_b2q", "xcas_b2q", "b2q/bar.rb2", counts)
    ladder("xcas_b2q", ["Metal3", "Metal4"], narrow - b2q[0], Q2_BAR + [(centre, "b2q/bar.rb2")])

    foot = (b2[2] - 0.97, b2[2])
    counts = via(cell, foot[0], y1, foot[1], y2, "Metal1", "Metal3")
    join = (176.0, 197.0)
    counts_up = via(cell, foot[0], y1, foot[1] + 0.1, y2, "Metal3", "Metal5")
    box(cell, "Metal5", 73.0, join[0], foot[1] + 0.1, join[1])
    # mean path from the foot, fed evenly along its length, to the join
    reach = ((join[0] - y1) ** 2 + (y2 - join[1]) ** 2) / (2 * (y2 - y1))
    stack("xcas_b2", "Rb2.0.xcas_b2", "b2/foot", counts + counts_up)
    wire("xcas_b2", "b2/foot", "xcas_b2", ["Metal2", "Metal3", "Metal4", "Metal5"], reach, foot[1] - foot[0])

    # IREF-off bleed in the gap between the columns
    device(cell, "rppd", 111.6, 36.2, w="0.5u", l="8.96u", b=1)
    box(cell, "Metal1", A_C1[1] - 0.6, 35.77, 111.62, 36.07)
    via(cell, A_C1[1] - 0.6, 35.62, A_C1[1], 36.22, "Metal1", "Metal2")
    box(cell, "Metal1", 112.76, 35.77, B_VEE + 0.3, 36.07)
    via(cell, B_VEE - 0.3, 35.62, B_VEE + 0.3, 36.22, "Metal1", "Metal2")

    # R1 alone, VCC at its head; B2 on Metal3 from its foot to R_b2's foot
    foot, head = resistor(cell, "rppd", R1_X, R1_Y, 1, R1_L)
    box(cell, "Metal1", foot[0], 226.3, foot[2], foot[3])
    via(cell, foot[0] + 0.04, 226.3, foot[2] - 0.04, 226.9, "Metal1", "Metal3")
    box(cell, "Metal3", foot[0] + 0.04, 226.3, b2[2] + 0.1, 226.9)
    box(cell, "Metal3", b2[0] - 0.1, 185.0, b2[2] + 0.1, 226.9)
    box(cell, "Metal1", head[0], head[1], head[2], 237.1)
    via(cell, head[0] + 0.04, 236.3, head[2] - 0.04, 237.1, "Metal1", "Metal5")
    box(cell, "Metal5", head[0] + 0.04, 236.3, head[2] - 0.04, 296.0)
    via(cell, head[0] - 0.6, 292.4, head[2] + 0.6, 296.0, "Metal5", "TopMetal1")

    # load: R_L to the LP pin, R_d to VCC
    out_l, lp = resistor(cell, "rsil", 100.0, 242.0, 8, 11.87)
    out_d, vcc = resistor(cell, "rppd", 110.2, 242.0, 2, 1.36)
    tap(cell, out_l, "Metal3")
    tap(cell, out_d, "Metal3")
    box(cell, "Metal3", out_l[0] + 0.04, 241.3, out_d[2] - 0.04, 242.1)
    tap(cell, lp, "Metal3")
    via(cell, 100.5, lp[1] - 0.12, 103.5, 300.0, "Metal3", "Metal5")
    tap(cell, vcc, "Metal5")
    box(cell, "Metal5", vcc[0] + 0.04, vcc[1] - 0.1, vcc[2] - 0.04, 296.0)
    via(cell, vcc[0] - 0.1, 292.4, vcc[2] + 0.1, 296.0, "Metal5", "TopMetal1")

    # OUT from Q2's collectors up to the load, and across to Q3's base
    box(cell, "Metal3", A_OUT[0], 215.0, A_OUT[1], 242.1)
    box(cell, "Metal3", A_OUT[0], 226.8, B_OUT + 0.3, 228.0)
    via(cell, B_OUT - 0.3, 226.8, B_OUT + 0.3, 228.0, "Metal2", "Metal3")
    rail(cell, "Metal2", B_OUT, 226.8, 231.0)

    # E1 from the array's emitter rail to C_byp's top plate
    box(cell, "TopMetal1", cbyp_top[0], cbyp_top[1], A_E1[1] - 0.5, E1_TOP)
    wire("E1", "E1/bypass", "Cbyp.0.E1", ["TopMetal1"], sum(A_E1) / 2 - (cbyp_top[0] + cbyp_top[2]) / 2,
         E1_TOP - cbyp_top[1])


# -- limiter -------------------------------------------------------------------
# Above column A's top dummy, at the array's pitch, one row holds both
# detectors, turned over so that their bases face K above them and their
# collectors face down: Q_d on the left over B1's riser, Q_f on the right, its
# collector strip ending on C1's branch, which rises past the dummy on Metal2
# alone, 1.5 um wide and 4 um from OUT. The bases are one Metal1 strip, joined
# to K under C_k; the emitters share a Metal3 and Metal4 strap that rises beside
# the VEE rail to C_vb3's bottom plate. C_k sits above Q_f, with R_k's four
# units and R_eo to its left and Q_o above them. X comes on Metal2 from the top
# of Qref's collector rail, K is joined on Metal5, Q_o's base meets VB3's
# TopMetal1.
LIM_Y = 232.45                   # the detectors' row: 0.89 um over the dummy's outline, as between rows
LIM_QD_X, LIM_QF_X = 80.5, 89.5
LIM_CK = (90.5, 236.9)           # C_k's MIM, clear of R_L on its right
LIM_QO = (84.0, 262.0)
LIM_RK_X, LIM_RK_Y = 82.3, 241.5
LIM_B1 = (83.25, 84.0)           # B1 on Metal4, 0.25 um from the B2Q bar
LIM_C1 = (A_C1[0], A_C1[0] + 1.5)  # C1's branch to Q_f, Metal2
LIM_K = (95.5, 96.5)             # K's via stack on Q_f's base strip
LIM_VEE = (76.4, 78.4)           # the emitters' riser, Metal3 and Metal4


def draw_limiter(cell):
    # Turned over, a device has its base strip at y + 1.02 to 1.26, its
    # collector strip at y - 1.46 to -1.02 (-1.25 to -1.01 for one unit) and
    # its emitter bar at y - 0.77 to 0.785.
    y, xd, xf = LIM_Y, LIM_QD_X, LIM_QF_X
    device(cell, "npn13G2", xd, y, mirror=True, Nx=1)
    device(cell, "npn13G2", xf, y, mirror=True, Nx=6)
    rd, rf = hbt_right(1), hbt_right(6)

    # emitters: cuts along both bars up to the strap, which Q_f's pulses of
    # several mA leave by; Q_d's bar also reaches the VEE rail on Metal2
    for x, right in ((xd, rd), (xf, rf)):
        via(cell, x - 0.825, y - 0.77, x + right - 0.1, y + 0.785, "Metal2", "Metal4")
    for metal in ("Metal3", "Metal4"):
        box(cell, metal, LIM_VEE[0], y - 0.77, xf + rf - 0.1, y + 0.785)
        box(cell, metal, LIM_VEE[0], y - 0.77, LIM_VEE[1], 250.0)
    box(cell, "Metal2", A_VEE - 0.3, y - 0.6, xd - 0.625, y + 0.6)

    # Q_f's collector: the strip doubled in width below itself, as Q1's, since
    # a held strong tone keeps it pulling C1 every cycle, then a link with two
    # rows of cuts onto C1's branch, which leaves the rail's top and passes the
    # top dummy's right end
    box(cell, "Metal1", xf - 0.925, y - 1.9, LIM_C1[1], y - 1.02)
    via(cell, LIM_C1[0], y - 1.9, LIM_C1[1], y - 1.02, "Metal1", "Metal2")
    box(cell, "Metal2", LIM_C1[0], row_y(len(A_ORDER) - 2) + 1.0, LIM_C1[1], y - 1.02)

    # Q_d's collector down to B1, which comes up on Metal4 beside Q2's rows
    box(cell, "Metal1", xd + rd - 0.2, y - 1.95, LIM_B1[1], y - 1.01)
    via(cell, LIM_B1[0], y - 1.95, LIM_B1[1], y - 1.25, "Metal1", "Metal4")
    box(cell, "Metal4", LIM_B1[0], 184.5, LIM_B1[1], y - 1.25)

    # bases: one Metal1 strip from Q_d's to Q_f's, and a stack up to K
    box(cell, "Metal1", xd + rd - 0.2, y + 1.02, xf - 0.775, y + 1.26)
    ck_top, ck_bottom = mim(cell, *LIM_CK, 8.0)
    box(cell, "Metal1", LIM_K[0], y + 1.02, LIM_K[1], y + 1.95)
    via(cell, LIM_K[0], y + 1.3, LIM_K[1], y + 1.95, "Metal1", "Metal5")
    box(cell, "Metal5", LIM_K[0], y + 1.3, LIM_K[1], ck_bottom[1] + 0.5)
    PROBES["xlim_k"] = ("Metal5", sum(LIM_K) / 2, y + 1.6)

    # C_k from OUT (TopMetal1) to K (Metal5)
    box(cell, "TopMetal1", ck_top[2] - 1.0, 237.5, A_OUT[1], 242.5)
    via(cell, A_OUT[0], 237.5, A_OUT[1], 242.5, "Metal3", "TopMetal1")

    # R_k: four units from X to K
    units = [resistor(cell, "rppd", LIM_RK_X + 2.2 * k, LIM_RK_Y, 0.5, 8.6) for k in range(4)]
    for (a, b), end in (((0, 1), 1), ((1, 2), 0), ((2, 3), 1)):
        first, second = units[a][end], units[b][end]
        box(cell, "Metal1", first[0], first[1], second[2], second[3])
    # X from the top of Qref's collector rail, on Metal2 beside C1
    tap(cell, units[0][0], "Metal2")
    rail(cell, "Metal2", A_IREF, 169.0, LIM_RK_Y - 1.4)
    box(cell, "Metal2", units[0][0][0] + 0.04, LIM_RK_Y - 2.0, A_IREF + 0.3, LIM_RK_Y - 1.4)
    box(cell, "Metal2", units[0][0][0] + 0.04, LIM_RK_Y - 2.0, units[0][0][2] - 0.04, LIM_RK_Y - 0.05)
    foot = units[3][0]
    tap(cell, foot, "Metal5")
    box(cell, "Metal5", foot[0] + 0.04, foot[1] - 0.1, ck_bottom[0] + 0.6, foot[3] + 0.1)

    # R_eo from VEE to SO
    vee, so = resistor(cell, "rppd", 80.5, 243.0, 0.5, 5.6)
    box(cell, "Metal1", A_VEE - 0.3, vee[1], vee[2], vee[3])
    via(cell, A_VEE - 0.3, vee[1] - 0.15, A_VEE + 0.3, vee[3] + 0.15, "Metal1", "Metal2")
    tap(cell, so, "Metal2")

    # Q_o: emitter to SO, base to VB3, collector to K down C_k's left edge
    x, y = LIM_QO
    device(cell, "npn13G2", x, y, Nx=1)
    right = hbt_right(1)
    box(cell, "Metal2", so[0] + 0.04, so[1] - 0.1, so[2] - 0.04, y + 0.6)
    box(cell, "Metal2", so[0] + 0.04, y - 0.6, x - 0.625, y + 0.6)
    PROBES["xlim_so"] = ("Metal2", (so[0] + 0.04 + x - 0.625) / 2, y)
    box(cell, "Metal1", x + right - 0.2, y - 1.26, x + 3.7, y - 1.02)
    via(cell, x + 2.0, y - 2.4, x + 3.7, y - 0.7, "Metal1", "TopMetal1")
    box(cell, "TopMetal1", x + 2.0, y - 2.4, x + 3.7, 274.0)
    box(cell, "Metal1", x + right - 0.2, y + 1.02, x + 5.5, y + 1.46)
    via(cell, x + 4.9, y + 0.94, x + 5.5, y + 1.54, "Metal1", "Metal5")
    box(cell, "Metal5", x + 4.9, y + 0.94, ck_bottom[0] + 0.7, y + 1.54)
    box(cell, "Metal5", ck_bottom[0] + 0.1, ck_bottom[3] - 0.2, ck_bottom[0] + 0.7, y + 1.54)


# -- follower --------------------------------------------------------------------
def draw_follower(cell):
    e3, eo = resistor(cell, "rppd", 125.0, 241.0, 50, 0.5)       # R_o
    via(cell, e3[0] + 0.04, e3[1] - 0.1, e3[2] - 0.04, e3[3] + 0.1, "Metal1", "Metal4")
    box(cell, "Metal4", e3[0] + 0.04, row_y(26) - 0.785, 138.0, e3[3] + 0.1)
    via(cell, eo[0] + 0.04, eo[1] - 0.1, eo[2] - 0.04, eo[3] + 0.1, "Metal1", "Metal5")
    box(cell, "Metal5", eo[0] + 0.04, eo[1] - 0.1, eo[2] - 0.04, 246.5)
    via(cell, eo[0] + 0.5, 243.0, eo[2] - 0.5, 246.5, "Metal5", "TopMetal1")

    cout_top, cout_bottom = mim(cell, 180.0, 238.0, 51.6)       # EO over RFOUT
    box(cell, "TopMetal1", eo[2] - 0.5, 243.0, cout_top[0] + 1.0, 246.5)
    box(cell, "Metal5", cout_bottom[2], 255.0, 300.0, 265.0)

    # Q3's collector plate to the VCC bus, round R_o: 9 mA at the most, so
    # Metal3 and Metal4 together past R_o's E3 strap
    y = row_y(B_ORDER.index("Q3"))
    riser = (176.0, 186.0)
    box(cell, "Metal3", XB + 17.0, y + 1.02, riser[1], y + Q3_PLATE)
    via(cell, 138.5, y + 1.02, riser[0], y + Q3_PLATE, "Metal3", "Metal4")
    via(cell, riser[0], y + 1.02, riser[1], 292.4, "Metal3", "Metal4")
    counts = via(cell, riser[0], 292.4, riser[1], 296.0, "Metal3", "TopMetal1")
    plate = Q3_PLATE - 1.02
    wire("VCC", "VCC/q3.plate", "VCC/q3.strap", ["Metal3"], 138.5 - (XB + hbt_right(10) / 2), plate)
    wire("VCC", "VCC/q3.strap", "VCC/q3.riser", ["Metal3", "Metal4"], sum(riser) / 2 - 138.5, plate)
    wire("VCC", "VCC/q3.riser", "VCC/q3.top", ["Metal3", "Metal4"], 292.4 - (y + 1.02 + plate / 2),
         riser[1] - riser[0])
    stack("VCC", "VCC/q3.top", "VCC/q3.bus", counts)
    wire("VCC", "VCC/q3.bus", "VCC", ["TopMetal1"], sum(riser) / 2 - VCC_PIN, 8.0)

    # port bleed, RFOUT to the VEE trunk on the right edge
    vee, rfout = resistor(cell, "rppd", 245.0, 244.0, 1, 3.6)
    tap(cell, rfout, "Metal5")
    box(cell, "Metal5", rfout[0] + 0.04, rfout[1] - 0.1, rfout[2] - 0.04, 255.0)
    tap(cell, vee, "Metal3")
    box(cell, "Metal3", vee[0] + 0.04, vee[1] - 0.1, 299.5, vee[3] + 0.1)

    # IREF-off bleed, from the sink's collectors to VEE
    device(cell, "rppd", 161.0, 36.2, w="0.5u", l="18.99u", b=1)
    box(cell, "Metal1", B_E3[1] - 0.6, 35.77, 161.48, 36.07)
    via(cell, B_E3[1] - 0.6, 35.62, B_E3[1], 36.22, "Metal1", "Metal2")
    via(cell, 161.72, 35.67, 162.14, 36.17, "Metal1", "Metal4")
    box(cell, "Metal4", R4_STRIP[1] - 0.5, 35.67, 162.14, 36.17)


# -- supply decoupling -----------------------------------------------------------
def draw_decap(cell):
    for x in (166.0, 233.0):
        for y in (15.0, 82.0):
            mim(cell, x, y, 65.1)                              # VCC over VSUP
    box(cell, "Metal5", 165.4, 14.4, 298.7, 147.7)
    box(cell, "TopMetal1", 170.0, 79.0, 294.0, 83.0)
    box(cell, "TopMetal1", 230.0, 20.0, 234.0, 142.0)
    box(cell, "TopMetal1", 285.0, 140.0, 297.5, 300.0)

    # R_sup damps the decoupling against the supply route
    vsup, vee = resistor(cell, "rppd", 175.0, 150.0, 37.8, 0.5)
    tap(cell, vsup, "Metal5")
    box(cell, "Metal5", vsup[0] + 0.04, 147.0, vsup[2] - 0.04, vsup[3] + 0.1)
    tap(cell, vee, "Metal4")
    box(cell, "Metal4", R4_STRIP[1] - 0.5, vee[1] - 0.1, vee[2] - 0.04, vee[3] + 0.1)


# -- equaliser -------------------------------------------------------------------
EQ_CB = (262.0, 219.0, 11.67)     # C_b, RFOUT to EQO
EQ_C = (240.0, 160.0, 18.3)       # C, EQC to EQG


def draw_equaliser(cell):
    # C_b: bottom plate up to RFOUT's strip, top plate out to EQO
    x, y, size = EQ_CB
    cb_top, cb_bottom = mim(cell, x, y, size)
    box(cell, "Metal5", x + 2.0, cb_bottom[3] - 0.2, x + 10.0, 255.2)
    box(cell, "TopMetal1", cb_top[2] - 1.0, 221.0, 281.0, 228.0)
    via(cell, 277.0, 221.0, 281.0, 228.0, "Metal5", "TopMetal1")
    box(cell, "Metal5", 277.0, 221.0, WIDTH, 228.0)

    # C: top plate out to EQC, bottom plate out to EQG
    x, y, size = EQ_C
    c_top, c_bottom = mim(cell, x, y, size)
    box(cell, "TopMetal1", c_top[2] - 1.0, 170.0, 268.0, 178.0)
    via(cell, 264.0, 170.0, 268.0, 178.0, "Metal5", "TopMetal1")
    box(cell, "Metal5", 264.0, 170.0, WIDTH, 178.0)
    box(cell, "Metal5", c_bottom[2] - 0.2, 160.0, WIDTH, 166.0)


# -- core ------------------------------------------------------------------------
WIDTH, HEIGHT = 300.0, 300.0


def draw_core():
    top = ly.create_cell("lna_core")
    for name, draw in (("array", draw_array), ("hpf", draw_hpf), ("bias", draw_bias),
                       ("cascode", draw_cascode), ("follower", draw_follower), ("limiter", draw_limiter),
                       ("equaliser", draw_equaliser)):
        block = ly.create_cell(name)
        draw(block)
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans()))
    draw_decap(top)

    # C_vb3, VB3 on TopMetal2 under the array and TopMetal1 over it
    cvb3_top, cvb3_bottom = mim(top, 30.0, 250.0, 36.5)
    box(top, "TopMetal2", 67.5, 13.0, B_VB3 + 1.0, 15.4)
    via(top, B_VB3 - 1.0, 13.0, B_VB3 + 1.0, 15.4, "Metal2", "TopMetal2")
    rail(top, "Metal2", B_VB3, 13.0, 30.4)
    rail(top, "Metal2", B_VB3, 217.0, 244.0)
    via(top, B_VB3 - 1.0, 240.0, B_VB3 + 1.0, 244.0, "Metal2", "TopMetal1")
    box(top, "TopMetal1", B_VB3 - 1.0, 240.0, B_VB3 + 1.0, 274.0)
    box(top, "TopMetal1", cvb3_top[2] - 1.0, 270.0, B_VB3 + 1.0, 274.0)
    box(top, "Metal5", cvb3_bottom[2], 249.4, LIM_VEE[1], 252.0)
    via(top, LIM_VEE[0], 249.4, LIM_VEE[1], 252.0, "Metal2", "Metal5")
    rail(top, "Metal2", A_VEE, 225.0, 252.0)

    # E1 down to its pin
    via(top, A_E1[0], 0.0, A_E1[1], row_y(1) - 1.6, "Metal4", "Metal5")

    # VEE along the lower edge, joined over E1 on TopMetal2 only, to keep
    # E1's capacitance to ground small
    box(top, "TopMetal2", 0.0, 0.0, WIDTH, 8.0)
    for x1, x2 in ((0.0, A_E1[0] - 1.5), (A_E1[1] + 1.5, WIDTH)):
        box(top, "Metal5", x1, 0.0, x2, 8.0)
        via(top, x1 + 0.5, 0.5, x2 - 0.5, 7.5, "Metal3", "Metal5")
        via(top, x1 + 1.0, 0.0, x1 + 9.0, 8.0, "Metal5", "TopMetal2")
    box(top, "Metal3", 296.0, 0.0, 299.5, 250.0)
    for x in (A_VEE, B_VEE):
        rail(top, "Metal2", x, 1.0, 40.0)
        via(top, x - 0.3, 1.0, x + 0.3, 7.0, "Metal2", "Metal3")
    # TopMetal2 brings VEE to the upper left, to C_vb3's bottom plate, which R_hf
    # and the limiter's emitters reach on Metal5
    via(top, 20.0, 1.0, 26.0, 7.0, "Metal5", "TopMetal2")
    box(top, "TopMetal2", 20.0, 1.0, 26.0, 262.0)
    via(top, 20.0, 254.0, 26.0, 262.0, "Metal5", "TopMetal2")
    box(top, "Metal5", 20.0, 254.0, cvb3_bottom[0] + 1.0, 262.0)
    device(top, "ptap1", 30.0, 2.0)
    via(top, 30.14, 2.14, 30.64, 2.64, "Metal1", "Metal3")

    # VCC along the upper edge
    box(top, "TopMetal1", 10.0, 292.0, WIDTH, HEIGHT)

    # ports
    pin(top, "Metal5", 0.0, 90.0, 2.0, 100.0, "RFIN")
    pin(top, "Metal5", 0.0, 114.5, 2.0, 121.4, "N1")
    pin(top, "TopMetal1", 0.0, 30.0, 2.0, 36.0, "IREF")
    pin(top, "Metal4", A_E1[0], 0.0, A_E1[1], 2.0, "E1")
    pin(top, "Metal5", A_E1[1] + 2.5, 0.0, A_E1[1] + 12.5, 2.0, "VEE")    # beside E1, for Le's return
    pin(top, "Metal3", 100.5, 298.0, 103.5, HEIGHT, "LP")
    pin(top, "TopMetal1", VCC_PIN - 5.0, 296.0, VCC_PIN + 5.0, HEIGHT, "VCC")
    pin(top, "Metal5", 298.0, 255.0, WIDTH, 265.0, "RFOUT")
    pin(top, "Metal5", 298.0, 221.0, WIDTH, 228.0, "EQO")
    pin(top, "Metal5", 298.0, 170.0, WIDTH, 178.0, "EQC")
    pin(top, "Metal5", 298.0, 160.0, WIDTH, 166.0, "EQG")

    # inner nets that the benches probe, named as in the flat extraction
    label(top, "Metal2", sum(A_C1) / 2, row_y(1) + 4.0, "c1")
    label(top, "Metal3", 110.0, 227.4, "out")
    label(top, "Metal2", sum(B_E3) / 2, row_y(2) + 4.0, "xfol_e3")
    label(top, "Metal3", R4_X - 1.0, row_y(1), "xfol_s4a")
    label(top, "Metal3", sum(A_ER) / 2, row_y(2), "xbias_er")
    # B1, K and SO, which the strong-signal benches probe, so that they keep their names in a
    # layout fault whose extraction no longer matches the cells (the limiter left out)
    label(top, "Metal4", sum(A_B1) / 2, row_y(1), "b1")
    for name, (metal, x, y) in sorted(PROBES.items()):
        label(top, metal, x, y, name)
    return top


def write_wires(path):
    """The wiring record beside the GDS, for the wired bench."""
    record = {"generator": "layout/lna_core.py", "cell": "lna_core", "devices": DEVICES, "elements": WIRES}
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    core = draw_core()
    ly.write(out)
    write_wires(os.path.splitext(out)[0] + ".wires.json")
    print(f"{out}: lna_core {core.dbbox().width():.1f} x {core.dbbox().height():.1f} um, {len(WIRES)} wires recorded")
