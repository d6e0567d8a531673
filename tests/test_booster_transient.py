# ---------------------------------------------------------------------------
# test_booster_transient.py : booster model against a transient of mux4
# ---------------------------------------------------------------------------
# One ngspice run, one thread, at ss_cold (the corner of design review B3), on
# the mux4 from `signoff extract`.

from pathlib import Path

import pytest

from hydrant.booster import booster_vgs, extracted_parasitics
from hydrant.corners import find_corner, load_corners
from hydrant.kit import load_kit
from hydrant.lut import Table
from hydrant.sizing import load_sizing
from hydrant.spice import read_values, run_ngspice
from tests.extraction import extracted_copy

REPO      = Path(__file__).resolve().parents[1]
DECK      = REPO / "tests" / "cases" / "booster_transient.cir"
CORNER    = "ss_cold"

# a factor of two, or a boost that rises with the input, falls well outside
TOLERANCE = 0.03


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    folder = tmp_path_factory.mktemp("booster")
    netlist = extracted_copy("mux4", folder)
    corner = find_corner(load_corners(REPO / "signoff" / "mux4.limits.toml"), CORNER)
    deck = DECK.read_text().format(lib=load_kit("sky130").spice_lib, corner=corner.process,
                                   temp=f"{corner.temp:g}", netlist=netlist)
    values = read_values(run_ngspice(deck, folder, "booster"), ["vgs_low", "vgs_high"])
    return corner, netlist, values


@pytest.fixture(scope="module")
def model(transient):
    corner, netlist, _ = transient
    table = Table(REPO / "build" / "lut" / f"{corner.name}.npz")
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    # channel 0 passes 0 V and channel 1 passes 1.2 V, each with its own wiring
    return {vin: booster_vgs(table, sizing, vin, corner.vdd, extracted_parasitics(netlist, prefix=prefix))
            for vin, prefix in ((0.0, "xch0_"), (1.2, "xch1_"))}


def test_booster_model_matches_transient(transient, model):
    _, _, values = transient
    simulated = {0.0: values["vgs_low"], 1.2: values["vgs_high"]}
    for vin in (0.0, 1.2):
        print(f"{CORNER}, vin {vin:g} V: transient Vgs {simulated[vin]:.4f} V, model {model[vin]:.4f} V")
    for vin in (0.0, 1.2):
        assert model[vin] == pytest.approx(simulated[vin], rel=TOLERANCE)


def test_boost_falls_as_the_input_rises(transient, model):
    _, _, values = transient
    assert values["vgs_low"] > values["vgs_high"]
    assert model[0.0] > model[1.2]


# ---------------------------------------------------------------------------
# power-up with every boot capacitor empty
# ---------------------------------------------------------------------------
# One more ngspice run, on the same netlist, at the same corner.

STARTUP = REPO / "tests" / "cases" / "booster_startup.cir"


@pytest.fixture(scope="module")
def startup(transient):
    corner, netlist, _ = transient
    folder = netlist.parent / "startup"
    deck = STARTUP.read_text().format(lib=load_kit("sky130").spice_lib, corner=corner.process,
                                      temp=f"{corner.temp:g}", netlist=netlist)
    return read_values(run_ngspice(deck, folder, "startup"), ["cb_before", "vgs_first", "out_first"])


def test_first_use_after_power_up(transient, startup):
    corner, netlist, _ = transient
    table = Table(REPO / "build" / "lut" / f"{corner.name}.npz")
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    expected = booster_vgs(table, sizing, 0.6, corner.vdd, extracted_parasitics(netlist, prefix="xch0_"))
    print(f"{CORNER}, from power-up: CB {startup['cb_before']:.4f} V after 99 ns, first Vgs "
          f"{startup['vgs_first']:.4f} V (model {expected:.4f} V), out {startup['out_first']:.4f} V")
    assert startup["cb_before"] > 0.98 * corner.vdd
    assert startup["vgs_first"] == pytest.approx(expected, rel=TOLERANCE)
    assert startup["out_first"] == pytest.approx(0.6, abs=0.005)
