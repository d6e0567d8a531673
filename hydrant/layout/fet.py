# ---------------------------------------------------------------------------
# fet.py : multi-finger MOS primitive
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from hydrant import HydrantError
from hydrant.layout import tech
from hydrant.layout.tech import box, cut_array

# strip of source or drain diffusion between gates, contact centred
SD_WIDTH = tech.snap(2 * tech.LICON_DIFF_ENC + tech.LICON)
STRIP_METAL = 260
GATE_GAP = 250
BAR_HEIGHT = tech.LICON + 2 * tech.LICON_POLY_ENC
SOURCE_BUS_GAP = 250
SOURCE_BUS_HEIGHT = 290
VIA_PITCH = tech.VIA + tech.VIA_SPACE
MAX_DRAIN_VIAS = 4


class LayoutError(HydrantError):
    pass


@dataclass
class Fet:
    """A drawn transistor, in the frame of its own cell (diffusion from the origin)."""
    cell: object
    device: object
    finger_w: int
    length: int
    fingers: int
    diff: db.Box
    gates: list
    strips: list
    gate_head: db.Box
    drain_bus: db.Box
    source_bus: db.Box = None
    vias: list = field(default_factory=list)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def diffusion_areas(self):
        """Source and drain diffusion areas in um2, measured on the drawn shapes."""
        layout = self.cell.layout()
        diff = db.Region(self.cell.begin_shapes_rec(tech.layer(layout, "diff")))
        poly = db.Region(self.cell.begin_shapes_rec(tech.layer(layout, "poly")))
        pieces = sorted((diff - poly).each(), key=lambda polygon: polygon.bbox().left)
        areas = [polygon.area() * 1e-6 for polygon in pieces]
        if len(areas) != self.fingers + 1:
            raise LayoutError(f"{self.cell.name}: {len(areas)} diffusion strips for {self.fingers} fingers")
        return sum(areas[0::2]), sum(areas[1::2])


