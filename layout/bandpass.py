#!/usr/bin/env python3
# Band-pass biquad layout

import os
import pathlib
import subprocess
import sys

import gdstk

# Device sizes of the drawn cells, as the kit's PCells take them (device, w, l)
SIZES = {
    "eminus": {
        "xp1": ("pmos", "2u", "20u"),
        "xp2": ("pmos", "2u", "20u"),
        "xp3": ("pmosHV", "24u", "6u"),
        "xn1": ("nmosHV", "10u", "10u"),
        "xn2": ("nmosHV", "20u", "2u"),
        "xn3": ("nmosHV", "20u", "2u"),
    },
    "eplus": {
        "xp1": ("pmos", "2u", "20u"),
        "xp2": ("pmos", "2u", "20u"),
        "xp3": ("pmosHV", "24u", "6u"),
        "xn1": ("nmosHV", "10u", "10u"),
    },
    "bandpass": {
        "xn0": ("pmosHV", "28.9u", "14u"),
        "unit": ("cmim", "48.2u", "48.2u"),
    },
    "ties": {
        "ptap": ("ptap1", "1u", "1u"),
    },
}

# Instances that override their cell's sizes in the band-pass netlist
INSTANCE_SIZES = {
    "xfb": {
        "xn1": ("nmosHV", "9u", "10u"),
    },
    "xfw": {
        "xn2": ("nmosHV", "40u", "4u"),
        "xn3": ("nmosHV", "40u", "4u"),
    },
}

# Instances of the band-pass and the nets on their ports (vp, vm, out)
CELLS = [
    ("xin", "eminus", "v1", "vin", "v1"),
    ("xfb", "eplus", "v1", "v2", "v1"),
    ("xdmp", "eminus", "v1", "vdc", "v1"),
    ("xn0", "source", None, None, None),
    ("xfw", "eminus", "v2", "v1", "v2"),
    ("xref", "eplus", "v2", "vdc", "v2"),
]
PORTS = ["vdd", "gnd", "vin", "v1", "vdc", "vbn", "vbp"]

# Channel buses on Metal3, from the slices down to the capacitor array
BUSES = ["vdd", "gnd", "vbn", "vbp", "vdc", "vin", "v1", "v2"]

# Capacitor array: 7 x 6 units, the outer ring dummies, C2 at the four centre positions
COLUMNS, ROWS = 7, 6
PITCH = 52.0
C2_UNITS = {(2, 2), (2, 3), (4, 2), (4, 3)}
BORDER = 4.0

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GRID = 0.005

LAYERS = {
    "activ": 1, "poly": 5, "cont": 6, "nsd": 7, "m1": 8, "m2": 10, "psd": 14, "via1": 19, "via2": 29,
    "m3": 30, "nwell": 31, "mim": 36, "tgo": 44, "via3": 49, "m4": 50, "via4": 66, "m5": 67,
    "topvia1": 125, "tm1": 126, "vmim": 129, "topvia2": 133, "tm2": 134,
}
LABEL = 25

# Cut size and pad sizes of each via, lower pad then upper pad
VIAS = {
    "via1": ("m1", "m2", 0.19, 0.30, 0.40),
    "via2": ("m2", "m3", 0.19, 0.40, 0.40),
    "via3": ("m3", "m4", 0.19, 0.40, 0.40),
    "via4": ("m4", "m5", 0.19, 0.40, 0.40),
    "topvia1": ("m5", "tm1", 0.42, 1.00, 1.64),
    "topvia2": ("tm1", "tm2", 0.90, 2.00, 2.00),
}

WIRE = 0.3
TRACK_PITCH = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(name="bandpass", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.devices = {}

    def rect(self, layer, x0, y0, x1, y1):
        low = (snap(min(x0, x1)), snap(min(y0, y1)))
        high = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.add(gdstk.rectangle(low, high, layer=LAYERS[layer], datatype=0))

    def hwire(self, layer, x0, x1, y, width=WIRE):
        self.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def vwire(self, layer, x, y0, y1, width=WIRE):
        self.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def via(self, kind, x, y):
        lower, upper, cut, lower_pad, upper_pad = VIAS[kind]
        self.rect(kind, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        self.rect(lower, x - lower_pad / 2, y - lower_pad / 2, x + lower_pad / 2, y + lower_pad / 2)
        self.rect(upper, x - upper_pad / 2, y - upper_pad / 2, x + upper_pad / 2, y + upper_pad / 2)

    def label(self, text, layer, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer], texttype=LABEL))

    def place(self, key, x, y):
        device = self.devices[key]
        self.top.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
        return Placed(device, snap(x), snap(y))


