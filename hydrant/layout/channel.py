# ---------------------------------------------------------------------------
# channel.py : boosters, timer, driver, channel and mux4 layouts
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from hydrant.layout import tech
from hydrant.layout.fet import SOURCE_BUS_GAP, SOURCE_BUS_HEIGHT, LayoutError, fet
from hydrant.layout.guard_ring import guard_ring
from hydrant.layout.moscap import moscap
from hydrant.layout.route import VIA_PAD, via1
from hydrant.layout.tech import box, label
from hydrant.layout.well_tap import well_tap
from hydrant.schematic import RELEASES as RELEASE_PORTS

DEVICE_GAP    = 300     # diffusion to diffusion inside a row
RING_CLEAR    = 250     # row content to the inner edge of a ring
RING_GAP      = 300     # p+ ring to a neighbouring ring's well
TAP_GAP       = 600     # pdiff to the well tap
RING_WELL     = (tech.NWELL_WIDTH - tech.TAP_WIDTH) // 2
WELL_CLEAR    = tech.NWELL_SPACE + RING_WELL
LEVEL_PITCH   = 480     # met2 tracks above the gate heads
WIRE          = 200
RAIL_HEIGHT   = 290
STUB          = 300     # port stubs beyond a cell's rings
B_DROP        = 400     # top of a capacitor's diffusion to where b meets its first strip


# ---------------------------------------------------------------------------
# placement
# ---------------------------------------------------------------------------

@dataclass
class Block:
    """A drawn cell with the wires and rings, in its own frame, that the level above connects to."""
    cell: object
    wires: dict = field(default_factory=dict)
    rings: dict = field(default_factory=dict)


class Parts:
    """Transistor cells of one layout, each drawn once and placed as often as needed."""

    def __init__(self, layout):
        self.layout = layout
        self.drawn = {}

    def fet(self, transistor, tie="sd"):
        key = (transistor.device.name, transistor.finger_w, transistor.l, transistor.fingers, tie)
        if key not in self.drawn:
            # Drawn apart and copied in, because the switch or a test cell may have drawn the same
            # transistor in this layout already, and fet() draws a cell only once.
            scratch = tech.new_layout()
            part = fet(scratch, transistor.device, transistor.finger_w, transistor.l, transistor.fingers, tie)
            name = part.cell.name
            if self.layout.has_cell(name):
                part.cell = self.layout.cell(name)
            else:
                cell = self.layout.create_cell(name)
                cell.copy_tree(part.cell)
                part.cell = cell
            self.drawn[key] = part
        return self.drawn[key]

    def moscap(self, transistor):
        """A MOS capacitor, drawn once like a transistor."""
        key = (transistor.device.name, transistor.finger_w, transistor.l, transistor.fingers, "moscap")
        if key not in self.drawn:
            scratch = tech.new_layout()
            capacitor = moscap(scratch, transistor.device, transistor.finger_w, transistor.l, transistor.fingers)
            name = capacitor.cell.name
            if self.layout.has_cell(name):
                capacitor.part.cell = self.layout.cell(name)
            else:
                cell = self.layout.create_cell(name)
                cell.copy_tree(capacitor.cell)
                capacitor.part.cell = cell
            self.drawn[key] = capacitor
        return self.drawn[key]


@dataclass
class Device:
    """A one-finger transistor placed in a cell, its terminals in the cell's frame."""
    part: object
    trans: db.Trans

    def _placed(self, shape):
        return self.trans * shape

    @property
    def diff(self):
        return self._placed(self.part.diff)

    @property
    def gate(self):
        return self._placed(self.part.gate_head)

    @property
    def source(self):
        return self._placed(self.part.strips[0])

    @property
    def drain(self):
        return self._placed(self.part.strips[-1])

    @property
    def strips(self):
        return [self._placed(strip) for strip in self.part.strips]

    @property
    def pad(self):
        return self._placed(self.part.drain_bus)

    @property
    def source_bus(self):
        return self._placed(self.part.source_bus)

    @property
    def bbox(self):
        return self._placed(self.part.cell.bbox())


def place(cell, part, x, top, mirror=False):
    """Places a transistor with its diffusion's top left corner at (x, top), gate head up.

    mirror puts the source strip on the right.
    """
    width, height = part.diff.width(), part.diff.height()
    if mirror:
        trans = db.Trans(db.Trans.M90, x + width, top - height)
    else:
        trans = db.Trans(db.Trans.R0, x, top - height)
    cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
    return Device(part, trans)


def place_flipped(cell, part, x, bottom, mirror=False):
    """Places a transistor upside down, gate head below, its diffusion's bottom left corner at (x, bottom).

    mirror puts the source strip on the right.
    """
    if mirror:
        trans = db.Trans(db.Trans.R180, x + part.diff.width(), bottom + part.diff.height())
    else:
        trans = db.Trans(db.Trans.M0, x, bottom + part.diff.height())
    cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
    return Device(part, trans)


def place_row(cell, parts, x, top, mirrored=()):
    """Places transistors left to right, tops aligned, DEVICE_GAP apart."""
    devices = []
    for index, part in enumerate(parts):
        devices.append(place(cell, part, x, top, mirror=index in mirrored))
        x += part.diff.width() + DEVICE_GAP
    return devices


def rail_level(devices):
    """Bottom of the source rail under a top-aligned row: that of the tallest device."""
    return min(device.source.bottom for device in devices)


def extend_down(cell, strip, bottom):
    """Carries a met1 strip down to bottom."""
    if strip.bottom > bottom:
        box(cell, "met1", strip.left, bottom, strip.right, strip.bottom)


def extend_up(cell, strip, top):
    """Carries a met1 strip up to top."""
    if strip.top < top:
        box(cell, "met1", strip.left, strip.top, strip.right, top)


def join_strips(cell, left, right):
    """Joins the met1 strips of two neighbouring devices across the gap between them, where both run."""
    box(cell, "met1", left.left, max(left.bottom, right.bottom), right.right, min(left.top, right.top))


def rail(cell, first, last, bottom):
    """met1 rail at the source-bus level from one strip to another."""
    return box(cell, "met1", min(first.left, last.left), bottom, max(first.right, last.right), bottom + RAIL_HEIGHT)


def riser(cell, x, y0, y1, metal):
    """Vertical wire of one metal from y0 to y1."""
    half = WIRE // 2
    return box(cell, metal, x - half, min(y0, y1), x + half, max(y0, y1))


def track(cell, x0, x1, y, metal="met2"):
    """Horizontal wire of one metal from x0 to x1 on the centre line y."""
    half = WIRE // 2
    return box(cell, metal, min(x0, x1), y - half, max(x0, x1), y + half)


def centre(shape):
    return shape.center().x, shape.center().y


def row_implant(cell, devices):
    """One implant over a row, so that no gap between devices is under the minimum space."""
    diffs = db.Box()
    for device in devices:
        diffs += device.diff
    implant = diffs.enlarged(tech.IMPLANT_ENC, tech.IMPLANT_ENC)
    name = "nsdm" if devices[0].part.device.polarity == "n" else "psdm"
    box(cell, name, implant.left, implant.bottom, implant.right, implant.top)


def bridge_implant(cell, lower, upper):
    """Fills the implant between two p+ rings, given by their outer edges, one above the other."""
    left = max(lower.left, upper.left) - tech.IMPLANT_ENC
    right = min(lower.right, upper.right) + tech.IMPLANT_ENC
    box(cell, "psdm", left, lower.top, right, upper.bottom)


def well_around(cell, shapes):
    """One n-well box over the given shapes."""
    well = db.Box()
    for shape in shapes:
        well += shape
    box(cell, "nwell", well.left, well.bottom, well.right, well.top)
    return well


