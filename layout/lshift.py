#!/usr/bin/env python3
from dataclasses import dataclass

import gdstk

from kit import CONT, METAL, POLY, PSD, RING_WIDTH, STUB_WIDTH, THICKOX, TRACK_WIDTH, VIA, WELL_MARGIN, \
    Drawing, Terminal, leaf_arguments, pack, read_netlist


@dataclass
class Ring:
    rail: str
    lines: list          # device names of each line, bottom line first
    ntap: bool = False
    shift: float = 0.0   # x step of each line over the one below, so that the stubs from below pass clear


# PLACEMENT, bottom row first, each row's rings west to east
# Only the bottom line of a ring drops its rail sources to the ring in Metal1.
ROWS = [
    [Ring("vss", ["xlatn1 xlatn2 xforce xbuf1n xbuf2n"])],
    [Ring("vss", ["xinvn xdetn"]), Ring("vddl", ["xinvp"], ntap=True)],
    [Ring("vdd", ["xlatp1 xlatp2 xbuf1p xbuf2p"], ntap=True)],
    [Ring("vdd", ["xdetd1", "xdetd2", "xdetp"], ntap=True, shift=0.6)],
]
PORT_WEST, PORT_EAST = "in", "out"
STRAPS = ["vss", "vddl", "vdd"]   # vss along the bottom edge, the others along the top
HEIGHT = 35.4                       # shared with downshift, so that the straps line up

# DIMENSIONS (um)
DEVICE_GAP = 0.4
OXIDE_GAP = 1.0        # between a thin-oxide and a thick-oxide device
LINE_GAP = 0.6
RING_SIDE = 0.9        # keeps the ring's tie out of the thick oxide (NW.e1, TGO.b)
RING_TOP = 0.5         # from the gate strap
RING_SPACE = 1.0
CHANNEL_GAP = 0.4
TRACK_PITCH = 0.6
SPINE_PITCH = 0.6
SPINE_WIDTH = 0.3
STRAP_WIDTH = 0.8
EDGE = 0.3
CAP_TOP_PAD = 1.22     # TopVia1 above the MIM, clear of its Metal5 plate


# DEVICES
def draw_device(drawing, device, x, y, drop_to=None, rail=None):
    """One single-finger kit MOS with its gate strap on top. Sources on the rail run down to
    drop_to in Metal1; every other terminal gets a Via1 for a Metal2 stub."""
    drawn = drawing.kit_cell(device.model, w=device.w, l=device.l, ng=1)
    # The thin-oxide PCells draw each Metal1 strip and gate twice.
    columns = sorted({round(column, 3) for column in drawn.columns})
    left, right = sorted({(round(a, 3), round(b, 3)) for a, b in drawn.fingers})[0]
    drawing.place(drawn, x, y)
    height = drawn.height
    drain, gate, source = device.nets[:3]
    terminals = []
    for column, net in zip(columns, (source, drain)):
        center = x + column
        if net == rail and drop_to is not None:
            drawing.rect(METAL[1], center - 0.08, drop_to, center + 0.08, y + height / 2)
            continue
        drawing.rect(METAL[1], center - 0.145, y + height - 0.34, center + 0.145, y + height - 0.05)
        drawing.square(VIA[1], center, y + height - 0.195, 0.19)
        terminals.append(Terminal(net, center, y + height - 0.34))

    # A gate too short for a contact gets its contact beside the finger, over the source.
    if right - left >= 0.3:
        contact, poly = (left + right) / 2, (left, right)
    else:
        contact = right - 0.27
        poly = (contact - 0.15, right)
    drawing.rect(POLY, x + poly[0], y + height + 0.1, x + poly[1], y + height + 0.54)
    drawing.rect(METAL[1], x + min(poly[0], contact - 0.15), y + height + 0.23,
                 x + max(poly[1], contact + 0.15), y + height + 0.49)
    drawing.square(CONT, x + contact, y + height + 0.36, 0.16)
    drawing.square(VIA[1], x + contact, y + height + 0.36, 0.19)
    terminals.append(Terminal(gate, x + contact, y + height + 0.215))
    return terminals, drawn


