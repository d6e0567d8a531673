# ---------------------------------------------------------------------------
# cells.py : switch core layout and primitive test cells
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hydrant.devices import DEVICES
from hydrant.layout import tech
from hydrant.layout.channel import mux4_cells
from hydrant.layout.fet import fet
from hydrant.layout.guard_ring import guard_ring
from hydrant.layout.route import route, via1
from hydrant.layout.tech import box, label
from hydrant.layout.well_tap import well_tap

DEVICE_GAP = 400        # diffusion to diffusion inside a row
GATE_LINE_GAP = 400     # gate heads to the dummy gate line
RING_CLEAR = 500        # row content to the p+ ring
RING_GAP = 300          # p+ ring to the n+ ring's well
TAP_GAP = 600           # pdiff to the well tap
OUT_STRAP = 600


@dataclass
class Row:
    """Devices of one polarity in a line, main in the middle, dummy halves outside."""
    main: object
    dummy: object
    trans: list
    line_y: int = 0
    parts: list = field(default_factory=list)

    def placed(self, index, shape):
        return self.trans[index] * shape

    @property
    def main_index(self):
        return 1 if self.dummy else 0


def _plan_row(main, dummy, mirror):
    """Places the devices with their diffusion centres on y = 0 and the row centred on x = 0."""
    parts = [dummy, main, dummy] if dummy else [main]
    widths = [part.diff.width() for part in parts]
    total = sum(widths) + DEVICE_GAP * (len(parts) - 1)
    x = -tech.snap(total / 2)
    trans = []
    for part, width in zip(parts, widths):
        if mirror:
            trans.append(db.Trans(db.Trans.M0, x, tech.snap(part.diff.height() / 2)))
        else:
            trans.append(db.Trans(db.Trans.R0, x, -tech.snap(part.diff.height() / 2)))
        x += width + DEVICE_GAP
    row = Row(main, dummy, trans, parts=parts)

    heads = [row.placed(index, part.gate_head) for index, part in enumerate(parts)]
    if mirror:
        row.line_y = min(head.bottom for head in heads) - GATE_LINE_GAP
    else:
        row.line_y = max(head.top for head in heads) + GATE_LINE_GAP
    return row


def _row_bbox(row, shift):
    bbox = db.Box()
    for index, part in enumerate(row.parts):
        bbox += row.placed(index, part.cell.bbox())
    if row.dummy:
        pad = tech.VIA + 2 * tech.MET_VIA_END
        bbox += db.Box(bbox.left, row.line_y - pad, bbox.right, row.line_y + pad)
    return bbox.moved(0, shift)


