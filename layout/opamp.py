#!/usr/bin/env python3
import argparse
import pathlib

import gdstk

from kit import STUB_WIDTH, VIA, ROOT, METAL, PIN, TEXT, RING_GAP, RING_WIDTH, WELL_MARGIN, TRACK_PITCH, TRACK_WIDTH, Drawing, Group, \
    read_netlist, units_of

NETLIST = ROOT / "spice/opamp.spice"
GDS = ROOT / "build/gds/opamp.gds"

# PLACEMENT, bottom row first
# The sink pattern puts the centroids of XMS1 and XMS2 on the diode XMSD.
SINKS = {"A": "XMS1", "B": "XMS2", "X": "XMSD"}
PAIR = {"A": "XMI1", "B": "XMI2"}
MIRROR = {"A": "XMM1", "B": "XMM2", "C": "XMC1", "E": "XMC2"}
TAIL = {"A": "XMT", "X": "XMTD", "C": "XMTC", "Y": "XMTDC"}

# The output devices sit flush with the cell's east edge, beside OUT, each in a second ring.
ROWS = [
    [Group("vss", "D ABABABABB X AABBABABA D", SINKS)],
    [Group("vss", "XMK1 XMK2 XMB1 XMB2 XMSDC XMGN XRN1 XRN2 XMIN XMSN1 XMSN2 XMSN3 XMSN4 XMSN5"),
     Group("vss", "XMON", guarded=True)],
    [Group("vdd", "XMA1/4 XMA2 XRP1 XRP2 XMGP XMIP XMSP1 XMSP3 XMSP4 XMSP5"),
     Group("vdd", "XMOP", guarded=True)],
    [Group("vdd", "D ABBA ABBA ABBA ABBA D CE", MIRROR)],
    [Group("vdd", "D AAAA X AAAA D CCCC Y CCCC", TAIL)],
    [Group("tail", "D ABBA ABBA ABBA ABBA ABBA ABBA D", PAIR)],
]
PORT_EAST = "out"

# DIMENSIONS (um)
GROUP_GAP = 2.5
SPINE_PITCH = 1.2
SPINE_WIDTH = {"vdd": 0.8, "vss": 0.8}
CAP_GAP = 4.0
STRAP_PITCH = 4.0      # TopMetal1 runs, above the 1.64 um spacing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    arguments = parser.parse_args()
    ports, devices = read_netlist(arguments.netlist, "opamp")
    drawing = Drawing("opamp")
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
    widths = [sum(drawing.group_width(units) + 2 * group.margin() for group, units in row)
              + GROUP_GAP * (len(row) - 1) for row in rows]
    west = start_x - RING_GAP - RING_WIDTH
    east_edge = west + max(widths) + WELL_MARGIN + 0.5
    floor, channels = 2.0, []
    for row in rows:
        y = floor + max(group.margin() for group, _ in row) + WELL_MARGIN
        terminals, edge, ring_top = [], west, 0.0
        for group, units in row:
            x = edge + group.margin()
            if group.guarded:
                x = west + max(widths) - group.margin() - drawing.group_width(units)
            found, group_top = drawing.group(group, units, x, y)
            terminals += found
            ring_top = max(ring_top, group_top)
            edge = x + drawing.group_width(units) + group.margin() + GROUP_GAP
        order = []
        for terminal in sorted(terminals, key=lambda terminal: terminal.x):
            if terminal.net not in order:
                order.append(terminal.net)
        base = ring_top + WELL_MARGIN + 1.0
        track_y = {net: base + TRACK_PITCH * index for index, net in enumerate(order)}
        for terminal in terminals:
            drawing.rect(METAL[2], terminal.x - STUB_WIDTH / 2, terminal.y, terminal.x + STUB_WIDTH / 2,
                 track_y[terminal.net] + 0.145)
            drawing.square(VIA[2], terminal.x, track_y[terminal.net], 0.19)
        for net, track in track_y.items():
            xs = [terminal.x for terminal in terminals if terminal.net == net]
            left, east = min(xs) - 0.3, max(xs) + 0.3
            if net in spine_x:
                left = spine_x[net] - 0.3
                drawing.via(3, spine_x[net], track)
                spine_span[net].append(track)
            if net == PORT_EAST:
                east = east_edge
                channels.append(track)
            drawing.rect(METAL[3], left, track - TRACK_WIDTH / 2, east, track + TRACK_WIDTH / 2)
        floor = base + TRACK_PITCH * len(order) + 2.0

    # MILLER CAPACITORS, mirrored about the middle of the rows
    middle = west + max(widths) / 2
    cap_y = top_edge = floor + 3.0
    for index, cap in enumerate(caps):
        drawn = drawing.kit_cell(cap.model, w=cap.w, l=cap.l)
        size = drawn.width
        x = middle + CAP_GAP / 2 if index % 2 else middle - CAP_GAP / 2 - size
        drawing.place(drawn, x, cap_y)
        center = x + size / 2
        upper, lower = cap.nets[0], cap.nets[1]
        strap_y = cap_y - 2.0 - 1.5 * index
        drawing.rect(METAL[5], center - 0.5, strap_y - 0.5, center + 0.5, cap_y)
        drawing.rect(METAL[5], spine_x[lower] - 0.5, strap_y - 0.5, center + 0.5, strap_y + 0.5)
        drawing.via(4, spine_x[lower], strap_y)
        spine_span[lower].append(strap_y)
        run_y = cap_y + size + 3.0 + STRAP_PITCH * index
        drawing.rect(METAL[6], center - 0.82, cap_y + size / 2, center + 0.82, run_y + 0.82)
        drawing.rect(METAL[6], spine_x[upper] - 0.82, run_y - 0.82, center + 0.82, run_y + 0.82)
        drawing.via(5, spine_x[upper], run_y)
        drawing.via(4, spine_x[upper], run_y)
        spine_span[upper].append(run_y)
        top_edge = max(top_edge, run_y + 2.0)

    # SPINES AND PINS
    for net, ys in spine_span.items():
        width = SPINE_WIDTH.get(net, TRACK_WIDTH)
        low = 0.0 if net in ports and net != PORT_EAST else min(ys) - 0.3
        drawing.rect(METAL[4], spine_x[net] - width / 2, low, spine_x[net] + width / 2, max(ys) + 0.3)
        if net in ports and net != PORT_EAST:
            drawing.rect((50, PIN), spine_x[net] - width / 2, 0.0, spine_x[net] + width / 2, 1.0)
            drawing.top.add(gdstk.Label(net, (spine_x[net], 0.5), layer=50, texttype=TEXT))
    track = max(channels)
    drawing.rect((30, PIN), east_edge - 1.0, track - TRACK_WIDTH / 2, east_edge, track + TRACK_WIDTH / 2)
    drawing.top.add(gdstk.Label(PORT_EAST, (east_edge - 0.5, track), layer=30, texttype=TEXT))

    drawing.write(arguments.gds)
    print(f"{arguments.gds}: {east_edge:.1f} x {top_edge:.1f} um")


if __name__ == "__main__":
    main()
