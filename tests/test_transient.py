# ---------------------------------------------------------------------------
# test_transient.py : the channel's turn-off transient from the tables
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np
import pytest

import hydrant.transient as transient
from hydrant.benches import EDGE_S
from hydrant.booster import CASCODE_SOURCE, Parasitics, booster_vgs
from hydrant.devices import lookup
from hydrant.kit import load_kit
from hydrant.lut import Table
from hydrant.sizing import Transistor
from hydrant.spice import read_values, run_ngspice
from hydrant.schematic import RELEASES
from hydrant.transient import (HELD, Currents, PULLDOWN, TransientError, channel_rows, channel_turn_off, meyer,
                               simulate)

REPO  = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
VDD   = 1.2


# ---------------------------------------------------------------------------
# drain current against the kit
# ---------------------------------------------------------------------------
# One ngspice run: a finger of each kind of device of the timer and the pass
# gate at full drive and 0.2 V under it, with the drain at 0.6 and 1.2 V.

CURRENT_DECK = """* drain currents against the transient's model
.lib {lib} tt
.option temp=27
{devices}
.control
set num_threads=1
op
{prints}
.endc
.end
"""

POINTS = [(name, length, width, vgs, vds) for name, length, width in
          (("nfet_01v8", 0.15, 0.5), ("nfet_01v8", 1.0, 0.5), ("pfet_01v8", 0.15, 1.0), ("pfet_01v8", 1.0, 0.5),
           ("nfet_01v8_lvt", 0.15, 3.0)) for vgs in (1.2, 1.0) for vds in (0.6, 1.2)]


@pytest.fixture(scope="module")
def kit_currents(tmp_path_factory):
    lines, prints = [], []
    for k, (name, length, width, vgs, vds) in enumerate(POINTS):
        sign = 1 if name.startswith("n") else -1
        lines += [f"Vg{k} g{k} 0 {sign * vgs}", f"Vd{k} d{k} 0 {sign * vds}",
                  f"X{k} d{k} g{k} 0 0 sky130_fd_pr__{name} L={length} W={width} nf=1"]
        prints.append(f"let i{k} = abs(i(Vd{k}))\nprint i{k}")
    deck = CURRENT_DECK.format(lib=load_kit("sky130").spice_lib, devices="\n".join(lines), prints="\n".join(prints))
    output = run_ngspice(deck, tmp_path_factory.mktemp("currents"), "currents")
    return read_values(output, [f"i{k}" for k in range(len(POINTS))])


@pytest.mark.parametrize("k", range(len(POINTS)))
def test_drain_current_against_the_kit(tt, kit_currents, k):
    name, length, width, vgs, vds = POINTS[k]
    transistor = Transistor("x", lookup(name), width, length, 1)
    sign = 1 if name.startswith("n") else -1
    model = float(Currents(tt, [transistor], VDD)(*(sign * np.array([value]) for value in (vds, vgs, 0.0, 0.0)))[0])
    print(f"tt, {name} {width}/{length} at vgs {vgs} V, vds {vds} V: kit {kit_currents[f'i{k}'] * 1e6:.3f} uA, "
          f"model {abs(model) * 1e6:.3f} uA")
    assert sign * model > 0
    assert abs(model) == pytest.approx(kit_currents[f"i{k}"], rel=0.2)


def test_current_reverses_with_the_drain(tt):
    transistor = Transistor("x", lookup("nfet_01v8"), 1.0, 0.15, 1)
    currents = Currents(tt, [transistor], VDD)
    forward = currents(np.array([0.6]), np.array([1.2]), np.array([0.0]), np.array([0.0]))
    backward = currents(np.array([0.0]), np.array([1.2]), np.array([0.6]), np.array([0.0]))
    assert forward[0] > 0 > backward[0]


# ---------------------------------------------------------------------------
# gate capacitance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vov, vds, expected", [
    (0.5, 0.0, (0.5, 0.5, 0.0)),
    (0.5, 0.8, (2 / 3, 0.0, 0.0)),
    (-0.1, 0.3, (0.0, 0.0, 0.2)),
])
def test_meyer_divides_the_oxide(vov, vds, expected):
    parts = meyer(np.array([vov]), np.array([vds]), 1.0, 0.2)
    assert [float(part[0]) for part in parts] == pytest.approx(expected)


# ---------------------------------------------------------------------------
# the channel
# ---------------------------------------------------------------------------

def test_rows_name_inner_nets_as_extraction_does(sizing):
    rows = {row[0]: row[2:] for row in channel_rows(sizing)}
    assert rows["xbst.cascode"] == ("g", "vdd", "xbst_c", "vss")
    assert rows["xdb.join"] == ("d", "xdb_y", "xdb_t", "xdb_t")
    assert rows["xsw.DN1"] == ("out", "d", "out", "vss")
    assert rows["xtim.nand_nb"] == ("xtim_nand", "xtim_ends", "vss", "vss")
    assert rows["xdb.release_lift"] == ("xdb_s", "liftb", "vss", "vss")


def test_release_inputs_are_held_through_the_turn_off(sizing):
    # another channel's enable or rel would reset b, so the turn-off holds them at 0
    stack = [row for row in channel_rows(sizing) if row[0].startswith("xdb.release_")]
    gates = {row[3] for row in stack if row[0] != "xdb.release_lift"}
    assert gates - {"phidb"} == set(RELEASES) and set(RELEASES) <= set(HELD)


