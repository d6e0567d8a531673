# ---------------------------------------------------------------------------
# test_layout_channel.py : MOS capacitor, boosters, timer, driver, channel and mux4
# ---------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from hydrant.devices import DEVICES
from hydrant.layout import tech
from hydrant.layout.cells import switch_cell
from hydrant.layout.channel import Parts, booster_cell, mux4_cells, switch_block
from hydrant.layout.fet import LayoutError, fet
from hydrant.layout.moscap import moscap
from hydrant.schematic import devices
from hydrant.sizing import Transistor, load_sizing

REPO = Path(__file__).resolve().parents[1]
NFET = DEVICES["nfet_01v8"]

PORTS = {
    "booster": ["g", "in", "phi", "phib", "vdd", "vss"],
    "dummy_booster": ["d", "guard", "in", "lift", "liftb", "other0", "other1", "other2", "phid", "phidb", "rel",
                      "vdd", "vss"],
    "timer":   ["lift", "liftb", "phi", "phid", "phidb", "vdd", "vss"],
    "driver":  ["en", "phi", "phib", "vdd", "vss"],
    "channel": ["en", "in", "other0", "other1", "other2", "out", "rel", "vdd", "vss"],
    "mux4":    ["en0", "en1", "en2", "en3", "in0", "in1", "in2", "in3", "out", "rel", "vdd", "vss"],
}
CONDUCTORS = ["tap", "poly", "licon", "li", "mcon", "met1", "via", "met2"]
CONTACTS = [("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
            ("mcon", "met1"), ("met1", "via"), ("via", "met2")]


@pytest.fixture
def layout():
    return tech.new_layout()


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).merged()


def labels(cell):
    """Port labels of the cell's own top, as name: (metal, point)."""
    found = {}
    for metal in ("met1", "met2"):
        for shape in cell.shapes(tech.layer(cell.layout(), f"{metal}.label")).each():
            found[shape.text.string] = (metal, shape.text.trans.disp)
    return found


class Nets:
    """Flat connectivity of taps, poly and metal, without the transistors' channels."""

    def __init__(self, cell):
        layout = cell.layout()
        flat = layout.create_cell(f"{cell.name}_flat")
        flat.copy_tree(cell)
        flat.flatten(True)
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
        self.layers = {name: self.extractor.make_layer(tech.layer(layout, name), name) for name in CONDUCTORS}
        for name in CONDUCTORS:
            self.extractor.connect(self.layers[name])
        for lower, upper in CONTACTS:
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()

    def on(self, name, polygon):
        """The net of a polygon, probed inside a convex piece of it, since a ring's centre is its hole."""
        piece = polygon.decompose_convex()[0]
        return self.at(name, piece.bbox().center())

    def at(self, name, point):
        net = self.extractor.probe_net(self.layers[name], point)
        assert net is not None, f"nothing on {name} at {point}"
        return net.cluster_id


@pytest.fixture(scope="module")
def channel_layout():
    # a fixture of its own holds the layout, so that its cells outlive each test
    return tech.new_layout()


@pytest.fixture(scope="module")
def cells(channel_layout):
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    switch = switch_cell(channel_layout, sizing.switch)
    return {cell.name: cell for cell in mux4_cells(channel_layout, sizing, switch)}


# ---------------------------------------------------------------------------
# moscap
# ---------------------------------------------------------------------------

# Hand calculation: 3 fingers of 4 um by 4 um give 3 * 4 * 4 = 48 um2 of gate.
def test_moscap_plate_area_equals_hand_calculation(layout):
    cap = moscap(layout, NFET, 4.0, 4.0, 3)
    assert cap.plate_area() == pytest.approx(48.0, abs=1e-6)


def test_moscap_bottom_plate_ties_every_strip(layout):
    cap = moscap(layout, NFET, 4.0, 4.0, 3)
    assert len(cap.part.strips) == 4
    vias = region(cap.cell, "via")
    for strip in cap.part.strips:
        assert not (vias & db.Region(strip) & db.Region(cap.bottom)).is_empty()
    assert (vias & db.Region(cap.top)).is_empty()


@pytest.mark.parametrize("fingers", [2, 4, 0])
def test_moscap_even_or_no_fingers_fail(layout, fingers):
    with pytest.raises(LayoutError, match="odd finger count"):
        moscap(layout, NFET, 4.0, 4.0, fingers)


@pytest.mark.parametrize("finger_w, length", [(0.41, 4.0), (4.0, 0.1)])
def test_moscap_under_minimum_fails(layout, finger_w, length):
    with pytest.raises(LayoutError, match="under the kit's minimum"):
        moscap(layout, NFET, finger_w, length, 3)


# ---------------------------------------------------------------------------
# parts and the switch's ports
# ---------------------------------------------------------------------------

def test_parts_draw_each_transistor_once(layout):
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    parts = Parts(layout)
    first = parts.fet(sizing.driver["inv_n"])
    again = parts.fet(sizing.driver["phi_n"])
    assert first is again
    assert layout.cells() == 1


