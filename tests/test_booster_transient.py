# ---------------------------------------------------------------------------
# test_booster_transient.py : booster model against a transient of mux4
# ---------------------------------------------------------------------------
# The transient is the ss_cold run (the corner of design review B3) of the
# switching sequence in conftest.py: channel 0 passes 0 V on its first use
# from 100 ns and channel 1 passes 1.2 V on its first use from 350 ns. The
# power-up case below adds one ngspice run.

from pathlib import Path

import numpy as np
import pytest

from hydrant.booster import booster_vgs, extracted_parasitics
from hydrant.corners import find_corner, load_corners
from hydrant.kit import load_kit
from hydrant.lut import Table
from hydrant.sizing import load_sizing
from hydrant.soa import read_waveforms
from hydrant.spice import read_values, run_ngspice

REPO      = Path(__file__).resolve().parents[1]
CORNER    = "ss_cold"

# each 190 ns after its channel turns on, 10 ns before it turns off
SAMPLES   = {0.0: ("xdut.xch0_g", "in0", 290e-9), 1.2: ("xdut.xch1_g", "in1", 540e-9)}

# a factor of two, or a boost that rises with the input, falls well outside
TOLERANCE = 0.03


def sample(waves, node, time):
    return float(np.interp(time, waves.time, waves.voltages[node]))


@pytest.fixture(scope="module")
def transient(mux4_sequence):
    corner = find_corner(load_corners(REPO / "signoff" / "mux4.limits.toml"), CORNER)
    waves = read_waveforms(mux4_sequence.raw(CORNER))
    values = {vin: sample(waves, gate, time) - sample(waves, source, time)
              for vin, (gate, source, time) in SAMPLES.items()}
    return corner, mux4_sequence.netlist, {"vgs_low": values[0.0], "vgs_high": values[1.2]}


def test_sequence_holds_the_input_levels(mux4_sequence):
    waves = read_waveforms(mux4_sequence.raw(CORNER))
    for vin, (_, source, time) in SAMPLES.items():
        assert sample(waves, source, time) == pytest.approx(vin, abs=1e-6)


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
# One ngspice run, one thread, on the same netlist at the same corner.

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
