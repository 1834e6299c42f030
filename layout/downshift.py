#!/usr/bin/env python3
import argparse
import pathlib

from kit import ROOT
from lshift import HEIGHT, Ring, draw_leaf

NETLIST = ROOT / "spice/downshift.spice"
GDS = ROOT / "build/gds/downshift.gds"

# PLACEMENT, bottom row first
# The PMOS sit in an NWell on VDDL. The vdd strap only passes through, to line up with lshift's.
ROWS = [
    [Ring("vss", ["xinn xoutn"])],
    [Ring("vddl", ["xinp xoutp"], ntap=True)],
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    arguments = parser.parse_args()
    draw_leaf("downshift", arguments.netlist, ROWS, arguments.gds, height=HEIGHT)


if __name__ == "__main__":
    main()