class Device:
    """A PCell read back from KLayout, with the geometry the wiring needs."""

    def __init__(self, cell):
        self.cell = cell
        polygons = {}
        for polygon in cell.polygons:
            polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        body = polygons.get((LAYERS["activ"], 0)) or polygons[(LAYERS["mim"], 0)]
        active = max(body, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        self.x0, self.y0 = active[0]
        self.x1, self.y1 = active[1]
        gates = polygons.get((LAYERS["poly"], 0), [])
        self.poly = (min(box[0][0] for box in gates), max(box[1][0] for box in gates)) if gates else None
        strips = polygons.get((LAYERS["m1"], 0), [((self.x0, self.y0), (self.x1, self.y1))])
        self.left = min(box[0][0] for box in strips)
        self.right = max(box[1][0] for box in strips)


class Placed:
    def __init__(self, device, x, y):
        self.device = device
        self.x, self.y = x, y
        self.bottom, self.top = y + device.y0, y + device.y1
        self.left_edge, self.right_edge = x + device.x0, x + device.x1
        self.middle = (self.bottom + self.top) / 2
        self.strip_left = x + device.left
        self.strip_right = x + device.right
        if device.poly:
            self.poly = (x + device.poly[0], x + device.poly[1])


def draw_pcells(drawing):
    """Let KLayout draw each device type and size once, one after another, then read them."""
    folder = BUILD / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    kit = pathlib.Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment["KLAYOUT_PATH"] = str(kit)
    wanted = {}
    for group in [*SIZES.values(), *INSTANCE_SIZES.values()]:
        for device, width, length in group.values():
            name = f"{device}_w{width}_l{length}".replace(".", "p")
            wanted[(device, width, length)] = name
    made = {}
    for (device, width, length), name in wanted.items():
        path = folder / f"{name}.gds"
        print(f"layout: drawing {device} w={width} l={length}", flush=True)
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"), "-rd", f"device={device}",
                        "-rd", f"w={width}", "-rd", f"l={length}", "-rd", f"name={name}", "-rd", f"out={path}"],
                       check=True, env=environment, stdout=subprocess.DEVNULL)
        source = gdstk.read_gds(str(path))
        cell = next(cell for cell in source.cells if cell.name == name)
        drawing.library.add(cell)
        made[(device, width, length)] = Device(cell)
    for group, members in SIZES.items():
        for role, size in members.items():
            drawing.devices[f"{group}.{role}"] = made[size]

    # Give each E cell instance its own set, its cell's sizes unless it overrides them
    for name, kind, *_ in CELLS:
        if kind in SIZES:
            for role, size in SIZES[kind].items():
                drawing.devices[f"{name}.{role}"] = made[INSTANCE_SIZES.get(name, {}).get(role, size)]

    # Well ties: a short one, and one as tall as each feedback pmos so that none of its P+ lies 20 um from a tie
    drawing.devices["ties.ntap"] = well_tie(drawing, "ntap_l1", 1.0)
    for kind in ("eminus", "eplus"):
        height = drawing.devices[f"{kind}.xp3"].y1 - drawing.devices[f"{kind}.xp3"].y0
        drawing.devices[f"ties.ntap_{kind}"] = well_tie(drawing, f"ntap_{kind}", height)


