#!/usr/bin/env python3

from kit import METAL, RING_WIDTH, STUB_WIDTH, TRACK_PITCH, TRACK_WIDTH, VIA, WELL_MARGIN, Drawing, Group, \
    leaf_arguments, pack, read_netlist, snap, units_of

# STRIP ARRAY, west to east
# P is a 3.9 MOhm rppd strip running the array's full height, A and B hold the 3.9 MOhm rhigh strips
# and L the 500 kOhm chain, stacked. D is a dummy rppd strip tied to VSS at both ends.
COLUMNS = "D PPPP A PPPP LLL PPPP B PPPP D"

# LOGIC, top row first
# The gates sit in groups of their own at the east end, beside the IN spine.
LOGIC = [
    [Group("vss", "xinvlon xinvhin xinvenn xnorlon1 xnorlon2 xnorhin1 xnorhin2 xclamplo xclamphi"),
     Group("vdd", "xnorlop1 xnorlop2 xnorhip1 xnorhip2"), Group("vss", "xgatehin xgatelon", gate_below=True)],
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

# DIMENSIONS (um)
STRIP_PITCH = 1.32     # SalBlock is 0.9 wide, with 0.42 between strips
STACK_GAP = 1.64       # body to body in a column: implants clear by 0.42
HEAD = 0.28            # contact row centre beyond the body end
ARRAY_MARGIN = 1.0     # implants to the ring's diffusion
CHANNEL_PITCH = 0.6
CHANNEL_WIDTH = 0.3
CAP_GAP = 2.5
TAB = 1.0              # Metal5 tab from a plate to its Via4
GROUP_GAP = 2.5
SPINE_PITCH = 0.8
EDGE = 0.5


def spans(points):
    """Extent of each net over its points (net, x, y)."""
    extents = {}
    for net, x, _ in points:
        low, high = extents.get(net, (x, x))
        extents[net] = (min(low, x), max(high, x))
    return extents


def channel(drawing, points, base, sign):
    """Metal3 tracks beside a row of heads. Each point (net, x, y) starts a Metal2 stub at y that
    runs to its net's track; a point with y None only stretches the track to x."""
    extents = spans(points)
    track_of, _ = pack(extents, 0.8)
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

    # CHAINS
    hi = [(devices[f"xreshi.xhigh{k}"], devices[f"xreshi.xppd{k}"]) for k in range(1, 17)]
    lo = [(devices[f"xreslo.xhigh{k}"], devices[f"xreslo.xppd{k}"]) for k in range(1, 9)]
    caps = {device.nets[1]: device for device in devices.values() if device.model == "cap_cmim"}

    # COLUMNS, with the array's body bottom at 0 until the bottom channel is known
    kinds = COLUMNS.replace(" ", "")
    column_x = [EDGE + RING_WIDTH + ARRAY_MARGIN + 0.2 + index * STRIP_PITCH for index in range(len(kinds))]
    centre = [x + 0.25 for x in column_x]
    height = hi[0][1].l
    strips = []    # (model, w, l, column, body bottom, net at bottom, net at top)

    # 3.9 MOhm rppd strips run down in odd segments and up in even ones, so each rhigh strip
    # joins two neighbours' heads at one end of the array.
    hi_columns = [index for index, kind in enumerate(kinds) if kind == "P"]
    for k, (_, ppd) in enumerate(hi, 1):
        start, end = ppd.nets[0], ppd.nets[1]
        nets = (end, start) if k % 2 else (start, end)
        strips.append((ppd.model, ppd.w, ppd.l, hi_columns[k - 1], 0.0) + nets)
    for index, kind in enumerate(kinds):
        if kind == "D":
            strips.append(("rppd", 0.5, height, index, 0.0, "vss", "vss"))

    # 3.9 MOhm rhigh strips: odd segments at the top of column A or B, even ones at the bottom
    rhigh_ends = []    # (column kind, side, net, y)
    for column_kind, segments in (("A", range(1, 9)), ("B", range(9, 17))):
        column = kinds.index(column_kind)
        slots = {"top": 0, "bottom": 0}
        for k in segments:
            high = hi[k - 1][0]
            side = "top" if k % 2 else "bottom"
            if side == "top":
                body = height - high.l - slots[side] * (high.l + STACK_GAP)
            else:
                body = slots[side] * (high.l + STACK_GAP)
            slots[side] += 1
            strips.append((high.model, high.w, high.l, column, body, high.nets[1], high.nets[0]))
            rhigh_ends += [(column_kind, side, high.nets[1], body - HEAD), (column_kind, side, high.nets[0], body + high.l + HEAD)]

    # 500 kOhm chain in three columns, up, down and up, each spread over the full height
    lo_columns = [index for index, kind in enumerate(kinds) if kind == "L"]
    lo_strips = [device for pair in lo for device in pair]
    lo_joins = []      # (column, upper end of the lower strip, lower end of the upper strip)
    for run, column, upward in zip((lo_strips[0:6], lo_strips[6:12], lo_strips[12:16]), lo_columns, (True, False, True)):
        gap = (height - sum(device.l for device in run)) / (len(run) - 1)
        lows = [snap(sum(device.l for device in run[:index]) + index * gap) for index in range(len(run))]
        for index, device in enumerate(run):
            low = lows[index] if upward else height - lows[index] - device.l
            nets = (device.nets[0], device.nets[1]) if upward else (device.nets[1], device.nets[0])
            strips.append((device.model, device.w, device.l, column, low) + nets)
            if index:
                end = lows[index - 1] + run[index - 1].l
                lo_joins.append((column, end, lows[index]) if upward else
                                (column, height - lows[index], height - end))

    # HEADS of the rppd columns, in body coordinates
    heads = {"top": [], "bottom": []}   # (net, x, y): Metal2 points for the channels
    rppd_end = {}
    for model, _, length, column, body, net_bottom, net_top in strips:
        if kinds[column] == "P":
            for side, net, y in (("bottom", net_bottom, body - HEAD), ("top", net_top, body + length + HEAD)):
                heads[side].append((net, centre[column], y))
                rppd_end[net, side] = centre[column]
    heads["top"].append(("branchlo", centre[lo_columns[2]], height + HEAD))
    heads["bottom"].append(("out", centre[lo_columns[0]], -HEAD))
    vias = [(x, y) for side in heads for _, x, y in heads[side]]

    # LANES: every rhigh head runs on Metal1 to a gap between columns, and on Metal2 to the channel
    first_lo = kinds.index("L")
    gaps = {"A": [centre[index] + STRIP_PITCH / 2 for index in range(0, first_lo - 1)],
            "B": [centre[index] + STRIP_PITCH / 2 for index in range(lo_columns[-1], len(kinds) - 1)]}
    jogs = []          # (x of the rhigh column, lane, y)
    for column_kind in "AB":
        x = centre[kinds.index(column_kind)]
        for side in ("top", "bottom"):
            free = list(gaps[column_kind])
            for _, _, net, y in (end for end in rhigh_ends if end[0] == column_kind and end[1] == side):
                if y in (-HEAD, height + HEAD):
                    # a head in line with the rppd heads goes straight to the channel
                    heads[side].append((net, x, y))
                    vias.append((x, y))
                    continue
                target = rppd_end.get((net, side), x)
                lane = min(free, key=lambda lane_x: abs(lane_x - target))
                free.remove(lane)
                jogs.append((x, lane, y))
                heads[side].append((net, lane, y))

    # EXITS: OUT's TopMetal1 strap over the array, the branches up on Metal4
    out_x = centre[3] + STRIP_PITCH / 2 + 0.2
    branchlo_x = centre[lo_columns[2]] + STRIP_PITCH / 2
    branchhi_x = rppd_end["branchhi", "top"] - STRIP_PITCH / 2
    for net, x in (("out", out_x), ("branchlo", branchlo_x), ("branchhi", branchhi_x)):
        heads["top"].append((net, x, None))
    heads["bottom"].append(("out", out_x, None))

    # VERTICAL PLAN of the array
    _, bottom_tracks = pack(spans(heads["bottom"]), 0.8)
    _, top_tracks = pack(spans(heads["top"]), 0.8)
    ring_inner_bottom = EDGE + 2.5 + RING_WIDTH
    first_bottom_track = ring_inner_bottom + 0.6 + CHANNEL_PITCH * (bottom_tracks - 1)
    shift = snap(first_bottom_track + 0.8 + HEAD)
    top_base = shift + height + HEAD + 0.8
    ring_inner_top = top_base + CHANNEL_PITCH * (top_tracks - 1) + 0.6

    # STRIPS
    for model, width, length, column, body, _, _ in strips:
        drawing.place(drawing.kit_cell(model, w=width, l=length, b=0), column_x[column], body + shift)

    # HEADS, JOGS AND JOINS
    for x, y in vias:
        drawing.via(1, x, y + shift)
    for x, lane, y in jogs:
        drawing.rect(METAL[1], min(x, lane) - 0.145, y + shift - 0.13, max(x, lane) + 0.145, y + shift + 0.13)
        drawing.via(1, lane, y + shift)
    for column, low, high in lo_joins:
        drawing.rect(METAL[1], column_x[column] + 0.02, low + shift + 0.13, column_x[column] + 0.48, high + shift - 0.13)
    # neighbouring 500 kOhm columns meet at their heads
    for left, y in ((lo_columns[0], height + HEAD), (lo_columns[1], -HEAD)):
        drawing.rect(METAL[1], column_x[left] + 0.02, y + shift - 0.15, column_x[left + 1] + 0.48, y + shift + 0.15)

    # CHANNELS
    bottom_y = channel(drawing, [(net, x, None if y is None else y + shift) for net, x, y in heads["bottom"]],
                       first_bottom_track, -1)
    top_y = channel(drawing, [(net, x, None if y is None else y + shift) for net, x, y in heads["top"]],
                    top_base, 1)

    # RING AND DUMMIES
    x0 = column_x[0] - 0.2 - ARRAY_MARGIN
    x1 = column_x[-1] + 0.7 + ARRAY_MARGIN
    ring_terminals = drawing.ring("vss", x0, ring_inner_bottom, x1, ring_inner_top, False)
    for column in (0, len(kinds) - 1):
        x = column_x[column]
        edge = x0 if column == 0 else x1
        for y in (shift - HEAD, shift + height + HEAD):
            drawing.rect(METAL[1], min(edge, x + 0.02), y - 0.15, max(edge, x + 0.48), y + 0.15)
    ring_top = ring_inner_top + RING_WIDTH
    array_east = x1 + RING_WIDTH

    # OUT STRAP
    for y in (top_y["out"], bottom_y["out"]):
        drawing.stack(3, 6, out_x, y)

    # CAPACITORS
    cap_lo, cap_hi = caps["branchlo"], caps["branchhi"]
    drawn_lo = drawing.kit_cell(cap_lo.model, w=cap_lo.w, l=cap_lo.l)
    drawn_hi = drawing.kit_cell(cap_hi.model, w=cap_hi.w, l=cap_hi.l)
    cap_x = EDGE + 0.6
    lo_y = ring_top + CAP_GAP + 0.6
    drawing.place(drawn_lo, cap_x, lo_y)
    hi_y = lo_y + cap_lo.l + 0.6 + CAP_GAP + 0.6
    drawing.place(drawn_hi, cap_x, hi_y)
    plate_east = cap_x + cap_lo.w + 0.6
    width_total = max(plate_east, array_east) + 0.6 + 2 * SPINE_PITCH + EDGE

    # branchlo from the top channel to the plate of Cf_lo
    below_lo = lo_y - 0.6 - TAB
    drawing.rect(METAL[4], branchlo_x - 0.15, top_y["branchlo"] - 0.145, branchlo_x + 0.15, below_lo + 0.15)
    drawing.square(VIA[3], branchlo_x, top_y["branchlo"], 0.19)
    drawing.via(4, branchlo_x, below_lo)
    drawing.rect(METAL[5], branchlo_x - 0.2, below_lo, branchlo_x + 0.2, lo_y)

    # OUT strap, the top plates and the pin
    strap = 1.64
    drawing.rect(METAL[6], out_x - strap / 2, 0.0, out_x + strap / 2, hi_y + cap_hi.l / 2)
    drawing.pin("out", 6, out_x - strap / 2, 0.0, out_x + strap / 2, 1.0)

    # LOGIC ROWS
    mos = {name: device for name, device in devices.items() if device.model.startswith("sg13_hv")}
    placed = {}
    rows = [[(group, units_of(group, mos, placed)) for group in row] for row in LOGIC]
    missing = sorted(set(mos) - set(placed))
    assert not missing, f"devices with no place: {missing}"

    gates_west = min(width_total - EDGE - drawing.group_width(row[-1][1]) - 2 * row[-1][0].margin()
                     - (2 * WELL_MARGIN if row[-1][0].rail == "vdd" else 0.0) for row in rows)
    spine_x = {net: width_total - EDGE - 0.3 - SPINE_PITCH * index for index, net in enumerate(QUIET_SPINES)}
    spine_x.update({net: gates_west - 1.0 - SPINE_PITCH * index for index, net in enumerate(SPINES)})
    spine_span = {net: [] for net in spine_x}

    # branchhi from the top channel round Cf_lo; VSS from the array's ring
    jog_y = ring_top + 1.0
    drawing.square(VIA[3], branchhi_x, top_y["branchhi"], 0.19)
    drawing.rect(METAL[4], branchhi_x - 0.15, top_y["branchhi"] - 0.145, branchhi_x + 0.15, jog_y + 0.15)
    drawing.rect(METAL[4], branchhi_x - 0.15, jog_y - 0.15, spine_x["branchhi"] + 0.15, jog_y + 0.15)
    spine_span["branchhi"].append(jog_y)
    corner = max(ring_terminals, key=lambda terminal: terminal.x)
    vss_y = corner.y + 0.145
    drawing.stack(2, 4, corner.x, vss_y)
    drawing.rect(METAL[4], corner.x - 0.15, vss_y - 0.15, spine_x["vss"] + 0.15, vss_y + 0.15)
    spine_span["vss"].append(vss_y)

    # Cf_lo's plate joins the branchlo spine above it, Cf_hi's the branchhi spine beside it
    above_lo = lo_y + cap_lo.l + 0.6 + TAB
    drawing.rect(METAL[5], spine_x["branchlo"] - 0.2, lo_y + cap_lo.l, spine_x["branchlo"] + 0.2, above_lo)
    drawing.via(4, spine_x["branchlo"], above_lo)
    spine_span["branchlo"].append(above_lo)
    hi_tab_y = hi_y + 1.0
    drawing.rect(METAL[5], cap_x + cap_hi.w, hi_tab_y - 0.2, spine_x["branchhi"] + 0.2, hi_tab_y + 0.2)
    drawing.via(4, spine_x["branchhi"], hi_tab_y)
    spine_span["branchhi"].append(hi_tab_y)

    # ROWS, from the top of Cf_lo; the second row sits beside Cf_hi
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

    gate_floor = lo_y + cap_lo.l + 0.6 + CAP_GAP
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
    top_edge = upper_base + TRACK_PITCH * len(track_y) + 1.0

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