def _draw_row(cell, row, shift):
    """Instantiates the row shifted up by shift, joins its out bus and dummy gates."""
    moved = [db.Trans(0, shift) * trans for trans in row.trans]
    row.trans = moved
    for part, trans in zip(row.parts, moved):
        cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
    row.line_y += shift

    # one implant and threshold layer over the whole row, so that no gap is under the minimum space
    diffs = db.Box()
    for index, part in enumerate(row.parts):
        diffs += row.placed(index, part.diff)
    device = row.main.device
    implant = diffs.enlarged(tech.IMPLANT_ENC, tech.IMPLANT_ENC)
    box(cell, "nsdm" if device.polarity == "n" else "psdm", implant.left, implant.bottom, implant.right, implant.top)
    if device.lvt:
        marker = diffs.enlarged(tech.LVTN_GATE_ENC, tech.LVTN_GATE_ENC)
        box(cell, "lvtn", marker.left, marker.bottom, marker.right, marker.top)

    buses = [row.placed(index, part.drain_bus) for index, part in enumerate(row.parts)]
    height = min(bus.height() for bus in buses)
    centre = buses[0].center().y
    out_bus = box(cell, "met2", buses[0].left, centre - height // 2, buses[-1].right, centre + height // 2)

    if row.dummy:
        heads = [row.placed(index, row.dummy.gate_head) for index in (0, 2)]
        for head in heads:
            via1(cell, head.center().x, head.center().y)
        (xa, ya), (xb, yb) = [(head.center().x, head.center().y) for head in heads]
        route(cell, [(xa, ya), (xa, row.line_y), (xb, row.line_y), (xb, yb)], "met2", width=300)
    return out_bus


def switch_cell(layout, switch):
    """Switch core: MN and MP with their half-size dummies, rings and the well tap."""
    cell = layout.create_cell("switch")
    mn = fet(layout, switch.mn.device, switch.mn.finger_w, switch.mn.l, switch.mn.fingers)
    mp = fet(layout, switch.mp.device, switch.mp.finger_w, switch.mp.l, switch.mp.fingers)
    dn = dp = None
    if switch.dummies:
        half_n, half_p = switch.dummy_half(switch.mn), switch.dummy_half(switch.mp)
        dn = fet(layout, half_n.device, half_n.finger_w, half_n.l, half_n.fingers, tie="all")
        dp = fet(layout, half_p.device, half_p.finger_w, half_p.l, half_p.fingers, tie="all")

    # NMOS row and its p+ ring
    nrow = _plan_row(mn, dn, mirror=True)
    n_out = _draw_row(cell, nrow, 0)
    p_inner = _row_bbox(nrow, 0).enlarged(RING_CLEAR, RING_CLEAR)

    # PMOS row with its well tap, above the n+ ring's lower side
    prow = _plan_row(mp, dp, mirror=False)
    tap = well_tap(layout, mp.diff.height() / 1000, name="switch_well_tap")
    p_bbox = _row_bbox(prow, 0)
    last_diff = prow.placed(len(prow.parts) - 1, prow.parts[-1].diff)
    tap_trans = db.Trans(db.Trans.R90, last_diff.right + TAP_GAP + tap.tap.height(), last_diff.bottom)
    well = db.Box(p_bbox.left, last_diff.bottom, p_bbox.right, last_diff.top)
    for index, part in enumerate(prow.parts):
        well += prow.placed(index, part.diff).enlarged(tech.NWELL_PDIFF_ENC, tech.NWELL_PDIFF_ENC)
    well += tap_trans * tap.well
    p_bbox += well

    n_ring_clear = tech.NWELL_SPACE + (tech.NWELL_WIDTH - tech.TAP_WIDTH) // 2
    n_outer_bottom = p_inner.top + tech.TAP_WIDTH + RING_GAP + (tech.NWELL_WIDTH - tech.TAP_WIDTH) // 2
    shift = n_outer_bottom + tech.TAP_WIDTH + n_ring_clear - p_bbox.bottom
    p_out = _draw_row(cell, prow, shift)
    cell.insert(db.CellInstArray(tap.cell.cell_index(), db.Trans(0, shift) * tap_trans))
    well = well.moved(0, shift)
    box(cell, "nwell", well.left, well.bottom, well.right, well.top)
    n_inner = p_bbox.moved(0, shift).enlarged(n_ring_clear, n_ring_clear)
    n_inner = db.Box(min(n_inner.left, p_inner.left), n_inner.bottom, max(n_inner.right, p_inner.right), n_inner.top)
    p_inner = db.Box(n_inner.left, p_inner.bottom, n_inner.right, p_inner.top)

    p_ring = guard_ring(cell, "p", p_inner)
    n_ring = guard_ring(cell, "n", n_inner)

    # in: strap from the NMOS source bus up to the PMOS source bus
    n_source = nrow.placed(nrow.main_index, mn.source_bus)
    p_source = prow.placed(prow.main_index, mp.source_bus)
    left, right = max(n_source.left, p_source.left), min(n_source.right, p_source.right)
    in_strap = box(cell, "met1", left, n_source.bottom, right, p_source.top)

    # out: strap from the NMOS out bus up to the PMOS out bus
    right = min(n_out.right, p_out.right)
    out_strap = box(cell, "met2", right - OUT_STRAP, n_out.bottom, right, p_out.top)

    # well tap to the n+ ring
    tap_metal = db.Trans(0, shift) * tap_trans * tap.metal
    box(cell, "met1", tap_metal.left, tap_metal.center().y - 150, n_ring.metal["right"].right,
        tap_metal.center().y + 150)

    # port labels
    mid = (n_source.top + p_source.bottom) // 2
    label(cell, "met1", "in", in_strap.center().x, mid)
    label(cell, "met2", "out", out_strap.center().x, mid)
    label(cell, "met1", "g", *_centre(nrow.placed(nrow.main_index, mn.gate_head)))
    label(cell, "met1", "phib", *_centre(prow.placed(prow.main_index, mp.gate_head)))
    if switch.dummies:
        label(cell, "met1", "d", *_centre(nrow.placed(0, dn.gate_head)))
        label(cell, "met1", "phi", *_centre(prow.placed(0, dp.gate_head)))
    label(cell, "met1", "vss", *_centre(p_ring.metal["left"]))
    label(cell, "met1", "vdd", *_centre(n_ring.metal["left"]))
    return cell


def _centre(shape):
    return shape.center().x, shape.center().y


# ---------------------------------------------------------------------------
# primitive test cells
# ---------------------------------------------------------------------------

PRIMITIVE_FINGER_W = 1.0
PRIMITIVE_FINGERS = 3


def _fet_ports(cell, part, ring):
    """Labels source and drain, and brings the gate out over the ring on an L-shaped route."""
    label(cell, "met1", "s", *_centre(part.source_bus))
    label(cell, "met2", "d", *_centre(part.drain_bus))
    x, y = _centre(part.gate_head)
    top = ring.outer.top + 500
    route(cell, [(x, y), (x, top), (x + 2000, top)], ["met1", "met2"])
    label(cell, "met2", "g", x + 1800, top)


def prim_nfet(layout, device_name):
    """An NMOS in its p+ ring."""
    device = DEVICES[device_name]
    cell = layout.create_cell(f"prim_{device_name}")
    part = fet(layout, device, PRIMITIVE_FINGER_W, device.min_l, PRIMITIVE_FINGERS)
    cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))
    ring = guard_ring(cell, "p", part.cell.bbox().enlarged(RING_CLEAR, RING_CLEAR))
    _fet_ports(cell, part, ring)
    label(cell, "met1", "vss", *_centre(ring.metal["left"]))
    return cell


