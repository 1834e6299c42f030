import math
import pathlib

import numpy as np


class WaveformError(Exception):
    pass


class Waveform:
    """Named columns of one wrdata file, written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, columns):
        self.path = path
        self.columns = columns
        self.names = list(columns)
        self.scale = self.names[0]

    def _key(self, name):
        # A node voltage answers to both out and v(out), as in ngspice.
        if name in self.columns:
            return name
        if name.startswith("v(") and name.endswith(")") and name[2:-1] in self.columns:
            return name[2:-1]
        if f"v({name})" in self.columns:
            return f"v({name})"
        return None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise WaveformError(f"{self.path}: no column {name!r} (has {', '.join(self.names)})")
        return self.columns[key]

    def __contains__(self, name):
        return self._key(name) is not None

    def __len__(self):
        return len(self.columns[self.scale])


def _number(text, path, line_number):
    try:
        return float(text)
    except ValueError:
        raise WaveformError(f"{path}:{line_number}: {text!r} is not a number") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _group_columns(names, values, path):
    """Pair adjacent columns of the same name into one complex column.

    ngspice writes a complex vector (an AC result) as its real and imaginary
    parts under the same name twice.
    """
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise WaveformError(f"{path}: column {name!r} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = values[:, index] + 1j * values[:, index + 1]
            index += 2
        else:
            columns[name] = values[:, index]
            index += 1
    return columns


def read(path, end=None, increasing=True):
    """Read a wrdata file into named numpy arrays.

    end is the last scale value the run should have reached (the stop time of
    a transient), so a run that aborted early is caught. With increasing set,
    the scale (first column) must rise strictly from row to row.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # HEADER
    header_line, names = lines[0]
    if all(_is_number(name) for name in names):
        raise WaveformError(f"{path}:{header_line}: no header line of vector names (set wr_vecnames)")

    # ROWS
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        rows.append([_number(field, path, number) for field in fields])
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")

    values = np.array(rows)
    bad = ~np.isfinite(values)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(f"{path}:{lines[row + 1][0]}: {names[column]} is {values[row, column]}")

    # SCALE
    scale = values[:, 0]
    if increasing:
        steps = np.diff(scale)
        if (steps <= 0).any():
            row = int(np.argmax(steps <= 0)) + 1
            raise WaveformError(f"{path}:{lines[row + 1][0]}: {names[0]} does not increase")
    if end is not None:
        last = scale[-1]
        if last < end and not math.isclose(last, end, rel_tol=1e-6, abs_tol=1e-15):
            raise WaveformError(f"{path}: record ends at {names[0]} = {last:g}, before {end:g} (truncated run)")

    return Waveform(path, _group_columns(names, values, path))