def test_parts_place_a_transistor_another_cell_drew(layout):
    drawn = fet(layout, NFET, 1.0, 0.15, 3)
    part = Parts(layout).fet(Transistor("phi_n", NFET, 3.0, 0.15, 3))
    assert part.cell.cell_index() == drawn.cell.cell_index()
    assert layout.cells() == 1


def test_switch_without_port_labels_fails(layout):
    cell = layout.create_cell("switch")
    tech.box(cell, "met1", 0, 0, 1000, 1000)
    tech.label(cell, "met1", "in", 500, 500)
    with pytest.raises(LayoutError, match="no label on metal for out, g, phib, vdd, vss"):
        switch_block(cell)


def test_switch_with_one_dummy_port_fails(layout):
    cell = layout.create_cell("switch")
    for index, name in enumerate(("in", "out", "g", "phib", "vdd", "vss", "d")):
        tech.box(cell, "met1", index * 2000, 0, index * 2000 + 1000, 1000)
        tech.label(cell, "met1", name, index * 2000 + 500, 500)
    with pytest.raises(LayoutError, match="no label on metal for phi"):
        switch_block(cell)


def test_channel_without_dummies():
    # the planted faults no_dummies_mid and no_dummies_spread build this
    layout = tech.new_layout()
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    sizing = replace(sizing, switch=replace(sizing.switch, dummies=False))
    switch = switch_cell(layout, sizing.switch)
    assert sorted(switch_block(switch).wires) == sorted(["in", "out", "g", "phib", "vdd", "vss"])
    cells = {cell.name: cell for cell in mux4_cells(layout, sizing, switch)}
    assert sorted(labels(cells["mux4"])) == PORTS["mux4"]
    assert not children(cells["channel"]) & {"dummy_booster", "timer"}


def children(cell):
    return {cell.layout().cell(index).name for index in cell.each_child_cell()}


