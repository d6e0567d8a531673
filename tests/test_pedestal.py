# ---------------------------------------------------------------------------
# test_pedestal.py : pedestal bench, its prediction and ped_model
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from hydrant.benches import (EARLY_USES, OFF_S, PED_LEVELS, BenchError, level_figure, pedestal_deck,
                             pedestal_uses, read_pedestals)
from hydrant.corners import find_corner, load_corners
from hydrant.kit import load_kit
from hydrant.lut import Table
from hydrant.ped_model import LevelError, PedModelError, compare, main, worst_level
from hydrant.pedestal import (Couplings, PedestalError, TurnOff, channel_wiring, out_couplings, predict_mux4_pedestal,
                              predict_pedestal)
from hydrant.sizing import load_sizing
from hydrant.spice import read_values, run_ngspice

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
LIMITS = tomllib.loads((REPO / "signoff" / "mux4.limits.toml").read_text())
VDD = 1.2

# oxide capacitance of the 1.8 V devices: 4.15 nm of oxide at a relative permittivity of 3.9
COX_F_PER_UM2 = 3.9 * 8.854e-12 / 4.15e-9 * 1e-12


def limit(row):
    return next(spec for spec in LIMITS["spec"] if spec["name"] == row)


def printed(values):
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


def bench_output(pedestals):
    """What the bench prints for pedestals given by level, with its two summaries."""
    values = {level_figure(level): value for level, value in pedestals.items()}
    values["ped_mid_mv"] = abs(pedestals[0.6])
    values["ped_spread_mv"] = max(pedestals.values()) - min(pedestals.values())
    return printed(values)


EXAMPLE = {0.1: -1.7, 0.35: -1.9, 0.6: -2.2, 0.85: -2.5, 1.1: -2.8}


# ---------------------------------------------------------------------------
# bench deck and reader
# ---------------------------------------------------------------------------

def test_every_measured_use_follows_four_others():
    rises, measured = pedestal_uses()
    assert len(measured) == len(PED_LEVELS)
    assert measured[0] == pytest.approx(rises[EARLY_USES] + 100e-9)
    for earlier, later in zip(rises, rises[1:]):
        assert later - (earlier + 100e-9) == pytest.approx(OFF_S)


def test_input_moves_only_while_the_channel_is_off():
    deck = pedestal_deck(VDD)
    line = next(line for line in deck.splitlines() if line.startswith("Vin0"))
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    rises, measured = pedestal_uses()
    for when in times[1:]:
        assert not any(rise <= when <= rise + 100.2e-9 for rise in rises), when
    assert levels[0] == PED_LEVELS[0] and levels[-1] == PED_LEVELS[-1]


def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source))
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_enable_stays_low_through_every_off_time():
    # A deck that joined each fall straight to the next rise ramped en0 up
    # over the whole 50 ns off time.
    times, levels = pwl_points(pedestal_deck(VDD), "Ven0")
    assert np.all(np.diff(times) > 0)
    rises, _ = pedestal_uses()
    for rise in rises:
        off = np.linspace(rise - OFF_S + 0.5e-9, rise, 20)
        assert np.interp(off, times, levels) == pytest.approx(np.zeros_like(off))
        assert np.interp(rise + 1e-9, times, levels) == pytest.approx(VDD)


def test_an_enable_that_ramps_through_the_off_time_is_caught():
    deck = pedestal_deck(VDD)
    line = next(line for line in deck.splitlines() if line.startswith("Ven0"))
    rises, _ = pedestal_uses()
    ramped = line.replace(f" {rises[1]:g} 0 ", " ")
    assert ramped != line
    times, levels = pwl_points(deck.replace(line, ramped), "Ven0")
    assert np.interp(rises[1] - 10e-9, times, levels) > 0.1


def test_deck_leaves_the_supply_to_signoff():
    deck = pedestal_deck()
    assert "{vdd}" in deck and deck.startswith("Pedestal bench of mux4")
    assert "{" not in pedestal_deck(VDD).replace("{vdd}", "")


def test_reader_takes_every_level():
    assert read_pedestals(bench_output(EXAMPLE)) == pytest.approx(EXAMPLE)


def test_reader_of_a_missing_result_fails():
    with pytest.raises(BenchError, match="no value"):
        read_pedestals("")


