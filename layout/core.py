#!/usr/bin/env python3
import argparse
import json
import os
import subprocess
from pathlib import Path

import gdstk

# divider sizes
RING_NX = 4
TAIL_HALF_NX = 4
LOAD = ("16u", "4.86u")
LINE = ("4.7u", "7.00u")
SERIES = ("4u", "0.655u")
DEGENERATION = ("4u", "0.96u")
DEGENERATION_SHARED = ("8u", "2.19u")
DIODE_EMITTER = ("1u", "2.19u")
ISOLATION = ("1u", "2.04u")
TAIL_CAP = ("36.5u", "36.5u")
MIRROR_CAP = ("51.6u", "51.6u")
INJECTION_CAP = ("12.9u", "12.9u")

# trim dac sizes
UNIT = ("2u", "3u")
CASCODE = ("1.5u", "0.45u")
FIXED_UNIT = ("1.5u", "0.5u")
SWITCH_LENGTH = "0.45u"
SWITCH_WIDTHS = ("2u", "2u", "2u", "4u", "8u", "16u")
BIT_UNITS = (1, 2, 4, 8, 16, 32)
FIXED_UNITS = 40
REFERENCE_UNITS = 26
FIXED_REFERENCE_UNITS = 16
CASCODE_BIAS = ("2u", "3u")
CASCODE_BIAS_FINGERS = 6
REFERENCE_SINKS = 2
KICK_SENSE_UNITS = (8, 1)
KICK_SINKS = (("2u", "5u"), ("2u", "5u"))
KICK_DIODE = ("1u", "1u")
KICK_MIRROR = ("5u", "1u")
KICK_PULLS = (("6u", "1u"), ("2u", "2u"))
KICK_INVERTER = ("1u", "0.45u")
SINK = ("5u", "1u")
SINK_RESISTOR = ("1u", "7.42u")
SHIFTER_NMOS = ("4u", "0.45u")
LATCH_PMOS = ("0.5u", "1u")
LOGIC_NMOS = ("0.5u", "0.13u")
LOGIC_PMOS = ("1u", "0.13u")

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
FIXED_CELLS = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "substrate": (40, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ("m1", "m2", "m3", "m4", "m5", "tm1")
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}
LABEL_TYPE = 25


def um(value):
    return float(value.rstrip("u"))


class Drawing:
    def __init__(self, library, name):
        self.cell = library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=number, datatype=datatype))

    def wire(self, layer, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{layer} wire from {(xa, ya)} to {(xb, yb)} is not straight")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, text, layer, x, y):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=LABEL_TYPE))

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (x, y)))

    def cuts(self, cut, x0, y0, x1, y1, size, space, margin):
        pitch = size + space
        columns = max(1, int((x1 - x0 - 2 * margin + space) // pitch))
        rows = max(1, int((y1 - y0 - 2 * margin + space) // pitch))
        left = (x0 + x1 - columns * pitch + space) / 2
        bottom = (y0 + y1 - rows * pitch + space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * pitch), snap(bottom + row * pitch)
                self.box(cut, x, y, x + size, y + size)

    def via(self, x, y, low, high, width=0.6, height=0.6):
        """Pads on every metal from low to high, with cuts between them."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for level in levels:
            grow = 0.6 if level in ("m5", "tm1") and "tm1" in levels else 0
            self.box(level, x - width / 2 - grow, y - height / 2 - grow, x + width / 2 + grow, y + height / 2 + grow)
        for level in levels[:-1]:
            cut = CUTS[level]
            if cut == "tv1":
                self.cuts(cut, x - width / 2, y - height / 2, x + width / 2, y + height / 2, 0.42, 0.42, 0.0)
            else:
                self.cuts(cut, x - width / 2, y - height / 2, x + width / 2, y + height / 2, 0.19, 0.26, 0.06)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("m2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def contacts(self, x0, y0, x1, y1):
        self.cuts("cont", x0, y0, x1, y1, 0.16, 0.2, 0.07)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Part:
    """A placed device and the boxes of its terminals, in the cell's coordinates."""

    def __init__(self, drawing, cell, x, y, pins):
        x, y = snap(x), snap(y)
        drawing.place(cell, x, y)
        self.pins = {name: (x + x0, y + y0, x + x1, y + y1) for name, (x0, y0, x1, y1) in pins.items()}

    def pin(self, name):
        return self.pins[name]

    def centre(self, name):
        x0, y0, x1, y1 = self.pins[name]
        return ((x0 + x1) / 2, (y0 + y1) / 2)


def shapes_by_layer(cell, layer):
    number, datatype = LAYERS[layer]
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)]


def box_tuple(bounds):
    (x0, y0), (x1, y1) = bounds
    return (x0, y0, x1, y1)


class Kit:
    """Device cells: the kit's fixed npn13G2 and PCell variants written by KLayout."""

    def __init__(self, library, folder, variants):
        self.library = library
        self.folder = folder
        self.cells = {}
        self.pins = {}
        self.sizes = {name: (variant["params"].get("w"), variant["params"].get("l")) for name, variant in variants.items()}
        self.generate(variants)
        self.load(FIXED_CELLS, "npn13G2", "npn13G2_fixed", "npn13G2")
        self.single = "npn13G2_fixed"
        self.ring = f"npn_nx{RING_NX}"
        self.tail = f"npn_nx{TAIL_HALF_NX}"

    def generate(self, variants):
        self.folder.mkdir(parents=True, exist_ok=True)
        request = self.folder / "request.json"
        request.write_text(json.dumps({"folder": str(self.folder.resolve()), "variants": variants}, indent=1))
        script = Path(__file__).with_name("pcells.py")
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"request={request.resolve()}"], check=True, env=environment)
        for name, variant in variants.items():
            self.load(self.folder / f"{name}.gds", name, name, variant["pcell"])

    def load(self, path, source_name, name, kind):
        source = gdstk.read_gds(str(path))
        found = next(cell for cell in source.cells if cell.name == source_name)
        cell = gdstk.Cell(name)
        for polygon in found.get_polygons():
            cell.add(polygon)
        for label in found.get_labels():
            cell.add(label)
        self.library.add(cell)
        self.cells[name] = cell
        self.pins[name] = terminals(cell, kind)