# ---------------------------------------------------------------------------
# cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(PORTS))
def test_ports_are_labelled_on_metal(cells, name):
    cell = cells[name]
    found = labels(cell)
    assert sorted(found) == PORTS[name]
    for text, (metal, point) in found.items():
        under = region(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        assert not under.is_empty(), f"{name}: {text} is not on {metal}"


def test_channel_places_every_block(cells):
    assert {"switch", "booster", "dummy_booster", "timer", "driver"} <= children(cells["channel"])


@pytest.mark.parametrize("name", ["booster", "dummy_booster", "timer", "driver"])
def test_every_finger_is_drawn(cells, name):
    # the gates over n and p diffusion, against the schematic's fingers of each polarity
    rows = [row for group in devices(load_sizing(REPO / "design" / "mux4.sizing.toml"), name) for row in group]
    cell = cells[name]
    gates = region(cell, "poly") & region(cell, "diff")
    drawn = [(gates & region(cell, implant)).count() for implant in ("nsdm", "psdm")]
    expected = [sum(size.fingers for _, size, *_ in rows if size.device.polarity == polarity)
                for polarity in ("n", "p")]
    assert drawn == expected


def _device_wells(cell):
    return [well for well in region(cell, "nwell").each() if well.holes() == 0]


def test_booster_t_well_is_tapped_to_t_and_not_to_vdd(cells):
    booster = cells["booster"]
    pdiff = region(booster, "diff") & region(booster, "psdm")
    wells = _device_wells(booster)
    assert len(wells) == 1
    t_well = db.Region(wells[0])
    assert (pdiff - t_well).is_empty()

    taps = region(booster, "tap") & region(booster, "nsdm") & t_well
    assert taps.count() == 1
    nets = Nets(booster)
    tap_net = nets.on("tap", next(taps.each()))
    assert tap_net != nets.at("met1", labels(booster)["vdd"][1])
    assert tap_net != nets.at("met1", labels(booster)["vss"][1])


def test_booster_t_well_apart_from_every_other_well(cells):
    booster = cells["booster"]
    wells = region(booster, "nwell")
    t_well = db.Region(_device_wells(booster)[0])
    others = wells - t_well
    assert not others.is_empty()
    assert t_well.separation_check(others, tech.NWELL_SPACE).is_empty()


@pytest.mark.parametrize("name", ["driver", "timer"])
def test_well_is_tapped_to_vdd(cells, name):
    cell = cells[name]
    wells = _device_wells(cell)
    assert len(wells) == 1
    taps = region(cell, "tap") & region(cell, "nsdm") & db.Region(wells[0])
    nets = Nets(cell)
    assert nets.on("tap", next(taps.each())) == nets.at("met1", labels(cell)["vdd"][1])


def test_dummy_booster_wells_are_tapped_to_t_and_vdd(cells):
    # the t-well on CB2's top plate, and the bottom PMOS's own well on vdd
    dummy = cells["dummy_booster"]
    nets = Nets(dummy)
    taps = region(dummy, "tap") & region(dummy, "nsdm")
    tapped = [nets.on("tap", next((taps & db.Region(well)).each())) for well in _device_wells(dummy)]
    gates = region(dummy, "poly") & region(dummy, "diff")
    plate = max(gates.each(), key=lambda gate: gate.bbox().width())
    vdd = nets.at("met1", labels(dummy)["vdd"][1])
    assert sorted(tapped) == sorted([nets.on("poly", plate), vdd])


def test_dummy_booster_bottom_pmos_in_a_well_of_its_own(cells):
    # bottom_p's three fingers in a well apart from the t-well row's three devices
    dummy = cells["dummy_booster"]
    gates = region(dummy, "poly") & region(dummy, "diff") & region(dummy, "psdm")
    wells = _device_wells(dummy)
    per_well = sorted(len([gate for gate in gates.each() if db.Region(well).interacting(db.Region(gate)).count()])
                      for well in wells)
    assert per_well == [3, 3]


def test_timer_nand_stack_meets_off_the_supplies(cells):
    # the NAND's series NMOS meet on a net of their own, between liftb and vss
    timer = cells["timer"]
    nets = Nets(timer)
    ports = {nets.at(*labels(timer)[name]) for name in ("vdd", "vss", "liftb", "phidb", "phid", "lift", "phi")}
    strips = region(timer, "li") & region(timer, "diff") & region(timer, "nsdm")
    inner = {nets.on("li", strip) for strip in strips.each()} - ports
    # early, slow and ends are drains of the inverters, and the tail meets both delay switches;
    # the fifth is the NAND's middle
    assert len(inner) == 5


def test_timer_tail_on_vdd_and_capacitors_on_vss(cells):
    # the tail's gate on vdd; the two capacitors' strips on vss and their gates on neither supply
    sizes = load_sizing(REPO / "design" / "mux4.sizing.toml").timer
    timer = cells["timer"]
    nets = Nets(timer)
    vdd, vss = (nets.at(*labels(timer)[name]) for name in ("vdd", "vss"))
    gates = region(timer, "poly") & region(timer, "diff") & region(timer, "nsdm")
    on_vdd = [gate for gate in gates.each() if nets.on("poly", gate) == vdd]
    assert [gate.bbox().width() for gate in on_vdd] == [tech.nm(sizes["tail"].l)]
    heights = {tech.nm(sizes[role].finger_w) for role in ("delay_cap", "end_cap")}
    plates = [gate for gate in gates.each() if gate.bbox().height() in heights and gate not in on_vdd]
    assert len(plates) == 2
    strips = region(timer, "li") & region(timer, "diff")
    for plate in plates:
        assert nets.on("poly", plate) not in (vdd, vss)
        beside = strips.interacting(db.Region(plate.bbox().enlarged(400, 0)))
        assert {nets.on("li", strip) for strip in beside.each()} == {vss}


def test_driver_pass_gate_is_always_on(cells):
    # the one NMOS gate on vdd and the one PMOS gate on vss
    driver = cells["driver"]
    nets = Nets(driver)
    vdd, vss = (nets.at("met1", labels(driver)[name][1]) for name in ("vdd", "vss"))
    gates = region(driver, "poly") & region(driver, "diff")
    on_vdd = [gate for gate in gates.each() if nets.on("poly", gate) == vdd]
    on_vss = [gate for gate in gates.each() if nets.on("poly", gate) == vss]
    assert len(on_vdd) == 1 and len(on_vss) == 1
    assert not (db.Region(on_vdd[0]) & region(driver, "nsdm")).is_empty()
    assert not (db.Region(on_vss[0]) & region(driver, "psdm")).is_empty()


def test_mux4_supplies_are_one_net_each(cells):
    # every p+ tap on vss; the n+ taps on vdd but for the taps of the eight t nets, two in each channel
    mux4 = cells["mux4"]
    nets = Nets(mux4)
    vdd, vss = (nets.at(*labels(mux4)[name]) for name in ("vdd", "vss"))
    taps = region(mux4, "tap")
    p_taps = {nets.on("tap", tap) for tap in (taps & region(mux4, "psdm")).each()}
    n_taps = [nets.on("tap", tap) for tap in (taps & region(mux4, "nsdm")).each()]
    assert p_taps == {vss}
    assert vdd in n_taps
    assert len(set(n_taps) - {vdd}) == 8


def test_mux4_out_joins_four_channels(cells):
    mux4 = cells["mux4"]
    nets = Nets(mux4)
    out = nets.at(*labels(mux4)["out"])
    ins = {nets.at(*labels(mux4)[f"in{index}"]) for index in range(4)}
    assert len(ins) == 4 and out not in ins


@pytest.mark.parametrize("cb_w, cb_l", [(12.0, 4.0), (9.0, 3.0)])
def test_booster_top_plate_on_t(layout, cb_w, cb_l):
    # a CB narrower than the rows above it still meets t and b
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    sizes = dict(sizing.booster, cb=Transistor("cb", NFET, cb_w, cb_l, 3))
    booster = booster_cell(layout, sizes, Parts(layout)).cell
    nets = Nets(booster)
    well = db.Region(_device_wells(booster)[0])
    t = nets.on("tap", next((region(booster, "tap") & region(booster, "nsdm") & well).each()))
    gates = region(booster, "poly") & region(booster, "diff")
    plates = [gate for gate in gates.each() if gate.bbox().width() == tech.nm(cb_l)]
    assert len(plates) == 3
    assert {nets.on("poly", plate) for plate in plates} == {t}