def test_reader_of_a_garbled_result_fails():
    text = bench_output(EXAMPLE).replace("ped_0v6_mv = -2.200000e+00", "ped_0v6_mv = -2.2oo")
    with pytest.raises(BenchError, match="not a number"):
        read_pedestals(text)


def test_reader_of_a_truncated_result_fails():
    text = bench_output(EXAMPLE)
    with pytest.raises(BenchError, match="ped_spread_mv"):
        read_pedestals(text[:text.index("ped_spread_mv")])


def test_summary_that_disagrees_with_the_levels_fails():
    text = bench_output(EXAMPLE).replace("ped_spread_mv = 1.100000e+00", "ped_spread_mv = 0.9")
    with pytest.raises(BenchError, match="ped_spread_mv"):
        read_pedestals(text)


# ---------------------------------------------------------------------------
# the deck's own figures, on an out node driven by a source
# ---------------------------------------------------------------------------

def stepped_deck(pedestals):
    """The bench with out driven to step by each level's pedestal 5 ns after its enable falls."""
    _, measured = pedestal_uses()
    points, level = [(0.0, 0.0)], 0.0
    for fall, vin in zip(measured, PED_LEVELS):
        points += [(fall + 4e-9, level), (fall + 6e-9, level + pedestals[vin] * 1e-3)]
        level += pedestals[vin] * 1e-3
    source = " ".join(f"{when:.9g} {value:.9g}" for when, value in points)
    deck = pedestal_deck(VDD)
    dut = next(line for line in deck.splitlines() if line.startswith("Xdut"))
    return deck.replace(dut, f"Vout out 0 PWL({source})")


@pytest.mark.parametrize("row, pedestals, expected", [
    ("ped_mid", {**EXAMPLE, 0.6: -2.001, 0.35: -1.5, 0.85: -1.5, 0.1: -1.5, 1.1: -1.5}, 2.001),
    ("ped_mid", {**EXAMPLE, 0.6: 2.001, 0.35: 1.5, 0.85: 1.5, 0.1: 1.5, 1.1: 1.5}, 2.001),
    ("ped_spread", {0.1: -1.0, 0.35: -1.2, 0.6: -1.5, 0.85: -1.8, 1.1: -2.001}, 1.001),
    ("ped_spread", {0.1: -2.001, 0.35: -1.8, 0.6: -1.5, 0.85: -1.2, 1.1: -1.0}, 1.001),
])
def test_figure_just_past_the_limit(tmp_path, row, pedestals, expected):
    output = run_ngspice(stepped_deck(pedestals), tmp_path, "stepped")
    figure = limit(row)["figure"].split(".")[1]
    value = read_values(output, [figure])[figure]
    assert value == pytest.approx(expected, abs=2e-4)
    assert value > limit(row)["max"]


# ---------------------------------------------------------------------------
# prediction
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small_table():
    return Table(CASES / "lut_small" / "tt.npz")


def test_channel_charge_against_the_oxide_by_hand(small_table):
    width, length, vgs = 1.5, 0.15, 1.2
    vth = float(small_table.threshold("nfet_01v8_lvt", length, width, 0.0))
    charge = float(small_table.value("q_ch", "nfet_01v8_lvt", length, width, vsb=0.0, vgs=vgs))
    hand = -width * length * COX_F_PER_UM2 * (vgs - vth)
    print(f"tt, vgs {vgs} V: table {charge * 1e15:.3f} fC, hand {hand * 1e15:.3f} fC")
    assert charge < 0
    assert 0.7 < charge / hand < 1.3


def test_couplings_of_out_by_role(tmp_path):
    netlist = tmp_path / "mux4.spice"
    netlist.write_text("* couplings\n"
                       "C1 out__a1 xch0_phib__a_2 1e-16\n"
                       "C2 xch0_g out__b 2f\n"
                       "C3 out vss 3f\n"
                       "C4 out__a xch1_phib__a_9 4f\n"
                       "C5 en0 out 5f\n"
                       "C6 xch0_g vss 9f\n")
    couplings = out_couplings(netlist)
    assert couplings.moving == pytest.approx({"phib": 1e-16, "g": 2e-15, "en": 5e-15}, rel=1e-6, abs=0)
    assert couplings.still == pytest.approx(7e-15, rel=1e-6, abs=0)