def thick(device):
    return device.model.startswith("sg13_hv")


def line_plan(drawing, ring, devices):
    """x offset of every device and the size of each line, in the ring's inner frame."""
    plan = []
    for index, line in enumerate(ring.lines):
        x, previous, placed = index * ring.shift, None, []
        for name in line.split():
            device = devices[name]
            if previous is not None:
                x += OXIDE_GAP if thick(previous) != thick(device) else DEVICE_GAP
            drawn = drawing.kit_cell(device.model, w=device.w, l=device.l, ng=1)
            placed.append((device, x, drawn))
            x += drawn.width
            previous = device
        plan.append((placed, x, max(drawn.height for _, _, drawn in placed)))
    return plan


def ring_size(drawing, ring, devices):
    plan = line_plan(drawing, ring, devices)
    inner_width = max(width for _, width, _ in plan)
    inner_height = sum(height + 0.54 for _, _, height in plan) + LINE_GAP * (len(plan) - 1)
    margin = RING_SIDE + RING_WIDTH
    return inner_width + 2 * margin, inner_height + RING_SIDE + RING_TOP + 2 * RING_WIDTH


def draw_ring(drawing, ring, devices):
    """A ring and its lines in a cell of their own, origin at the ring's outer corner.
    Returns the cell, its terminals and the y of the middle of the ring's top side."""
    # The leaf's name goes into the cell's, so that leaves merged into one library keep their rings apart.
    cell = drawing.library.new_cell(f"{drawing.top.name}_ring{len(drawing.library.cells)}")
    top, drawing.top = drawing.top, cell
    plan = line_plan(drawing, ring, devices)
    margin = RING_SIDE + RING_WIDTH
    y, terminals = RING_WIDTH + RING_SIDE, []
    for index, (placed, width, height) in enumerate(plan):
        for device, x, drawn in placed:
            found, _ = draw_device(drawing, device, margin + x, y, RING_WIDTH - 0.05 if index == 0 else None, ring.rail)
            terminals += found

        # Oxide and implant over each run of thick-oxide devices, so that neighbours merge.
        runs = []
        for device, x, drawn in placed:
            if runs and thick(runs[-1][0]) == thick(device):
                runs[-1][2] = x + drawn.width
            else:
                runs.append([device, x, x + drawn.width])
        for device, x0, x1 in runs:
            pmos = device.model.endswith("pmos")
            if thick(device):
                oxide = 0.62 if pmos else 0.52
                drawing.rect(THICKOX, margin + x0 - oxide, y - oxide, margin + x1 + oxide, y + height + oxide)
            if pmos:
                drawing.rect(PSD, margin + x0 - 0.4, y - 0.4, margin + x1 + 0.4, y + height + 0.4)
        y += height + 0.54 + LINE_GAP
    y -= LINE_GAP
    width, outer_height = ring_size(drawing, ring, devices)
    drawing.ring(ring.rail, RING_WIDTH, RING_WIDTH, width - RING_WIDTH, y + RING_TOP, ring.ntap)
    drawing.top = top
    return cell, terminals, outer_height - RING_WIDTH / 2


