#!/usr/bin/env python3
import math
from dataclasses import replace

from bias import draw_rows
from kit import METAL, Drawing, Group, leaf_arguments, read_netlist, snap

# PLACEMENT, bottom row first
# The pair is drawn as two units of two 3 um fingers each, in common centroid between dummies,
# and the mirror as one unit each between dummies.
PAIR = {"A": "XP1", "B": "XP2"}
MIRROR = {"A": "XN1", "B": "XN2"}
ROWS = [
    [Group("vss", "XNPD XNR XNRS XIEN XNPK")],
    [Group("vss", "XN3 XS1 XS2 XION D AB D", MIRROR)],
    [Group("vdd", "D ABBA D", PAIR)],
    [Group("vdd", "XPT XPD XP4 XPS XIEP XIOP XAP1 XAP2 XOP"), Group("vss", "XAN1 XAN2 XON")],
]

# DIVIDER, bottom line first
# Every strip lies east to west. D is a dummy strip of its neighbour's length, tied to VSS at
# both heads. A strip that shares a net with the line above keeps that net on the same side, so
# the string runs as a serpentine; one that shares none has its first node at the east. xrh sits
# where the strips change from 40.6 to 40.8 um, which needs the wider spacing anyway.
LINES = ["D", "xrb4", "xrb3", "xrb1", "xrb2", "xrh"] + [f"xrt{k}" for k in range(13, 0, -1)] + ["D"]

# DIMENSIONS (um)
LINE_PITCH = 0.68      # poly 0.18 apart under one merged SalBlock
# Lines of different lengths sit further apart, so that each SalBlock ends 0.2 um from its own
# contacts and 0.42 um from the next SalBlock.
ISOLATION = 1.32
HEAD = 0.28            # contact centre beyond the body end
ARRAY_GAP = 0.5        # from the rows to the body of the first line
EDGE = 0.5


def heads(lines, devices):
    """(west net, east net) of every line, in the order of lines, worked out from the top line down."""
    found = []
    for name in reversed(lines):
        first, second = devices[name].nets[:2] if name != "D" else ("vss", "vss")
        above = found[-1] if found else ()
        if second in above:
            west, east = (second, first) if above[0] == second else (first, second)
        elif first in above:
            west, east = (first, second) if above[0] == first else (second, first)
        else:
            west, east = second, first
        found.append((west, east))
    return found[::-1]


def main():
    arguments = leaf_arguments("vddgood")
    ports, devices = read_netlist(arguments.netlist, "vddgood")
    drawing = Drawing("vddgood")
    mos = {name: device for name, device in devices.items() if device.model.startswith("sg13_hv")}
    for name in PAIR.values():
        mos[name] = replace(mos[name], w=mos[name].w / 2, ng=2, m=2)
    strips = {name: device for name, device in devices.items() if device.model == "rhigh"}
    assert sorted(strips) == sorted(name for name in LINES if name != "D"), f"strips: {sorted(strips)}"
    nets = {net for device in strips.values() for net in device.nets[:2]}
    leaving = sorted(nets & {net for device in mos.values() for net in device.nets[:3]} - {"vss"})

    # ROWS
    width, rows_top, spine_x = draw_rows(drawing, ROWS, mos, ports, inner=leaving)

    # LINES
    sizes = [(strips[name].w, strips[name].l) if name != "D" else None for name in LINES]
    for index, name in enumerate(LINES):
        if name == "D":
            sizes[index] = sizes[index + 1] if index == 0 else sizes[index - 1]
    lengths = [length for _, length in sizes]
    ys, y = [], rows_top + ARRAY_GAP + sizes[0][0] / 2
    for index, length in enumerate(lengths):
        if index:
            y += LINE_PITCH if length == lengths[index - 1] else ISOLATION
        ys.append(y)
    x0 = snap((width - max(lengths)) / 2)
    for (strip_width, length), y in zip(sizes, ys):
        drawn = drawing.kit_cell("rhigh", w=strip_width, l=length, b=0)
        drawing.place(drawn, x0, y + strip_width / 2, rotation=-math.pi / 2)

    # HEADS: neighbouring heads of one net meet on Metal1, and each net that leaves the array takes
    # one head of every such run along its line on Metal2 to its spine. A line carries one such
    # net at most, so runs with the fewest lines choose first.
    ends = heads(LINES, strips)
    runs = []
    for side in (0, 1):
        for index, (pair, length) in enumerate(zip(ends, lengths)):
            x = x0 - HEAD if side == 0 else x0 + length + HEAD
            last = runs[-1] if runs else None
            if last and last[0] == pair[side] and abs(last[1] - x) < 1e-6 and last[2][-1] == index - 1:
                last[2].append(index)
            else:
                runs.append([pair[side], x, [index]])
    assert all(x0 < spine_x[net] < x0 + max(lengths) / 2 for net in leaving + ["vss"]), "spines off the array"
    taken, spine_top = {}, {}
    for net, x, lines in sorted(runs, key=lambda run: len(run[2])):
        if len(lines) > 1:
            drawing.rect(METAL[1], x - 0.13, ys[lines[0]] - 0.23, x + 0.13, ys[lines[-1]] + 0.23)
        if net not in leaving and net != "vss":
            continue
        free = [index for index in lines if taken.get(index, net) == net]
        assert free, f"no line free for {net}"
        taken[free[-1]] = net
        y, spine = ys[free[-1]], spine_x[net]
        drawing.via(1, x, y)
        drawing.rect(METAL[2], min(x, spine), y - 0.15, max(x, spine), y + 0.15)
        drawing.stack(2, 4, spine, y)
        spine_top[net] = max(spine_top.get(net, y), y)

    # SPINES, up from the rows to the lines that they serve
    for net, y in spine_top.items():
        low = 0.0 if net == "vss" else rows_top - 1.0
        drawing.rect(METAL[4], spine_x[net] - 0.18, low, spine_x[net] + 0.18, y + 0.3)

    height = ys[-1] + sizes[-1][0] / 2 + EDGE
    drawing.write(arguments.gds)
    print(f"{arguments.gds}: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