def test_out_to_rel_and_the_other_enables_is_held_still(tmp_path):
    # the release inputs of channel 1 are en0, en2, en3 and rel, which stay low through its turn-off
    netlist = tmp_path / "mux4.spice"
    netlist.write_text("* couplings\nC1 out rel 1f\nC2 en0 out 2f\nC3 out en1 3f\nC4 out__a en3 4f\n")
    couplings = out_couplings(netlist, channel=1)
    assert couplings.moving == pytest.approx({"en": 3e-15}, rel=1e-6, abs=0)
    assert couplings.still == pytest.approx(7e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, message", [
    ("C1 out xch0_g 1x\n", "not understood"),
    ("C1 xch0_g vss 1f\n", "no capacitor on out"),
])
def test_garbled_or_empty_couplings_fail(tmp_path, text, message):
    netlist = tmp_path / "mux4.spice"
    netlist.write_text(text)
    with pytest.raises(PedestalError, match=message):
        out_couplings(netlist)


def test_channel_wiring_sums_every_neighbour(tmp_path):
    netlist = tmp_path / "mux4.spice"
    netlist.write_text("C1 xch0_phib__a_1 vss 2f\nC2 out xch0_phib 1e-16\nC3 xch0_phib__a xch0_phib__b 5f\n"
                       "C4 xch1_phib vss 7f\nC5 xch0_d xch0_xdb_t 3f\n")
    wiring = channel_wiring(netlist, "xch0_")
    assert wiring == pytest.approx({"phib": 2.1e-15, "d": 3e-15, "xdb_t": 3e-15}, rel=1e-6, abs=0)


def test_couplings_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(PedestalError, match="no extracted netlist"):
        out_couplings(tmp_path / "none.spice")


IDEAL_LEVELS = (0.1, 1.1)
IDEAL_TOLERANCE_MV = 0.1


def ramp(times, start, duration, before, after):
    """A linear edge from before to after between start and start + duration."""
    fraction = np.clip((times - start) / duration, 0.0, 1.0)
    return before + (after - before) * fraction


# DN's gate in each case: held at 0, switched to vdd as the plain phase did, or
# boosted to vin + vdd as the dummy booster does, 1.2 ns after g has fallen
DN_CASES = ("held", "switched", "boosted")


def dn_level(vin, case):
    return {"held": 0.0, "switched": VDD, "boosted": vin + VDD}[case]


def ideal_turn_off(vin, case):
    """g falls from vin + 1.2 V over 0.5 ns; d is held at 0 or rises over 0.5 ns 1.2 ns after g has fallen."""
    times = np.arange(0.0, 20e-9 + 1e-12, 2e-12)
    gate = ramp(times, 0.0, 0.5e-9, vin + VDD, 0.0)
    dummy = ramp(times, 1.7e-9, 0.5e-9, 0.0, dn_level(vin, case))
    off = np.full_like(times, VDD)
    return TurnOff(times, gate, off, dummy, off, VDD, 0.0)


@pytest.fixture(scope="module")
def ideal_switch(tmp_path_factory):
    """Transients of the switch core's schematic, with ideal gate edges, at 0.1 and 1.1 V (six runs)."""
    lib = load_kit("sky130").spice_lib
    template = (CASES / "pedestal" / "switch_ideal.cir").read_text()
    netlist = (REPO / "netlist" / "switch.spice").resolve()
    results = {}
    for vin in IDEAL_LEVELS:
        for case in DN_CASES:
            level = dn_level(vin, case)
            deck = template.format(lib=lib, netlist=netlist, vin=vin, gate_on=vin + VDD,
                                   dn_gate=f"PWL(0 0 11.7n 0 12.2n {level:g})")
            folder = tmp_path_factory.mktemp(f"ideal_{vin}_{case}")
            results[vin, case] = read_values(run_ngspice(deck, folder, "switch_ideal"), ["ped_mv"])["ped_mv"]
    return results