def prim_pfet(layout, device_name):
    """A PMOS with the tap of its n-well, in an n+ ring on a well of its own."""
    device = DEVICES[device_name]
    cell = layout.create_cell(f"prim_{device_name}")
    part = fet(layout, device, PRIMITIVE_FINGER_W, device.min_l, PRIMITIVE_FINGERS)
    cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans()))
    tap = well_tap(layout, PRIMITIVE_FINGER_W, name=f"prim_{device_name}_tap")
    trans = db.Trans(db.Trans.R90, part.diff.right + TAP_GAP + tap.tap.height(), 0)
    cell.insert(db.CellInstArray(tap.cell.cell_index(), trans))
    well = part.diff.enlarged(tech.NWELL_PDIFF_ENC, tech.NWELL_PDIFF_ENC) + trans * tap.well
    box(cell, "nwell", well.left, well.bottom, well.right, well.top)

    clear = tech.NWELL_SPACE + (tech.NWELL_WIDTH - tech.TAP_WIDTH) // 2
    ring = guard_ring(cell, "n", (part.cell.bbox() + well).enlarged(clear, clear))
    tap_metal = trans * tap.metal
    box(cell, "met1", tap_metal.left, tap_metal.center().y - 150, ring.metal["right"].right,
        tap_metal.center().y + 150)
    _fet_ports(cell, part, ring)
    label(cell, "met1", "vdd", *_centre(ring.metal["left"]))
    return cell


def primitive_cells(layout):
    return [prim_nfet(layout, name) if DEVICES[name].polarity == "n" else prim_pfet(layout, name)
            for name in DEVICES]


def write_layouts(sizing, out_dir):
    """Writes the switch, the cells built on it and each primitive test cell to a GDS of its own."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    layout = tech.new_layout()
    switch = switch_cell(layout, sizing.switch)
    primitives = primitive_cells(layout)
    cells = [switch] + mux4_cells(layout, sizing, switch) + primitives
    paths = []
    for cell in cells:
        path = out_dir / f"{cell.name}.gds"
        cell.write(str(path))
        paths.append(path)
    return paths