# LEAF
def draw_leaf(name, netlist, rows, gds, height=HEIGHT, port_west=PORT_WEST, port_east=PORT_EAST):
    ports, devices = read_netlist(netlist, name)
    drawing = Drawing(name)
    mos = {key: device for key, device in devices.items() if device.model != "cap_cmim"}
    caps = [device for device in devices.values() if device.model == "cap_cmim"]
    placed = [device for row in rows for ring in row for line in ring.lines for device in line.split()]
    assert sorted(placed) == sorted(mos), f"placed {sorted(placed)}, netlist {sorted(mos)}"

    # RINGS IN ROWS, x only
    well = lambda ring: WELL_MARGIN if ring.ntap else 0.0
    row_rings, width = [], 0.0
    for row in rows:
        x, found = EDGE, []
        for ring in row:
            x += well(ring)
            cell, terminals, top_side = draw_ring(drawing, ring, mos)
            ring_width, ring_height = ring_size(drawing, ring, mos)
            found.append((ring, cell, x, terminals, ring_width, ring_height, top_side))
            x += ring_width + well(ring) + RING_SPACE
        row_rings.append(found)
        width = max(width, x - RING_SPACE + EDGE)

    # SPINES, one Metal4 line for each net that has more than one place
    places = {}
    for index, found in enumerate(row_rings):
        for ring, cell, x, terminals, *_ in found:
            places.setdefault(ring.rail, set()).add(("ring", index))
            for terminal in terminals:
                places.setdefault(terminal.net, set()).add(("channel", index))
    for net in STRAPS:
        places.setdefault(net, set()).add(("strap", net))
    for cap in caps:
        for net in cap.nets[:2]:
            places.setdefault(net, set()).add(("cap", cap.name))
    spine_nets = [net for net, where in places.items() if len(where) > 1]

    def wanted(net):
        xs = [x + terminal.x for found in row_rings for ring, cell, x, terminals, *_ in found
              for terminal in terminals if terminal.net == net]
        xs += [x + ring_width / 2 for found in row_rings for ring, cell, x, _, ring_width, *_ in found
               if ring.rail == net]
        return sorted(xs)[len(xs) // 2] if xs else width / 2

    def allowed(net, spine):
        for found in row_rings:
            for ring, cell, x, terminals, ring_width, *_ in found:
                if ring.rail != net:
                    continue
                if not x + 1.0 <= spine <= x + ring_width - 1.0:
                    return False
                if any(abs(x + terminal.x - spine) < 0.5 for terminal in terminals):
                    return False
        return True

    candidates = [EDGE + 0.5 + 0.05 * index for index in range(int((width - 2 * EDGE - 1.0) / 0.05) + 1)]
    spine_x = {}
    for net in sorted(spine_nets, key=lambda net: (net not in STRAPS, net)):
        free = [spine for spine in candidates if allowed(net, spine)
                and all(abs(spine - other) >= SPINE_PITCH - 1e-6 for other in spine_x.values())]
        assert free, f"no room for the spine of {net}"
        spine_x[net] = min(free, key=lambda spine: abs(spine - wanted(net)))

    # CHANNELS, one above each row
    channels, seen = [], set()
    for found in row_rings:
        extents = {}
        for ring, cell, x, terminals, *_ in found:
            for terminal in terminals:
                xs = extents.setdefault(terminal.net, [])
                xs.append(x + terminal.x)
        for net, xs in extents.items():
            if net in spine_x:
                xs.append(spine_x[net])
            if net == port_west and net not in seen:
                xs.append(0.0)
            if net == port_east and net not in seen:
                xs.append(width)
        seen |= set(extents)
        extents = {net: (max(0.0, min(xs) - 0.3), min(width, max(xs) + 0.3)) for net, xs in extents.items()}
        channels.append((extents,) + pack(extents, 0.3))

    # VERTICAL PLAN
    strap_y = {STRAPS[0]: STRAP_WIDTH / 2}
    y = STRAP_WIDTH + CHANNEL_GAP
    spine_ys = {net: [] for net in spine_x}
    pins = {}
    for found, (extents, slots, count) in zip(row_rings, channels):
        y += max(well(ring) for ring, *_ in found)
        row_top = y
        for ring, cell, x, terminals, ring_width, ring_height, top_side in found:
            drawing.top.add(gdstk.Reference(cell, (x, y)))
            row_top = max(row_top, y + ring_height + well(ring))
            if ring.rail in spine_x:
                drawing.stack(1, 4, spine_x[ring.rail], y + top_side)
                spine_ys[ring.rail].append(y + top_side)
        base = row_top + CHANNEL_GAP
        track_y = {net: base + TRACK_PITCH * slot for net, slot in slots.items()}
        for ring, cell, x, terminals, *_ in found:
            for terminal in terminals:
                center = x + terminal.x
                drawing.rect(METAL[2], center - STUB_WIDTH / 2, y + terminal.y, center + STUB_WIDTH / 2,
                             track_y[terminal.net] + 0.145)
                drawing.square(VIA[2], center, track_y[terminal.net], 0.19)
        for net, (left, right) in extents.items():
            track = track_y[net]
            drawing.rect(METAL[3], left, track - TRACK_WIDTH / 2, right, track + TRACK_WIDTH / 2)
            if net in spine_x:
                drawing.square(VIA[3], spine_x[net], track, 0.19)
                spine_ys[net].append(track)
            if net in (port_west, port_east) and net not in pins:
                pins[net] = track
        y = base + TRACK_PITCH * (count - 1) + CHANNEL_GAP

    # STRAPS
    content_top = y
    for index, net in enumerate(reversed(STRAPS[1:])):
        strap_y[net] = height - STRAP_WIDTH / 2 - index * (STRAP_WIDTH + 0.6)
    ceiling = min(strap_y[net] for net in STRAPS[1:]) - STRAP_WIDTH / 2
    assert content_top < ceiling, f"{name}: rows reach {content_top:.2f} um"
    for net, strap in strap_y.items():
        drawing.rect(METAL[3], 0.0, strap - STRAP_WIDTH / 2, width, strap + STRAP_WIDTH / 2)
        drawing.pin(net, 3, 0.0, strap - STRAP_WIDTH / 2, 1.0, strap + STRAP_WIDTH / 2)
        if net in spine_x:
            drawing.square(VIA[3], spine_x[net], strap, 0.19)
            spine_ys[net].append(strap)

    # MIM CAPACITORS, each over its bottom plate's spine, the top plate taken out to its spine on Metal5
    cap_top = ceiling
    for cap in caps:
        upper, lower = cap.nets[:2]
        drawn = drawing.kit_cell(cap.model, w=cap.w, l=cap.l)
        size = drawn.width
        x = min(max(spine_x[lower] - size / 2, EDGE + 0.6), width - EDGE - 0.6 - size)
        pad_y = cap_top - 1.0
        y = pad_y - size - CAP_TOP_PAD
        drawing.place(drawn, x, y)
        drawing.via(4, spine_x[lower], y + size / 2)
        spine_ys[lower].append(y + size / 2)
        pad_x = x + size / 2
        drawing.rect(METAL[6], pad_x - 0.82, y + size / 2, pad_x + 0.82, pad_y + 0.82)
        drawing.via(5, pad_x, pad_y)
        drawing.rect(METAL[5], min(pad_x, spine_x[upper]) - 0.31, pad_y - 0.31, max(pad_x, spine_x[upper]) + 0.31,
                     pad_y + 0.31)
        drawing.via(4, spine_x[upper], pad_y)
        spine_ys[upper].append(pad_y)
        cap_top = y - 0.6 - 0.6

    # SPINES AND PINS
    for net, ys in spine_ys.items():
        drawing.rect(METAL[4], spine_x[net] - SPINE_WIDTH / 2, min(ys) - 0.3, spine_x[net] + SPINE_WIDTH / 2,
                     max(ys) + 0.3)
    for net, track in pins.items():
        edge = 0.0 if net == port_west else width - 1.0
        drawing.pin(net, 3, edge, track - TRACK_WIDTH / 2, edge + 1.0, track + TRACK_WIDTH / 2)

    missing = set(ports) - set(pins) - set(strap_y)
    assert not missing, f"ports with no pin: {missing}"
    drawing.write(gds)
    print(f"{gds}: {width:.2f} x {height:.2f} um = {width * height:.0f} um2, rows up to {content_top:.2f} um")


def main():
    arguments = leaf_arguments("lshift")
    draw_leaf("lshift", arguments.netlist, ROWS, arguments.gds)


if __name__ == "__main__":
    main()