@pytest.mark.parametrize("vin", IDEAL_LEVELS)
@pytest.mark.parametrize("case", DN_CASES, ids=[f"dn_{case}" for case in DN_CASES])
def test_prediction_against_the_switch_transient(ideal_switch, vin, case):
    table = Table(REPO / "build" / "lut" / "tt.npz")
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    prediction = predict_pedestal(table, sizing, vin, VDD, ideal_turn_off(vin, case), Couplings({}, 0.0), channels=1)
    transient = ideal_switch[vin, case]
    print(f"tt, vin {vin} V, DN {case}: transient {transient:+.3f} mV, model {prediction.pedestal_mv:+.3f} mV")
    assert prediction.pedestal_mv == pytest.approx(transient, abs=IDEAL_TOLERANCE_MV)


def test_prediction_on_the_schematic(capsys):
    # a netlist without capacitors has no wiring, and DN's gate rises once MN has closed
    corner = find_corner(load_corners(REPO / "signoff" / "mux4.limits.toml"), "tt")
    prediction, = predict_mux4_pedestal(corner, [0.6], REPO / "netlist" / "mux4.spice", REPO / "build" / "lut",
                                        REPO / "design" / "mux4.sizing.toml")
    parts = {part.device: part for part in prediction.parts}
    print(prediction.breakdown())
    assert parts["wiring"].total_c == 0.0
    assert parts["DN"].channel_c > 0 > parts["MN"].channel_c
    assert 0.9 < prediction.dummy.held_v - 0.6 < 1.2
    assert prediction.dummy.joined_s > prediction.cutoff_s
    assert "kick on b" in prediction.breakdown()


def test_prediction_with_wiring_of_form_s(tmp_path):
    # out couples to d, CB2's top plate and the lift, each of which the model moves
    netlist = tmp_path / "mux4.spice"
    netlist.write_text("* wiring of channel 0 in an extracted form\n"
                       "C1 xch0_g vss 4f\nC2 xch0_xbst_t vss 3f\nC3 xch0_phib vss 10f\nC4 out vss 20f\n"
                       "C5 out xch0_d 0.2f\nC6 out xch0_xdb_t 0.1f\nC7 out xch0_lift 0.1f\n"
                       "C8 xch0_d vss 2f\nC9 xch0_xdb_t xch0_phid 1f\nC10 xch0_xdb_b in0 0.5f\n")
    corner = find_corner(load_corners(REPO / "signoff" / "mux4.limits.toml"), "tt")
    prediction, = predict_mux4_pedestal(corner, [0.6], netlist, REPO / "build" / "lut",
                                        REPO / "design" / "mux4.sizing.toml")
    wiring = next(part for part in prediction.parts if part.device == "wiring")
    gate = prediction.dummy
    # after MN has closed, d rises from 0 and CB2's top plate from vdd to d's level, and the lift returns to 0
    assert wiring.overlap_c == pytest.approx(0.2e-15 * gate.held_v + 0.1e-15 * gate.held_v - 0.1e-15 * VDD, rel=0.1, abs=0)


def test_unknown_moving_net_fails():
    table = Table(REPO / "build" / "lut" / "tt.npz")
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    with pytest.raises(PedestalError, match="xbst_q"):
        predict_pedestal(table, sizing, 0.6, VDD, ideal_turn_off(0.6, "held"), Couplings({"xbst_q": 1e-16}, 0.0))


# ---------------------------------------------------------------------------
# ped_model
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_level_is_the_largest_magnitude(order):
    rows = [LevelError(0.1, -1.0, -1.1), LevelError(0.6, -2.0, -1.75), LevelError(1.1, -2.5, -2.45)][::order]
    assert worst_level(rows).vin == 0.6


@pytest.mark.parametrize("sign", [1, -1])
def test_model_error_just_past_the_row(sign):
    rows = compare({0.1: -1.0, 0.6: -2.0}, {0.1: -1.0 + sign * 0.301, 0.6: -2.0})
    assert abs(worst_level(rows).error_mv) > limit("ped_model")["max"]


def test_levels_that_differ_fail():
    with pytest.raises(PedModelError, match="differ"):
        compare({0.1: -1.0, 0.6: -2.0}, {0.1: -1.0})


def test_no_bench_levels_fail():
    with pytest.raises(PedModelError):
        compare({}, {})
    with pytest.raises(PedModelError):
        worst_level([])


def test_ped_model_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    assert "runs under signoff" in capsys.readouterr().err
