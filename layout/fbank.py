#!/usr/bin/env python3

from kit import METAL, RING_WIDTH, STUB_WIDTH, TRACK_PITCH, TRACK_WIDTH, VIA, WELL_MARGIN, Drawing, Group, \
    leaf_arguments, read_netlist, snap, units_of

# STRIP ARRAY, west to east
# Each column holds one segment: an rhigh strip at the end where the segment starts and its rppd
# strip after it. H columns hold the 3.9 MOhm segments, split into two halves either side of the L
# columns of the 500 kOhm segments. D is a dummy rppd strip tied to VSS at both ends. Each chain
# starts at the top of its first column and runs west to east, down and up in turn, so neighbouring
# columns meet at their heads. Both ends of both branches are at the top, nearest the capacitors.
def column_kinds(hi_count, lo_count):
    half = hi_count // 2
    return "D" + "H" * half + "L" * lo_count + "H" * (hi_count - half) + "D"


# LOGIC, top row first
# The gates sit in groups of their own at the east end, beside the IN spine.
LOGIC = [
    [Group("vss", "xinvlon xinvhin xinvenn xnorlon1 xnorlon2 xnorhin1 xnorhin2 xclamplo xclamphi"),
     Group("vdd", "xnorlop1 xnorlop2 xnorhip1 xnorhip2"), Group("vss", "xclampin xgatehin xgatelon", gate_below=True)],
    [Group("vdd", "xinvlop xinvhip xinvenp"), Group("vdd", "xgatehip xgatelop", gate_below=True)],
]
PORTS_NORTH = ["in", "vss", "vdd", "sel_lo", "sel_hi", "en"]

# SPINES, east to west
# The selected gate joins IN to the 3.9 MOhm virtual ground, where a femtofarad from a net at VDD
# costs decibels of supply rejection. IN and the branch nodes therefore keep to the east edge over the
# gates, with VSS on either side, and in each row's channel their tracks come first, under a VSS track.
# The nets at VDD level keep west of the gates' groups, so none runs over them.
QUIET = ["in", "branchhi", "branchlo"]
QUIET_SPINES = ["vss"] + QUIET + ["shield"]
SPINES = ["vdd", "sel_lo_n", "sel_hi_n", "en_n", "sel_lo", "sel_hi", "en"]
# In the array's top channel, which runs under the lower row's select channel, branchhi keeps to the
# track nearest the heads and branchlo lies between it and the selects.
TOP_FIRST = ["branchhi", "branchlo"]

# DIMENSIONS (um)
STRIP_PITCH = 1.32     # SalBlock is 0.9 wide, with 0.42 between strips
STACK_GAP = 1.64       # body to body in a column: implants clear by 0.42
HEAD = 0.28            # contact row centre beyond the body end
IMPLANT = 0.61         # a strip's implants beyond its body end
ARRAY_MARGIN = 1.0     # implants to the ring's diffusion
CHANNEL_PITCH = 0.6
CHANNEL_WIDTH = 0.3
CAP_GAP = 2.5
SELECT_GAP = 3.5       # array's ring to the lower row's select channel, clear of the branches' tracks
TAB = 1.0              # Metal5 tab from a plate to its Via4
GROUP_GAP = 2.5
SPINE_PITCH = 0.8
EDGE = 0.5
# Cf_hi keeps its place beside the lower row of gates, its west edge this far from the cell's east edge,
# so that the gates, their tracks and the spines see what they saw before the array was folded.
HI_CAP_WEST = 36.9


def spans(points):
    """Extent of each net over its points (net, x, y)."""
    extents = {}
    for net, x, _ in points:
        low, high = extents.get(net, (x, x))
        extents[net] = (min(low, x), max(high, x))
    return extents


def tracks_of(points, first=()):
    """Track of each net in a channel and their count. The nets in first take the tracks nearest the
    heads, one each and in that order; every other net takes the nearest track where it clears the
    extents of the nets already there by 0.8 um."""
    extents = spans(points)
    lanes = [[net] for net in first if net in extents]
    for net, (left, right) in sorted(extents.items(), key=lambda item: item[1]):
        if any(net in lane for lane in lanes):
            continue
        for lane in lanes:
            if all(left > extents[other][1] + 0.8 or right < extents[other][0] - 0.8 for other in lane):
                lane.append(net)
                break
        else:
            lanes.append([net])
    return {net: index for index, lane in enumerate(lanes) for net in lane}, len(lanes)