def terminals(cell, kind):
    metal1 = sorted((box_tuple(bounds) for bounds in shapes_by_layer(cell, "m1")), key=lambda box: (box[1], box[0]))
    if kind == "npn13G2":
        wide = [box for box in metal1 if box[2] - box[0] > 1.5]
        return {"c": wide[-1], "b": wide[0], "e": box_tuple(shapes_by_layer(cell, "m2")[0])}
    if kind == "rppd":
        return {"minus": metal1[0], "plus": metal1[-1]}
    if kind == "cmim":
        return {"top": box_tuple(shapes_by_layer(cell, "tm1")[0]), "bottom": box_tuple(shapes_by_layer(cell, "m5")[0])}
    if kind in ("pmos", "nmos", "pmosHV", "nmosHV"):
        strips = sorted(metal1, key=lambda box: box[0])
        gate = box_tuple(shapes_by_layer(cell, "poly")[0])
        return {"s": strips[0], "d": strips[-1], "g": gate}
    raise ValueError(kind)


def resistor(size):
    width, length = size
    return {"pcell": "rppd", "params": {"w": width, "l": length, "b": 0}}


def capacitor(size):
    width, length = size
    return {"pcell": "cmim", "params": {"w": width, "l": length}}


def npn(emitters):
    return {"pcell": "npn13G2", "params": {"Nx": emitters}}


def mos(kind, size, fingers=1):
    width, length = size
    return {"pcell": kind, "params": {"w": width, "l": length, "ng": fingers}}


def key(prefix, size):
    return prefix + "_" + "_".join(value.rstrip("u").replace(".", "p") for value in size)


