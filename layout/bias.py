#!/usr/bin/env python3
from dataclasses import replace

from kit import METAL, TIGHT_RING_GAP, TRACK_WIDTH, WELL_MARGIN, Drawing, Group, leaf_arguments, pack, read_netlist, \
    units_of

# PLACEMENT, bottom row first
# Every NMOS mirror shares the rows of its diode XMN0 (X), and every PMOS mirror those of XMP0 (Y).
# The cascode rows repeat the order of the mirror rows below or above them. The cascode-gate
# mirrors XMNL1 and XMNL2 sit in their own ring beside the switches, where the row has room.
SINK_MIRRORS = {"X": "XMN0", "A": "XMN2", "B": "XMN3", "C": "XMN4", "E": "XMN5", "F": "XMN1"}
SINK_CASCODES = {"X": "XMNC0", "A": "XMNC2", "B": "XMNC3", "C": "XMNC4", "E": "XMNC5", "F": "XMNC1"}
SOURCE_MIRRORS = {"Y": "XMP0", "P": "XMP1", "Q": "XMP2", "R": "XMP3"}
SOURCE_CASCODES = {"Y": "XMPC0", "P": "XMPC1", "Q": "XMPC2", "R": "XMPC3"}

ROWS = [
    [Group("vss", "D AXBXCECXFX D", SINK_MIRRORS)],
    [Group("vss", "D FXCXBAXCX D", SINK_MIRRORS)],
    [Group("vss", "D AXBXCECXFX FXCXBAXCX D", SINK_CASCODES), Group("vss", "XMNB")],
    [Group("vss", "XMIN XMNS XMSN0 XMSN1 XMSN2 XMSN3 XMSN4"),
     Group("vdd", "XMIP XMSP0 XMSP1 XMSP2 XMSP3 XMSP4 XMSP5 XMSP6"), Group("vss", "XMNL1 XMNL2")],
    [Group("vdd", "D PQRYRRYRQP D", SOURCE_CASCODES), Group("vdd", "XMPB"), Group("vdd", "XMPL1 XMPL2")],
    [Group("vss", "XMSW"), Group("vdd", "D PQRYRRYRQP D", SOURCE_MIRRORS)],
]
NORTH = ["itail", "icasp", "iabp", "idac", "isink", "icasn", "iabn"]  # to the op-amp and the DAC
SUPPLIES = {"vdd": 0.8, "vss": 0.8}

# DIMENSIONS (um)
EDGE = 1.0
GROUP_GAP = 2.0
ROW_GAP = 0.2          # from the last track to the next row's well; nothing on Metal3 lies beyond it
SPINE_PITCH = 0.8
ROW_TRACK = 0.2        # Metal3 tracks at the least width; they carry bias currents of a few uA
# 0.46 um keeps 0.21 um between a track and the 0.29 um Via2 pad on the next one.
TRACK_STEP = 0.46
SHARE_GAP = 1.0        # nets whose spans lie this far apart share a track


def draw_rows(drawing, rows, devices, ports, north=(), widths=None, inner=()):
    """Rows of guarded groups, each with its own Metal3 tracks above it, joined by Metal4 spines
    that run over the rows. Ports leave on spines, through the north edge if listed there and
    else through the south edge. The nets in inner get a spine to the north edge too, without a
    pin, for wiring that the caller draws above the rows. Returns the cell's width and height and
    the x of every spine."""
    # Every letter of a pattern is one copy of its device, whichever row it sits in. The rings
    # sit at the least gap, under the devices' thick oxide.
    rows = [[replace(group, gap=TIGHT_RING_GAP) for group in row] for row in rows]
    placed = {}
    shares = {name: device.m for name, device in devices.items()}
    rows = [[(group, units_of(group, devices, placed, shares)) for group in row] for row in rows]
    missing = sorted(set(devices) - set(placed))
    assert not missing, f"devices with no place: {missing}"
    wrong = sorted(name for name, count in placed.items() if count != devices[name].m)
    assert not wrong, f"copies that do not add up to m: {wrong}"
    widths = widths or {}

    # SPINES, one Metal4 line for each net that leaves its row
    row_nets = [{net for group, units in row for unit in units for net in unit.columns + [unit.gate, group.rail]}
                for row in rows]
    spine_nets = sorted({net for net in set().union(*row_nets)
                         if sum(net in nets for nets in row_nets) > 1 or net in ports or net in inner},
                        key=lambda net: (net in north, net not in widths,
                                         (north.index(net) if net in north else ports.index(net)) if net in ports else 99,
                                         net))
    west = EDGE + 2 * WELL_MARGIN
    spine_x, x = {}, west
    for net in spine_nets:
        half = widths.get(net, TRACK_WIDTH) / 2
        spine_x[net] = x + half
        x += 2 * half + SPINE_PITCH - TRACK_WIDTH
    spine_span = {net: [] for net in spine_nets}

    # ROWS AND TRACKS
    row_widths = [sum(drawing.group_width(units) + 2 * group.margin() for group, units in row)
                  + GROUP_GAP * (len(row) - 1) for row in rows]
    east = west + max(row_widths + [x - west]) + 2 * WELL_MARGIN + EDGE
    floor = EDGE
    for row in rows:
        y = floor + max(group.margin() for group, _ in row) + WELL_MARGIN
        terminals, edge, ring_top = [], west, 0.0
        for group, units in row:
            x = edge + group.margin()
            found, group_top = drawing.group(group, units, x, y)
            terminals += found
            ring_top = max(ring_top, group_top)
            edge = x + drawing.group_width(units) + group.margin() + GROUP_GAP
        base = ring_top + 0.5
        reach = {terminal.net: [spine_x[terminal.net]] for terminal in terminals if terminal.net in spine_x}
        spans = {}
        for terminal in terminals:
            xs = spans.setdefault(terminal.net, reach.get(terminal.net, []) + [terminal.x])
            xs.append(terminal.x)
        slots, count = pack({net: (min(xs), max(xs)) for net, xs in spans.items()}, SHARE_GAP)
        track_y = drawing.tracks(terminals, base, pitch=TRACK_STEP, reach=reach, width=ROW_TRACK, slots=slots)
        for net in reach:
            drawing.via(3, spine_x[net], track_y[net])
            spine_span[net].append(track_y[net])
        floor = base + TRACK_STEP * (count - 1) + ROW_TRACK / 2 + ROW_GAP
    top = floor + EDGE - ROW_GAP

    # SPINES AND PINS
    for net, ys in spine_span.items():
        half = widths.get(net, TRACK_WIDTH) / 2
        low, high = min(ys) - 0.3, max(ys) + 0.3
        if net in north or net in inner:
            high = top
        elif net in ports:
            low = 0.0
        drawing.rect(METAL[4], spine_x[net] - half, low, spine_x[net] + half, high)
        if net in ports:
            edge = (high - 1.0, high) if net in north else (0.0, 1.0)
            drawing.pin(net, 4, spine_x[net] - half, edge[0], spine_x[net] + half, edge[1])
    return east, top, spine_x


def main():
    arguments = leaf_arguments("bias")
    ports, devices = read_netlist(arguments.netlist, "bias")
    drawing = Drawing("bias")
    width, height, _ = draw_rows(drawing, ROWS, devices, ports, NORTH, SUPPLIES)
    drawing.write(arguments.gds)
    print(f"{arguments.gds}: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