def well_tie(drawing, name, length):
    """N+ well tie of 1 um by length, drawn here: the kit's ntap1 cell adds an nBuLay square that isolates
    the well it sits in from the well of the device beside it."""
    cell = gdstk.Cell(name)
    width = 1.0
    box = lambda layer, x0, y0, x1, y1: cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                                               layer=LAYERS[layer]))
    box("activ", 0, 0, width, length)
    box("nwell", -0.24, -0.24, width + 0.24, length + 0.24)
    box("m1", 0.08, 0.03, width - 0.08, length - 0.03)
    columns = int((width - 0.16 - 0.16) / 0.34) + 1
    rows = int((length - 0.16 - 0.16) / 0.34) + 1
    x_first = (width - (columns - 1) * 0.34 - 0.16) / 2
    y_first = (length - (rows - 1) * 0.34 - 0.16) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x_first + column * 0.34, y_first + row * 0.34
            box("cont", x, y, x + 0.16, y + 0.16)
    drawing.library.add(cell)
    return Device(cell)


def gate_contact(drawing, placed, side):
    """Poly extension with contacts and a Metal1 bar beside the channel; returns the bar's y."""
    sign = 1 if side == "above" else -1
    edge = placed.top if side == "above" else placed.bottom
    start, stop = placed.poly
    drawing.rect("poly", start, edge, stop, edge + sign * 0.62)
    count = max(1, min(6, int((stop - start - 0.4 + 0.34) / 0.5)))
    first = (start + stop) / 2 - (count - 1) * 0.25
    for index in range(count):
        x = first + index * 0.5
        drawing.rect("cont", x - 0.08, edge + sign * 0.30, x + 0.08, edge + sign * 0.46)
    drawing.rect("m1", first - 0.13, edge + sign * 0.25, first + (count - 1) * 0.5 + 0.13, edge + sign * 0.51)
    return snap(edge + sign * 0.38), first - 0.13, first + (count - 1) * 0.5 + 0.13


