# ---------------------------------------------------------------------------
# devices.py : kit transistors that the tool may choose
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from hydrant import HydrantError

MAX_FINGER_W = 4.0
GRID = 0.005


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    lvt: bool
    min_l: float
    min_w: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8_lvt", "n", True,  0.15, 0.42),
        Device("nfet_01v8",     "n", False, 0.15, 0.42),
        Device("pfet_01v8_lvt", "p", True,  0.35, 0.42),
        Device("pfet_01v8",     "p", False, 0.15, 0.42),
    )
}


class DeviceError(HydrantError):
    pass


def lookup(name):
    try:
        return DEVICES[name]
    except KeyError:
        known = ", ".join(sorted(DEVICES))
        raise DeviceError(f"unknown device '{name}' (known: {known})") from None


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6
