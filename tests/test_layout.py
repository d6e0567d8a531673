# ---------------------------------------------------------------------------
# test_layout.py : layout primitives and the switch cell, on drawn shapes
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from hydrant.devices import DEVICES
from hydrant.layout import tech
from hydrant.layout.cells import switch_cell
from hydrant.layout.fet import LayoutError, fet
from hydrant.layout.guard_ring import guard_ring
from hydrant.layout.route import RouteError, route
from hydrant.layout.well_tap import well_tap
from hydrant.sizing import load_sizing

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture
def layout():
    # the test holds the layout, so that its cells live as long as the test
    return tech.new_layout()


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).merged()


# ---------------------------------------------------------------------------
# fet
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [2, 4, 0])
def test_even_or_no_fingers_fail(layout, fingers):
    with pytest.raises(LayoutError, match="odd finger count"):
        fet(layout, DEVICES["nfet_01v8_lvt"], 1.0, 0.15, fingers)


# Hand calculation: nf fingers give nf + 1 strips of 0.29 um by Wf, (nf + 1) / 2
# of them source and as many drain, so AS = AD = (nf + 1) / 2 * 0.29 * Wf.
@pytest.mark.parametrize("device, finger_w, length, fingers, each_um2", [
    ("nfet_01v8_lvt", 2.0, 0.15, 3, 2 * 0.29 * 2.0),
    ("pfet_01v8",     1.0, 0.35, 5, 3 * 0.29 * 1.0),
    ("pfet_01v8_lvt", 4.0, 0.35, 1, 1 * 0.29 * 4.0),
])
def test_source_and_drain_areas_equal_hand_calculation(layout, device, finger_w, length, fingers, each_um2):
    part = fet(layout, DEVICES[device], finger_w, length, fingers)
    source, drain = part.diffusion_areas()
    assert source == pytest.approx(each_um2, abs=1e-6)
    assert drain == pytest.approx(each_um2, abs=1e-6)
    assert len(part.gates) == fingers


def test_fet_under_minimum_fails(layout):
    with pytest.raises(LayoutError, match="under the kit's minimum"):
        fet(layout, DEVICES["pfet_01v8_lvt"], 1.0, 0.30, 3)


def test_fet_drawn_twice_fails(layout):
    fet(layout, DEVICES["nfet_01v8"], 1.0, 0.15, 3)
    with pytest.raises(LayoutError, match="drawn twice"):
        fet(layout, DEVICES["nfet_01v8"], 1.0, 0.15, 3)


@pytest.mark.parametrize("device, lvt, well", [
    ("nfet_01v8_lvt", True, False), ("nfet_01v8", False, False),
    ("pfet_01v8_lvt", True, True), ("pfet_01v8", False, True),
])
def test_fet_marker_layers(layout, device, lvt, well):
    part = fet(layout, DEVICES[device], 1.0, DEVICES[device].min_l, 3)
    assert region(part.cell, "lvtn").is_empty() != lvt
    assert region(part.cell, "nwell").is_empty() != well
    assert not region(part.cell, "npc").is_empty()
    implant = "nsdm" if DEVICES[device].polarity == "n" else "psdm"
    assert (region(part.cell, "diff") - region(part.cell, implant)).is_empty()


# ---------------------------------------------------------------------------
# route
# ---------------------------------------------------------------------------

def test_l_route_length_matches_hand_calculation(layout):
    # (0, 0) to (10, 0) to (10, 5) um: 10 um + 5 um = 15 um of centre line
    cell = layout.create_cell("top")
    drawn = route(cell, [(0, 0), (10000, 0), (10000, 5000)], ["met1", "met2"])
    assert drawn.length_um == pytest.approx(15.0)
    assert len(drawn.vias) == 1
    assert drawn.vias[0].center() == db.Point(10000, 0)


def test_one_metal_route_has_no_via(layout):
    cell = layout.create_cell("top")
    drawn = route(cell, [(0, 0), (0, 3000), (2000, 3000)], "met2")
    assert drawn.length_um == pytest.approx(5.0)
    assert drawn.vias == []


@pytest.mark.parametrize("points, layers, words", [
    ([(0, 0), (1000, 1000)], "met1", "not horizontal or vertical"),
    ([(0, 0), (0, 0)], "met1", "no length"),
    ([(0, 0)], "met1", "at least two points"),
    ([(0, 0), (1000, 0)], "met3", "not 'met3'"),
    ([(0, 0), (1000, 0), (1000, 900)], ["met1"], "2 segments but 1 layers"),
])
def test_bad_route_fails(layout, points, layers, words):
    cell = layout.create_cell("top")
    with pytest.raises(RouteError, match=words):
        route(cell, points, layers)


