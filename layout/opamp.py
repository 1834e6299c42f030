#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice/opamp.spice"
GDS = ROOT / "build/gds/opamp.gds"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL, THICKOX, MIM = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0), (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN, TEXT = 2, 25

# PLACEMENT, bottom row first
# A group is drawn inside its own guard ring and tied to its rail. In a pattern each letter is one
# unit of the device that the key gives it, and D is a single-finger dummy tied to the rail.
# The sink pattern puts the centroids of XMS1 and XMS2 on the diode XMSD.
SINKS = {"A": "XMS1", "B": "XMS2", "X": "XMSD"}
PAIR = {"A": "XMI1", "B": "XMI2"}
MIRROR = {"A": "XMM1", "B": "XMM2", "C": "XMC1", "E": "XMC2"}
TAIL = {"A": "XMT", "X": "XMTD", "C": "XMTC", "Y": "XMTDC"}


@dataclass
class Group:
    rail: str
    units: str
    key: dict = field(default_factory=dict)
    east: bool = False  # flush with the cell's right edge, beside OUT, in a second ring of the other tie

    def margin(self):
        return RING_GAP + RING_WIDTH + (GUARD_GAP + RING_WIDTH if self.east else 0.0)


ROWS = [
    [Group("vss", "D ABABABABB X AABBABABA D", SINKS)],
    [Group("vss", "XMK1 XMK2 XMB1 XMB2 XMSDC XMGN XRN1 XRN2 XMIN XMSN1 XMSN2 XMSN3 XMSN4 XMSN5"),
     Group("vss", "XMON", east=True)],
    [Group("vdd", "XMA1/4 XMA2 XRP1 XRP2 XMGP XMIP XMSP1 XMSP3 XMSP4 XMSP5"),
     Group("vdd", "XMOP", east=True)],
    [Group("vdd", "D ABBA ABBA ABBA ABBA D CE", MIRROR)],
    [Group("vdd", "D AAAA X AAAA D CCCC Y CCCC", TAIL)],
    [Group("tail", "D ABBA ABBA ABBA ABBA ABBA ABBA D", PAIR)],
]
PORT_EAST = "out"

# DIMENSIONS (um)
GRID = 0.005
UNIT_GAP = 0.4         # between the diffusions of neighbouring units
RING_GAP = 1.2         # from any diffusion or gate strap to its guard ring
RING_WIDTH = 0.6
WELL_MARGIN = 0.5
GROUP_GAP = 2.5
GUARD_GAP = 1.5        # between the two rings of an output device
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.36
STUB_WIDTH = 0.2
SPINE_PITCH = 1.2
SPINE_WIDTH = {"vdd": 0.8, "vss": 0.8}
CAP_GAP = 4.0
STRAP_PITCH = 4.0      # TopMetal1 runs, above the 1.64 um spacing


# NETLIST
@dataclass
class Device:
    name: str
    nets: list
    model: str
    w: float = 0.0
    l: float = 0.0
    ng: int = 1
    m: int = 1


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    number = re.match(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    return float(number.group(1)) * scale.get(number.group(2).lower(), 1e6)


def read_netlist(path):
    devices, ports, inside = {}, [], False
    lines = re.sub(r"\n\+", " ", path.read_text()).splitlines()
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "opamp":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=") for word in words[1:] if "=" in word)
            device = Device(words[0], nodes[:-1], nodes[-1])
            device.w, device.l = microns(values["w"]), microns(values["l"])
            device.ng, device.m = int(values.get("ng", 1)), int(values.get("m", 1))
            devices[device.name] = device
    return ports, devices


# KIT DEVICES
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

PCELL = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "cap_cmim": "cmim"}
library = gdstk.Library("opamp", unit=1e-6, precision=1e-9)
made = {}


@dataclass
class Drawn:
    cell: gdstk.Cell
    columns: list       # x centres of the source and drain strips
    fingers: list       # (left, right) of each gate finger
    width: float        # diffusion
    height: float


def kit_cell(model, **params):
    """One PCell variant, copied shape by shape into the library."""
    text = {key: value if isinstance(value, int) else f"{value:g}u" for key, value in params.items()}
    name = f"{PCELL[model]}_" + "_".join(f"{key}{value}" for key, value in text.items()).replace(".", "p")
    if name in made:
        return made[name]
    layout = pya.Layout()
    source = layout.create_cell(PCELL[model], "SG13_dev", text)
    cell = library.new_cell(name)
    boxes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        polygons = [polygon.to_simple_polygon().to_dtype(layout.dbu) for polygon in pya.Region(source.begin_shapes_rec(index)).each()]
        for polygon in polygons:
            points = [(point.x, point.y) for point in polygon.each_point()]
            cell.add(gdstk.Polygon(points, info.layer, info.datatype))
        boxes[info.layer, info.datatype] = [polygon.bbox() for polygon in polygons]
    columns = sorted(box.center().x for box in boxes.get(METAL[1], []))
    fingers = sorted((box.left, box.right) for box in boxes.get(POLY, []))
    extent = pya.DBox()
    for box in boxes.get(MIM if model == "cap_cmim" else ACTIV, []):
        extent += box
    made[name] = Drawn(cell, columns, fingers, extent.width(), extent.height())
    return made[name]


# DRAWING
top = library.new_cell("opamp")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), *layer))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(level, x, y):
    """Via from metal level to level + 1, with enough of both metals around it."""
    size = {5: 0.42}.get(level, 0.19)
    square(VIA[level], x, y, size)
    for metal, margin in ((level, {5: 0.1}.get(level, 0.05)), (level + 1, {5: 0.61}.get(level, 0.05))):
        square(METAL[metal], x, y, size + 2 * margin)


