#!/usr/bin/env python3

from kit import leaf_arguments
from lshift import HEIGHT, Ring, draw_leaf

# PLACEMENT, bottom row first
# The PMOS sit in an NWell on VDDL. The vdd strap only passes through, to line up with lshift's.
ROWS = [
    [Ring("vss", ["xinn xoutn"])],
    [Ring("vddl", ["xinp xoutp"], ntap=True)],
]


def main():
    arguments = leaf_arguments("downshift")
    draw_leaf("downshift", arguments.netlist, ROWS, arguments.gds, height=HEIGHT)


if __name__ == "__main__":
    main()
