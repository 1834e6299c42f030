#!/usr/bin/env python3
import collections

from kit import METAL, RING_GAP, RING_WIDTH, STUB_WIDTH, TRACK_PITCH, TRACK_WIDTH, VIA, WELL_MARGIN, Drawing, \
    Group, leaf_arguments, read_netlist, units_of

# PLACEMENT, bottom row first
# The sinks and the top mirror are split over two rows each, so both halves of each pair share
# the row and column centroids. In the sinks that centroid is the diode XMSD.
SINKS = {"A": "XMS1", "B": "XMS2", "X": "XMSD"}
PAIR = {"A": "XMI1", "B": "XMI2"}
MIRROR = {"A": "XMM1", "B": "XMM2", "C": "XMC1", "E": "XMC2"}
TAIL = {"A": "XMT", "X": "XMTD", "C": "XMTC", "Y": "XMTDC"}
SHARES = {"XMS1": 9, "XMS2": 9, "XMM1": 8, "XMM2": 8}

ROWS = [
    [Group("vss", "XMK1 XMK2 XMB1 XMB2 XMSDC XMGN XRN1 XRN2 XMIN XMSN1 XMSN2 XMSN3 XMSN4 XMSN5"),
     Group("vdd", "XMA1/4 XMA2 XRP1 XRP2 XMGP XMIP XMSP1 XMSP3 XMSP4 XMSP5"),
     Group("vdd", "XMOP", guarded=True), Group("vss", "XMON", guarded=True)],
    [Group("vss", "D ABBA X ABBA D", SINKS)],
    [Group("vss", "D BAABBAABBA D", SINKS)],
    [Group("vdd", "D ABBA BAAB D CE", MIRROR)],
    [Group("vdd", "D BAAB ABBA D", MIRROR)],
    [Group("vdd", "D AAAA X AAAA D CCCC Y CCCC", TAIL)],
    [Group("tail", "D ABBA ABBA ABBA ABBA ABBA ABBA D", PAIR)],
]

# PORTS
# Inputs leave west toward IN, OUT east, everything else south toward bias and trim.
WEST = ("inn", "inp")
EAST = "out"

# The inputs run between two tail shields, so each sees the same neighbours.
PAIR_TRACKS = ["tail", "trima", "trimb", None, "inn", "inp", None]

# DIMENSIONS (um)
GROUP_GAP = 2.5
ROW_GAP = 1.2
SPINE_PITCH = 1.2
SPINE_WIDTH = {"vdd": 0.8, "vss": 0.8}
EDGE = 0.6
CAP_GAP = 4.0
PIN_SPREAD = 4.0


def shields(drawing, terminals, track_y, base):
    """Tail lines in the free places of the pair's channel, joined to the tail track east of every stub."""
    joint = max(terminal.x for terminal in terminals if terminal.net == "tail")
    places = [base + TRACK_PITCH * index for index, net in enumerate(PAIR_TRACKS) if net is None]
    for y in places:
        drawing.rect(METAL[3], 1.4, y - TRACK_WIDTH / 2, joint + 0.3, y + TRACK_WIDTH / 2)
        drawing.square(VIA[2], joint, y, 0.19)
    drawing.rect(METAL[2], joint - STUB_WIDTH / 2, track_y["tail"], joint + STUB_WIDTH / 2, max(places) + 0.145)


