# ---------------------------------------------------------------------------
# sizing.py : reader of the switch core sizing file
# ---------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hydrant import HydrantError
from hydrant.devices import MAX_FINGER_W, DeviceError, lookup, on_grid
from hydrant.kit import KIT_FOLDERS


class SizingError(HydrantError):
    pass


@dataclass(frozen=True)
class Transistor:
    role: str
    device: object
    w: float
    l: float
    fingers: int

    @property
    def finger_w(self):
        return self.w / self.fingers


@dataclass(frozen=True)
class Switch:
    mn: Transistor
    mp: Transistor
    dummies: bool

    def dummy_half(self, main):
        """One of the two halves of a main device's dummy, a quarter of its width."""
        width = main.w / 4
        fingers = math.ceil(width / MAX_FINGER_W - 1e-9)
        fingers += 1 - fingers % 2
        role = {"mn": "dn", "mp": "dp"}[main.role]
        return Transistor(role, main.device, width, main.l, fingers)


@dataclass(frozen=True)
class Sizing:
    path: Path
    kit: str
    switch: Switch
    booster: dict
    driver: dict
    dummy_booster: dict
    timer: dict


TRANSISTOR_KEYS = {"device", "w", "l", "fingers"}
SWITCH_KEYS = {"dummies", "mn", "mp"}

# devices of the booster and driver, with their polarity
BOOSTER_ROLES = {
    "top_charge":    "p",
    "top_switch":    "p",
    "gate_hold":     "p",
    "gate_set":      "p",
    "gate_release":  "n",
    "gate_keep":     "n",
    "bottom_charge": "n",
    "bottom_switch": "n",
    "cascode":       "n",
    "pulldown":      "n",
    "cb":            "n",
}
DUMMY_BOOSTER_ROLES = {
    "top_charge":    "p",
    "join":          "p",
    "gate_set":      "p",
    "gate_release":  "n",
    "gate_keep":     "n",
    "bottom_charge": "n",
    "bottom_n":      "n",
    "bottom_p":      "p",
    "cascode":       "n",
    "pulldown":      "n",
    "cb":            "n",
    "release_lift":  "n",
    "release_hold":  "n",
    "release_input": "n",
}
TIMER_ROLES = {
    "pre_n":       "n",
    "pre_p":       "p",
    "delay_n":     "n",
    "delay_cap":   "n",
    "delay_p":     "p",
    "lead_n":      "n",
    "lead_p":      "p",
    "phase_n":     "n",
    "phase_p":     "p",
    "end_n":       "n",
    "end_cap":     "n",
    "tail":        "n",
    "end_p":       "p",
    "lift_n":      "n",
    "lift_p":      "p",
    "nand_na":    "n",
    "nand_nb":    "n",
    "nand_pa":    "p",
    "nand_pb":    "p",
}

# The dummy booster's join and bottom switch may be low-threshold: the join is
# on only while t and d are joined, and the bottom switch only joins b to in.
LVT_ROLES = {"dummy_booster": ("join", "bottom_n", "bottom_p")}

DRIVER_ROLES = {
    "inv_n":  "n",
    "inv_p":  "p",
    "phi_n":  "n",
    "phi_p":  "p",
    "pass_n": "n",
    "pass_p": "p",
}


def _transistor(path, role, table, polarity, section="switch"):
    where = f"{path}: [{section}.{role}]"
    if not isinstance(table, dict):
        raise SizingError(f"{where} is not a table")
    unknown = set(table) - TRANSISTOR_KEYS
    if unknown:
        raise SizingError(f"{where} has unknown keys {sorted(unknown)}")
    missing = TRANSISTOR_KEYS - set(table)
    if missing:
        raise SizingError(f"{where} lacks {sorted(missing)}")
    try:
        device = lookup(table["device"])
    except DeviceError as error:
        raise SizingError(f"{where}: {error}") from None
    if device.polarity != polarity:
        raise SizingError(f"{where}: {device.name} is not a {polarity}-channel device")

    w, l, fingers = table["w"], table["l"], table["fingers"]
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SizingError(f"{where}: {key} must be a positive number of um, not {value!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"{where}: fingers must be a positive integer, not {fingers!r}")
    if fingers % 2 == 0:
        raise SizingError(f"{where}: fingers must be odd so that source and drain diffusion match, not {fingers}")
    if device.lvt and section in ("booster", "dummy_booster") and role not in LVT_ROLES.get(section, ()):
        raise SizingError(f"{where}: {device.name} is a low-threshold device, which would discharge the boosted "
                          f"nodes; the {section} takes standard-threshold devices")
    if l < device.min_l - 1e-9:
        raise SizingError(f"{where}: l = {l} um is under the {device.name} minimum of {device.min_l} um")

    transistor = Transistor(role, device, float(w), float(l), fingers)
    finger_w = transistor.finger_w
    if finger_w < device.min_w - 1e-9 or finger_w > MAX_FINGER_W + 1e-9:
        raise SizingError(
            f"{where}: finger width {finger_w:.3f} um is outside {device.min_w} to {MAX_FINGER_W} um")
    if not (on_grid(finger_w) and on_grid(l)):
        raise SizingError(f"{where}: finger width and l must lie on the 5 nm grid")
    return transistor


def load_sizing(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} not found") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None

    kit = data.get("kit")
    if kit not in KIT_FOLDERS:
        raise SizingError(f"{path}: unknown kit {kit!r} (this tool knows {', '.join(KIT_FOLDERS)})")
    table = data.get("switch")
    if not isinstance(table, dict):
        raise SizingError(f"{path} has no [switch] table")
    unknown = set(table) - SWITCH_KEYS
    if unknown:
        raise SizingError(f"{path}: [switch] has unknown keys {sorted(unknown)}")
    dummies = table.get("dummies", True)
    if not isinstance(dummies, bool):
        raise SizingError(f"{path}: dummies must be true or false")

    mn = _transistor(path, "mn", table.get("mn"), "n")
    mp = _transistor(path, "mp", table.get("mp"), "p")
    switch = Switch(mn, mp, dummies)
    if dummies:
        for main in (mn, mp):
            half = switch.dummy_half(main)
            if half.finger_w < main.device.min_w - 1e-9 or not on_grid(half.finger_w):
                raise SizingError(
                    f"{path}: the {half.role} half of {half.finger_w:.4f} um is under the minimum "
                    f"or off the 5 nm grid")

    booster = _section(path, data, "booster", BOOSTER_ROLES)
    driver = _section(path, data, "driver", DRIVER_ROLES)
    dummy_booster = _section(path, data, "dummy_booster", DUMMY_BOOSTER_ROLES)
    timer = _section(path, data, "timer", TIMER_ROLES)
    return Sizing(path, kit, switch, booster, driver, dummy_booster, timer)


def _section(path, data, section, roles):
    table = data.get(section)
    if not isinstance(table, dict):
        raise SizingError(f"{path} has no [{section}] table")
    unknown = set(table) - set(roles)
    if unknown:
        raise SizingError(f"{path}: [{section}] has unknown devices {sorted(unknown)}")
    missing = set(roles) - set(table)
    if missing:
        raise SizingError(f"{path}: [{section}] lacks {sorted(missing)}")
    return {role: _transistor(path, role, table[role], polarity, section) for role, polarity in roles.items()}