def vdd_under(charge, gate_set):
    """Where the vdd wire leaves the top charge's drain: clear under the gate set's drain, which is x or y."""
    x, y = centre(charge.pad)
    y = min(y, gate_set.pad.bottom - tech.MET2_SPACE - VIA_PAD // 2)
    if y - WIRE // 2 < charge.pad.bottom:
        raise LayoutError(f"{charge.part.cell.name}: no room for vdd under the gate set's drain")
    return x, y


def join_corner(cell, side, end):
    """Joins the met1 of a ring's vertical side to that of a horizontal side at their corner."""
    if side.right <= end.left:
        box(cell, "met1", side.left, end.bottom, end.left + WIRE, end.top)
    else:
        box(cell, "met1", end.right - WIRE, end.bottom, side.right, end.top)
    if side.bottom >= end.top:
        box(cell, "met1", side.left, end.bottom, side.right, side.bottom)
    else:
        box(cell, "met1", side.left, side.top, side.right, end.top)


# ---------------------------------------------------------------------------
# booster
# ---------------------------------------------------------------------------

def booster_cell(layout, booster, parts):
    """Bootstrap of the switch gate: t-well PMOS, NMOS row and CB, each group in its ring.

    Returns the cell with the stubs of in, phi and phib on the left, the g wire
    out of the top, and the three rings.
    """
    cell = layout.create_cell("booster")

    # NMOS row, tops on y = 0
    # The release and keep devices sit nearest the t-well row, so that the x track crosses no riser of g.
    order = ["bottom_switch", "bottom_charge", "pulldown", "cascode", "gate_release", "gate_keep"]
    nmos = place_row(cell, [parts.fet(booster[role]) for role in order], 0, 0, mirrored=(5,))
    bottom_switch, bottom_charge, pulldown, cascode, release, keep = nmos
    n_rail = rail_level(nmos)
    for device in nmos:
        extend_down(cell, device.source, n_rail)
    extend_down(cell, pulldown.drain, n_rail)
    row_implant(cell, nmos)
    vss_rail = rail(cell, bottom_charge.source, pulldown.source, n_rail)
    rail(cell, pulldown.drain, cascode.source, n_rail)
    rail_y = n_rail + RAIL_HEIGHT // 2

    # tracks above the gate heads, phib and x on one level at opposite ends, vdd between g and phi
    head_y = bottom_switch.gate.center().y
    x_level, g_level, vdd_level, phi_level = [head_y + index * LEVEL_PITCH for index in range(4)]
    phib_level = x_level
    n_content = db.Box()
    for device in nmos:
        n_content += device.bbox
    n_content += db.Box(bottom_switch.diff.left, phi_level + VIA_PAD // 2, keep.diff.right, phi_level + VIA_PAD // 2)
    n_inner = n_content.enlarged(RING_CLEAR, RING_CLEAR)

    # t-well PMOS row right of the NMOS ring
    # The tap's well reaches past the first device by as much as a ring's well past its tap.
    p_left = n_inner.right + tech.TAP_WIDTH + RING_GAP + RING_WELL + tech.TAP_WIDTH + WELL_CLEAR + RING_WELL
    # The gate set, whose source is on vdd, sits first, so that its source meets top_charge's vdd wire
    # and its drain rises straight into the x track.
    pmos = place_row(cell, [parts.fet(booster[role])
                            for role in ("gate_set", "top_charge", "gate_hold", "top_switch")],
                     p_left, 0, mirrored=(1,))
    gate_set, top_charge, hold, top_switch = pmos
    p_rail = rail_level(pmos)
    for device in (top_charge, hold, top_switch):
        extend_down(cell, device.source, p_rail)
    row_implant(cell, pmos)
    t_rail = rail(cell, top_charge.source, top_switch.source, p_rail)
    lowest = min(device.diff.bottom for device in pmos)
    tap = well_tap(layout, (top_switch.diff.right - gate_set.diff.left) / 1000, name="booster_well_tap")
    tap_trans = db.Trans(gate_set.diff.left, lowest - TAP_GAP - tap.tap.height())
    cell.insert(db.CellInstArray(tap.cell.cell_index(), tap_trans))
    tap_metal = tap_trans * tap.metal
    box(cell, "met1", t_rail.left, tap_metal.top - WIRE, t_rail.right, t_rail.bottom)
    t_well = well_around(cell, [device.diff.enlarged(tech.NWELL_PDIFF_ENC, tech.NWELL_PDIFF_ENC)
                                for device in pmos] + [tap_trans * tap.well])

    # rings of the two rows, of one height
    p_inner = t_well.enlarged(WELL_CLEAR, WELL_CLEAR)
    top = max(n_inner.top, p_inner.top)
    bottom = min(n_inner.bottom, p_inner.bottom)
    n_inner = db.Box(n_inner.left, bottom, n_inner.right, top)
    p_inner = db.Box(p_inner.left, bottom, p_inner.right, top)
    nmos_ring = guard_ring(cell, "p", n_inner, metal_sides=("left", "bottom"))
    pmos_ring = guard_ring(cell, "n", p_inner, metal_sides=("left", "right"))
    join_corner(cell, nmos_ring.metal["left"], nmos_ring.metal["bottom"])

    # CB below both rings, top plate up
    capacitor = parts.moscap(booster["cb"])
    cap_box = capacitor.cell.bbox()
    cap_outer_top = min(nmos_ring.outer.bottom, pmos_ring.outer.bottom - RING_WELL) - RING_GAP
    cap_inner_top = cap_outer_top - tech.TAP_WIDTH
    cap_trans = db.Trans(bottom_switch.diff.left - capacitor.part.diff.left,
                         cap_inner_top - RING_CLEAR - cap_box.top)
    cell.insert(db.CellInstArray(capacitor.cell.cell_index(), cap_trans))
    cap_inner = (cap_trans * cap_box).enlarged(RING_CLEAR, RING_CLEAR)
    cap_inner = db.Box(n_inner.left, cap_inner.bottom, max(cap_inner.right, p_inner.right), cap_inner.top)
    cap_ring = guard_ring(cell, "p", cap_inner, metal_sides=("left", "bottom"))
    join_corner(cell, cap_ring.metal["left"], cap_ring.metal["bottom"])
    bridge_implant(cell, cap_ring.outer, nmos_ring.outer)
    top_plate = cap_trans * capacitor.top
    bottom_plate = cap_trans * capacitor.bottom

    # vss
    box(cell, "met1", vss_rail.left, nmos_ring.metal["bottom"].top - WIRE, vss_rail.right, vss_rail.bottom)
    left = nmos_ring.metal["left"]
    box(cell, "met1", left.left, cap_ring.metal["left"].top - WIRE, left.right, left.bottom + WIRE)

    # b down to the bottom plate, lengthened where CB is narrower than the row
    drops = [device.source.center().x for device in (bottom_switch, release, keep)]
    for x in drops:
        via1(cell, x, rail_y)
        riser(cell, x, rail_y, bottom_plate.center().y, "met2")
    x, y = centre(bottom_charge.pad)
    riser(cell, x, y, bottom_plate.center().y, "met2")
    drops.append(x)
    box(cell, "met2", min(drops) - WIRE, bottom_plate.bottom, max(bottom_plate.right, max(drops) + WIRE),
        bottom_plate.top)

    # t down to the top plate, lengthened to meet it
    x = tech.snap((t_rail.left + t_rail.right) / 2)
    box(cell, "met1", x - WIRE, top_plate.bottom, x + WIRE, tap_metal.bottom + WIRE)
    box(cell, "met1", top_plate.left, top_plate.bottom, max(top_plate.right, x + WIRE), top_plate.top)

    # phib heads
    box(cell, "met1", bottom_charge.gate.left, bottom_charge.gate.bottom, pulldown.gate.right,
        bottom_charge.gate.top)

    # x
    box(cell, "met2", release.pad.left, keep.pad.bottom, keep.pad.right, keep.pad.top)
    x_release = release.pad.center().x
    riser(cell, x_release, release.pad.center().y, x_level, "met2")
    riser(cell, hold.pad.center().x, hold.pad.center().y, x_level, "met2")
    riser(cell, gate_set.pad.center().x, gate_set.pad.center().y, x_level, "met2")
    x_top_gate = min(top_switch.gate.left + VIA_PAD // 2,
                     top_switch.pad.center().x - WIRE // 2 - tech.MET2_SPACE - VIA_PAD // 2)
    via1(cell, x_top_gate, x_level)
    track(cell, x_release, x_top_gate, x_level)

    # g
    x_cascode, y_cascode = centre(cascode.pad)
    riser(cell, x_cascode, y_cascode, g_level, "met2")
    x_top_drain, y_top_drain = centre(top_switch.pad)
    riser(cell, x_top_drain, y_top_drain, g_level, "met2")
    box(cell, "met1", top_charge.gate.left, top_charge.gate.bottom, hold.gate.right, top_charge.gate.top)
    x_bottom = bottom_switch.gate.left + WIRE
    for x in (hold.gate.left + WIRE, keep.gate.right - WIRE):
        riser(cell, x, head_y, g_level, "met1")
        via1(cell, x, g_level)
    via1(cell, x_bottom, g_level)
    track(cell, x_bottom, x_top_drain, g_level)
    g_top = nmos_ring.outer.top + STUB
    g_wire = riser(cell, x_bottom, head_y, g_top, "met1")

    # phi and phib from the left
    stub_x = nmos_ring.outer.left - STUB
    x_phib = bottom_charge.gate.left + WIRE
    via1(cell, x_phib, phib_level)
    phib_wire = track(cell, stub_x, x_phib, phib_level)
    x_phi = release.gate.left + WIRE
    via1(cell, x_phi, phi_level)
    riser(cell, x_phi, head_y, phi_level, "met1")
    x_set = gate_set.gate.left + WIRE
    via1(cell, x_set, phi_level)
    riser(cell, x_set, head_y, phi_level, "met1")
    phi_wire = track(cell, stub_x, x_set, phi_level)

    # vdd
    x_vdd = cascode.gate.left + WIRE
    riser(cell, x_vdd, head_y, vdd_level, "met1")
    via1(cell, x_vdd, vdd_level)
    ring_x = pmos_ring.metal["left"].center().x
    via1(cell, ring_x, vdd_level)
    track(cell, x_vdd, ring_x, vdd_level)
    x_charge, y_charge = vdd_under(top_charge, gate_set)
    via1(cell, ring_x, y_charge)
    track(cell, x_charge, ring_x, y_charge)
    via1(cell, gate_set.source.center().x, y_charge)

    # in
    x_in, y_in = centre(bottom_switch.pad)
    in_wire = track(cell, stub_x, x_in, y_in)

    # port labels
    label(cell, "met2", "in", stub_x + WIRE, y_in)
    label(cell, "met1", "g", x_bottom, g_top - WIRE)
    label(cell, "met2", "phi", stub_x + WIRE, phi_level)
    label(cell, "met2", "phib", stub_x + WIRE, phib_level)
    label(cell, "met1", "vdd", *centre(pmos_ring.metal["right"]))
    label(cell, "met1", "vss", *centre(nmos_ring.metal["left"]))
    wires = {"in": in_wire, "g": g_wire, "phi": phi_wire, "phib": phib_wire}
    rings = {"vss": nmos_ring, "cap": cap_ring, "vdd": pmos_ring}
    return Block(cell, wires, rings)


# ---------------------------------------------------------------------------
# dummy booster
# ---------------------------------------------------------------------------

def dummy_booster_cell(layout, sizes, parts):
    """Form S dummy booster, drawn as the booster: NMOS row, t-well PMOS row and CB2, each group in its ring.

    The bottom PMOS sits beside CB2 in the capacitor's ring, in an n-well of its own tapped to vdd. Returns
    the cell with the stubs of in, phid, lift, phidb, liftb, guard and the release inputs on the left, the d
    stub out of the right, and the three rings.
    """
    cell = layout.create_cell("dummy_booster")

    # NMOS row, tops on y = 0; release and keep nearest the t-well row, as in the booster, and the release
    # stack beyond them, each device's strip beside the strip of the next on the same net
    order = ["bottom_n", "bottom_charge", "pulldown", "cascode", "gate_release", "gate_keep", "release_hold",
             *(["release_input"] * len(RELEASE_PORTS)), "release_lift"]
    nmos = place_row(cell, [parts.fet(sizes[role]) for role in order], 0, 0, mirrored=(5, 6, 7, 9, 11))
    bottom_n, bottom_charge, pulldown, cascode, release, keep, hold, *inputs, guard = nmos
    n_rail = rail_level(nmos)
    for device in nmos:
        extend_down(cell, device.source, n_rail)
    extend_down(cell, pulldown.drain, n_rail)
    extend_down(cell, guard.drain, n_rail)
    row_implant(cell, nmos)
    vss_rail = rail(cell, bottom_charge.source, pulldown.source, n_rail)
    rail(cell, pulldown.drain, cascode.source, n_rail)
    rail_y = n_rail + RAIL_HEIGHT // 2

    # the release stack: b from the keep's source, r across the inputs' drains on met2, s along a rail
    # under the inputs' sources to the guard's drain, and the guard's source down to the ring
    join_strips(cell, keep.source, hold.drain)
    join_strips(cell, hold.source, inputs[0].drain)
    join_strips(cell, inputs[0].source, inputs[1].source)
    join_strips(cell, inputs[1].drain, inputs[2].drain)
    join_strips(cell, inputs[2].source, inputs[3].source)
    track(cell, inputs[0].pad.center().x, inputs[-1].pad.center().x, inputs[0].pad.center().y)
    rail(cell, inputs[0].source, guard.drain, n_rail)

    # tracks above the gate heads, phid and y on one level at opposite ends, lift and d on the next,
    # vdd between d and phidb, then the guard and the release inputs
    head_y = bottom_n.gate.center().y
    levels = [head_y + index * LEVEL_PITCH for index in range(5 + len(RELEASE_PORTS))]
    y_level, d_level, vdd_level, phidb_level = levels[:4]
    phid_level, lift_level = y_level, d_level
    n_content = db.Box()
    for device in nmos:
        n_content += device.bbox
    n_content += db.Box(bottom_n.diff.left, levels[-1] + VIA_PAD // 2, guard.diff.right, levels[-1] + VIA_PAD // 2)
    n_inner = n_content.enlarged(RING_CLEAR, RING_CLEAR)

    # t-well PMOS row right of the NMOS ring, the gate set first as in the booster
    p_left = n_inner.right + tech.TAP_WIDTH + RING_GAP + RING_WELL + tech.TAP_WIDTH + WELL_CLEAR + RING_WELL
    pmos = place_row(cell, [parts.fet(sizes[role]) for role in ("gate_set", "top_charge", "join")],
                     p_left, 0, mirrored=(1,))
    gate_set, top_charge, join = pmos
    p_rail = rail_level(pmos)
    for device in (top_charge, join):
        extend_down(cell, device.source, p_rail)
    row_implant(cell, pmos)
    t_rail = rail(cell, top_charge.source, join.source, p_rail)
    lowest = min(device.diff.bottom for device in pmos)
    tap = well_tap(layout, (join.diff.right - gate_set.diff.left) / 1000, name="dummy_booster_well_tap")
    tap_trans = db.Trans(gate_set.diff.left, lowest - TAP_GAP - tap.tap.height())
    cell.insert(db.CellInstArray(tap.cell.cell_index(), tap_trans))
    tap_metal = tap_trans * tap.metal
    box(cell, "met1", t_rail.left, tap_metal.top - WIRE, t_rail.right, t_rail.bottom)
    t_well = well_around(cell, [device.diff.enlarged(tech.NWELL_PDIFF_ENC, tech.NWELL_PDIFF_ENC)
                                for device in pmos] + [tap_trans * tap.well])

    # rings of the two rows, of one height
    p_inner = t_well.enlarged(WELL_CLEAR, WELL_CLEAR)
    top = max(n_inner.top, p_inner.top)
    bottom = min(n_inner.bottom, p_inner.bottom)
    n_inner = db.Box(n_inner.left, bottom, n_inner.right, top)
    p_inner = db.Box(p_inner.left, bottom, p_inner.right, top)
    nmos_ring = guard_ring(cell, "p", n_inner, metal_sides=("left", "bottom"))
    pmos_ring = guard_ring(cell, "n", p_inner, metal_sides=("left", "right"))
    join_corner(cell, nmos_ring.metal["left"], nmos_ring.metal["bottom"])
    ring_x = pmos_ring.metal["left"].center().x

    # CB2 under both rows, top plate up, so that t drops straight onto it
    capacitor = parts.moscap(sizes["cb"])
    cap_box = capacitor.cell.bbox()
    cap_diff = capacitor.part.diff
    cap_outer_top = min(nmos_ring.outer.bottom, pmos_ring.outer.bottom - RING_WELL) - RING_GAP
    cap_inner_top = cap_outer_top - tech.TAP_WIDTH
    cap_y = cap_inner_top - RING_CLEAR - cap_box.top
    b_y = cap_y + cap_diff.top - B_DROP

    # the bottom PMOS left of it under the NMOS row, upside down so that its source bus meets b from above
    # and liftb enters under it
    bottom_p_part = parts.fet(sizes["bottom_p"])
    bus_centre = -(bottom_p_part.source_bus.center().y)
    # its implant clear of the ring's by the implant space
    bottom_p_left = n_inner.left + 2 * tech.IMPLANT_ENC + tech.IMPLANT_SPACE
    bottom_p = place_flipped(cell, bottom_p_part, bottom_p_left, b_y - bus_centre - bottom_p_part.diff.height())

    # its well tap above it, over b's via
    bottom_tap = well_tap(layout, bottom_p_part.diff.width() / 1000, name="dummy_booster_bottom_tap")
    tap_bottom = max(bottom_p.diff.top + TAP_GAP,
                     b_y + VIA_PAD // 2 + tech.MET1_SPACE - (bottom_tap.metal.bottom - bottom_tap.tap.bottom))
    bottom_tap_trans = db.Trans(bottom_p.diff.left, tap_bottom)
    cell.insert(db.CellInstArray(bottom_tap.cell.cell_index(), bottom_tap_trans))
    bottom_well = well_around(cell, [bottom_p.diff.enlarged(tech.NWELL_PDIFF_ENC, tech.NWELL_PDIFF_ENC),
                                 bottom_tap_trans * bottom_tap.well])
    bottom_tap_metal = bottom_tap_trans * bottom_tap.metal

    # CB2 right of the bottom PMOS's well, its implant clear of the tap's
    tap_right = (bottom_tap_trans * bottom_tap.tap).right
    cap_left = max(bottom_well.right + tech.NDIFF_NWELL, tap_right + 2 * tech.IMPLANT_ENC + tech.IMPLANT_SPACE)
    cap_trans = db.Trans(cap_left - cap_diff.left, cap_y)
    cell.insert(db.CellInstArray(capacitor.cell.cell_index(), cap_trans))
    top_plate = cap_trans * capacitor.top
    cap_strip = cap_trans * capacitor.part.strips[0]
    x_t = tech.snap((t_rail.left + t_rail.right) / 2)

    # the capacitor's ring round both
    cap_content = (cap_trans * cap_box) + bottom_p.bbox + bottom_well
    cap_inner = cap_content.enlarged(RING_CLEAR, RING_CLEAR)
    cap_inner = db.Box(n_inner.left, cap_inner.bottom, max(cap_inner.right, p_inner.right), cap_inner.top)
    cap_ring = guard_ring(cell, "p", cap_inner, metal_sides=("left", "bottom"))
    join_corner(cell, cap_ring.metal["left"], cap_ring.metal["bottom"])
    bridge_implant(cell, cap_ring.outer, nmos_ring.outer)

    # vss
    box(cell, "met1", vss_rail.left, nmos_ring.metal["bottom"].top - WIRE, vss_rail.right, vss_rail.bottom)
    box(cell, "met1", guard.source.left, nmos_ring.metal["bottom"].top - WIRE, guard.source.right,
        guard.source.bottom)
    left = nmos_ring.metal["left"]
    box(cell, "met1", left.left, cap_ring.metal["left"].top - WIRE, left.right, left.bottom + WIRE)

    # vdd to the bottom PMOS's tap from the left side of the n+ ring: met1 up from the tap, left of CB2's
    # strips, and across above the top plate, under the NMOS ring's met1, to a met2 riser at the ring
    corridor_bottom = top_plate.top + tech.MET1_SPACE
    corridor_top = nmos_ring.metal["bottom"].bottom - tech.MET1_SPACE
    vdd_y = tech.snap((corridor_bottom + corridor_top) / 2)
    assert corridor_top - corridor_bottom >= VIA_PAD, "no room for vdd between CB2's top plate and the NMOS ring"
    assert bottom_tap_metal.left + WIRE <= top_plate.left - tech.MET1_SPACE, "no room for vdd left of CB2"
    x_tap = bottom_tap_metal.left + WIRE // 2
    riser(cell, x_tap, bottom_tap_metal.bottom, vdd_y + WIRE // 2, "met1")
    track(cell, x_tap - WIRE // 2, ring_x + VIA_PAD // 2, vdd_y, "met1")
    ring_y = pmos_ring.metal["left"].bottom + VIA_PAD
    riser(cell, ring_x, vdd_y, ring_y, "met2")
    via1(cell, ring_x, ring_y)
    via1(cell, ring_x, vdd_y)

    # b: the NMOS row's drops and the bottom PMOS's source bus, along to the capacitor's first strip
    bus = bottom_p.source_bus
    x_bus = bus.center().x
    via1(cell, x_bus, b_y)
    drops = [device.source.center().x for device in (bottom_n, release, keep)]
    for x in drops:
        via1(cell, x, rail_y)
        riser(cell, x, rail_y, b_y, "met2")
    x, y = centre(bottom_charge.pad)
    riser(cell, x, y, b_y, "met2")
    drops.append(x)
    x_strip = cap_strip.center().x
    via1(cell, x_strip, b_y)
    track(cell, min(drops + [x_bus]), max(drops + [x_strip]), b_y)
    # fill the notch between the bus's via pad and a drop that passes too near it
    for x in drops:
        gap = abs(x - x_bus) - VIA_PAD // 2 - WIRE // 2
        if 0 < gap < tech.MET2_SPACE:
            box(cell, "met2", min(x, x_bus) - WIRE // 2, b_y - VIA_PAD // 2, max(x, x_bus) + WIRE // 2,
                b_y + VIA_PAD // 2)

    # t down to the top plate, lengthened to meet it
    box(cell, "met1", x_t - WIRE, top_plate.bottom, x_t + WIRE, tap_metal.bottom + WIRE)
    box(cell, "met1", min(top_plate.left, x_t - WIRE), top_plate.bottom, max(top_plate.right, x_t + WIRE),
        top_plate.top)

    # phid heads
    box(cell, "met1", bottom_charge.gate.left, bottom_charge.gate.bottom, pulldown.gate.right,
        bottom_charge.gate.top)

    # y
    box(cell, "met2", release.pad.left, keep.pad.bottom, keep.pad.right, keep.pad.top)
    x_release = release.pad.center().x
    riser(cell, x_release, release.pad.center().y, y_level, "met2")
    riser(cell, gate_set.pad.center().x, gate_set.pad.center().y, y_level, "met2")
    x_join_gate = min(join.gate.left + VIA_PAD // 2,
                      join.pad.center().x - WIRE // 2 - tech.MET2_SPACE - VIA_PAD // 2)
    via1(cell, x_join_gate, y_level)
    track(cell, x_release, x_join_gate, y_level)

    # d, on to the stub out of the right
    x_cascode, y_cascode = centre(cascode.pad)
    riser(cell, x_cascode, y_cascode, d_level, "met2")
    x_join, y_join = centre(join.pad)
    riser(cell, x_join, y_join, d_level, "met2")
    for x in (keep.gate.right - WIRE, top_charge.gate.left + WIRE):
        riser(cell, x, head_y, d_level, "met1")
        via1(cell, x, d_level)
    d_end = pmos_ring.outer.right + RING_WELL + STUB
    track(cell, x_cascode, x_join, d_level)
    d_wire = track(cell, x_join, d_end, d_level)

    # phid, lift and phidb from the left
    stub_x = nmos_ring.outer.left - STUB
    x_phid = bottom_charge.gate.left + WIRE
    via1(cell, x_phid, phid_level)
    phid_wire = track(cell, stub_x, x_phid, phid_level)
    x_lift = bottom_n.gate.left + WIRE
    riser(cell, x_lift, head_y, lift_level, "met1")
    via1(cell, x_lift, lift_level)
    lift_wire = track(cell, stub_x, x_lift, lift_level)
    x_phidb = release.gate.left + WIRE
    x_set = gate_set.gate.left + WIRE
    for x in (x_phidb, hold.gate.left + WIRE, x_set):
        riser(cell, x, head_y, phidb_level, "met1")
        via1(cell, x, phidb_level)
    phidb_wire = track(cell, stub_x, x_set, phidb_level)

    # the guard and the release inputs from the left, each on a level of its own
    release_wires = {}
    for port, device, level in zip(("guard", *RELEASE_PORTS), [guard, *inputs], levels[4:]):
        x = device.gate.left + WIRE
        riser(cell, x, head_y, level, "met1")
        via1(cell, x, level)
        release_wires[port] = track(cell, stub_x, x, level)
        label(cell, "met2", port, stub_x + WIRE, level)

    # vdd
    x_vdd = cascode.gate.left + WIRE
    riser(cell, x_vdd, head_y, vdd_level, "met1")
    via1(cell, x_vdd, vdd_level)
    via1(cell, ring_x, vdd_level)
    track(cell, x_vdd, ring_x, vdd_level)
    x_charge, y_charge = vdd_under(top_charge, gate_set)
    via1(cell, ring_x, y_charge)
    track(cell, x_charge, ring_x, y_charge)
    via1(cell, gate_set.source.center().x, y_charge)

    # in, to the bottom NMOS and down the left to the bottom PMOS
    x_in, y_in = centre(bottom_n.pad)
    in_wire = track(cell, stub_x, x_in, y_in)
    x_pad, y_pad = centre(bottom_p.pad)
    via1(cell, stub_x, y_in)
    riser(cell, stub_x, y_in, y_pad, "met1")
    via1(cell, stub_x, y_pad)
    track(cell, stub_x, x_pad, y_pad)

    # liftb under the bottom PMOS
    x_liftb, y_liftb = bottom_p.gate.left + VIA_PAD // 2, bottom_p.gate.center().y
    via1(cell, x_liftb, y_liftb)
    liftb_wire = track(cell, stub_x, x_liftb, y_liftb)

    # port labels
    label(cell, "met2", "in", stub_x + WIRE, y_in)
    label(cell, "met2", "d", d_end - WIRE, d_level)
    label(cell, "met2", "phid", stub_x + WIRE, phid_level)
    label(cell, "met2", "lift", stub_x + WIRE, lift_level)
    label(cell, "met2", "phidb", stub_x + WIRE, phidb_level)
    label(cell, "met2", "liftb", stub_x + WIRE, y_liftb)
    label(cell, "met1", "vdd", *centre(pmos_ring.metal["right"]))
    label(cell, "met1", "vss", *centre(nmos_ring.metal["left"]))
    wires = {"in": in_wire, "d": d_wire, "phid": phid_wire, "lift": lift_wire, "phidb": phidb_wire,
             "liftb": liftb_wire, **release_wires}
    rings = {"vss": nmos_ring, "cap": cap_ring, "vdd": pmos_ring}
    return Block(cell, wires, rings)


# ---------------------------------------------------------------------------
# driver
# ---------------------------------------------------------------------------

def driver_cell(layout, driver, parts):
    """Two inverters to phi, the first inverter and an open pass gate to phib."""
    cell = layout.create_cell("driver")

    # NMOS row, tops on y = 0, phi_n turned so that phi leaves on the left
    phi_n, inv_n, pass_n = place_row(cell, [parts.fet(driver[role]) for role in ("phi_n", "inv_n", "pass_n")],
                                     0, 0, mirrored=(0,))
    nmos = [phi_n, inv_n, pass_n]
    row_implant(cell, nmos)
    n_rail = rail_level(nmos)
    for device in nmos:
        extend_down(cell, device.source, n_rail)
    vss_rail = rail(cell, phi_n.source, inv_n.source, n_rail)
    phib_n = rail(cell, pass_n.source, pass_n.source, n_rail)

    head_y = inv_n.gate.center().y
    enb_level, en_level, vdd_level = [head_y + index * LEVEL_PITCH for index in range(3)]
    n_content = db.Box()
    for device in nmos:
        n_content += device.bbox
    n_content += db.Box(phi_n.diff.left, vdd_level + VIA_PAD // 2, pass_n.diff.right, vdd_level + VIA_PAD // 2)
    n_inner = n_content.enlarged(RING_CLEAR, RING_CLEAR)

    # PMOS row, its well tap on the right
    p_left = n_inner.right + tech.TAP_WIDTH + RING_GAP + RING_WELL + tech.TAP_WIDTH + WELL_CLEAR + RING_WELL
    pass_p, inv_p, phi_p = place_row(cell, [parts.fet(driver[role]) for role in ("pass_p", "inv_p", "phi_p")],
                                     p_left, 0)
    pmos = [pass_p, inv_p, phi_p]
    row_implant(cell, pmos)
    p_rail = rail_level(pmos)
    for device in pmos:
        extend_down(cell, device.source, p_rail)
    vdd_rail = rail(cell, inv_p.source, phi_p.source, p_rail)
    phib_p = rail(cell, pass_p.source, pass_p.source, p_rail)
    lowest = min(device.diff.bottom for device in pmos)
    tap = well_tap(layout, -lowest / 1000, name="driver_well_tap")
    tap_trans = db.Trans(db.Trans.R90, phi_p.diff.right + TAP_GAP + tap.tap.height(), lowest)
    cell.insert(db.CellInstArray(tap.cell.cell_index(), tap_trans))
    tap_metal = tap_trans * tap.metal
    box(cell, "met1", vdd_rail.right - WIRE, p_rail, tap_metal.right, p_rail + RAIL_HEIGHT)
    box(cell, "met1", tap_metal.left, p_rail, tap_metal.right, tap_metal.bottom + WIRE)
    well = well_around(cell, [device.diff.enlarged(tech.NWELL_PDIFF_ENC, tech.NWELL_PDIFF_ENC) for device in pmos]
                       + [tap_trans * tap.well])

    # phib and phi tracks under both rows
    phib_y = min(n_rail, p_rail) - 2 * WIRE
    phi_y = phib_y - 2 * WIRE
    n_content += db.Box(n_content.left, phi_y - WIRE, n_content.right, phi_y - WIRE)
    n_inner = n_content.enlarged(RING_CLEAR, RING_CLEAR)

    # rings of one height
    p_inner = well.enlarged(WELL_CLEAR, WELL_CLEAR)
    top, bottom = max(n_inner.top, p_inner.top), min(n_inner.bottom, p_inner.bottom)
    n_inner = db.Box(n_inner.left, bottom, n_inner.right, top)
    p_inner = db.Box(p_inner.left, bottom, p_inner.right, top)
    nmos_ring = guard_ring(cell, "p", n_inner, metal_sides=("left", "right", "bottom"))
    pmos_ring = guard_ring(cell, "n", p_inner, metal_sides=("right", "bottom"))
    join_corner(cell, nmos_ring.metal["left"], nmos_ring.metal["bottom"])
    join_corner(cell, pmos_ring.metal["right"], pmos_ring.metal["bottom"])

    # supplies, and the pass gates on the opposite ones
    box(cell, "met1", vss_rail.left, nmos_ring.metal["bottom"].top - WIRE, vss_rail.right, vss_rail.bottom)
    box(cell, "met1", tap_metal.left, pmos_ring.metal["bottom"].top - WIRE, tap_metal.right, p_rail + WIRE)
    box(cell, "met1", nmos_ring.metal["right"].left, pass_p.gate.bottom, pass_p.gate.right, pass_p.gate.top)
    x_vdd = pass_n.gate.left + WIRE
    riser(cell, x_vdd, head_y, vdd_level, "met1")
    via1(cell, x_vdd, vdd_level)
    ring_x = pmos_ring.metal["right"].center().x
    via1(cell, ring_x, vdd_level)
    track(cell, x_vdd, ring_x, vdd_level)

    # enb
    for device in (inv_n, pass_n, pass_p, inv_p):
        x, y = centre(device.pad)
        riser(cell, x, y, enb_level, "met2")
    x_phi_n = phi_n.gate.right - WIRE
    x_phi_p = phi_p.gate.left + WIRE
    via1(cell, x_phi_n, enb_level)
    via1(cell, x_phi_p, enb_level)
    track(cell, x_phi_n, x_phi_p, enb_level)

    # en, out through the top of the NMOS ring
    x_inv_n = inv_n.gate.left + WIRE
    x_inv_p = inv_p.gate.left + WIRE
    en_top = nmos_ring.outer.top + STUB
    en_wire = riser(cell, x_inv_n, head_y, en_top, "met1")
    riser(cell, x_inv_p, head_y, en_level, "met1")
    via1(cell, x_inv_n, en_level)
    via1(cell, x_inv_p, en_level)
    track(cell, x_inv_n, x_inv_p, en_level)

    # phib
    stub_x = nmos_ring.outer.left - STUB
    for piece in (phib_n, phib_p):
        x, y = centre(piece)
        via1(cell, x, y)
        riser(cell, x, y, phib_y, "met2")
    phib_wire = track(cell, stub_x, phib_p.center().x, phib_y)

    # phi, the NMOS drain straight out and the PMOS drain along the lower track
    x, y = centre(phi_p.pad)
    riser(cell, x, y, phi_y, "met2")
    phi_wire = track(cell, stub_x, x, phi_y)
    x, y = centre(phi_n.pad)
    track(cell, stub_x, x, y)
    via1(cell, stub_x, y)
    via1(cell, stub_x, phi_y)
    riser(cell, stub_x, phi_y, y, "met1")

    # port labels
    label(cell, "met1", "en", x_inv_n, en_top - WIRE)
    label(cell, "met1", "phi", stub_x, (y + phi_y) // 2)
    label(cell, "met2", "phib", stub_x + WIRE, phib_y)
    label(cell, "met1", "vdd", *centre(pmos_ring.metal["right"]))
    label(cell, "met1", "vss", *centre(nmos_ring.metal["left"]))
    wires = {"en": en_wire, "phi": phi_wire, "phib": phib_wire}
    return Block(cell, wires, {"vss": nmos_ring, "vdd": pmos_ring})


# ---------------------------------------------------------------------------
# timer
# ---------------------------------------------------------------------------

# Columns of the timer, NMOS under PMOS, with the nets of their gates and drains. A mirrored column has
# its drains on the left. Every NMOS source but those of the two delay switches is on vss. The switches'
# sources meet the tail's drain on a rail of their own under the row, as do the NAND's NMOS in series,
# so those drains have no wire. The tail and the MOS capacitors stand under no PMOS.
TIMER_COLUMNS = [
    # NMOS,        PMOS,      gate,    NMOS drain, PMOS drain, mirrored
    ("nand_na",   "nand_pa", "phidb", "liftb",    "liftb",    True),
    ("nand_nb",   "nand_pb", "ends",  None,       "liftb",    True),
    ("lift_n",    "lift_p",  "liftb", "lift",     "lift",     False),
    ("phase_n",   "phase_p", "phidb", "phid",     "phid",     False),
    ("end_cap",   None,      "ends",  None,       None,       False),
    ("tail",      None,      "vdd",   None,       None,       False),
    ("end_n",     "end_p",   "phidb", "ends",     "ends",     True),
    ("delay_n",   "delay_p", "early", "slow",     "slow",     False),
    ("delay_cap", None,      "slow",  None,       None,       False),
    ("lead_n",    "lead_p",  "slow",  "phidb",    "phidb",    False),
    ("pre_n",     "pre_p",   "phi",   "early",    "early",    False),
]
# nets on the rail under the NMOS row, by device: (source net, drain net or None)
TIMER_RAILS = {"nand_na": ("nand", None), "nand_nb": ("vss", "nand"), "tail": ("vss", "tail"),
               "end_n": ("tail", None), "delay_n": ("tail", None)}
TIMER_CAPACITORS = ("end_cap", "delay_cap")
# met2 level of each net between the rows; nets that share one lie apart along it
TIMER_LEVELS = {"phi": 0, "phidb": 1, "phid": 2, "early": 2, "lift": 3, "liftb": 4, "ends": 5, "slow": 5}
TIMER_PORTS = ("phi", "phidb", "phid", "liftb", "lift")


def timer_rails(cell, nmos):
    """Joins the rail strips of the NMOS row, left to right, into one rail per run of strips on one net,
    a source bus's gap under the lowest diffusion. Returns the rails as (net, box)."""
    strips = []
    for (role, *_), device in zip(TIMER_COLUMNS, nmos):
        if role in TIMER_CAPACITORS:
            strips += [("vss", strip) for strip in device.strips]
            continue
        source, drain = TIMER_RAILS.get(role, ("vss", None))
        strips.append((source, device.source))
        if drain is not None:
            strips.append((drain, device.drain))
    bottom = min(device.diff.bottom for device in nmos) - SOURCE_BUS_GAP - SOURCE_BUS_HEIGHT
    for _, strip in strips:
        extend_down(cell, strip, bottom)

    runs = []
    for net, strip in sorted(strips, key=lambda item: item[1].left):
        if runs and runs[-1][0] == net:
            runs[-1][1].append(strip)
        else:
            runs.append((net, [strip]))
    return [(net, rail(cell, group[0], group[-1], bottom)) for net, group in runs]


def timer_cell(layout, timer, parts):
    """Timer of form S: the NMOS row in a p+ ring, the PMOS row above it upside down in a tapped n-well
    in an n+ ring, as in the driver; the gate heads face each other across the wires between the rows.

    Each column holds an NMOS under a PMOS on one gate net, or the tail or a capacitor alone. Gates and drains
    cross between the rows on met1 and join along met2 levels, which run out to the stubs on the left.
    The tail's gate rises on met1 through the PMOS row to the vdd rail.
    Returns the cell with the stubs of phi, phidb, phid, liftb and lift, and the two rings.
    """
    cell = layout.create_cell("timer")
    n_parts = [parts.moscap(timer[column[0]]).part if column[0] in TIMER_CAPACITORS
               else parts.fet(timer[column[0]]) for column in TIMER_COLUMNS]
    p_parts = [parts.fet(timer[column[1]]) if column[1] else None for column in TIMER_COLUMNS]

    # columns left to right, NMOS row with tops on y = 0
    nmos, lefts, widths, x = [], [], [], 0
    for (*_, mirrored), n_part, p_part in zip(TIMER_COLUMNS, n_parts, p_parts):
        width = max(n_part.diff.width(), p_part.diff.width() if p_part else 0)
        shift = 0 if mirrored else width - n_part.diff.width()
        nmos.append(place(cell, n_part, x + shift, 0, mirror=mirrored))
        lefts.append(x)
        widths.append(width)
        x += width + DEVICE_GAP
    row_implant(cell, nmos)
    rails = timer_rails(cell, nmos)

    # levels between the rows: the NMOS drains turn to met1 clear of the heads, then the met2 levels
    levels_count = max(TIMER_LEVELS.values()) + 1
    n_turn = max(device.gate.top for device in nmos) + tech.MET1_SPACE + VIA_PAD // 2
    # a level clear of the turns' vias on every net, since a drain may have both at one place
    first = n_turn + VIA_PAD + tech.MET2_SPACE
    levels = [first + index * LEVEL_PITCH for index in range(levels_count)]
    p_turn = levels[-1] + VIA_PAD + tech.MET2_SPACE
    head_bottom = p_turn + VIA_PAD // 2 + tech.MET1_SPACE

    # the p+ ring round the NMOS row, and how high that puts the PMOS well
    n_content = db.Box()
    for device in nmos:
        n_content += device.bbox
    for _, shape in rails:
        n_content += shape
    n_inner = n_content.enlarged(RING_CLEAR, RING_CLEAR)
    well_bottom = n_inner.top + tech.TAP_WIDTH + RING_GAP + RING_WELL + tech.TAP_WIDTH + WELL_CLEAR
    p_bottom = max(head_bottom + max(part.gate_head.top - part.diff.top for part in p_parts if part),
                   well_bottom + max(tech.NWELL_PDIFF_ENC, RING_WELL))

    # PMOS row, upside down, bottoms on p_bottom, sources up to a rail
    columns = {}
    for index, ((*_, mirrored), part) in enumerate(zip(TIMER_COLUMNS, p_parts)):
        if part:
            shift = 0 if mirrored else widths[index] - part.diff.width()
            columns[index] = place_flipped(cell, part, lefts[index] + shift, p_bottom, mirror=mirrored)
    pmos = list(columns.values())
    middle = [column[0] for column in TIMER_COLUMNS].index("tail")
    # p+ implant either side of the well tap, which stands over the tail
    row_implant(cell, [device for index, device in columns.items() if index < middle])
    row_implant(cell, [device for index, device in columns.items() if index > middle])
    p_rail = max(device.source.top for device in pmos)
    for device in pmos:
        extend_up(cell, device.source, p_rail)
    vdd_rail = rail(cell, pmos[0].source, pmos[-1].source, p_rail - RAIL_HEIGHT)

    # The well tap stands in the gap over the tail, mid-row, because the row is too long for every
    # PMOS to lie within the latch-up distance of a tap at its end.
    highest = max(device.diff.top for device in pmos)
    tap = well_tap(layout, (highest - p_bottom) / 1000, name="timer_well_tap")
    tap_trans = db.Trans(db.Trans.R90, lefts[middle] + widths[middle] // 2 + tap.tap.height() // 2, p_bottom)
    cell.insert(db.CellInstArray(tap.cell.cell_index(), tap_trans))
    tap_metal = tap_trans * tap.metal
    well = well_around(cell, [device.diff.enlarged(tech.NWELL_PDIFF_ENC, tech.NWELL_PDIFF_ENC) for device in pmos]
                       + [tap_trans * tap.well])
    bar_y = p_rail + tech.MET1_SPACE + WIRE // 2
    box(cell, "met1", vdd_rail.left, vdd_rail.bottom, vdd_rail.right, bar_y + WIRE // 2)
    box(cell, "met1", tap_metal.left, tap_metal.top - WIRE, tap_metal.right, bar_y + WIRE // 2)

    # rings, left sides in line so that the channel's vss runs down over the n+ ring's
    p_inner = well.enlarged(WELL_CLEAR, WELL_CLEAR)
    p_inner += db.Box(p_inner.left, bar_y + WIRE // 2 + RING_CLEAR, p_inner.right, bar_y + WIRE // 2 + RING_CLEAR)
    left = min(n_inner.left, p_inner.left)
    n_inner = db.Box(left, n_inner.bottom, n_inner.right, n_inner.top)
    p_inner = db.Box(left, p_inner.bottom, p_inner.right, p_inner.top)
    nmos_ring = guard_ring(cell, "p", n_inner, metal_sides=("left", "right", "bottom"))
    pmos_ring = guard_ring(cell, "n", p_inner, metal_sides=("right",))
    join_corner(cell, nmos_ring.metal["left"], nmos_ring.metal["bottom"])
    join_corner(cell, nmos_ring.metal["right"], nmos_ring.metal["bottom"])
    track(cell, vdd_rail.left, pmos_ring.metal["right"].right, bar_y, "met1")

    # vss: every vss rail down to the ring's bottom side
    ring_top = nmos_ring.metal["bottom"].top
    for net, vss_rail in rails:
        if net == "vss":
            box(cell, "met1", vss_rail.left, ring_top, vss_rail.right, vss_rail.bottom)

    # gates and drains across, each column's on one met1 wire, and the met2 levels along
    stops = {}
    for index, ((_, _, gate, n_drain, p_drain, mirrored), n_dev) in enumerate(zip(TIMER_COLUMNS, nmos)):
        p_dev = columns.get(index)
        heads = [n_dev.gate] + ([p_dev.gate] if p_dev else [])
        if mirrored:
            x_gate = min(head.right for head in heads) - WIRE // 2
        else:
            x_gate = max(head.left for head in heads) + WIRE // 2
        if gate == "vdd":
            riser(cell, x_gate, n_dev.gate.center().y, p_rail, "met1")
        else:
            top = p_dev.gate.center().y if p_dev else levels[TIMER_LEVELS[gate]]
            riser(cell, x_gate, n_dev.gate.center().y, top, "met1")
            stops.setdefault(gate, []).append(x_gate)

        if n_drain is None and p_drain is None:
            continue
        x_drain = (p_dev if n_drain is None else n_dev).pad.center().x
        net = n_drain or p_drain
        if n_drain is not None and p_drain is not None and p_drain != n_drain:
            raise LayoutError(f"timer: the drains of {n_dev.part.cell.name} and {p_dev.part.cell.name} "
                              f"are on different nets")
        bottom = top = levels[TIMER_LEVELS[net]]
        if n_drain is not None:
            riser(cell, x_drain, n_dev.pad.center().y, n_turn, "met2")
            via1(cell, x_drain, n_turn)
            bottom = n_turn
        if p_drain is not None:
            riser(cell, x_drain, p_dev.pad.center().y, p_turn, "met2")
            via1(cell, x_drain, p_turn)
            top = p_turn
        riser(cell, x_drain, bottom, top, "met1")
        stops.setdefault(net, []).append(x_drain)

    stub_x = nmos_ring.outer.left - STUB
    wires = {}
    for net, xs in stops.items():
        y = levels[TIMER_LEVELS[net]]
        for x in xs:
            via1(cell, x, y)
        start = stub_x if net in TIMER_PORTS else min(xs)
        wire = track(cell, start, max(xs), y)
        if net in TIMER_PORTS:
            wires[net] = wire
            label(cell, "met2", net, stub_x + WIRE, y)

    label(cell, "met1", "vdd", *centre(pmos_ring.metal["right"]))
    label(cell, "met1", "vss", *centre(nmos_ring.metal["left"]))
    return Block(cell, wires, {"vss": nmos_ring, "vdd": pmos_ring})

# ---------------------------------------------------------------------------
# channel
# ---------------------------------------------------------------------------

SWITCH_GAP    = 400     # booster rings to the switch's p+ ring, past the n+ ring's well
DRIVER_GAP    = 500     # driver wells and rings to the booster's lowest ring
COLUMN_PITCH  = 460     # vertical wires left of the booster
SWITCH_PORTS  = ("in", "out", "g", "phib", "vdd", "vss")
DUMMY_PORTS   = ("d", "phi")       # only where the sizing draws dummies


def switch_block(cell):
    """The switch's port shapes, found under its labels, and its two rings' outer edges."""
    layout = cell.layout()
    regions = {metal: db.Region(cell.begin_shapes_rec(tech.layer(layout, metal))).merged()
               for metal in ("met1", "met2", "tap")}
    wires = {}
    for metal in ("met1", "met2"):
        for shape in cell.shapes(tech.layer(layout, f"{metal}.label")).each():
            point = shape.text.trans.disp
            hit = regions[metal].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if not hit.is_empty():
                wires[shape.text.string] = next(hit.each()).bbox()
    missing = [port for port in SWITCH_PORTS if port not in wires]
    dummies = [port for port in DUMMY_PORTS if port in wires]
    if dummies and len(dummies) < len(DUMMY_PORTS):
        missing += [port for port in DUMMY_PORTS if port not in wires]
    if missing:
        raise LayoutError(f"{cell.name} has no label on metal for {', '.join(missing)}")
    # the phi and d labels sit on one dummy's gate head each, under the met2 line that joins both
    if dummies:
        for port in DUMMY_PORTS:
            head = db.Region(wires[port])
            wires[f"{port}_line"] = next(regions["met2"].interacting(head).each()).bbox()
    outers = sorted((polygon.bbox() for polygon in regions["tap"].each() if polygon.holes()),
                    key=lambda outer: outer.bottom)
    return Block(cell, wires, {"vss": outers[0], "vdd": outers[-1]})


def place_block(cell, block, x, top, flip=False):
    """Places a block with the centre of its vss ring's left side on x and its top edge (upside down if
    flip) on top. Returns the transformation."""
    frame = block.cell.bbox()
    side = block.rings["vss"].metal["left"]
    if flip:
        trans = db.Trans(db.Trans.M0, x - side.center().x, top + frame.bottom)
    else:
        trans = db.Trans(x - side.center().x, top - frame.top)
    cell.insert(db.CellInstArray(block.cell.cell_index(), trans))
    return trans


def channel_cell(layout, booster, driver, switch, dummy=None, timer=None):
    """One channel: switch over booster, then the dummy booster and its timer, then the driver.

    The p+ ring sides of every block are in line on the left, where vss runs up them. phi, phib, in and
    the timer's outputs run on wires left of the blocks; d runs up the right past the booster, beside vdd.
    Without dummy booster and timer (a switch without dummies) the driver sits under the booster.
    """
    if (dummy is None) != (timer is None):
        raise LayoutError("a channel takes the dummy booster and the timer together")
    if (dummy is None) != ("d" not in switch.wires):
        raise LayoutError("a channel takes the dummy booster and timer exactly when its switch has dummies")
    cell = layout.create_cell("channel")
    cell.insert(db.CellInstArray(booster.cell.cell_index(), db.Trans()))
    nmos_ring, cap_ring, pmos_ring = (booster.rings[name] for name in ("vss", "cap", "vdd"))

    # switch above, ring sides over those of the booster's NMOS ring
    ring_x = nmos_ring.metal["left"].center().x
    booster_top = max(nmos_ring.outer.top, pmos_ring.outer.top)
    switch_bottom = booster_top + SWITCH_GAP
    switch_box = switch.cell.bbox()
    switch_trans = db.Trans(ring_x - switch.wires["vss"].center().x, switch_bottom - switch_box.bottom)
    cell.insert(db.CellInstArray(switch.cell.cell_index(), switch_trans))
    ports = {name: switch_trans * shape for name, shape in switch.wires.items()}
    switch_vss, switch_vdd = (switch_trans * switch.rings[name] for name in ("vss", "vdd"))
    bridge_implant(cell, nmos_ring.outer, switch_vss)

    # d and g jog over the ring sides between booster and switch, which carry no met1
    g_level = switch_bottom
    d_level = g_level - LEVEL_PITCH

    # vss ring sides, bottom to top, to be joined up the left
    vss_sides = [cap_ring.metal["left"], nmos_ring.metal["left"]]
    vdd_sides = [pmos_ring.metal["right"]]
    lowest = cap_ring.outer.bottom

    # dummy booster under the booster's capacitor, its n+ ring's well clear of that p+ ring, and the
    # timer under the dummy booster's capacitor
    if dummy:
        dummy_top = lowest - RING_GAP
        dummy_trans = place_block(cell, dummy, ring_x, dummy_top)
        dummy_rings = {name: dummy.rings[name] for name in ("vss", "cap", "vdd")}
        bridge_implant(cell, dummy_trans * dummy_rings["vss"].outer, cap_ring.outer)
        vss_sides = [dummy_trans * dummy_rings[name].metal["left"] for name in ("cap", "vss")] + vss_sides
        vdd_sides.append(dummy_trans * dummy_rings["vdd"].metal["right"])
        lowest = (dummy_trans * dummy_rings["cap"].outer).bottom
        timer_trans = place_block(cell, timer, ring_x, lowest - RING_GAP)
        vss_sides.insert(0, timer_trans * timer.rings["vss"].metal["left"])
        vdd_sides.append(timer_trans * timer.rings["vdd"].metal["right"])
        lowest = (timer_trans * timer.rings["vss"].outer).bottom
        dummies = {name: dummy_trans * shape for name, shape in dummy.wires.items()}
        timed = {name: timer_trans * shape for name, shape in timer.wires.items()}

    # driver below, upside down so that en leaves at the bottom
    driver_trans = place_block(cell, driver, ring_x, lowest - DRIVER_GAP, flip=True)
    driven = {name: driver_trans * shape for name, shape in driver.wires.items()}
    driven_vss, driven_vdd = ({side: driver_trans * metal for side, metal in driver.rings[name].metal.items()}
                              for name in ("vss", "vdd"))
    vss_sides.insert(0, driven_vss["left"])
    vdd_sides.append(driven_vdd["right"])

    # wires on the left, in on the ends of the stubs; the timer's outputs between in and phib
    x_in = booster.wires["in"].left
    columns = {}
    if dummy:
        columns = {"liftb": x_in, "phidb": x_in - COLUMN_PITCH, "phid": x_in - 2 * COLUMN_PITCH,
                   "lift": x_in - 3 * COLUMN_PITCH}
    x_phib = x_in - (len(columns) or 1) * COLUMN_PITCH
    x_phi = x_phib - COLUMN_PITCH
    # the guard and the release inputs left of phi, the inputs down to leave at the bottom beside en
    releases = {}
    if dummy:
        releases = {net: x_phi - (index + 1) * COLUMN_PITCH for index, net in enumerate(("guard", *RELEASE_PORTS))}

    # in, into the switch between its rings
    in_gap = switch_vss.top + 2 * WIRE
    in_stubs = [booster.wires["in"]] + ([dummies["in"]] if dummy else [])
    for stub in in_stubs:
        via1(cell, x_in, stub.center().y)
    in_bottom = min(stub.center().y for stub in in_stubs)
    riser(cell, x_in, in_bottom, in_gap, "met1")
    track(cell, x_in, ports["in"].center().x, in_gap, "met1")

    # the timer's outputs across to the dummy booster
    for net, x in columns.items():
        stubs = [timed[net], dummies[net]]
        for stub in stubs:
            if stub.left != x:
                track(cell, x, stub.left, stub.center().y)
            via1(cell, x, stub.center().y)
        riser(cell, x, stubs[0].center().y, stubs[1].center().y, "met1")

    # the guard from the timer's liftb, and the release inputs down to the channel's bottom
    release_wires = {}
    for net, x in releases.items():
        stub = dummies[net]
        track(cell, x, stub.left, stub.center().y)
        via1(cell, x, stub.center().y)
        if net == "guard":
            liftb = timed["liftb"]
            track(cell, x, liftb.left, liftb.center().y)
            via1(cell, x, liftb.center().y)
            riser(cell, x, liftb.center().y, stub.center().y, "met1")
        else:
            release_wires[net] = riser(cell, x, driven["en"].bottom, stub.center().y, "met1")

    # phib, to the switch's main PMOS gate
    top_phib = switch_vdd.top - WIRE // 2
    top_phi = top_phib + LEVEL_PITCH
    for stub in (driven["phib"], booster.wires["phib"]):
        track(cell, x_phib, stub.left, stub.center().y)
        via1(cell, x_phib, stub.center().y)
    x, y = centre(ports["phib"])
    riser(cell, x, y, top_phib, "met1")
    via1(cell, x, top_phib)
    track(cell, x_phib, x, top_phib)
    via1(cell, x_phib, top_phib)
    riser(cell, x_phib, driven["phib"].center().y, top_phib, "met1")

    # phi, to the timer and the switch's dummy gate line from its right end
    phi_stubs = [driven["phi"], booster.wires["phi"]] + ([timed["phi"]] if timer else [])
    for stub in phi_stubs:
        track(cell, x_phi, stub.left, stub.center().y)
        via1(cell, x_phi, stub.center().y)
    if "phi_line" in ports:
        line = ports["phi_line"]
        x = line.right - VIA_PAD // 2
        riser(cell, x, line.center().y, top_phi, "met2")
        track(cell, x_phi, x, top_phi)
        via1(cell, x_phi, top_phi)
        riser(cell, x_phi, driven["phi"].center().y, top_phi, "met1")
    else:
        riser(cell, x_phi, driven["phi"].center().y, booster.wires["phi"].center().y, "met1")

    # g over to the main NMOS gate
    g_wire = booster.wires["g"]
    x_g = g_wire.center().x
    riser(cell, x_g, g_wire.top, g_level, "met1")
    via1(cell, x_g, g_level)
    x, y = centre(ports["g"])
    track(cell, x_g, x, g_level)
    via1(cell, x, g_level)
    riser(cell, x, g_level, y, "met1")

    # vdd up the right, over the booster's n+ ring side, with a jog from each block's
    x_vdd = max(side.right for side in vdd_sides)
    jogs = []
    for side in vdd_sides:
        y = side.center().y
        if side.right < x_vdd:
            track(cell, side.left, x_vdd, y, "met1")
        jogs.append(y)
    if dummy:
        # the driver's jog passes under the timer, whose p+ ring is wider than its n+ ring: vdd climbs
        # over that ring on met2, from the driver's jog to the timer's
        driver_y, timer_y = jogs[-1], jogs[-2]
        via1(cell, x_vdd, driver_y)
        riser(cell, x_vdd, driver_y, timer_y, "met2")
        via1(cell, x_vdd, timer_y)
        jogs = jogs[:-1]
    vdd_wire = riser(cell, x_vdd, min(jogs), ports["vdd"].center().y, "met1")
    ring_right = switch_vdd.right - tech.TAP_WIDTH // 2
    track(cell, ring_right, x_vdd, ports["vdd"].center().y, "met1")

    # d from the dummy booster's stub up beside vdd, over to the right dummy's gate at the end of its line
    x_d = x_vdd + COLUMN_PITCH
    edge = pmos_ring.outer.right + RING_WELL
    if dummy:
        stub = dummies["d"]
        track(cell, stub.right, x_d, stub.center().y)
        riser(cell, x_d, stub.center().y, d_level, "met2")
        line = ports["d_line"]
        x, y = line.right - VIA_PAD // 2, line.top - VIA_PAD // 2
        track(cell, x, x_d, d_level)
        via1(cell, x, d_level)
        riser(cell, x, d_level, y, "met1")
        edge = max(edge, x_d + WIRE // 2)

    # out to the right edge, above the in crossing
    out_y = in_gap + LEVEL_PITCH
    out_wire = track(cell, ports["out"].left, edge, out_y)

    # vss ring sides straight up the left
    for lower, upper in zip(vss_sides, vss_sides[1:]):
        box(cell, "met1", lower.left, lower.top - WIRE, lower.right, upper.bottom + WIRE)
    left = nmos_ring.metal["left"]
    box(cell, "met1", left.left, left.top - WIRE, left.right, ports["vss"].bottom + WIRE)

    # port labels
    label(cell, "met1", "in", x_in, (booster.wires["in"].center().y + in_gap) // 2)
    label(cell, "met2", "out", edge - WIRE, out_y)
    label(cell, "met1", "en", *centre(db.Box(driven["en"].left, driven["en"].bottom, driven["en"].right,
                                             driven["en"].bottom + 2 * WIRE)))
    label(cell, "met1", "vdd", x_vdd, jogs[0])
    label(cell, "met1", "vss", *centre(left))
    for net, wire in release_wires.items():
        label(cell, "met1", net, wire.center().x, wire.bottom + WIRE)
    wires = {"in": db.Box(x_in - WIRE // 2, booster.wires["in"].center().y, x_in + WIRE // 2, in_gap),
             "out": out_wire, "en": driven["en"], "vdd": vdd_wire, "vss": left,
             "vss_bottom": driven_vss["left"], **release_wires}
    return Block(cell, wires)


# ---------------------------------------------------------------------------
# mux4
# ---------------------------------------------------------------------------

CHANNELS      = 4
CHANNEL_GAP   = 200     # between neighbouring channels' outermost wires
RAIL_WIDTH    = 300
RAIL_GAP      = 150     # channel content to the vdd rail


def mux4_cell(layout, channel):
    """Four channels side by side on one out bus, vdd rail above, vss rail below, and under it a line of each
    enable and of rel, to which every channel's enable and release inputs drop."""
    cell = layout.create_cell("mux4")
    frame = channel.cell.bbox()
    pitch = frame.width() + CHANNEL_GAP
    shifts = [db.Trans(index * pitch, 0) for index in range(CHANNELS)]
    for shift in shifts:
        cell.insert(db.CellInstArray(channel.cell.cell_index(), shift))

    # out: one bus through every switch, from the first strap to the last stub
    out = channel.wires["out"]
    bus = box(cell, "met2", out.left, out.bottom, (shifts[-1] * out).right, out.top)

    # supplies: each channel's vdd wire up to the rail, its vss ring side down to the other
    # The vss rail runs over the en stubs, on met2 across their met1.
    vdd_y = frame.top + RAIL_GAP + RAIL_WIDTH // 2
    vss_y = frame.bottom + RAIL_WIDTH // 2
    half = RAIL_WIDTH // 2
    vdd_rail = box(cell, "met1", frame.left, vdd_y - half, (shifts[-1] * frame).right, vdd_y + half)
    vss_rail = box(cell, "met2", frame.left, vss_y - half, (shifts[-1] * frame).right, vss_y + half)
    for shift in shifts:
        vdd = shift * channel.wires["vdd"]
        box(cell, "met1", vdd.left, vdd.top - WIRE, vdd.right, vdd_y)
        vss = shift * channel.wires["vss_bottom"]
        box(cell, "met1", vss.left, vss_y, vss.right, vss.bottom + WIRE)
        via1(cell, vss.center().x, vss_y)

    # enables and rel on met2 lines under the channels
    names = [f"en{index}" for index in range(CHANNELS)] + ["rel"]
    lines = {name: frame.bottom - (index + 1) * LEVEL_PITCH for index, name in enumerate(names)}
    right = (shifts[-1] * frame).right
    for name, y in lines.items():
        line = track(cell, frame.left, right, y)
        label(cell, "met2", name, line.left + WIRE, y)
    for index, shift in enumerate(shifts):
        others = [name for name in names[:CHANNELS] if name != f"en{index}"]
        drops = {"en": f"en{index}", **dict(zip(RELEASE_PORTS, others + ["rel"]))}
        for port, name in drops.items():
            if port not in channel.wires:
                continue
            wire = shift * channel.wires[port]
            x = wire.center().x
            riser(cell, x, lines[name], wire.bottom + WIRE, "met1")
            via1(cell, x, lines[name])

    # port labels
    for index, shift in enumerate(shifts):
        label(cell, "met1", f"in{index}", *centre(shift * channel.wires["in"]))
    label(cell, "met2", "out", *centre(bus))
    label(cell, "met1", "vdd", *centre(vdd_rail))
    label(cell, "met2", "vss", *centre(vss_rail))
    return Block(cell, {"out": bus, "vdd": vdd_rail, "vss": vss_rail})


def mux4_cells(layout, sizing, switch):
    """Draws the boosters, timer, driver, channel and mux4 cells around an already drawn switch cell.

    Every cell is drawn; the channel takes the dummy booster and timer only where the switch has dummies.
    """
    parts = Parts(layout)
    booster = booster_cell(layout, sizing.booster, parts)
    dummy = dummy_booster_cell(layout, sizing.dummy_booster, parts)
    timer = timer_cell(layout, sizing.timer, parts)
    driver = driver_cell(layout, sizing.driver, parts)
    if sizing.switch.dummies:
        channel = channel_cell(layout, booster, driver, switch_block(switch), dummy, timer)
    else:
        channel = channel_cell(layout, booster, driver, switch_block(switch))
    mux4 = mux4_cell(layout, channel)
    return [booster.cell, dummy.cell, timer.cell, driver.cell, channel.cell, mux4.cell]