def test_route_width_just_under_minimum_fails(layout):
    cell = layout.create_cell("top")
    route(cell, [(0, 0), (1000, 0)], "met1", width=tech.MET1_WIDTH)
    with pytest.raises(RouteError, match="under the met1 minimum"):
        route(cell, [(0, 2000), (1000, 2000)], "met1", width=tech.MET1_WIDTH - 5)


# ---------------------------------------------------------------------------
# well tap and guard ring
# ---------------------------------------------------------------------------

def test_well_tap_lies_in_its_well(layout):
    tap = well_tap(layout, 2.0)
    assert (region(tap.cell, "tap") - region(tap.cell, "nwell")).is_empty()
    assert not region(tap.cell, "nsdm").is_empty()
    assert (region(tap.cell, "mcon") - region(tap.cell, "met1")).is_empty()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_is_closed(layout, kind):
    cell = layout.create_cell("top")
    guard_ring(cell, kind, db.Box(0, 0, 5000, 3000))
    for name in ("tap", "li"):
        polygons = list(region(cell, name).each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, name
    well = region(cell, "nwell")
    if kind == "n":
        # a well of its own, ring-shaped, leaving the inside free of n-well
        assert len(list(well.each())) == 1 and next(well.each()).holes() == 1
        assert (region(cell, "tap") - well).is_empty()
    else:
        assert well.is_empty()


def test_guard_ring_bad_kind_fails(layout):
    cell = layout.create_cell("top")
    with pytest.raises(ValueError, match="unknown ring kind"):
        guard_ring(cell, "x", db.Box(0, 0, 5000, 3000))


# ---------------------------------------------------------------------------
# switch cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def switch_layout():
    return tech.new_layout()


@pytest.fixture(scope="module")
def switch(switch_layout):
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    return switch_cell(switch_layout, sizing.switch)


def test_switch_ports_are_labelled_on_metal(switch):
    layout = switch.layout()
    found = {}
    for metal in ("met1", "met2"):
        metal_region = region(switch, metal)
        for shape in switch.shapes(tech.layer(layout, f"{metal}.label")).each():
            point = shape.text.trans.disp
            assert metal_region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, \
                f"{shape.text.string} is not on {metal}"
            found[shape.text.string] = metal
    assert sorted(found) == ["d", "g", "in", "out", "phi", "phib", "vdd", "vss"]


def test_switch_ring_well_apart_from_device_well(switch):
    wells = list(region(switch, "nwell").each())
    rings = [well for well in wells if well.holes() == 1]
    devices = [well for well in wells if well.holes() == 0]
    assert len(rings) == 1 and len(devices) == 1
    # the n+ ring's well is a separate polygon, and no tap of the ring lies in the device well
    ring_taps = region(switch, "tap") & db.Region(rings[0])
    assert (ring_taps & db.Region(devices[0])).is_empty()


def test_switch_well_tap_in_device_well(switch):
    device_well = [well for well in region(switch, "nwell").each() if well.holes() == 0][0]
    taps_inside = region(switch, "tap") & db.Region(device_well)
    assert not taps_inside.is_empty()
    assert not (region(switch, "nsdm") & taps_inside).is_empty()


def test_switch_main_and_dummy_in_common_centroid(switch):
    # each row is dummy half | main | dummy half, all centred on one line; the
    # two halves' gates centre on the main device's gates
    gates = region(switch, "poly") & region(switch, "diff")
    rows = {}
    for gate in gates.each():
        rows.setdefault(gate.bbox().center().y, []).append(gate.bbox())
    assert len(rows) == 2
    for boxes in rows.values():
        boxes.sort(key=lambda b: b.left)
        halves, main = [boxes[0], boxes[-1]], boxes[1:-1]
        # each half is a quarter of the main width, so the pair is half of it
        assert len(main) == 3
        assert 4 * halves[0].height() == 4 * halves[1].height() == sum(b.height() for b in main)
        main_centre = (main[0].left + main[-1].right) / 2
        assert (halves[0].center().x + halves[1].center().x) / 2 == pytest.approx(main_centre, abs=5)
