# ---------------------------------------------------------------------------
# well_tap.py : n+ tap in an n-well
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from hydrant.layout import tech
from hydrant.layout.tech import box, cut_array

WELL_ENC = (tech.NWELL_WIDTH - tech.TAP_WIDTH) // 2


@dataclass
class WellTap:
    cell: object
    tap: db.Box
    metal: db.Box
    well: db.Box


def well_tap(layout, length_um, name=None):
    """Horizontal n+ tap with its own n-well, contacted up to met1."""
    length = tech.nm(length_um)
    if length < tech.LICON + 2 * tech.LICON_TAP_ENC:
        raise ValueError(f"a well tap needs at least {(tech.LICON + 2 * tech.LICON_TAP_ENC) / 1000} um")
    cell = layout.create_cell(name or f"well_tap_{length}")

    tap = box(cell, "tap", 0, 0, length, tech.TAP_WIDTH)
    box(cell, "nsdm", -tech.IMPLANT_ENC, -tech.IMPLANT_ENC,
        length + tech.IMPLANT_ENC, tech.TAP_WIDTH + tech.IMPLANT_ENC)
    well = box(cell, "nwell", -WELL_ENC, -WELL_ENC, length + WELL_ENC, tech.TAP_WIDTH + WELL_ENC)

    contact_y = (tech.TAP_WIDTH - tech.LICON) // 2
    licons = cut_array(0, length, tech.LICON, tech.LICON_SPACE, tech.LICON_TAP_ENC)
    for x in licons:
        box(cell, "licon", x, contact_y, x + tech.LICON, contact_y + tech.LICON)
    li_x0 = licons[0] - tech.LI_LICON_ENC
    li_x1 = licons[-1] + tech.LICON + tech.LI_LICON_ENC
    box(cell, "li", li_x0, contact_y, li_x1, contact_y + tech.LICON)
    mcons = cut_array(li_x0, li_x1, tech.MCON, tech.MCON_SPACE, 0)
    for x in mcons:
        box(cell, "mcon", x, contact_y, x + tech.MCON, contact_y + tech.MCON)
    metal = box(cell, "met1", mcons[0] - tech.MET1_MCON_END, contact_y - tech.MET1_MCON_ENC,
                mcons[-1] + tech.MCON + tech.MET1_MCON_END, contact_y + tech.MCON + tech.MET1_MCON_ENC)
    return WellTap(cell, tap, metal, well)
