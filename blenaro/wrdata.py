"""Reader for ngspice wrdata files.

The file must be written with wr_singlescale and wr_vecnames set. Its first
line names the columns: the scale (time, frequency, v-sweep, i-sweep or
temp-sweep) and then each vector as given to wrdata, such as v(out) or i(vsrc).
A complex vector takes two columns under the same name, real part first.
"""

import math

import numpy as np

from blenaro import MeasurementError


class WrdataError(MeasurementError):
    """A wrdata file that is missing or cannot be read."""

    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        where = self.path if line is None else f"{self.path}, line {line}"
        super().__init__(f"{where}: {message}")


def _parse_number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise WrdataError(path, line, f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise WrdataError(path, line, f"'{text}' is not a finite number")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column_layout(header, path):
    """Map each name to its column indices, one for real and two for complex."""
    layout = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in layout:
            raise WrdataError(
                path, 1,
                f"column '{name}' appears twice (was wr_singlescale set?)")
        if index + 1 < len(header) and header[index + 1] == name:
            layout[name] = (index, index + 1)
            index += 2
        else:
            layout[name] = (index,)
            index += 1
    return layout


def read(path, names=None):
    """Return the columns of a wrdata file as a dict of numpy arrays.

    With names given, only those columns are returned, in that order, and
    each must be present.
    """
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise WrdataError(path, None, "file not found") from None
    except OSError as error:
        raise WrdataError(path, None, error.strerror or str(error)) from None

    if not lines or not lines[0].strip():
        raise WrdataError(path, 1, "empty file, or no header line")
    header = lines[0].split()
    if any(_is_number(name) for name in header):
        raise WrdataError(
            path, 1, "header holds a number (was wr_vecnames set?)")
    layout = _column_layout(header, path)

    # data rows
    rows = []
    for number, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WrdataError(
                path, number,
                f"{len(fields)} values where the header names {len(header)}")
        rows.append([_parse_number(field, path, number) for field in fields])
    if not rows:
        raise WrdataError(path, len(lines) + 1, "no data rows below the header")
    table = np.array(rows, dtype=float)

    # named columns
    if names is None:
        names = list(layout)
    columns = {}
    for name in names:
        if name not in layout:
            raise WrdataError(
                path, 1,
                f"no column '{name}' (header has {', '.join(header)})")
        indices = layout[name]
        if len(indices) == 2:
            columns[name] = table[:, indices[0]] + 1j * table[:, indices[1]]
        else:
            columns[name] = table[:, indices[0]].copy()
    return columns