class Slice:
    """Vertical Metal2 tracks of one cell, each reached from its devices by Metal1 jogs."""

    def __init__(self, drawing, columns):
        self.drawing = drawing
        self.columns = columns
        self.spans = {}

    def reach(self, net, y):
        x = self.columns[net]
        self.drawing.via("via1", x, y)
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def strip(self, net, placed, side, y=None):
        y = placed.middle if y is None else y
        x = self.columns[net]
        if side == "left":
            self.drawing.rect("m1", x - 0.15, y - 0.15, placed.strip_left + 0.16, y + 0.15)
        else:
            self.drawing.rect("m1", placed.strip_right - 0.16, y - 0.15, x + 0.15, y + 0.15)
        self.reach(net, y)

    def bar(self, net, y, start, stop):
        x = self.columns[net]
        self.drawing.rect("m1", min(x - 0.15, start), y - 0.13, max(x + 0.15, stop), y + 0.13)
        self.drawing.rect("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.reach(net, y)

    def finish(self, buses, bus_y):
        for net, (low, high) in self.spans.items():
            x = self.columns[net]
            if net in buses:
                low = bus_y[buses[net]]
                self.drawing.via("via2", x, low)
            self.drawing.vwire("m2", x, low - 0.2, high + 0.2)


def cell_width(drawing, name, kind):
    """Width of an instance's devices, from its left device edge to its right one."""
    if kind == "source":
        return drawing.devices["bandpass.xn0"].x1
    device = {role: drawing.devices[f"{name}.{role}"] for role in SIZES[kind]}
    width = max(device["xp1"].x1, device["xp2"].x1, device["xp3"].x1 + 2.0, device["xn1"].x1)
    if "xn2" in device:
        width = max(width, device["xn2"].x1 + 0.6 + device["xn3"].x1)
    return width


def e_cell(drawing, name, kind, left, base, nets, bus_y):
    """One E+ or E- cell: feedback pmos, the matched exponential pair, the sink and the E- mirror."""
    sizes = SIZES[kind]
    right = left + cell_width(drawing, name, kind)
    columns = {"s": left - 1, "vm": left - 2, "vp": left - 3, "vbn": left - 4, "gnd": left - 5,
               "m": right + 1, "d": right + 2, "out": right + 3, "vdd": right + 4}
    wires = Slice(drawing, columns)
    vp, vm, out = nets
    y = base
    hv = []

    # Mirror pair, sources on the left as drawn, tied down to a substrate tie below them and to a second one on
    # their left at mid-height, so that no part of their N+ lies more than 20 um from a tie (xfw's pair is 40 um
    # tall)
    if "xn2" in sizes:
        mirror = drawing.devices[f"{name}.xn2"]
        gap = 0.6
        middle = left + mirror.x1 + gap / 2
        tie = drawing.place("ties.ptap", middle - 0.5, y)
        y += 2.6
        xn2 = drawing.place(f"{name}.xn2", left, y)
        xn3 = drawing.place(f"{name}.xn3", left + mirror.x1 + gap, y)
        for device in (xn2, xn3):
            drawing.rect("m1", device.strip_left, tie.middle, device.strip_left + 0.16, device.bottom + 0.1)
        drawing.rect("m1", columns["gnd"] - 0.15, tie.middle - 0.15, xn3.strip_left + 0.16, tie.middle + 0.15)
        wires.reach("gnd", tie.middle)
        bar_y, start, _ = gate_contact(drawing, xn2, "above")
        gate_contact(drawing, xn3, "above")
        drawing.rect("m1", xn2.strip_right - 0.16, xn2.top - 0.1, xn2.strip_right, bar_y + 0.13)
        wires.bar("m", bar_y, start, xn3.poly[1])
        wires.strip("out", xn3, "right")
        side = drawing.place("ties.ptap", left - 2.3, xn2.middle - 0.5)
        drawing.rect("m1", side.x + 0.5, xn2.middle - 0.15, xn2.strip_left + 0.16, xn2.middle + 0.15)  # to the source
        hv += [(xn2, 0.6), (xn3, 0.6)]
        y = xn2.top + 2.0
    else:
        y += 2.0

    # Sink with its substrate tie on the left
    xn1 = drawing.place(f"{name}.xn1", left, y)
    bar_y, start, stop = gate_contact(drawing, xn1, "below")
    wires.bar("vbn", bar_y, start, stop)
    drawing.place("ties.ptap", left - 2.3, xn1.middle - 0.5)
    wires.strip("gnd", xn1, "left")
    wires.strip("d", xn1, "right")
    hv.append((xn1, 1.0))
    y = xn1.top + 3.0

    # Exponential pair in one well on the shared source, with the well tie between them
    xp1 = drawing.place(f"{name}.xp1", left, y)
    bar_y, start, stop = gate_contact(drawing, xp1, "below")
    wires.bar("vp", bar_y, start, stop)
    wires.strip("s", xp1, "left")
    wires.strip("d", xp1, "right")
    ntap = drawing.place("ties.ntap", left + (xp1.right_edge - xp1.left_edge) / 2 - 0.5, xp1.top + 1.0)
    wires.strip("s", ntap, "left")
    xp2 = drawing.place(f"{name}.xp2", left, xp1.top + 3.0)
    bar_y, start, stop = gate_contact(drawing, xp2, "above")
    wires.bar("vm", bar_y, start, stop)
    wires.strip("s", xp2, "left")
    wires.strip("m" if "xn2" in sizes else "out", xp2, "right")
    well_right = max(xp1.right_edge, xp2.right_edge) + 0.31
    drawing.rect("nwell", left - 0.31, xp1.bottom - 0.31, well_right, xp2.top + 0.31)

    # Feedback device in its own well on vdd
    xp3 = drawing.place(f"{name}.xp3", left, xp2.top + 4.0)
    bar_y, start, stop = gate_contact(drawing, xp3, "below")
    wires.bar("d", bar_y, start, stop)
    wires.strip("s", xp3, "left")
    ntap = drawing.place(f"ties.ntap_{kind}", xp3.right_edge + 1.0, xp3.bottom)
    drawing.rect("m1", xp3.strip_right - 0.16, xp3.bottom, ntap.x + 0.5, xp3.top)
    wires.strip("vdd", ntap, "right", xp3.middle)
    drawing.rect("nwell", left - 0.31, xp3.bottom - 0.31, ntap.x + 1.24, max(xp3.top, ntap.top) + 0.31)

    # Thick oxide over every hv device and its gate extensions
    drawing.rect("tgo", left - 0.6, min(device.bottom - margin for device, margin in hv),
                 max(device.right_edge for device, _ in hv) + 0.6, max(device.top for device, _ in hv) + 0.6)

    buses = {"vdd": "vdd", "gnd": "gnd", "vbn": "vbn", "vp": vp, "vm": vm, "out": out}
    wires.finish(buses, bus_y)


def source_cell(drawing, left, base, bus_y):
    """The hv pmos I0 source that sets the damping, with its well tie on the left."""
    right = left + cell_width(drawing, "xn0", "source")
    columns = {"vdd": left - 4, "vbp": left - 5, "v1": right + 1}
    wires = Slice(drawing, columns)
    xn0 = drawing.place("bandpass.xn0", left, base + 2.0)
    bar_y, start, stop = gate_contact(drawing, xn0, "below")
    wires.bar("vbp", bar_y, start, stop)
    ntap = drawing.place("ties.ntap", left - 2.5, xn0.middle - 0.5)
    wires.strip("vdd", xn0, "left")
    wires.strip("v1", xn0, "right")
    drawing.rect("nwell", ntap.x - 0.7, xn0.bottom - 1.0, xn0.right_edge + 0.62, xn0.top + 0.62)
    drawing.rect("tgo", xn0.left_edge - 0.62, xn0.bottom - 1.0, xn0.right_edge + 0.62, xn0.top + 0.62)
    wires.finish({"vdd": "vdd", "vbp": "vbp", "v1": "v1"}, bus_y)


def capacitor_array(drawing):
    """C1 and C2 units on one Metal5 sheet (gnd), top plates joined on TopMetal2 lines."""
    unit = drawing.devices["bandpass.unit"]
    size = unit.x1 - unit.x0
    width = (COLUMNS - 1) * PITCH + size
    height = (ROWS - 1) * PITCH + size
    drawing.rect("m5", -BORDER, -BORDER, width + BORDER, height + BORDER)

    # Two TopMetal2 lines over each inner column, mirrored about the centre column
    offsets = (0.3 * size, 0.7 * size)
    centre = (COLUMNS - 1) // 2
    lines = {"v1": [], "v2": []}
    for column in range(1, COLUMNS - 1):
        if column < centre:
            nets = ("v1", "v2")
        elif column > centre:
            nets = ("v2", "v1")
        else:
            nets = ("v1", "v1")
        for offset, net in zip(offsets, nets):
            lines[net].append((column, column * PITCH + offset))

    # Units, dummies tied to the sheet through a tab on their outer side
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = column * PITCH, row * PITCH
            drawing.place("bandpass.unit", x, y)
            centre_x, centre_y = x + size / 2, y + size / 2
            inner = 0 < column < COLUMNS - 1 and 0 < row < ROWS - 1
            if inner:
                net = "v2" if (column, row) in C2_UNITS else "v1"
                line = next(position for owner, position in lines[net] if owner == column)
                drawing.via("topvia2", line, centre_y)
                continue
            if column == 0:
                drawing.rect("tm1", x + 0.16 - 2.44, centre_y - 0.82, x + 0.66, centre_y + 0.82)
                drawing.via("topvia1", x + 0.16 - 1.56, centre_y)
            elif column == COLUMNS - 1:
                drawing.rect("tm1", x + size - 0.66, centre_y - 0.82, x + size - 0.16 + 2.44, centre_y + 0.82)
                drawing.via("topvia1", x + size - 0.16 + 1.56, centre_y)
            elif row == 0:
                drawing.rect("tm1", centre_x - 0.82, y + 0.16 - 2.44, centre_x + 0.82, y + 0.66)
                drawing.via("topvia1", centre_x, y + 0.16 - 1.56)
            else:
                drawing.rect("tm1", centre_x - 0.82, y + size - 0.66, centre_x + 0.82, y + size - 0.16 + 2.44)
                drawing.via("topvia1", centre_x, y + size - 0.16 + 1.56)

    # v1 lines end on a TopMetal2 bus, v2 lines drop to TopMetal1 and pass under it
    sheet_top = height + BORDER
    v1_bus = sheet_top + 8.0
    v2_bus = v1_bus + 6.0
    for _, x in lines["v1"]:
        drawing.vwire("tm2", x, -1.0, v1_bus, 2.0)
    for _, x in lines["v2"]:
        drawing.vwire("tm2", x, -1.0, sheet_top + 4.0, 2.0)
        drawing.via("topvia2", x, sheet_top + 4.0)
        drawing.vwire("tm1", x, sheet_top + 3.0, v2_bus + 1.0, 2.0)
    v1_x = [x for _, x in lines["v1"]]
    v2_x = [x for _, x in lines["v2"]]
    drawing.hwire("tm2", min(v1_x) - 1.0, max(v1_x) + 1.0, v1_bus, 2.0)
    drawing.hwire("tm1", min(v2_x) - 1.0, max(v2_x) + 1.0, v2_bus, 2.0)
    return width / 2, sheet_top, v1_bus, v2_bus


def main():
    drawing = Drawing("bandpass")
    draw_pcells(drawing)

    # Capacitor array at the origin, the channel and the cells above it
    middle, sheet_top, v1_bus, v2_bus = capacitor_array(drawing)
    channel = v2_bus + 5.0
    bus_y = {net: channel + (len(BUSES) - 1 - index) * TRACK_PITCH for index, net in enumerate(BUSES)}
    base = bus_y["vdd"] + 1.5

    # Cells side by side, centred over the array, with five track pitches on the left and up to four on the right
    spans = [5.15 + cell_width(drawing, name, kind) + (1.15 if kind == "source" else 4.15)
             for name, kind, *_ in CELLS]
    gap = 2.0
    start = middle - (sum(spans) + gap * (len(spans) - 1)) / 2
    x = start
    for (name, kind, vp, vm, out), span in zip(CELLS, spans):
        print(f"layout: placing {name} ({kind})", flush=True)
        left = snap(x + 5.15)
        if kind == "source":
            source_cell(drawing, left, base, bus_y)
        else:
            e_cell(drawing, name, kind, left, base, (vp, vm, out), bus_y)
        x += span + gap
    stop = x - gap

    # Channel buses, labelled where they are ports
    for net, y in bus_y.items():
        drawing.hwire("m3", start, stop, y)
        if net in PORTS:
            drawing.label(net, "m3", start + 0.5, y)

    # Array plates up to the channel on Metal4
    drawing.via("topvia2", middle, v1_bus)
    drawing.via("topvia1", middle, v1_bus)
    drawing.via("via4", middle, v1_bus)
    drawing.vwire("m4", middle, v1_bus, bus_y["v1"] + 0.2, 0.4)
    drawing.via("via3", middle, bus_y["v1"])
    drawing.via("topvia1", middle + 10.0, v2_bus)
    drawing.via("via4", middle + 10.0, v2_bus)
    drawing.vwire("m4", middle + 10.0, v2_bus, bus_y["v2"] + 0.2, 0.4)
    drawing.via("via3", middle + 10.0, bus_y["v2"])
    drawing.via("via4", middle - 10.0, sheet_top - 1.0)
    drawing.vwire("m4", middle - 10.0, sheet_top - 1.0, bus_y["gnd"] + 0.2, 0.4)
    drawing.via("via3", middle - 10.0, bus_y["gnd"])

    target = BUILD / "gds" / "bandpass.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(target))
    print(f"layout: wrote {target.relative_to(ROOT)}", flush=True)
    write_lvs_schematics()


def write_lvs_schematics():
    """Copy the E cells for LVS without their wire estimates, which the extraction replaces with drawn wires."""
    folder = BUILD / "lvs"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in ("eplus", "eminus"):
        lines = (ROOT / "circuits" / f"{cell}.sp").read_text().splitlines()
        kept = [line for line in lines if not line.lower().startswith("cw_")]
        if len(kept) == len(lines):
            raise SystemExit(f"layout: circuits/{cell}.sp has no wire estimates to leave out")
        (folder / f"{cell}.sp").write_text("\n".join(kept) + "\n")
        print(f"layout: wrote build/lvs/{cell}.sp for LVS, {len(lines) - len(kept)} wire estimates left out", flush=True)


if __name__ == "__main__":
    sys.exit(main())
