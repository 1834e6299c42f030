import math
import pathlib

import numpy as np

TABLE_DIRECTORY = pathlib.Path(__file__).resolve().parent.parent / "gmid"


class TableError(ValueError):
    pass


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    names = lines[0].split(",")
    values = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    return {name: values[:, column] for column, name in enumerate(names)}


def read_device(device, corner="tt", directory=TABLE_DIRECTORY):
    return read_table(pathlib.Path(directory) / f"{device}_{corner}.csv")


def lengths(table):
    return np.unique(table["l_um"])


def _at_length(table, gm_id, l_um, column):
    rows = table["l_um"] == l_um
    ratio = table["gm_id_per_v"][rows]
    value = table[column][rows]

    # Use only the branch above the gm/ID peak, where gm/ID falls with VGS.
    # Below it the current is leakage and the ratio is not single-valued.
    peak = int(np.argmax(ratio))
    ratio = ratio[peak:][::-1]
    value = value[peak:][::-1]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise TableError(f"gm/ID {gm_id} outside {ratio[0]:.2f}..{ratio[-1]:.2f} at L {l_um} um")
    return float(np.interp(gm_id, ratio, value))


def interpolate(table, gm_id, l_um, column):
    """Value of a table column at gm/ID (1/V) and L (um), linear in log L."""
    known = lengths(table)
    if not known[0] <= l_um <= known[-1]:
        raise TableError(f"L {l_um} um outside {known[0]:g}..{known[-1]:g} um")

    upper = int(np.searchsorted(known, l_um))
    if math.isclose(known[upper], l_um):
        return _at_length(table, gm_id, known[upper], column)

    lower = upper - 1
    weight = math.log(l_um / known[lower]) / math.log(known[upper] / known[lower])
    low = _at_length(table, gm_id, known[lower], column)
    high = _at_length(table, gm_id, known[upper], column)
    return low + weight * (high - low)


def current_density(table, gm_id, l_um):
    """Drain current per um of width (A/um)."""
    return interpolate(table, gm_id, l_um, "id_per_w_a_per_um")


def intrinsic_gain(table, gm_id, l_um):
    return interpolate(table, gm_id, l_um, "gm_gds")


def transit_frequency(table, gm_id, l_um):
    return interpolate(table, gm_id, l_um, "ft_hz")


def gate_voltage(table, gm_id, l_um):
    """|VGS| at VDS = 1 V and VSB = 0."""
    return interpolate(table, gm_id, l_um, "vgs_v")
