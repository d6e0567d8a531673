# ---------------------------------------------------------------------------
# raw.py : reader of ngspice raw files
# ---------------------------------------------------------------------------

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from hydrant import HydrantError

VARIABLE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)")
MARKER   = re.compile(rb"^(Binary|Values):\r?\n", re.MULTILINE)


class RawError(HydrantError):
    pass


class Raw(NamedTuple):
    path: Path
    plot: str
    names: list
    kinds: list
    values: np.ndarray

    def vector(self, name):
        try:
            return self.values[:, self.names.index(name.lower())]
        except ValueError:
            raise RawError(f"{self.path}: raw file has no vector {name}") from None


def _count(header, name, path):
    match = re.search(rf"^No\. {name}:\s*(\d+)\s*$", header, re.MULTILINE)
    if not match:
        raise RawError(f"{path}: raw header lacks its counts (no 'No. {name}' line)")
    return int(match.group(1))


def _ascii_values(body, count, points, path):
    fields = body.split()
    if len(fields) != points * (count + 1):
        raise RawError(f"{path}: {len(fields)} fields in Values, expected {points * (count + 1)}")
    rows = np.empty((points, count))
    for point in range(points):
        group = fields[point * (count + 1):(point + 1) * (count + 1)]
        if group[0] != str(point):
            raise RawError(f"{path}: point {point} is numbered '{group[0]}'")
        try:
            rows[point] = [float(text) for text in group[1:]]
        except ValueError:
            raise RawError(f"{path}: point {point} holds a value that is not a number") from None
    return rows


def read_raw(path, plot=None):
    """The real vectors of the one plot in an ngspice raw file, binary or ASCII.

    plot, where given, is the plot name that the file must hold, such as
    "Transient Analysis". Names are kept in lower case.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file (ngspice wrote no raw file)") from None
    marker = MARKER.search(data)
    if not data.startswith(b"Title:") or not marker:
        raise RawError(f"{path}: not an ngspice raw file")
    header = data[:marker.start()].decode("ascii", "replace")

    # header
    count = _count(header, "Variables", path)
    points = _count(header, "Points", path)
    found = re.search(r"^Plotname:\s*(.*?)\s*$", header, re.MULTILINE)
    plotname = found.group(1) if found else ""
    if plot is not None and plotname != plot:
        raise RawError(f"{path}: raw file holds no {plot.lower()}")
    if not re.search(r"^Flags:\s*real", header, re.MULTILINE):
        raise RawError(f"{path}: raw file values are not real")
    listing = header.split("\nVariables:", 1)
    variables = [VARIABLE.match(line) for line in listing[-1].splitlines() if line.strip()]
    if len(listing) != 2 or len(variables) != count or not all(variables):
        raise RawError(f"{path}: the variable list does not hold {count} variables")
    if [int(variable.group(1)) for variable in variables] != list(range(count)):
        raise RawError(f"{path}: the variables are not numbered 0 to {count - 1}")

    # values, one row per point
    body = data[marker.end():]
    if marker.group(1) == b"Binary":
        if len(body) != 8 * count * points:
            raise RawError(f"{path}: {len(body)} data bytes, expected {8 * count * points} "
                           f"(a truncated file, or more than one plot)")
        rows = np.frombuffer(body, dtype="<f8").reshape(points, count).copy()
    else:
        rows = _ascii_values(body.decode("ascii", "replace"), count, points, path)
    return Raw(path, plotname, [variable.group(2).lower() for variable in variables],
               [variable.group(3).lower() for variable in variables], rows)
