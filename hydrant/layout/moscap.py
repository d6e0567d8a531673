# ---------------------------------------------------------------------------
# moscap.py : thin-oxide MOS capacitor primitive
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from hydrant.layout import tech
from hydrant.layout.fet import LayoutError, fet


@dataclass
class Moscap:
    """A capacitor drawn as a transistor: gate on the top plate, every strip on the bottom plate."""
    part: object
    top: db.Box
    bottom: db.Box

    @property
    def cell(self):
        return self.part.cell

    def plate_area(self):
        """Gate area in um2, measured on the drawn poly over diffusion."""
        layout = self.cell.layout()
        diff = db.Region(self.cell.begin_shapes_rec(tech.layer(layout, "diff")))
        poly = db.Region(self.cell.begin_shapes_rec(tech.layer(layout, "poly")))
        return (diff & poly).area() * 1e-6


def moscap(layout, device, finger_w, length, fingers):
    """Draws the capacitor; top is the gate head on met1, bottom the strip bus on met2."""
    if not isinstance(fingers, int) or fingers < 1 or fingers % 2 == 0:
        raise LayoutError(f"a MOS capacitor needs an odd finger count, not {fingers!r}")
    if finger_w < device.min_w or length < device.min_l:
        raise LayoutError(f"a {device.name} capacitor of {finger_w} x {length} um is under the kit's "
                          f"minimum of {device.min_w} x {device.min_l} um")
    part = fet(layout, device, finger_w, length, fingers, tie="all")
    return Moscap(part, part.gate_head, part.drain_bus)