def ptap(drawing, x0, y0, x1, y1):
    drawing.box("activ", x0, y0, x1, y1)
    drawing.box("substrate", x0, y0, x1, y1)
    drawing.box("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    drawing.contacts(x0, y0, x1, y1)
    drawing.box("m1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)


def length(points):
    return sum(abs(xb - xa) + abs(yb - ya) for (xa, ya), (xb, yb) in zip(points, points[1:]))


# divider floorplan in um; x = 0 is the I-Q axis, with the I stage on the left and the Q stage mirrored on the right
INNER, OUTER = 10.0, 30.0
SERIES_X = 20.0
NPN_WIDTH = 6.7
LEG = 3.0
GAP = 1.6
TRACK = 0.4
TAIL_ROW = -74.0


def resistor_column(draw, kit, name, x, bottom, count):
    """Segments stacked upwards from bottom, centred on x, joined in series on Metal1."""
    width, size = um(kit.sizes[name][0]), um(kit.sizes[name][1])
    stack = [Part(draw, kit.cells[name], x - width / 2, bottom + k * (size + GAP), kit.pins[name]) for k in range(count)]
    for lower, upper in zip(stack, stack[1:]):
        draw.box("m1", lower.pin("plus")[0], lower.pin("plus")[1], lower.pin("plus")[2], upper.pin("minus")[3])
    return stack


def stub(draw, pin, x, y):
    """A Metal1 stub from the middle of a terminal to (x, y), and a via to Metal2 there."""
    draw.wire("m1", [(x, (pin[1] + pin[3]) / 2), (x, y)], 0.5)
    draw.via(x, y, "m1", "m2")


def divider(library, kit):
    draw = Drawing(library, "divider")
    ring, single, half = kit.ring, kit.single, kit.tail
    offset = 1.85 * (RING_NX - 1) / 2
    labels = {}

    # ring transistors, mirrored about the axis
    columns = {"xq1": -OUTER, "xq2": -INNER, "xq3": OUTER, "xq4": INNER}
    devices = {name: Part(draw, kit.cells[ring], x - offset, 0, kit.pins[ring]) for name, x in columns.items()}
    collectors = {"xq1": "i_n", "xq2": "i_p", "xq3": "q_n", "xq4": "q_p"}

    # loads, three segments from vcc down to each collector
    load, line = key("rppd", LOAD), key("rppd", LINE)
    sources = {}
    for name, x in columns.items():
        stack = resistor_column(draw, kit, load, x, 5.5, 3)
        collector = devices[name].pin("c")
        bottom = stack[0].pin("minus")
        draw.box("m1", x - 3.7, collector[1], x + 3.7, bottom[3])
        sources[collectors[name]] = (x - LEG if x > 0 else x + LEG, 3.2)
        labels[collectors[name]] = ("m1", x, (collector[3] + bottom[1]) / 2)
        top = stack[-1].pin("plus")
    draw.box("m1", -OUTER - 7.98, top[1], OUTER + 7.98, top[3] + 0.7)
    labels["vcc"] = ("m1", 0, top[3] + 0.3)

    # delay lines, three segments under each transistor with the last one at its base
    line_size = um(LINE[1])
    line_leg = min(LEG, um(LINE[0]) / 2 - 0.1)  # the route lands inside the line's end contact
    line_top = -3.33 - 1.0 - (line_size + 0.61)
    line_bottom = line_top - 2 * (line_size + GAP)
    feeds = {"xq1": "q_n", "xq2": "q_p", "xq3": "i_p", "xq4": "i_n"}
    targets = {}
    for name, x in columns.items():
        stack = resistor_column(draw, kit, line, x, line_bottom, 3)
        draw.box("m1", x - 3.7, stack[-1].pin("plus")[1], x + 3.7, devices[name].pin("b")[3])
        end = stack[0].pin("minus")
        targets[feeds[name]] = (x + line_leg if x > 0 else x - line_leg, (end[1] + end[3]) / 2)

    # cross-over routes from each collector to the far end of a line on the other side
    # a track below both ends adds twice its depth, so the routes with the shorter span run deeper and all come out equal
    # the ring's odd inversion makes the I routes span what the Q routes do only on average, and i_n's leg is moved
    # outwards so that no two tracks coincide
    sources["i_n"] = (sources["i_n"][0] - 2.0, sources["i_n"][1])
    spans = {net: abs(targets[net][0] - sources[net][0]) for net in sources}
    rise = sources["i_p"][1] + targets["i_p"][1]
    first = line_bottom - 0.61 - 1.2
    total = rise + max(spans.values()) - 2 * first
    routes = {}
    for net, (xs, ys) in sources.items():
        xd, yd = targets[net]
        track = (rise + spans[net] - total) / 2
        routes[net] = [(xs, ys), (xs, track), (xd, track), (xd, yd)]
        draw.via(xs, ys, "m1", "m3")
        draw.via(xd, yd, "m1", "m3")
        draw.wire("m3", routes[net][0:2], TRACK)
        draw.wire("m2", routes[net][1:3], TRACK)
        draw.wire("m3", routes[net][2:4], TRACK)
        draw.via(xs, track, "m2", "m3")
        draw.via(xd, track, "m2", "m3")
    lengths = {net: length(points) for net, points in routes.items()}
    if max(lengths.values()) - min(lengths.values()) > 0.01:
        raise SystemExit(f"divider: cross-over routes differ in length: {lengths}")
    tracks = sorted(points[1][1] for points in routes.values())
    if min(b - a for a, b in zip(tracks, tracks[1:])) < 0.95:
        raise SystemExit(f"divider: cross-over tracks are too close: {tracks}")
    kit.route_lengths = lengths

    # emitters of each stage, down to its series collector resistor
    series = key("rppd", SERIES)
    emitter = devices["xq1"].pin("e")
    draw.box("m2", devices["xq1"].pin("e")[0], emitter[1], devices["xq2"].pin("e")[2], emitter[3])
    draw.box("m2", devices["xq4"].pin("e")[0], emitter[1], devices["xq3"].pin("e")[2], emitter[3])
    series_parts = {}
    for side, x in (("a", -SERIES_X), ("b", SERIES_X)):
        part = Part(draw, kit.cells[series], x - um(SERIES[0]) / 2, tracks[0] - 3.6, kit.pins[series])
        top_y = part.centre("plus")[1]
        draw.via(x, 0, "m2", "m3")
        draw.wire("m3", [(x, 0), (x, top_y)], TRACK)
        draw.via(x, top_y, "m1", "m3")
        series_parts[side] = part

    # tail row: halves of both tails around the mirror diodes, dummies at the ends, every device abutting the next
    y = TAIL_ROW
    small_width, half_width = NPN_WIDTH, NPN_WIDTH + 1.85 * (TAIL_HALF_NX - 1)
    diode_x, b_x = small_width / 2, small_width + half_width / 2
    a_x, dummy_x = b_x + half_width, small_width + 2 * half_width + small_width / 2
    rail = dummy_x + 8.45
    row = [("dummy_left", single, -dummy_x), ("xqa_1", half, -a_x), ("xqb_1", half, -b_x), ("xqda", single, -diode_x),
           ("xqdb", single, diode_x), ("xqb_2", half, b_x), ("xqa_2", half, a_x), ("dummy_right", single, dummy_x)]
    shift = 1.85 * (TAIL_HALF_NX - 1) / 2
    tail = {name: Part(draw, kit.cells[cell], x - (shift if cell == half else 0), y, kit.pins[cell]) for name, cell, x in row}
    centres = {name: x for name, _, x in row}
    collector_tracks = {"a": y + 4.0, "b": y + 5.0}
    base_tracks = {"a": y - 4.5, "b": y - 5.5}
    emitter_tracks = {"a": y - 7.5, "b": y - 8.5}
    for side in "ab":
        part = series_parts[side]
        stub(draw, part.pin("minus"), part.centre("minus")[0], collector_tracks[side])
    for name in ("xqa_1", "xqa_2", "xqb_1", "xqb_2"):
        part, side, x = tail[name], name[2], centres[name]
        stub(draw, part.pin("c"), x, collector_tracks[side])
        stub(draw, part.pin("b"), x, base_tracks[side])
        draw.via(x, y, "m2", "m3")
        draw.wire("m3", [(x, y), (x, emitter_tracks[side])], TRACK)
        draw.via(x, emitter_tracks[side], "m3", "m4")
    draw.wire("m2", [(-a_x, collector_tracks["a"]), (a_x, collector_tracks["a"])], TRACK)
    draw.wire("m2", [(-b_x, collector_tracks["b"]), (SERIES_X, collector_tracks["b"])], TRACK)
    draw.wire("m4", [(-a_x, emitter_tracks["a"]), (a_x, emitter_tracks["a"])], TRACK)
    draw.wire("m4", [(-b_x, emitter_tracks["b"]), (b_x, emitter_tracks["b"])], TRACK)

    # mirror diodes with collector tied to base on the outer side, and dummies tied to the substrate
    straps = {}
    for name, outward in (("xqda", -1), ("xqdb", 1), ("dummy_left", -1), ("dummy_right", 1)):
        part, x = tail[name], centres[name]
        strap = x + outward * 1.6
        inner = x + outward * (0.0 if name.startswith("dummy") else 0.9)
        for pin in ("b", "c"):
            draw.box("m1", min(inner, strap), part.pin(pin)[1], max(inner, strap), part.pin(pin)[3])
        draw.wire("m1", [(strap, part.pin("b")[1] + 0.15), (strap, part.pin("c")[3] - 0.15)], 0.4)
        straps[name] = strap
        if name.startswith("dummy"):
            draw.box("m1", min(x, strap), y - 0.4, max(x, strap), y + 0.4)
            tie = x + outward * 3.85
            ptap(draw, tie - 0.4, y - 3.0, tie + 0.4, y + 3.0)
            draw.wire("m1", [(strap, y), (outward * rail, y)], 0.6)
            draw.via(outward * rail, y, "m1", "m3")

    # degeneration, diode emitter and isolation resistors
    low = y - 12.5
    small = {}
    for name, size, x in (("xrea", DEGENERATION, -10.0), ("xreb", DEGENERATION, 10.0), ("xrda", DIODE_EMITTER, -diode_x),
                          ("xrdb", DIODE_EMITTER, diode_x), ("xria", ISOLATION, -SERIES_X), ("xrib", ISOLATION, SERIES_X)):
        cell = key("rppd", size)
        small[name] = Part(draw, kit.cells[cell], x - um(size[0]) / 2, low, kit.pins[cell])
    sc, dc, itail = low - 1.5, low - 2.5, low - 3.5
    for name, side in (("xrea", "a"), ("xreb", "b")):
        part = small[name]
        x, top_y = part.centre("plus")
        draw.via(x, top_y, "m1", "m3")
        draw.wire("m3", [(x, top_y), (x, emitter_tracks[side])], TRACK)
        draw.via(x, emitter_tracks[side], "m3", "m4")
        stub(draw, part.pin("minus"), x, sc)
    for name, diode in (("xrda", "xqda"), ("xrdb", "xqdb")):
        part = small[name]
        x, top_y = part.centre("plus")
        draw.via(x, y, "m2", "m3")
        draw.wire("m3", [(x, y), (x, top_y)], TRACK)
        draw.via(x, top_y, "m1", "m3")
        stub(draw, part.pin("minus"), x, dc)
    for name, side, diode, edge in (("xria", "a", "xqda", -rail - 1.5), ("xrib", "b", "xqdb", rail + 1.5)):
        part = small[name]
        x, _ = part.centre("plus")
        stub(draw, part.pin("plus"), x, base_tracks[side])
        stub(draw, part.pin("minus"), x, itail)
        strap = straps[diode]
        draw.wire("m2", [(edge, itail), (strap, itail)], TRACK)
        draw.via(strap, itail, "m2", "m3")
        draw.wire("m3", [(strap, itail), (strap, y)], TRACK)
        draw.via(strap, y, "m1", "m3")
        labels["itail_" + side] = ("m2", edge + (0.5 if edge < 0 else -0.5), itail)
    draw.wire("m2", [(-12.0, sc), (10.0, sc)], TRACK)
    draw.wire("m2", [(-diode_x, dc), (24.0, dc)], TRACK)

    # shared degeneration and diode resistors on the axis
    shared, diode_shared = key("rppd", DEGENERATION_SHARED), key("rppd", DIODE_EMITTER)
    xrec = Part(draw, kit.cells[shared], -um(DEGENERATION_SHARED[0]) / 2, low - 7.0, kit.pins[shared])
    xrdc = Part(draw, kit.cells[diode_shared], -um(DIODE_EMITTER[0]) / 2, low - 11.3, kit.pins[diode_shared])
    vss = low - 13.1
    stub(draw, xrec.pin("plus"), 0, sc)
    top_y = xrdc.centre("plus")[1]
    draw.via(0, top_y, "m1", "m3")
    draw.wire("m3", [(0, top_y), (0, dc)], TRACK)
    draw.via(0, dc, "m2", "m3")
    stub(draw, xrec.pin("minus"), -3.0, vss)
    stub(draw, xrdc.pin("minus"), 0, vss)
    draw.wire("m2", [(-rail, vss), (rail, vss)], 0.8)
    labels["vss"] = ("m2", 0, vss)

    # capacitors: the two shared ones on the axis, injection ones at the sides
    tail_cap, mirror_cap, injection = key("cmim", TAIL_CAP), key("cmim", MIRROR_CAP), key("cmim", INJECTION_CAP)
    edge = vss - 2.4
    size = um(TAIL_CAP[0])
    xce = Part(draw, kit.cells[tail_cap], -size / 2, edge - 0.6 - size, kit.pins[tail_cap])
    edge = xce.pin("bottom")[1] - 4.0
    size = um(MIRROR_CAP[0])
    xcdc = Part(draw, kit.cells[mirror_cap], -size / 2, edge - 0.6 - size, kit.pins[mirror_cap])
    bottom = xcdc.pin("bottom")[1]
    for part, x, net in ((xce, -12.0, sc), (xcdc, 24.0, dc)):
        plate_top = part.pin("bottom")[3]
        pad = plate_top + 1.5
        draw.via(x, net, "m2", "m3")
        draw.wire("m3", [(x, net), (x, pad)], TRACK)
        draw.via(x, pad, "m3", "tm1")
        draw.wire("tm1", [(x, pad), (x, part.pin("top")[3] - 1.0)], 1.8)
        middle = (part.pin("bottom")[1] + part.pin("bottom")[3]) / 2
        for outward in (-1, 1):
            draw.box("m5", outward * rail, middle - 1.0, part.pin("bottom")[0 if outward < 0 else 2], middle + 1.0)
            draw.via(outward * rail, middle, "m3", "m5")
    for outward in (-1, 1):
        draw.wire("m3", [(outward * rail, bottom), (outward * rail, y + 3.0)], 0.8)
        draw.via(outward * rail, vss, "m2", "m3")
    size = um(INJECTION_CAP[0])
    for name, side, outward, port in (("xcca", "a", -1, "inj_p"), ("xccb", "b", 1, "inj_n")):
        left = -rail - 18.0 if outward < 0 else rail + 18.0 - size
        part = Part(draw, kit.cells[injection], left, base_tracks[side] - size / 2, kit.pins[injection])
        inner = part.pin("bottom")[2] if outward < 0 else part.pin("bottom")[0]
        draw.box("m5", inner, base_tracks[side] - 0.4, outward * (rail + 2.5), base_tracks[side] + 0.4)
        draw.via(outward * (rail + 2.5), base_tracks[side], "m2", "m5")
        labels[port] = ("tm1", *part.centre("top"))
    draw.wire("m2", [(-rail - 2.5, base_tracks["a"]), (a_x, base_tracks["a"])], TRACK)
    draw.wire("m2", [(-b_x, base_tracks["b"]), (rail + 2.5, base_tracks["b"])], TRACK)

    for port in PORTS["divider"]:
        layer, x, y_label = labels[port]
        draw.label(port, layer, x, y_label)
    return draw


# trim dac floorplan: the unit arrays on top, the switches, level shifters and reference in rows below them, and one
# Metal3 riser for each net that leaves its row, in a bank on the right
# the fixed halves and their reference form the upper array, the bits and theirs the lower one
FIXED_COLUMNS = 24
BIT_COLUMNS = 19
PITCH = 2.0
TRACK_PITCH = 0.7
RISER_PITCH = 1.0
# bias and supply nets take the first tracks of a channel, a free slot away from nets that switch, and the
# two tails, which move apart when the code changes, are a free slot apart
QUIET = {"vcc", "vss", "vdd_logic", "ib", "vp", "vc", "vf"}


def centroid_order(counts, rows, columns):
    """{(row, column): group}, point-symmetric about the centre, each group spread from the centre outwards."""
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    mirror = {cell: (rows - 1 - cell[0], columns - 1 - cell[1]) for cell in cells}
    centre = [cell for cell in cells if mirror[cell] == cell]
    odd = [group for group, count in counts.items() if count % 2]
    if len(odd) > len(centre):
        raise SystemExit(f"trim_dac: {odd} have odd unit counts, and the array has {len(centre)} centre cell")
    half = sorted((cell for cell in cells if cell < mirror[cell]),
                  key=lambda cell: ((cell[0] - (rows - 1) / 2) ** 2 + ((cell[1] - (columns - 1) / 2) / 1.5) ** 2, cell))
    pairs = {group: count // 2 for group, count in counts.items()}
    if sum(pairs.values()) > len(half):
        raise SystemExit("trim_dac: the array is too small for its units")
    left = dict(pairs)
    order = {cell: group for cell, group in zip(centre, odd)}
    for cell in half:
        waiting = [group for group in pairs if left[group]]
        if not waiting:
            break
        group = max(waiting, key=lambda group: (left[group] / pairs[group], pairs[group]))
        left[group] -= 1
        order[cell] = order[mirror[cell]] = group
    return order


class Channels:
    """Metal2 tracks for each net in a channel, and the Metal3 risers that join a net's tracks."""

    def __init__(self, draw):
        self.draw = draw
        self.taps = []  # (channel, net, x, terminal y)
        self.channels = {}  # name: (top y, downward)
        self.fixed = []  # (net, x, y): a track or pad that must reach the net's riser
        self.risers = {}

    def channel(self, name, edge, downward):
        self.channels[name] = (edge, downward)

    def tap(self, name, net, x, y):
        self.taps.append((name, net, x, y))

    def middle(self, net):
        xs = [x for _, each, x, _ in self.taps if each == net]
        return (min(xs) + max(xs)) / 2

    def tracks(self):
        found = {}
        for name, (edge, downward) in self.channels.items():
            nets = sorted({net for channel, net, *_ in self.taps if channel == name}, key=lambda net: (net not in QUIET, net))
            slot = 0
            for k, net in enumerate(nets):
                if k and ((net not in QUIET and nets[k - 1] in QUIET) or (net == "itail_b" and "itail_a" in nets)):
                    slot += 1
                found[name, net] = edge - (1.0 + slot * TRACK_PITCH) * (1 if downward else -1)
                slot += 1
        return found

    def route(self, bank, ports, local=()):
        """Risers in the bank, except for the nets in local, whose risers stand beside their own devices."""
        draw, tracks = self.draw, self.tracks()
        spread = {}
        for (name, net), y in tracks.items():
            spread.setdefault(net, []).append(name)
        wanted = sorted({net for net, names in spread.items() if len(names) > 1} | {net for net, *_ in self.fixed} | set(ports),
                        key=lambda net: (net not in ports, ports.index(net) if net in ports else 0, net))
        beside = [net for net in wanted if net in local and net not in ports]
        wanted = [net for net in wanted if net not in beside]
        self.risers = {net: bank + k * RISER_PITCH for k, net in enumerate(wanted)}
        # a local riser stands over the middle of its net's taps, at least a riser pitch from the one before it
        last = None
        for net in sorted(beside, key=lambda net: self.middle(net)):
            x = snap(self.middle(net))
            if last is not None and x < last + RISER_PITCH:
                x = snap(last + RISER_PITCH)
            if x > bank - RISER_PITCH:
                raise SystemExit(f"trim_dac: the riser of {net} reaches the bank")
            self.risers[net] = last = x
        for (name, net), y in tracks.items():
            xs = [x for channel, each, x, _ in self.taps if channel == name and each == net]
            if net in self.risers:
                xs.append(self.risers[net])
                draw.via(self.risers[net], y, "m2", "m3", 0.4, 0.4)
            draw.wire("m2", [(min(xs), y), (max(xs), y)], 0.3)
        for channel, net, x, y in self.taps:
            track = tracks[channel, net]
            draw.wire("m1", [(x, y), (x, track)], 0.3)
            draw.via1(x, track)
        ends = {}
        for net, x in self.risers.items():
            ys = [y for (name, each), y in tracks.items() if each == net] + [y for each, _, y in self.fixed if each == net]
            ends[net] = (min(ys), max(ys))
            draw.wire("m3", [(x, min(ys)), (x, max(ys))], 0.4)
        for net, x, y in self.fixed:
            draw.wire("m2", [(x, y), (self.risers[net], y)], 0.3)
            draw.via(self.risers[net], y, "m2", "m3", 0.4, 0.4)
        return ends


def gate_contact(draw, gate, top, upward=True):
    """A poly head beyond the gate's end with one contact, and its Metal1 pad; returns the pad's centre."""
    x0, y0, x1, y1 = gate
    x = (x0 + x1) / 2
    sign = 1 if upward else -1
    start = top + sign * 0.18
    head = (top + sign * 0.25, top + sign * 0.65)
    draw.box("poly", x0, start - sign * 0.01, x1, head[0] + sign * 0.01)
    draw.box("poly", min(x0, x - 0.2), min(head), max(x1, x + 0.2), max(head))
    middle = (head[0] + head[1]) / 2
    draw.box("cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    draw.box("m1", x - 0.15, middle - 0.13, x + 0.15, middle + 0.13)
    return x, middle


def ntap(drawing, x0, y0, x1, y1):
    drawing.box("activ", x0, y0, x1, y1)
    drawing.contacts(x0, y0, x1, y1)
    drawing.box("m1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)


class Band:
    """One unit array: its groups, source and cascode sizes, columns and source gate net."""

    def __init__(self, groups, source, cascode, columns, gate):
        self.groups, self.columns, self.gate = groups, columns, gate
        self.source, self.cascode = key("pmosHV", source), key("pmosHV", cascode)
        self.source_width, self.cascode_width = um(source[0]), um(cascode[0])
        self.rows = -(-sum(groups.values()) // columns)
        self.order = centroid_order(groups, self.rows, columns)


def unit_array(draw, kit, channels, bands, nets):
    """Current sources over cascodes, one unit of each a column, in common-centroid order inside a ring of dummies.

    The bands are stacked downwards, each with its own ring of dummies, and share the cascode gate net vc.
    """
    names = [group for band in bands for group in band.groups]
    risers = {group: -2.0 - k * RISER_PITCH for k, group in enumerate(names)}
    plan = [(band, local) for band in bands for local in range(band.rows + 2)]
    sources = {}
    top, widest = 0.0, 0.0
    for row, (band, local) in enumerate(plan):
        source, cascode = band.source, band.cascode
        reach = max(kit.pins[cell]["d"][2] for cell in (source, cascode))
        pitch = max(PITCH, snap(reach + 0.95, 0.05))
        right = (band.columns + 1) * pitch + max(1.2, reach + 0.1)
        widest = max(widest, right)
        ntap(draw, -0.6, top - 0.5, right + 1.0, top)
        channels.fixed.append(("vcc", right + 0.6, top - 0.25))
        draw.via(right + 0.6, top - 0.25, "m1", "m2")
        source_y = top - 1.3 - band.source_width
        cascode_y = source_y - 8.1 - band.cascode_width
        s_tracks = {group: source_y - 1.6 - k * TRACK_PITCH for k, group in enumerate(band.groups)}
        # the reference's cascode drain is the band's gate net, so its track comes first, next to the static
        # cascode bar, two free slots keep it from the tracks that move when the code changes, and one more
        # keeps the fixed halves' two tails apart
        slots = sorted(band.groups, key=lambda group: nets[group][1] != band.gate)
        c_tracks = {group: cascode_y - 1.6 - (k + 2 * (k > 0) + (nets[group][1] == "itail_b")) * TRACK_PITCH
                    for k, group in enumerate(slots)}
        active_row = 0 < local <= band.rows
        placed = {}
        for column in range(band.columns + 2):
            x = column * pitch
            group = band.order.get((local - 1, column - 1)) if active_row and 0 < column <= band.columns else None
            upper = Part(draw, kit.cells[source], x, source_y, kit.pins[source])
            lower = Part(draw, kit.cells[cascode], x, cascode_y, kit.pins[cascode])
            s, d, g = upper.pin("s"), upper.pin("d"), upper.pin("g")
            draw.box("m1", s[0], s[3], s[2], top - 0.25)

            # dummies: gate, drain and source on vcc, each cascode linked to the source above it
            if group is None:
                draw.box("m1", d[0], d[3], d[2], top - 0.25)
                for part in (upper, lower):
                    ps, pd, pg = part.pin("s"), part.pin("d"), part.pin("g")
                    gx, gy = gate_contact(draw, pg, pg[1] + 0.18, upward=False)
                    draw.box("m1", gx - 0.15, gy - 0.13, pd[2], gy + 0.13)
                    draw.box("m1", pd[0], gy - 0.13, pd[2], pd[1] + 0.1)
                ls, ld = lower.pin("s"), lower.pin("d")
                link = (d[0] + d[2]) / 2
                draw.box("m1", ls[0], ls[3] - 0.05, max(ld[2], link + 0.1), ls[3] + 0.3)
                draw.wire("m1", [(link, d[1] - 0.3), (link, ls[3] + 0.2)], 0.2)
                continue

            # units: gates down to the row's poly bar, drains and sources to the group's tracks
            for part, bar_y in ((upper, source_y), (lower, cascode_y)):
                pg = part.pin("g")
                draw.box("poly", pg[0], bar_y - 0.9, pg[2], pg[1] + 0.01)
            ds = (d[0] + d[2]) / 2
            draw.wire("m1", [(ds, d[1]), (ds, s_tracks[group])], 0.16)
            draw.via1(ds, s_tracks[group])
            ls, ld = lower.pin("s"), lower.pin("d")
            cs, cd = (ls[0] + ls[2]) / 2, (ld[0] + ld[2]) / 2
            draw.wire("m1", [(cs, ls[3]), (cs, s_tracks[group])], 0.16)
            draw.via1(cs, s_tracks[group])
            draw.wire("m1", [(cd, ld[1]), (cd, c_tracks[group])], 0.16)
            draw.via1(cd, c_tracks[group])
            placed.setdefault(group, []).extend((ds, cs, cd))

        # poly bars contacted beyond the right-hand dummies
        if active_row:
            first = pitch + 0.3
            for bar_y, net in ((source_y, band.gate), (cascode_y, "vc")):
                y0, y1 = bar_y - 1.15, bar_y - 0.85
                end = right + 1.4
                draw.box("poly", first, y0, end + 0.25, y1)
                draw.box("poly", end - 0.25, (y0 + y1) / 2 - 0.25, end + 0.25, (y0 + y1) / 2 + 0.25)
                draw.box("cont", end - 0.08, (y0 + y1) / 2 - 0.08, end + 0.08, (y0 + y1) / 2 + 0.08)
                draw.box("m1", end - 0.2, (y0 + y1) / 2 - 0.2, end + 0.2, (y0 + y1) / 2 + 0.2)
                draw.via(end, (y0 + y1) / 2, "m1", "m2", 0.4, 0.4)
                channels.fixed.append((net, end, (y0 + y1) / 2))
            # tracks only in the rows that hold their group and only as far as its units, because full tracks in every
            # row loaded the cascode drains of the small bits with 0.25 pF, which slowed the drawn DAC's steps
            for group in band.groups:
                if group not in placed:
                    continue
                riser = risers[group]
                draw.wire("m2", [(riser, s_tracks[group]), (max(placed[group]) + 0.15, s_tracks[group])], 0.3)
                draw.via(riser, s_tracks[group], "m2", "m3", 0.4, 0.4)
                draw.wire("m2", [(min(placed[group]) - 0.15, c_tracks[group]), (right, c_tracks[group])], 0.3)
                channels.fixed.append((nets[group][1], right, c_tracks[group]))
                sources.setdefault(group, []).append(s_tracks[group])
        top -= 1.3 + band.source_width + 8.1 + band.cascode_width + 7.9

    # the source-drain nodes of each group, joined across the rows on the left
    for group in names:
        draw.wire("m3", [(risers[group], min(sources[group])), (risers[group], max(sources[group]))], 0.4)
    bottom = top + 7.0
    draw.box("nwell", -2.0 - len(names) * RISER_PITCH, 1.0, widest + 2.2, bottom)
    draw.box("tgo", -2.0 - len(names) * RISER_PITCH, 1.0, widest + 2.2, bottom)
    return bottom, widest + 2.2


def device_row(draw, kit, channels, name, entries, x, y, gap=1.4):
    """Devices side by side with their bottoms at y: gates and upper ends to the channel above, the rest below."""
    top, left = y, x
    for cell, nets in entries:
        if cell in ("ptap", "ntap"):
            (ptap if cell == "ptap" else ntap)(draw, x, y, x + 0.8, y + 0.8)
            channels.tap(name + "_down", nets, x + 0.4, y + 0.4)
            x += 0.8 + gap
            top = max(top, y + 0.8)
            continue
        pins = kit.pins[cell]
        low = min(box[1] for box in pins.values())
        part = Part(draw, kit.cells[cell], x - min(box[0] for box in pins.values()) + 0.1, y - low if "plus" in pins else y, pins)
        if "g" in nets:
            gate = part.pin("g")
            gx, gy = gate_contact(draw, gate, gate[3] - 0.18)
            channels.tap(name + "_up", nets["g"], gx, gy)
            top = max(top, gy + 0.3)
            for terminal in ("s", "d"):
                strip = part.pin(terminal)
                channels.tap(name + "_down", nets[terminal], (strip[0] + strip[2]) / 2, strip[1])
        else:
            plus, minus = part.pin("plus"), part.pin("minus")
            channels.tap(name + "_up", nets["plus"], (plus[0] + plus[2]) / 2, (plus[1] + plus[3]) / 2)
            channels.tap(name + "_down", nets["minus"], (minus[0] + minus[2]) / 2, (minus[1] + minus[3]) / 2)
            top = max(top, plus[3])
        x = max(box[2] for box in part.pins.values()) + gap
    return left, x, top


def dac_rows():
    bits = range(len(BIT_UNITS))
    switches = [key("pmosHV", (width, SWITCH_LENGTH)) for width in SWITCH_WIDTHS]
    latch, bias = key("pmosHV", LATCH_PMOS), key("pmosHV", CASCODE_BIAS)
    shifter, sink = key("nmosHV", SHIFTER_NMOS), key("nmosHV", SINK)
    logic_n, logic_p, sink_resistor = key("nmos", LOGIC_NMOS), key("pmos", LOGIC_PMOS), key("rppd", SINK_RESISTOR)
    pmos_row = [("ntap", "vcc")]
    for bit in bits:
        pmos_row += [(switches[bit], {"d": "itail_a", "g": f"hb{bit}", "s": f"c{bit}"}),
                     (switches[bit], {"d": "itail_b", "g": f"h{bit}", "s": f"c{bit}"}),
                     (latch, {"d": f"h{bit}", "g": f"hb{bit}", "s": "vcc"}),
                     (latch, {"d": f"hb{bit}", "g": f"h{bit}", "s": "vcc"})]
        pmos_row.append(("ntap", "vcc"))
    pmos_row += [(bias, {"d": "vc", "g": "vc", "s": "vcc"})] * CASCODE_BIAS_FINGERS + [("ntap", "vcc")]
    unit = key("pmosHV", UNIT)
    for node, units in zip(("vp", "vc"), KICK_SENSE_UNITS):
        for count in range(units):
            pmos_row.append((unit, {"d": f"{node}_sense", "g": node, "s": "vcc"}))
            if count % 4 == 3:
                pmos_row.append(("ntap", "vcc"))
    pmos_row += [("ntap", "vcc"), (key("pmosHV", KICK_DIODE), {"d": "vp_sense", "g": "vp_sense", "s": "vcc"}),
                 (key("pmosHV", KICK_MIRROR), {"d": "vp_boost", "g": "vp_sense", "s": "vcc"}),
                 (key("pmosHV", KICK_INVERTER), {"d": "vc_kick", "g": "vc_sense", "s": "vcc"}), ("ntap", "vcc")]
    nmos_row = [("ptap", "vss")]
    for bit in bits:
        nmos_row += [(shifter, {"d": f"hb{bit}", "g": f"code{bit}", "s": "vss"}), (shifter, {"d": f"h{bit}", "g": f"cb{bit}", "s": "vss"})]
        if bit % 2:
            nmos_row.append(("ptap", "vss"))
    copies = [("ib", "sn0")] + [("vp", f"sn1{'ab'[k]}") for k in range(REFERENCE_SINKS)] + [("vc", "sn2"), ("vf", "sn3")]
    for k, (drain, source) in enumerate(copies):
        nmos_row.append((sink, {"d": drain, "g": "ib", "s": source}))
        if k % 2:
            nmos_row.append(("ptap", "vss"))
    nmos_row.append(("ptap", "vss"))
    vp_sink, vc_sink = (key("nmosHV", size) for size in KICK_SINKS)
    vp_pull, vc_pull = (key("nmosHV", size) for size in KICK_PULLS)
    nmos_row += [(vp_sink, {"d": "vp_sense", "g": "ib", "s": "vss"}),
                 (key("nmosHV", KICK_DIODE), {"d": "vp_boost", "g": "vp_boost", "s": "vss"}),
                 (vp_pull, {"d": "vp", "g": "vp_boost", "s": "vss"}), ("ptap", "vss"),
                 (vc_sink, {"d": "vc_sense", "g": "ib", "s": "vss"}),
                 (key("nmosHV", KICK_INVERTER), {"d": "vc_kick", "g": "vc_sense", "s": "vss"}),
                 (vc_pull, {"d": "vc", "g": "vc_kick", "s": "vss"}), ("ptap", "vss")]
    logic_row = [("ptap", "vss")] + [(logic_n, {"d": f"cb{bit}", "g": f"code{bit}", "s": "vss"}) for bit in bits] + [("ptap", "vss")]
    logic_pmos = [(logic_p, {"d": f"cb{bit}", "g": f"code{bit}", "s": "vdd_logic"}) for bit in bits] + [("ntap", "vdd_logic")]
    resistor_row = [(sink_resistor, {"plus": source, "minus": "vss"}) for _, source in copies] + [("ptap", "vss")]
    return [pmos_row], [nmos_row], [logic_row, logic_pmos], [resistor_row]


def row_height(kit, parts):
    scratch = Drawing(gdstk.Library(), "scratch")
    channels = Channels(scratch)
    x, top = 0.0, 0.0
    for part in parts:
        _, x, row_top = device_row(scratch, kit, channels, "scratch", part, x, 0.0)
        top = max(top, row_top)
    return top


def trim_dac(library, kit):
    draw = Drawing(library, "trim_dac")
    channels = Channels(draw)
    bits = {f"b{bit}": units for bit, units in enumerate(BIT_UNITS)}
    bits.update(ref=REFERENCE_UNITS)
    fixed = {"fa": FIXED_UNITS, "fb": FIXED_UNITS, "fref": FIXED_REFERENCE_UNITS}
    nets = {f"b{bit}": (f"s{bit}", f"c{bit}") for bit in range(len(BIT_UNITS))}
    nets.update(fa=("fa", "itail_a"), fb=("fb", "itail_b"), fref=("rf", "vf"), ref=("r0", "vp"))
    bands = [Band(fixed, FIXED_UNIT, CASCODE, FIXED_COLUMNS, "vf"), Band(bits, UNIT, CASCODE, BIT_COLUMNS, "vp")]
    bottom, array_right = unit_array(draw, kit, channels, bands, nets)
    kit.bands = bands

    rows_below = dict(zip(("p", "n", "l", "r"), dac_rows()))
    cursor, widest = bottom - 2.0, array_right
    for name, parts in rows_below.items():
        entries = [entry for part in parts for entry in part]
        up = {wiring.get("g", wiring.get("plus")) for _, wiring in entries if isinstance(wiring, dict)}
        down = {net for _, wiring in entries for terminal, net in (wiring.items() if isinstance(wiring, dict) else [("tap", wiring)])
                if terminal not in ("g", "plus")}
        height = row_height(kit, parts)
        low = cursor - (1.0 + (len(up) + 2) * TRACK_PITCH) - height
        channels.channel(name + "_up", low + height, downward=False)
        channels.channel(name + "_down", low - 1.0, downward=True)
        x = 0.0
        for part in parts:
            left, x, top = device_row(draw, kit, channels, name, part, x, low)
            if name == "p":
                draw.box("nwell", left - 1.2, low - 1.2, x, top + 1.0)
                draw.box("tgo", left - 1.2, low - 1.2, x, top + 1.0)
            elif name == "n":
                draw.box("tgo", left - 0.6, low - 0.8, x - 0.8, top + 0.8)
            elif part[-1][0] == "ntap":
                draw.box("nwell", left - 0.6, low - 0.7, x - 0.8, top + 0.5)
            x += 1.0
        widest = max(widest, x)
        cursor = low - 1.0 - (1.0 + (len(down) + 2) * TRACK_PITCH) - 1.0

    bank = widest + 1.0
    # the switch gate lines and the shifters' second inputs stay beside their bit's devices: routed to the bank they
    # carried 114 to 151 fF each on the extraction and ran beside the bias tracks (doc/notes/trim_dac_drawn_settling.rst)
    local = {f"{net}{bit}" for net in ("h", "hb", "cb") for bit in range(len(BIT_UNITS))}
    ends = channels.route(bank, PORTS["trim_dac"], local)
    for port in PORTS["trim_dac"]:
        draw.label(port, "m3", channels.risers[port], ends[port][1])
    return draw


# the trim DAC's risers stand in this order, with the reference between static nets and the two tails apart
PORTS = {
    "divider": ("vcc", "vss", "inj_p", "inj_n", "itail_a", "itail_b", "i_p", "i_n", "q_p", "q_n"),
    "trim_dac": ("code0", "code1", "code2", "code3", "code4", "code5", "vdd_logic", "itail_a", "vss", "ib", "vcc", "itail_b"),
}


def divider_variants():
    variants = {f"npn_nx{RING_NX}": npn(RING_NX), f"npn_nx{TAIL_HALF_NX}": npn(TAIL_HALF_NX)}
    for size in (LOAD, LINE, SERIES, DEGENERATION, DEGENERATION_SHARED, DIODE_EMITTER, ISOLATION):
        variants[key("rppd", size)] = resistor(size)
    for size in (TAIL_CAP, MIRROR_CAP, INJECTION_CAP):
        variants[key("cmim", size)] = capacitor(size)
    return variants


def dac_variants():
    variants = {key("pmosHV", UNIT): mos("pmosHV", UNIT), key("pmosHV", CASCODE): mos("pmosHV", CASCODE),
                key("pmosHV", FIXED_UNIT): mos("pmosHV", FIXED_UNIT),
                key("pmosHV", CASCODE_BIAS): mos("pmosHV", CASCODE_BIAS),
                key("pmosHV", LATCH_PMOS): mos("pmosHV", LATCH_PMOS), key("nmosHV", SHIFTER_NMOS): mos("nmosHV", SHIFTER_NMOS),
                key("nmosHV", SINK): mos("nmosHV", SINK), key("nmos", LOGIC_NMOS): mos("nmos", LOGIC_NMOS),
                key("pmos", LOGIC_PMOS): mos("pmos", LOGIC_PMOS), key("rppd", SINK_RESISTOR): resistor(SINK_RESISTOR)}
    for width in SWITCH_WIDTHS:
        variants[key("pmosHV", (width, SWITCH_LENGTH))] = mos("pmosHV", (width, SWITCH_LENGTH))
    for size in (KICK_INVERTER, KICK_DIODE, KICK_MIRROR):
        variants[key("pmosHV", size)] = mos("pmosHV", size)
    for size in (KICK_INVERTER, KICK_DIODE, *KICK_SINKS, *KICK_PULLS):
        variants[key("nmosHV", size)] = mos("nmosHV", size)
    return variants


def main():
    parser = argparse.ArgumentParser(description="draws the divider and the trim DAC of sorrel-quad")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--cells", nargs="*", default=["divider", "trim_dac"])
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(library, out / "pcells", divider_variants() | dac_variants())

    if "divider" in arguments.cells:
        cell = divider(library, kit).cell
        write(cell, out / "divider.gds")
        print("divider: cross-over routes " + ", ".join(f"{net} {value:.2f} um" for net, value in sorted(kit.route_lengths.items())))
    if "trim_dac" in arguments.cells:
        write(trim_dac(library, kit).cell, out / "trim_dac.gds")
        for band in kit.bands:
            for row in range(band.rows):
                print("trim_dac: " + " ".join(f"{band.order.get((row, column), '-'):>4}" for column in range(band.columns)))
            print("trim_dac:")


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for each in [cell] + cell.dependencies(True):
        library.add(each)
    library.write_gds(str(path))


if __name__ == "__main__":
    main()