def test_channel_without_dummies_has_no_dummy_booster(sizing):
    plain = dataclasses.replace(sizing, switch=dataclasses.replace(sizing.switch, dummies=False))
    names = [row[0] for row in channel_rows(plain)]
    assert not any(name.startswith(("xdb.", "xtim.")) for name in names)
    assert "xsw.MN" in names and "xbst.pulldown" in names


def test_missing_initial_voltage_fails(tt, sizing):
    rows = channel_rows(sizing)
    times = np.linspace(0.0, 1e-11, 3)
    with pytest.raises(TransientError, match="no initial voltage of .*xdb_y"):
        simulate(tt, rows, times, {"g": 1.0}, {"en": 0.0, "vdd": VDD, "vss": 0.0, "in": 0.1, "out": 0.1}, VDD)


def test_net_without_a_voltage_fails(tt, sizing):
    rows = channel_rows(sizing)
    nodes = {net for row in rows for net in row[2:]} - set(HELD)
    times = np.linspace(0.0, 1e-11, 3)
    held = {"en": 0.0, **{net: 0.0 for net in RELEASES}, "vdd": VDD, "vss": 0.0, "in": 0.1}
    with pytest.raises(TransientError, match="no voltage of out$"):
        simulate(tt, rows, times, {node: 0.0 for node in nodes}, held, VDD)


# ---------------------------------------------------------------------------
# against a transient of the channel
# ---------------------------------------------------------------------------
# One ngspice run of the channel's schematic at tt with 0.1 V in. The timer's
# slow edges are current-starved pull-downs onto MOS capacitors, and the
# model's phid, lift and release lie 5 to 7 % early. The pull-down's loss is a
# listed miss with its figures. It missed by as much when the model's timer ran
# 20 % fast on the first timer's long NMOS delays, so the timer is not its
# cause. It stays a failing case until the model is mended; the pedestal
# prediction's accuracy is held by ped_model.

EVENT_TOLERANCE = 0.15
LOSS_TOLERANCE  = 0.25


@pytest.fixture(scope="module")
def channel_edges(tmp_path_factory):
    deck = (CASES / "transient" / "channel_edges.cir").read_text().format(
        lib=load_kit("sky130").spice_lib, netlist=(REPO / "netlist" / "channel.spice").resolve())
    output = run_ngspice(deck, tmp_path_factory.mktemp("edges"), "channel_edges")
    return read_values(output, ["g_s", "phid_s", "lifted_s", "released_s", "lost"])


@pytest.fixture(scope="module")
def model_edges(tt, sizing):
    vin = 0.1
    boost = booster_vgs(tt, sizing, vin, VDD, Parasitics(0.0, 0.0))
    times = np.arange(0.0, 20e-9 + 1e-12, 2e-12)
    return channel_turn_off(tt, sizing, vin, VDD, boost, times, EDGE_S, CASCODE_SOURCE * VDD)


def first_crossing(times, wave, level, falling):
    found = np.nonzero(wave < level if falling else wave > level)[0]
    return float(times[found[0]])


@pytest.mark.parametrize("event, node, falling", [
    ("g_s", "g", True),
    ("phid_s", "phid", True),
    ("lifted_s", "lift", False),
])
def test_edge_against_the_transient(channel_edges, model_edges, event, node, falling):
    model = first_crossing(model_edges.times, model_edges[node], 0.6, falling)
    print(f"tt, 0.1 V: {node} through 0.6 V at {channel_edges[event] * 1e9:.2f} ns, model {model * 1e9:.2f} ns")
    assert model == pytest.approx(channel_edges[event], rel=EVENT_TOLERANCE)


def test_release_against_the_transient(channel_edges, model_edges):
    print(f"tt, 0.1 V: lift released at {channel_edges['released_s'] * 1e9:.2f} ns, "
          f"model {model_edges.released_s * 1e9:.2f} ns")
    assert model_edges.released_s == pytest.approx(channel_edges["released_s"], rel=EVENT_TOLERANCE)


@pytest.mark.xfail(strict=True, reason="the model's pull-down loss: the pull-down takes 0.30 fC in ngspice, "
                                      "-0.08 fC in the model")
def test_pulldown_loss_against_the_transient(channel_edges, model_edges):
    print(f"tt, 0.1 V: the pull-down takes {channel_edges['lost'] * 1e15:.2f} fC from d, "
          f"model {model_edges.lost * 1e15:.2f} fC ({PULLDOWN})")
    # in coulombs pytest.approx's default absolute tolerance of 1e-12 would pass anything
    assert model_edges.lost == pytest.approx(channel_edges["lost"], rel=LOSS_TOLERANCE, abs=0)


def test_a_step_too_long_for_the_fastest_node_fails(sizing, monkeypatch):
    table = Table(REPO / "build" / "lut" / "ff_cold.npz")
    monkeypatch.setattr(transient, "STEP_S", 4e-12)
    boost = booster_vgs(table, sizing, 0.1, VDD, Parasitics(0.0, 0.0))
    times = np.arange(0.0, 20e-9 + 1e-12, 4e-12)
    with pytest.raises(TransientError, match="ran away"):
        channel_turn_off(table, sizing, 0.1, VDD, boost, times, EDGE_S, CASCODE_SOURCE * VDD)