@dataclass
class Terminal:
    net: str
    x: float
    y: float       # where its Metal2 stub starts


@dataclass
class Unit:
    device: Device
    fingers: int
    finger_width: float
    columns: list  # net of each source or drain strip
    gate: str

    def cell(self):
        return kit_cell(self.device.model, w=self.finger_width * self.fingers, l=self.device.l, ng=self.fingers)


def units_of(group, devices, placed):
    """The units of a group, left to right. NAME/N draws each copy of a device with N fingers."""
    letters, split = [], {}
    for word in group.units.split():
        if all(letter in group.key or letter == "D" for letter in word):
            letters += list(word)
        else:
            name, _, fingers = word.partition("/")
            letters += [name] * devices[name].m
            split[name] = int(fingers or devices[name].ng)
    units = []
    for index, letter in enumerate(letters):
        if letter == "D":
            nearest = next(other for other in letters[index + 1:] + letters[index::-1] if other != "D")
            template = devices[group.key.get(nearest, nearest)]
            units.append(Unit(Device("dummy", [group.rail] * 4, template.model, template.w, template.l),
                              1, template.w / template.ng, [group.rail] * 2, group.rail))
            continue
        device = devices[group.key.get(letter, letter)]
        fingers, rest = divmod(device.ng * device.m, letters.count(letter))
        assert rest == 0, f"{device.name}: {device.ng * device.m} fingers do not split into {letters.count(letter)} units"
        finger_width = device.w / device.ng
        if letter in split:
            fingers, finger_width = split[letter], device.w / split[letter]
        placed[device.name] = placed.get(device.name, 0) + 1
        drain, gate, source = device.nets[:3]
        columns = [drain if column % 2 else source for column in range(fingers + 1)]
        units.append(Unit(device, fingers, finger_width, columns, gate))
    return units


def draw_unit(unit, x, y):
    """A kit MOS with its gate strap on top; returns its terminals."""
    drawn = unit.cell()
    top.add(gdstk.Reference(drawn.cell, (x, y)))
    height = drawn.height
    terminals = []
    for column, net in zip(drawn.columns, unit.columns):
        center = x + column
        rect(METAL[1], center - 0.145, y + height - 0.34, center + 0.145, y + height - 0.05)
        square(VIA[1], center, y + height - 0.195, 0.19)
        terminals.append(Terminal(net, center, y + height - 0.34))
    left, right = x + drawn.fingers[0][0], x + drawn.fingers[-1][1]
    rect(POLY, left, y + height + 0.1, right, y + height + 0.54)
    rect(METAL[1], left, y + height + 0.23, right, y + height + 0.49)
    for finger_left, finger_right in drawn.fingers:
        square(CONT, x + (finger_left + finger_right) / 2, y + height + 0.36, 0.16)
    gate_x = x + sum(drawn.fingers[0]) / 2
    square(VIA[1], gate_x, y + height + 0.36, 0.19)
    terminals.append(Terminal(unit.gate, gate_x, y + height + 0.215))
    return terminals, drawn


