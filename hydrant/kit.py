# ---------------------------------------------------------------------------
# kit.py : process kit lookup under PDK_ROOT
# ---------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

from hydrant import HydrantError

# kit name in the specification -> folder under PDK_ROOT
KIT_FOLDERS = {"sky130": "sky130A"}


class KitError(HydrantError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def xschemrc(self):
        return self.root / "libs.tech" / "xschem" / "xschemrc"

    @property
    def xschem_symbols(self):
        return self.root / "libs.tech" / "xschem"

    @property
    def spice_lib(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"


def load_kit(name, pdk_root=None):
    if name not in KIT_FOLDERS:
        known = ", ".join(sorted(KIT_FOLDERS))
        raise KitError(f"unknown kit '{name}' (this tool knows {known})")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root) / KIT_FOLDERS[name]
    if not root.is_dir():
        raise KitError(f"kit '{name}' is not installed: {root} does not exist")
    return Kit(name, root)