def channel(drawing, points, base, sign, first=()):
    """Metal3 tracks beside a row of heads. Each point (net, x, y) starts a Metal2 stub at y that
    runs to its net's track; a point with y None only stretches the track to x."""
    extents = spans(points)
    track_of, _ = tracks_of(points, first)
    track_y = {net: base + sign * CHANNEL_PITCH * index for net, index in track_of.items()}
    for net, x, y in points:
        if y is None:
            continue
        drawing.rect(METAL[2], x - STUB_WIDTH / 2, min(y, track_y[net]) - 0.145,
                     x + STUB_WIDTH / 2, max(y, track_y[net]) + 0.145)
        drawing.square(VIA[2], x, track_y[net], 0.19)
    for net, (low, high) in extents.items():
        y = track_y[net]
        drawing.rect(METAL[3], low - 0.145, y - CHANNEL_WIDTH / 2, high + 0.145, y + CHANNEL_WIDTH / 2)
    return track_y


def main():
    arguments = leaf_arguments("fbank")
    ports, devices = read_netlist(arguments.netlist, "fbank")
    assert sorted(ports) == sorted(PORTS_NORTH + ["out"]), f"ports without a pin: {ports}"
    drawing = Drawing("fbank")

    # CHAINS, each a list of segments in series from OUT to the branch node
    def chain(name):
        count = sum(1 for device in devices if device.startswith(f"{name}.xhigh"))
        return [[devices[f"{name}.xhigh{k}"], devices[f"{name}.xppd{k}"]] for k in range(1, count + 1)]

    hi, lo = chain("xreshi"), chain("xreslo")
    caps = {device.nets[1]: device for device in devices.values() if device.model == "cap_cmim"}
    kinds = column_kinds(len(hi), len(lo))
    column_x = [EDGE + RING_WIDTH + ARRAY_MARGIN + 0.2 + index * STRIP_PITCH for index in range(len(kinds))]
    centre = [x + 0.25 for x in column_x]
    height = snap(max(sum(device.l for device in run) + STACK_GAP * (len(run) - 1) for run in hi + lo))

    # COLUMNS, with the array's body bottom at 0 until the channels are known
    strips = []    # (model, w, l, column, body bottom, net at bottom, net at top)
    ends = []      # (column, side, net) at each column's two heads
    joins = []     # (column, top of the lower body, bottom of the upper body)
    for runs, kind in ((hi, "H"), (lo, "L")):
        columns = [index for index, letter in enumerate(kinds) if letter == kind]
        side = "top"
        for column, run in zip(columns, runs):
            # the strips of a segment spread over the column's height, its first strip at the side it starts
            gap = (height - sum(device.l for device in run)) / (len(run) - 1)
            downward = side == "top"
            edge, previous = (height if downward else 0.0), None
            for device in run:
                if downward:
                    body = snap(edge - device.l)
                    strips.append((device.model, device.w, device.l, column, body, device.nets[1], device.nets[0]))
                    if previous is not None:
                        joins.append((column, body + device.l, previous))
                    previous, edge = body, body - gap
                else:
                    body = snap(edge)
                    strips.append((device.model, device.w, device.l, column, body, device.nets[0], device.nets[1]))
                    if previous is not None:
                        joins.append((column, previous, body))
                    previous, edge = body + device.l, body + device.l + gap
            end = "bottom" if downward else "top"
            ends += [(column, side, run[0].nets[0]), (column, end, run[-1].nets[1])]
            side = end
    for index, kind in enumerate(kinds):
        if kind == "D":
            strips.append(("rppd", 0.5, height, index, 0.0, "vss", "vss"))

    # HEADS: neighbouring columns whose heads share a net meet on Metal1; every other head goes by
    # Via1 to its channel, the chain's ends and the jump between the halves of the 3.9 MOhm branch.
    head_y = {"top": height + HEAD, "bottom": -HEAD}
    straps = []        # (west column, y)
    heads = {"top": [], "bottom": []}   # (net, x, y): Metal2 points for the channels
    by_net = {}
    for column, side, net in ends:
        by_net.setdefault((side, net), []).append(column)
    for (side, net), columns in by_net.items():
        if len(columns) == 2 and abs(columns[0] - columns[1]) == 1:
            straps.append((min(columns), head_y[side]))
        else:
            heads[side] += [(net, centre[column], head_y[side]) for column in columns]
    vias = [(x, y) for side in heads for _, x, y in heads[side]]
    chain_ends = {net: side for side in heads for net, _, _ in heads[side] if net in ("out", "branchlo", "branchhi")}
    assert chain_ends == {"out": "top", "branchlo": "top", "branchhi": "top"}, f"chain ends off the top: {chain_ends}"

    # WIDTH: the array, or Cf_lo beside the gates' rows if that is wider
    x0 = column_x[0] - 0.2 - ARRAY_MARGIN
    x1 = column_x[-1] + 0.7 + ARRAY_MARGIN
    array_east = x1 + RING_WIDTH
    cap_lo, cap_hi = caps["branchlo"], caps["branchhi"]
    mos = {name: device for name, device in devices.items() if device.model.startswith("sg13_hv")}
    placed = {}
    rows = [[(group, units_of(group, mos, placed)) for group in row] for row in LOGIC]
    missing = sorted(set(mos) - set(placed))
    assert not missing, f"devices with no place: {missing}"

    def row_span(row):
        """Width of a row from the cell's east edge to the west edge of its first group's well or implant."""
        widths = [drawing.group_width(units) + 2 * group.margin() for group, units in row]
        return EDGE + sum(widths) + GROUP_GAP * (len(row) - 1) + (WELL_MARGIN if row[-1][0].rail == "vdd" else 0.0) \
            + WELL_MARGIN

    block_span = max([row_span(row) for row in rows] + [HI_CAP_WEST + 0.6])
    width_total = max(array_east + 0.6 + 2 * SPINE_PITCH + EDGE,
                      EDGE + 0.6 + cap_lo.w + 0.6 + CAP_GAP + block_span)
    spine_x = {net: width_total - EDGE - 0.3 - SPINE_PITCH * index for index, net in enumerate(QUIET_SPINES)}

    # EXITS: OUT's TopMetal1 strap over the array, up into Cf_lo; branchlo up to Cf_lo's plate at a riser
    # under the plate's east edge, and both branches east along the top channel to their spines
    cap_lo_x = width_total - block_span - CAP_GAP - 0.6 - cap_lo.w
    cap_hi_x = width_total - HI_CAP_WEST
    lo_columns = [index for index, kind in enumerate(kinds) if kind == "L"]
    out_x = centre[lo_columns[0]] - STRIP_PITCH / 2
    branchlo_x = min(centre[lo_columns[-1]] - STRIP_PITCH / 2, cap_lo_x + cap_lo.w - 0.5)
    assert cap_lo_x + 2.0 < out_x < cap_lo_x + cap_lo.w - 2.0, "OUT's strap misses Cf_lo"
    for net, x in (("out", out_x), ("branchlo", branchlo_x), ("branchlo", spine_x["branchlo"]),
                   ("branchhi", spine_x["branchhi"])):
        heads["top"].append((net, x, None))

    # VERTICAL PLAN of the array
    _, bottom_tracks = tracks_of(heads["bottom"])
    _, top_tracks = tracks_of(heads["top"], TOP_FIRST)
    ring_inner_bottom = EDGE + 2.5 + RING_WIDTH
    first_bottom_track = ring_inner_bottom + 0.6 + CHANNEL_PITCH * (bottom_tracks - 1)
    shift = snap(max(first_bottom_track + 0.8 + HEAD, ring_inner_bottom + ARRAY_MARGIN + IMPLANT))
    top_base = shift + height + HEAD + 0.8
    ring_inner_top = top_base + CHANNEL_PITCH * (top_tracks - 1) + 0.6

    # STRIPS
    for model, width, length, column, body, _, _ in strips:
        drawing.place(drawing.kit_cell(model, w=width, l=length, b=0), column_x[column], body + shift)

    # HEADS AND JOINS
    for x, y in vias:
        drawing.via(1, x, y + shift)
    for column, low, high in joins:
        drawing.rect(METAL[1], column_x[column] + 0.02, low + shift + 0.13, column_x[column] + 0.48, high + shift - 0.13)
    for left, y in straps:
        drawing.rect(METAL[1], column_x[left] + 0.02, y + shift - 0.15, column_x[left + 1] + 0.48, y + shift + 0.15)

    # CHANNELS
    if bottom_tracks:
        channel(drawing, [(net, x, None if y is None else y + shift) for net, x, y in heads["bottom"]],
                first_bottom_track, -1)
    top_y = channel(drawing, [(net, x, None if y is None else y + shift) for net, x, y in heads["top"]],
                    top_base, 1, TOP_FIRST)

    # RING AND DUMMIES
    ring_terminals = drawing.ring("vss", x0, ring_inner_bottom, x1, ring_inner_top, False)
    for column in (0, len(kinds) - 1):
        x = column_x[column]
        edge = x0 if column == 0 else x1
        for y in (shift - HEAD, shift + height + HEAD):
            drawing.rect(METAL[1], min(edge, x + 0.02), y - 0.15, max(edge, x + 0.48), y + 0.15)
    ring_top = ring_inner_top + RING_WIDTH

    # CAPACITORS, side by side above the array: Cf_lo to the west, Cf_hi at the west end of the gates' rows
    drawn_lo = drawing.kit_cell(cap_lo.model, w=cap_lo.w, l=cap_lo.l)
    drawn_hi = drawing.kit_cell(cap_hi.model, w=cap_hi.w, l=cap_hi.l)
    gate_floor = ring_top + SELECT_GAP
    lo_y = hi_y = gate_floor + 0.6
    drawing.place(drawn_lo, cap_lo_x, lo_y)
    drawing.place(drawn_hi, cap_hi_x, hi_y)

    # OUT: the strap from its pin over the array into Cf_lo, a stack down to the top channel, and a bar
    # across to Cf_hi's top plate
    strap = 1.64
    bar_y = hi_y + cap_hi.l / 2
    drawing.stack(3, 6, out_x, top_y["out"])
    drawing.rect(METAL[6], out_x - strap / 2, 0.0, out_x + strap / 2, bar_y + strap / 2)
    drawing.rect(METAL[6], out_x - strap / 2, bar_y - strap / 2, cap_hi_x + cap_hi.w / 2, bar_y + strap / 2)
    drawing.pin("out", 6, out_x - strap / 2, 0.0, out_x + strap / 2, 1.0)

    # branchlo from the top channel to the plate of Cf_lo
    below_lo = lo_y - 0.6 - TAB
    drawing.rect(METAL[4], branchlo_x - 0.15, top_y["branchlo"] - 0.145, branchlo_x + 0.15, below_lo + 0.15)
    drawing.square(VIA[3], branchlo_x, top_y["branchlo"], 0.19)
    drawing.via(4, branchlo_x, below_lo)
    drawing.rect(METAL[5], branchlo_x - 0.2, below_lo, branchlo_x + 0.2, lo_y)

    # LOGIC ROWS
    gates_west = min(width_total - EDGE - drawing.group_width(row[-1][1]) - 2 * row[-1][0].margin()
                     - (2 * WELL_MARGIN if row[-1][0].rail == "vdd" else 0.0) for row in rows)
    spine_x.update({net: gates_west - 1.0 - SPINE_PITCH * index for index, net in enumerate(SPINES)})
    spine_span = {net: [] for net in spine_x}

    # the branches' spines rise from the top channel; VSS's from the ring's corner, on Metal2 under them
    spine_span["branchlo"].append(top_y["branchlo"])
    spine_span["branchhi"].append(top_y["branchhi"])
    drawing.via(3, spine_x["branchlo"], top_y["branchlo"])
    drawing.via(3, spine_x["branchhi"], top_y["branchhi"])
    corner = max(ring_terminals, key=lambda terminal: terminal.x)
    vss_y = corner.y + 0.145
    drawing.rect(METAL[2], corner.x, vss_y - 0.15, spine_x["vss"], vss_y + 0.15)
    drawing.stack(2, 4, spine_x["vss"], vss_y)
    spine_span["vss"].append(vss_y)

    # Cf_hi's plate joins the branchhi spine beside it
    hi_tab_y = hi_y + 1.0
    drawing.rect(METAL[5], cap_hi_x + cap_hi.w, hi_tab_y - 0.2, spine_x["branchhi"] + 0.2, hi_tab_y + 0.2)
    drawing.via(4, spine_x["branchhi"], hi_tab_y)
    spine_span["branchhi"].append(hi_tab_y)

    # ROWS, from the top of the array; the second row sits beside Cf_hi
    # The gates' straps lie under their groups. Their select lines leave downwards, the upper row's
    # into the lower row's channel and the lower row's into a channel of their own, so no select
    # stub runs beside a stub of IN or of a branch.
    def place(row, floor):
        widths = [drawing.group_width(units) + 2 * group.margin() for group, units in row]
        total = sum(widths) + GROUP_GAP * (len(row) - 1)
        edge = width_total - EDGE - total - (WELL_MARGIN if row[-1][0].rail == "vdd" else 0.0)
        y = floor + max(group.margin() for group, _ in row) + WELL_MARGIN
        terminals, below, ring_top_row = [], [], 0.0
        for (group, units), group_width in zip(row, widths):
            found, group_top = drawing.group(group, units, edge + group.margin(), y)
            gates = {unit.gate for unit in units} if group.gate_below else set()
            if group.gate_below and group.rail != "vss":
                # The ring is tied at its west corner only, so no VDD stub crosses the quiet tracks.
                found.remove(max((terminal for terminal in found if terminal.net == group.rail),
                                 key=lambda terminal: terminal.x))
            terminals += [terminal for terminal in found if terminal.net not in gates]
            below += [terminal for terminal in found if terminal.net in gates]
            ring_top_row = max(ring_top_row, group_top)
            edge += group_width + GROUP_GAP
        return terminals, below, ring_top_row + WELL_MARGIN + 1.0

    def row_tracks(terminals, base, extra=()):
        nets = {terminal.net for terminal in terminals}
        reach = {net: [spine_x[net]] for net in nets if net in spine_x}
        quiet = [net for net in QUIET if net in nets]
        quiet_x = [terminal.x for terminal in terminals if terminal.net in quiet]
        reach.setdefault("vss", []).extend([min(quiet_x), spine_x["vss"], spine_x["shield"]])
        order = []
        for terminal in sorted(terminals, key=lambda terminal: terminal.x):
            if terminal.net not in order + quiet + ["vss"]:
                order.append(terminal.net)
        track_y = drawing.tracks(list(terminals) + list(extra), base, quiet + ["vss"] + order, reach=reach)
        drawing.via(3, spine_x["shield"], track_y["vss"])
        spine_span["shield"].append(track_y["vss"])
        return track_y

    def join(track_y):
        for net, track in track_y.items():
            if net in spine_x:
                drawing.via(3, spine_x[net], track)
                spine_span[net].append(track)

    lower, lower_gates, lower_base = place(rows[1], gate_floor + TRACK_PITCH * 2 + 0.5)
    nets = {terminal.net for terminal in lower}
    upper_floor = max(lower_base + TRACK_PITCH * (len(nets | {"vss"}) - 1) + 1.0 + TRACK_WIDTH,
                      hi_y + cap_hi.l + 0.6 + CAP_GAP)
    upper, upper_gates, upper_base = place(rows[0], upper_floor)
    gate_nets = {gate.net for gate in lower_gates}
    join(drawing.tracks(lower_gates, gate_floor, reach={net: [spine_x[net]] for net in gate_nets}))
    join(row_tracks(lower, lower_base, upper_gates))
    track_y = row_tracks(upper, upper_base)
    join(track_y)
    top_edge = max(upper_base + TRACK_PITCH * len(track_y) + 1.0, lo_y + cap_lo.l + 0.6 + CAP_GAP)

    # SPINES AND PINS
    for net, ys in spine_span.items():
        if not ys:
            continue
        high = top_edge if net in PORTS_NORTH else max(ys) + 0.3
        drawing.rect(METAL[4], spine_x[net] - 0.15, min(ys) - 0.3, spine_x[net] + 0.15, high)
        if net in PORTS_NORTH:
            drawing.pin(net, 4, spine_x[net] - 0.15, top_edge - 1.0, spine_x[net] + 0.15, top_edge)

    drawing.write(arguments.gds)
    print(f"{arguments.gds}: {width_total:.1f} x {top_edge:.1f} um, {width_total * top_edge:.0f} um2")


if __name__ == "__main__":
    main()