def ring(net, x0, y0, x1, y1, ntap, well_inside=True):
    """Guard ring of tie diffusion around a box, contacted along its whole length."""
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        rect(ACTIV, *side)
        rect(METAL[1], *side)
        if not ntap:
            rect(PSD, side[0] - 0.2, side[1] - 0.2, side[2] + 0.2, side[3] + 0.2)
    middle = RING_WIDTH / 2
    for along in range(int((outer[2] - outer[0] - 0.6) / 0.6) + 1):
        for y in (outer[1] + middle, outer[3] - middle):
            square(CONT, outer[0] + 0.3 + along * 0.6, y, 0.16)
    for along in range(1, int((outer[3] - outer[1] - 0.6) / 0.6)):
        for x in (outer[0] + middle, outer[2] - middle):
            square(CONT, x, outer[1] + 0.3 + along * 0.6, 0.16)
    if ntap and well_inside:
        rect(NWELL, outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    elif ntap:
        for side in sides:
            rect(NWELL, side[0] - WELL_MARGIN, side[1] - WELL_MARGIN, side[2] + WELL_MARGIN, side[3] + WELL_MARGIN)
    corner_x = (outer[0] + middle, outer[2] - middle)
    for x in corner_x:
        square(VIA[1], x, outer[3] - middle, 0.19)
    return [Terminal(net, x, outer[3] - middle - 0.145) for x in corner_x]


def group_width(units):
    return sum(unit.cell().width for unit in units) + UNIT_GAP * (len(units) - 1)


def draw_group(group, units, x, y):
    terminals, boxes = [], []
    for unit in units:
        found, drawn = draw_unit(unit, x, y)
        terminals += found
        boxes.append((x, y, x + drawn.width, y + drawn.height))
        x += drawn.width + UNIT_GAP
    x0, y0 = boxes[0][0], y
    x1, y1 = boxes[-1][2], max(box[3] for box in boxes)
    pmos = units[0].device.model.endswith("pmos")
    oxide = 0.62 if pmos else 0.52
    rect(THICKOX, x0 - oxide, y0 - oxide, x1 + oxide, y1 + oxide)
    if pmos:
        rect(PSD, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    box = (x0 - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y1 + 0.54 + RING_GAP)
    terminals += ring(group.rail, *box, pmos)
    if group.east:
        # Minority carriers that the output injects are collected before they reach the rest.
        space = RING_WIDTH + GUARD_GAP
        box = (box[0] - space, box[1] - space, box[2] + space, box[3] + space)
        terminals += ring("vss" if pmos else "vdd", *box, not pmos, well_inside=False)
    return terminals, box[3] + RING_WIDTH


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    arguments = parser.parse_args()
    ports, devices = read_netlist(arguments.netlist)
    mos = {name: device for name, device in devices.items() if device.model != "cap_cmim"}
    caps = [device for device in devices.values() if device.model == "cap_cmim"]

    # UNITS OF EACH ROW
    placed = {}
    rows = [[(group, units_of(group, mos, placed)) for group in row] for row in ROWS]
    missing = sorted(set(mos) - set(placed))
    assert not missing, f"devices with no place: {missing}"

    # SPINES, one Metal4 line for each net that leaves its row
    row_nets = [{net for group, units in row for unit in units for net in unit.columns + [unit.gate, group.rail]}
                for row in rows]
    cap_nets = {net for cap in caps for net in cap.nets}
    spine_nets = sorted({net for net in set().union(*row_nets)
                         if sum(net in nets for nets in row_nets) > 1 or net in ports or net in cap_nets},
                        key=lambda net: (net not in ("vss", "vdd"), ports.index(net) if net in ports else 99, net))
    spine_x = {net: 1.0 + SPINE_PITCH * index for index, net in enumerate(spine_nets)}
    start_x = max(spine_x.values()) + 3.0 + RING_GAP + RING_WIDTH + WELL_MARGIN
    spine_span = {net: [] for net in spine_nets}

    # ROWS AND CHANNELS
    widths = [sum(group_width(units) + 2 * group.margin() for group, units in row)
              + GROUP_GAP * (len(row) - 1) for row in rows]
    west = start_x - RING_GAP - RING_WIDTH
    east_edge = west + max(widths) + WELL_MARGIN + 0.5
    floor, channels = 2.0, []
    for row in rows:
        y = floor + max(group.margin() for group, _ in row) + WELL_MARGIN
        terminals, edge, ring_top = [], west, 0.0
        for group, units in row:
            x = edge + group.margin()
            if group.east:
                x = west + max(widths) - group.margin() - group_width(units)
            found, group_top = draw_group(group, units, x, y)
            terminals += found
            ring_top = max(ring_top, group_top)
            edge = x + group_width(units) + group.margin() + GROUP_GAP
        order = []
        for terminal in sorted(terminals, key=lambda terminal: terminal.x):
            if terminal.net not in order:
                order.append(terminal.net)
        base = ring_top + WELL_MARGIN + 1.0
        track_y = {net: base + TRACK_PITCH * index for index, net in enumerate(order)}
        for terminal in terminals:
            rect(METAL[2], terminal.x - STUB_WIDTH / 2, terminal.y, terminal.x + STUB_WIDTH / 2,
                 track_y[terminal.net] + 0.145)
            square(VIA[2], terminal.x, track_y[terminal.net], 0.19)
        for net, track in track_y.items():
            xs = [terminal.x for terminal in terminals if terminal.net == net]
            left, east = min(xs) - 0.3, max(xs) + 0.3
            if net in spine_x:
                left = spine_x[net] - 0.3
                via(3, spine_x[net], track)
                spine_span[net].append(track)
            if net == PORT_EAST:
                east = east_edge
                channels.append(track)
            rect(METAL[3], left, track - TRACK_WIDTH / 2, east, track + TRACK_WIDTH / 2)
        floor = base + TRACK_PITCH * len(order) + 2.0

    # MILLER CAPACITORS, mirrored about the middle of the rows
    middle = west + max(widths) / 2
    cap_y = top_edge = floor + 3.0
    for index, cap in enumerate(caps):
        drawn = kit_cell(cap.model, w=cap.w, l=cap.l)
        size = drawn.width
        x = middle + CAP_GAP / 2 if index % 2 else middle - CAP_GAP / 2 - size
        top.add(gdstk.Reference(drawn.cell, (x, cap_y)))
        center = x + size / 2
        upper, lower = cap.nets[0], cap.nets[1]
        strap_y = cap_y - 2.0 - 1.5 * index
        rect(METAL[5], center - 0.5, strap_y - 0.5, center + 0.5, cap_y)
        rect(METAL[5], spine_x[lower] - 0.5, strap_y - 0.5, center + 0.5, strap_y + 0.5)
        via(4, spine_x[lower], strap_y)
        spine_span[lower].append(strap_y)
        run_y = cap_y + size + 3.0 + STRAP_PITCH * index
        rect(METAL[6], center - 0.82, cap_y + size / 2, center + 0.82, run_y + 0.82)
        rect(METAL[6], spine_x[upper] - 0.82, run_y - 0.82, center + 0.82, run_y + 0.82)
        via(5, spine_x[upper], run_y)
        via(4, spine_x[upper], run_y)
        spine_span[upper].append(run_y)
        top_edge = max(top_edge, run_y + 2.0)

    # SPINES AND PINS
    for net, ys in spine_span.items():
        width = SPINE_WIDTH.get(net, TRACK_WIDTH)
        low = 0.0 if net in ports and net != PORT_EAST else min(ys) - 0.3
        rect(METAL[4], spine_x[net] - width / 2, low, spine_x[net] + width / 2, max(ys) + 0.3)
        if net in ports and net != PORT_EAST:
            rect((50, PIN), spine_x[net] - width / 2, 0.0, spine_x[net] + width / 2, 1.0)
            top.add(gdstk.Label(net, (spine_x[net], 0.5), layer=50, texttype=TEXT))
    track = max(channels)
    rect((30, PIN), east_edge - 1.0, track - TRACK_WIDTH / 2, east_edge, track + TRACK_WIDTH / 2)
    top.add(gdstk.Label(PORT_EAST, (east_edge - 0.5, track), layer=30, texttype=TEXT))

    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.gds)
    print(f"{arguments.gds}: {east_edge:.1f} x {top_edge:.1f} um")


if __name__ == "__main__":
    main()
