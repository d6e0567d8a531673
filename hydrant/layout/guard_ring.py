# ---------------------------------------------------------------------------
# guard_ring.py : closed p+ and n+ guard rings
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from hydrant.layout import tech
from hydrant.layout.tech import box, cut_array

SIDES = ("left", "right", "bottom", "top")
WELL_ENC = (tech.NWELL_WIDTH - tech.TAP_WIDTH) // 2


@dataclass
class Ring:
    kind: str
    inner: db.Box
    outer: db.Box
    metal: dict = field(default_factory=dict)


def _side_boxes(inner, outer):
    return {
        "left":   db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right":  db.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    db.Box(outer.left, inner.top, outer.right, outer.top),
    }


def _ring(cell, name, inner, outer):
    for side in _side_boxes(inner, outer).values():
        box(cell, name, side.left, side.bottom, side.right, side.top)


def guard_ring(cell, kind, inner, metal_sides=("left", "right")):
    """Draws a closed ring of tap around the box inner (nm), in the cell given.

    kind "p" is a p+ substrate ring, kind "n" an n+ ring in a ring-shaped
    n-well of its own. The li strap runs all round; met1 covers only the sides
    named, so that met1 wires can cross the others.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"unknown ring kind '{kind}'")
    unknown = set(metal_sides) - set(SIDES)
    if unknown:
        raise ValueError(f"unknown ring sides {sorted(unknown)}")
    width = tech.TAP_WIDTH
    outer = inner.enlarged(width, width)

    _ring(cell, "tap", inner, outer)
    implant = "psdm" if kind == "p" else "nsdm"
    _ring(cell, implant, inner.enlarged(-tech.IMPLANT_ENC, -tech.IMPLANT_ENC),
          outer.enlarged(tech.IMPLANT_ENC, tech.IMPLANT_ENC))
    if kind == "n":
        _ring(cell, "nwell", inner.enlarged(-WELL_ENC, -WELL_ENC), outer.enlarged(WELL_ENC, WELL_ENC))

    # strap on the centre line of the tap
    offset = (width - tech.LICON) // 2
    band_inner = inner.enlarged(offset, offset)
    band_outer = band_inner.enlarged(tech.LICON, tech.LICON)
    _ring(cell, "li", band_inner, band_outer)

    ring = Ring(kind, inner, outer)
    for side, band in _side_boxes(band_inner, band_outer).items():
        vertical = side in ("left", "right")
        if vertical:
            start, stop = inner.bottom, inner.top
        else:
            start, stop = inner.left, inner.right
        for position in cut_array(start, stop, tech.LICON, tech.LICON_SPACE, tech.LICON_TAP_ENC):
            if vertical:
                box(cell, "licon", band.left, position, band.right, position + tech.LICON)
            else:
                box(cell, "licon", position, band.bottom, position + tech.LICON, band.top)
        if side not in metal_sides:
            continue
        mcons = cut_array(start, stop, tech.MCON, tech.MCON_SPACE, tech.MET1_MCON_END)
        for position in mcons:
            if vertical:
                box(cell, "mcon", band.left, position, band.right, position + tech.MCON)
            else:
                box(cell, "mcon", position, band.bottom, position + tech.MCON, band.top)
        first, last = mcons[0] - tech.MET1_MCON_END, mcons[-1] + tech.MCON + tech.MET1_MCON_END
        if vertical:
            metal = box(cell, "met1", band.left - tech.MET1_MCON_ENC, first, band.right + tech.MET1_MCON_ENC, last)
        else:
            metal = box(cell, "met1", first, band.bottom - tech.MET1_MCON_ENC, last, band.top + tech.MET1_MCON_ENC)
        ring.metal[side] = metal
    return ring
