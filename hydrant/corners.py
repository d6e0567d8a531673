# ---------------------------------------------------------------------------
# corners.py : corner list of the specification
# ---------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from hydrant import HydrantError

LIMITS = "signoff/mux4.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(HydrantError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


def read_limits(path=LIMITS, error=CornerError):
    """The limits file as a dictionary; a missing or garbled file raises error."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML ({problem})") from None


def load_corners(path=LIMITS):
    """Corners in the order of the limits file."""
    path = Path(path)
    data = read_limits(path)

    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typical"), entry.get("cap", "typical"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has unknown process '{corner.process}'")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: a corner name is given twice")
    return corners


def find_corner(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    known = ", ".join(corner.name for corner in corners)
    raise CornerError(f"unknown corner '{name}' (known: {known})")