def main():
    arguments = leaf_arguments("opamp")
    ports, devices = read_netlist(arguments.netlist, "opamp")
    drawing = Drawing("opamp")
    mos = {name: device for name, device in devices.items() if device.model != "cap_cmim"}
    caps = [device for device in devices.values() if device.model == "cap_cmim"]

    # UNITS OF EACH ROW
    placed = collections.Counter()
    rows = [[(group, units_of(group, mos, placed, SHARES)) for group in row] for row in ROWS]
    missing = sorted(set(mos) - set(placed))
    assert not missing, f"devices with no place: {missing}"

    # SPINES, one Metal4 line for each net that joins rows or leaves south
    row_nets = [{net for group, units in row for unit in units for net in unit.columns + [unit.gate, group.rail]}
                for row in rows]
    cap_top = {cap.nets[0] for cap in caps}
    spine_nets = sorted({net for net in set().union(*row_nets) if net not in WEST + (EAST,)
                         and (sum(net in nets for nets in row_nets) > 1 or net in ports or net in cap_top)},
                        key=lambda net: (net not in ("vss", "vdd"), ports.index(net) if net in ports else 99, net))
    spine_x = {net: EDGE + 0.5 + SPINE_PITCH * index for index, net in enumerate(spine_nets)}
    spine_span = collections.defaultdict(list)
    west = max(spine_x.values()) + 1.5 + RING_GAP + RING_WIDTH + WELL_MARGIN

    # ROW WIDTHS
    def width(group, units):
        return drawing.group_width(units) + 2 * group.margin()

    widths = [sum(width(group, units) for group, units in row) + GROUP_GAP * (len(row) - 1) for row in rows]
    device_width = max(widths)
    east_edge = west - RING_GAP - RING_WIDTH + device_width + WELL_MARGIN + EDGE

    # ROWS AND CHANNELS
    # Groups run left to right from the west, guarded groups right to left from the east edge.
    # A row of one group is centred, so the split arrays keep one centre line.
    south = [net for net in spine_nets if net in ports]
    fan_y = {net: EDGE + 0.5 + SPINE_PITCH * index for index, net in enumerate(south)}
    floor, row_base, out_track = max(fan_y.values()) + 1.0, [], None
    top_edge_needed = []
    for index, (row, row_width) in enumerate(zip(rows, widths)):
        y = floor + max(group.margin() for group, _ in row) + WELL_MARGIN
        row_base.append(floor)
        terminals, ring_top = [], 0.0
        left = west - RING_GAP - RING_WIDTH + (device_width - row_width) / 2 * (len(row) == 1)
        right = west - RING_GAP - RING_WIDTH + device_width
        for group, units in row:
            if group.guarded:
                right -= width(group, units)
                x = right + group.margin()
                right -= GROUP_GAP
            else:
                x = left + group.margin()
                left += width(group, units) + GROUP_GAP
            found, group_top = drawing.group(group, units, x, y)
            terminals += found
            ring_top = max(ring_top, group_top)
        base = ring_top + WELL_MARGIN + 0.8
        pair = index == len(rows) - 1
        track_y = drawing.tracks(terminals, base, PAIR_TRACKS if pair else None)
        if pair:
            shields(drawing, terminals, track_y, base)
        for net, track in track_y.items():
            xs = [terminal.x for terminal in terminals if terminal.net == net]
            if net in spine_x and xs:
                drawing.rect(METAL[3], spine_x[net] - 0.3, track - TRACK_WIDTH / 2, min(xs), track + TRACK_WIDTH / 2)
                drawing.via(3, spine_x[net], track)
                spine_span[net].append(track)
            if net in WEST:
                # The two inputs part only at the edge, by the same length each, so the labels can be read.
                pin_y = track + PIN_SPREAD * (1 if WEST.index(net) else -1)
                drawing.rect(METAL[3], 0.6, track - TRACK_WIDTH / 2, min(xs), track + TRACK_WIDTH / 2)
                drawing.rect(METAL[2], 0.6, min(track, pin_y) - 0.145, 1.0, max(track, pin_y) + 0.145)
                drawing.square(VIA[2], 0.8, track, 0.19)
                drawing.square(VIA[2], 0.8, pin_y, 0.19)
                drawing.pin(net, 3, 0.0, pin_y - TRACK_WIDTH / 2, 1.0, pin_y + TRACK_WIDTH / 2)
                top_edge_needed.append(pin_y + 1.0)
            if net == EAST:
                drawing.rect(METAL[3], max(xs), track - TRACK_WIDTH / 2, east_edge, track + TRACK_WIDTH / 2)
                drawing.pin(net, 3, east_edge - 1.0, track - TRACK_WIDTH / 2, east_edge, track + TRACK_WIDTH / 2)
                out_track = track
        floor = base + TRACK_PITCH * (len(PAIR_TRACKS if pair else track_y) - 1) + TRACK_WIDTH / 2 + ROW_GAP
    top_edge = max([floor - ROW_GAP + EDGE] + top_edge_needed)

    # MILLER CAPACITORS, over the sink and mirror rows
    # The top plates (trimb) join on TopMetal1 and go west to their spine. The bottom plates (out)
    # join on Metal5 and go east to a Metal4 line down to OUT's track, so OUT never reaches the spines.
    size = drawing.kit_cell(caps[0].model, w=caps[0].w, l=caps[0].l).width
    middle = (west + east_edge) / 2
    cap_y = row_base[1] + 2.0
    centers = []
    for index, cap in enumerate(caps):
        drawn = drawing.kit_cell(cap.model, w=cap.w, l=cap.l)
        x = middle + CAP_GAP / 2 if index % 2 else middle - CAP_GAP / 2 - size
        drawing.place(drawn, x, cap_y)
        centers.append(x + size / 2)
    upper, lower = caps[0].nets[0], caps[0].nets[1]
    run_y = cap_y + size / 2
    drawing.rect(METAL[6], spine_x[upper] - 0.82, run_y - 0.82, max(centers), run_y + 0.82)
    drawing.via(5, spine_x[upper], run_y)
    drawing.via(4, spine_x[upper], run_y)
    spine_span[upper].append(run_y)
    strap_x = east_edge - 0.6
    drawing.rect(METAL[5], min(centers), run_y - 4.0, strap_x + 0.5, run_y + 4.0)
    drawing.via(4, strap_x, run_y)
    drawing.via(3, strap_x, out_track)
    drawing.rect(METAL[4], strap_x - 0.5, out_track, strap_x + 0.5, run_y)
    assert lower == EAST

    # SPINES AND SOUTH PINS
    # Each port's spine turns east at its own height and comes down to a pin spread along the south edge.
    pitch = (east_edge - EDGE - max(spine_x.values()) - 3.0) / len(south)
    for net, ys in spine_span.items():
        line = SPINE_WIDTH.get(net, TRACK_WIDTH)
        low = fan_y[net] - line / 2 if net in south else min(ys) - 0.3
        drawing.rect(METAL[4], spine_x[net] - line / 2, low, spine_x[net] + line / 2, max(ys) + 0.3)
        if net in south:
            pin_x = max(spine_x.values()) + 3.0 + pitch * (south.index(net) + 0.5)
            drawing.fan(net, (spine_x[net], fan_y[net]), (pin_x, 0.0), "south", line)

    drawing.write(arguments.gds)
    print(f"{arguments.gds}: {east_edge:.1f} x {top_edge:.1f} um, {east_edge * top_edge:.0f} um2")


if __name__ == "__main__":
    main()
