# ---------------------------------------------------------------------------
# extracted.py : net names and capacitors of a netlist from signoff extract
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from hydrant import HydrantError

CAPACITOR_LINE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp]?)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12}


class ExtractedError(HydrantError):
    pass


def net_name(node):
    """The net of a node of an extracted netlist, whose pieces Magic names NET__piece."""
    return node.split("__", 1)[0]


def capacitors(path):
    """Every capacitor of an extracted netlist, as (net, net, F)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ExtractedError(f"{path}: no extracted netlist (run signoff extract)") from None
    found = []
    for line in lines:
        stripped = line.strip()
        if not stripped.upper().startswith("C"):
            continue
        match = CAPACITOR_LINE.match(stripped)
        if not match:
            raise ExtractedError(f"{path}: capacitor line not understood: {stripped}")
        a, b, value, unit = match.groups()
        found.append((net_name(a), net_name(b), float(value) * SCALE[unit.lower()]))
    return found