def fet(layout, device, finger_w, length, fingers, tie="sd"):
    """Draws a transistor with its gate head on top.

    tie "sd" joins the sources on a met1 bus below the diffusion and the drains
    on a met2 bus across it. tie "all" joins every strip on the met2 bus, as a
    dummy with source and drain on one net.
    """
    if fingers < 1 or fingers % 2 == 0:
        raise LayoutError(f"a fet needs an odd finger count, not {fingers}")
    if tie not in ("sd", "all"):
        raise LayoutError(f"unknown tie '{tie}'")
    width = tech.nm(finger_w)
    gate_l = tech.nm(length)
    if width < tech.nm(device.min_w) or gate_l < tech.nm(device.min_l):
        raise LayoutError(f"{device.name} {finger_w}/{length} is under the kit's minimum size")

    name = f"fet_{device.name}_w{width}_l{gate_l}_f{fingers}_{tie}"
    if layout.has_cell(name):
        raise LayoutError(f"{name} is drawn twice; place the first one again instead")
    cell = layout.create_cell(name)
    pitch = gate_l + SD_WIDTH
    diff_w = fingers * gate_l + (fingers + 1) * SD_WIDTH

    # diffusion, gates and implants
    diff = box(cell, "diff", 0, 0, diff_w, width)
    gates = []
    for finger in range(fingers):
        x0 = SD_WIDTH + finger * pitch
        gates.append(box(cell, "poly", x0, -tech.POLY_ENDCAP, x0 + gate_l, width + GATE_GAP))
    implant = "nsdm" if device.polarity == "n" else "psdm"
    box(cell, implant, -tech.IMPLANT_ENC, -tech.IMPLANT_ENC,
        diff_w + tech.IMPLANT_ENC, width + tech.IMPLANT_ENC)
    if device.lvt:
        box(cell, "lvtn", -tech.LVTN_GATE_ENC, -tech.LVTN_GATE_ENC,
            diff_w + tech.LVTN_GATE_ENC, width + tech.LVTN_GATE_ENC)
    if device.polarity == "p":
        box(cell, "nwell", -tech.NWELL_PDIFF_ENC, -tech.NWELL_PDIFF_ENC,
            diff_w + tech.NWELL_PDIFF_ENC, width + tech.NWELL_PDIFF_ENC)

    # contacted source and drain strips
    licons = cut_array(0, width, tech.LICON, tech.LICON_SPACE, tech.LICON_DIFF_ENC)
    li_y0 = licons[0] - tech.LI_LICON_ENC
    li_y1 = licons[-1] + tech.LICON + tech.LI_LICON_ENC
    mcons = cut_array(li_y0, li_y1, tech.MCON, tech.MCON_SPACE, 0)
    metal_y0 = min(0, mcons[0] - tech.MET1_MCON_END)
    metal_y1 = max(width, mcons[-1] + tech.MCON + tech.MET1_MCON_END)
    strips = []
    for index in range(fingers + 1):
        centre = index * pitch + SD_WIDTH // 2
        for y in licons:
            box(cell, "licon", centre - tech.LICON // 2, y, centre + tech.LICON // 2, y + tech.LICON)
        box(cell, "li", centre - tech.LI_WIDTH // 2, li_y0, centre + tech.LI_WIDTH // 2, li_y1)
        for y in mcons:
            box(cell, "mcon", centre - tech.MCON // 2, y, centre + tech.MCON // 2, y + tech.MCON)
        bottom = metal_y0
        if tie == "sd" and index % 2 == 0:
            bottom = -SOURCE_BUS_GAP - SOURCE_BUS_HEIGHT
        strips.append(box(cell, "met1", centre - STRIP_METAL // 2, bottom,
                          centre + STRIP_METAL // 2, metal_y1))

    # gate head: poly bar, contacts under npc, met1 bar
    bar_y0 = width + GATE_GAP
    bar = box(cell, "poly", 0, bar_y0, diff_w, bar_y0 + BAR_HEIGHT)
    contact_y = bar_y0 + tech.LICON_POLY_ENC
    heads = cut_array(bar.left, bar.right, tech.LICON, tech.LICON_SPACE, tech.LICON_POLY_ENC)
    for x in heads:
        box(cell, "licon", x, contact_y, x + tech.LICON, contact_y + tech.LICON)
    box(cell, "npc", heads[0] - tech.NPC_LICON_ENC, contact_y - tech.NPC_LICON_ENC,
        heads[-1] + tech.LICON + tech.NPC_LICON_ENC, contact_y + tech.LICON + tech.NPC_LICON_ENC)
    box(cell, "li", heads[0] - tech.LI_LICON_ENC, bar.bottom, heads[-1] + tech.LICON + tech.LI_LICON_ENC, bar.top)
    head_mcons = cut_array(heads[0] - tech.LI_LICON_ENC, heads[-1] + tech.LICON + tech.LI_LICON_ENC,
                           tech.MCON, tech.MCON_SPACE, 0)
    for x in head_mcons:
        box(cell, "mcon", x, contact_y, x + tech.MCON, contact_y + tech.MCON)
    gate_head = box(cell, "met1", head_mcons[0] - tech.MET1_MCON_END, contact_y - tech.MET1_MCON_END,
                    head_mcons[-1] + tech.MCON + tech.MET1_MCON_END,
                    contact_y + tech.MCON + tech.MET1_MCON_END)

    # source bus in met1, drain bus in met2
    source_bus = None
    if tie == "sd":
        source_bus = box(cell, "met1", strips[0].left, -SOURCE_BUS_GAP - SOURCE_BUS_HEIGHT,
                         strips[-2].right, -SOURCE_BUS_GAP)
    rows = max(1, min(MAX_DRAIN_VIAS, (width - 2 * 200 + tech.VIA_SPACE) // VIA_PITCH))
    via_span = rows * tech.VIA + (rows - 1) * tech.VIA_SPACE
    via_y0 = tech.snap((width - via_span) / 2)
    tied = strips[1::2] if tie == "sd" else strips
    vias = []
    for strip in tied:
        x = strip.center().x - tech.VIA // 2
        for row in range(rows):
            y = via_y0 + row * VIA_PITCH
            vias.append(box(cell, "via", x, y, x + tech.VIA, y + tech.VIA))
    drain_bus = box(cell, "met2", tied[0].left, via_y0 - tech.MET_VIA_END,
                    tied[-1].right, via_y0 + via_span + tech.MET_VIA_END)

    return Fet(cell, device, width, gate_l, fingers, diff, gates, strips, gate_head,
               drain_bus, source_bus, vias)
