# ---------------------------------------------------------------------------
# test_power_up.py : recovery of mux4 after power-up
# ---------------------------------------------------------------------------

import argparse
import shutil
from pathlib import Path

import numpy as np
import pytest

from hydrant.benches import (EARLY_USES, EDGE_S, OFF_S, PED_LEVELS, PED_MOVE_S, POWER_LEVELS, POWER_RAMP_S, USE_S,
                             BenchError, PowerUp, level_figure, pedestal_deck, pedestal_uses, power_up_deck,
                             power_up_uses, read_power_up, read_tracking, run_power_up_mux4, track_figure)
from hydrant.corners import find_corner, load_corners
from hydrant.dummy_study import header_text
from hydrant.kit import load_kit
from hydrant.power_up import (SHORT_RECOVERY_S, TRACK_BOUND_MV, PowerUpError, misses, on_time_lines,
                              power_up_lines, row_max, seconds_list, shortest_on_time)
from hydrant.spice import run_ngspice

REPO   = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "mux4.limits.toml"
VDD    = 1.2
MID    = row_max(LIMITS, "ped_mid")
SPREAD = row_max(LIMITS, "ped_spread")

# sf_cold is the booster's slowest corner of those run: it needs the longest
# off time after power-up and the longest on-time (doc/study.rst, section 10.8)
CORNERS = ("tt", "sf_cold")


def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source))
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def printed(values):
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


def bench_output(error, tracks, pedestals):
    """What the bench prints for the figures given, with its summaries."""
    values = {"power_up_error_mv": error}
    for level in POWER_LEVELS:
        values[level_figure(level)] = pedestals[level]
        values[track_figure(level)] = tracks[level]
    values["track_worst_mv"] = max(abs(value) for value in tracks.values())
    values["ped_mid_mv"] = abs(pedestals[0.6])
    values["ped_spread_mv"] = max(pedestals.values()) - min(pedestals.values())
    return printed(values)


PEDESTALS = {0.6: 0.62, 0.1: 0.83, 0.35: 0.70, 0.85: 0.58, 1.1: 0.42}
TRACKS    = {0.6: 0.0, 0.1: 0.0011, 0.35: -0.0001, 0.85: 0.0, 1.1: 0.0}


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def test_enable_follows_the_supply_and_falls_for_one_off_time():
    deck = power_up_deck(VDD)
    times, levels = pwl_points(deck, "Ven0")
    supply_times, supply = pwl_points(deck, "Vvdd")
    powered, rises, _ = power_up_uses()
    ramp = np.linspace(0, POWER_RAMP_S, 50)
    assert np.interp(ramp, times, levels) == pytest.approx(np.interp(ramp, supply_times, supply))
    assert np.interp(powered - 1e-9, times, levels) == pytest.approx(VDD)
    off = np.linspace(powered + EDGE_S, powered + OFF_S, 20)
    assert np.interp(off, times, levels) == pytest.approx(np.zeros_like(off))
    assert rises[0] == pytest.approx(powered + OFF_S)
    assert np.interp(rises[0] + 1e-9, times, levels) == pytest.approx(VDD)


def test_no_recovery_keeps_the_enable_high_into_the_first_use():
    deck = power_up_deck(VDD, recovery_s=0)
    times, levels = pwl_points(deck, "Ven0")
    _, _, falls = power_up_uses(recovery_s=0)
    held = np.linspace(POWER_RAMP_S, falls[0], 50)
    assert np.interp(held, times, levels) == pytest.approx(np.full_like(held, VDD))


def test_inputs_stay_under_the_supply_and_move_only_while_off():
    deck = power_up_deck(VDD)
    supply_times, supply = pwl_points(deck, "Vvdd")
    powered, rises, falls = power_up_uses()
    for source in ("Vin0", "Vin1"):
        times, levels = pwl_points(deck, source)
        ramp = np.linspace(1e-9, POWER_RAMP_S, 50)
        assert np.all(np.interp(ramp, times, levels) < np.interp(ramp, supply_times, supply))
    times, levels = pwl_points(deck, "Vin0")
    for when in times[2:]:
        assert not any(rise <= when <= rise + USE_S + EDGE_S for rise in rises), when
    assert np.interp(rises[0], times, levels) == pytest.approx(POWER_LEVELS[0])
    assert np.interp(falls[1] + PED_MOVE_S + 10e-9, times, levels) == pytest.approx(POWER_LEVELS[2])


def test_rule_keeps_the_enable_low_through_the_ramp_and_one_off_time():
    deck = power_up_deck(VDD, enabled=False)
    times, levels = pwl_points(deck, "Ven0")
    powered, rises, _ = power_up_uses(enabled=False)
    assert powered == POWER_RAMP_S and rises[0] == pytest.approx(POWER_RAMP_S + OFF_S)
    low = np.linspace(0, rises[0], 100)
    assert np.interp(low, times, levels) == pytest.approx(np.zeros_like(low))
    assert np.interp(rises[0] + 1e-9, times, levels) == pytest.approx(VDD)
    assert "every enable low" in deck


@pytest.mark.parametrize("options, message", [
    ({"recovery_s": 0.3e-9}, "neither 0"),
    ({"recovery_s": 0, "enabled": False}, "neither 0"),
    ({"levels": (0.1, 1.1)}, "mid-rail level"),
    ({"levels": (0.6, 1.2)}, "between 0 V and vdd"),
])
def test_impossible_decks_fail(options, message):
    with pytest.raises(BenchError, match=message):
        power_up_deck(VDD, **options)


# ---------------------------------------------------------------------------
# reader and check
# ---------------------------------------------------------------------------

def test_reader_takes_every_figure():
    result = read_power_up(bench_output(-548.3, TRACKS, PEDESTALS))
    assert result.power_up_error_mv == pytest.approx(-548.3)
    assert result.tracks == pytest.approx(TRACKS)
    assert result.pedestals == pytest.approx(PEDESTALS)


def test_reader_of_a_missing_result_fails():
    with pytest.raises(BenchError, match="no value"):
        read_power_up("")


def test_reader_of_a_garbled_result_fails():
    text = bench_output(-548.3, TRACKS, PEDESTALS).replace("track_0v1_mv = 1.100000e-03", "track_0v1_mv = 1.1e-O3")
    with pytest.raises(BenchError, match="not a number"):
        read_power_up(text)


def test_worst_track_that_disagrees_with_the_uses_fails():
    text = bench_output(-548.3, TRACKS, PEDESTALS).replace("track_worst_mv = 1.100000e-03", "track_worst_mv = 0")
    with pytest.raises(BenchError, match="track_worst_mv"):
        read_power_up(text)


def test_settled_run_meets_every_item():
    assert misses(PEDESTALS, TRACKS, MID, SPREAD) == []


@pytest.mark.parametrize("pedestals, item", [
    ({**PEDESTALS, 0.6: 2.001, 0.1: 1.5, 0.35: 1.5, 0.85: 1.5, 1.1: 1.5}, "ped_mid 2.0010 mV"),
    ({**PEDESTALS, 0.6: -2.001, 0.1: -1.5, 0.35: -1.5, 0.85: -1.5, 1.1: -1.5}, "ped_mid 2.0010 mV"),
    ({0.6: 0.5, 0.1: 1.001, 0.35: 0.7, 0.85: 0.3, 1.1: 0.0}, "ped_spread 1.0010 mV"),
    ({0.6: 0.5, 0.1: 0.0, 0.35: 0.3, 0.85: 0.7, 1.1: 1.001}, "ped_spread 1.0010 mV"),
])
def test_pedestal_just_past_a_row_is_unmet(pedestals, item):
    found = misses(pedestals, TRACKS, MID, SPREAD)
    assert len(found) == 1 and found[0].startswith(item)


@pytest.mark.parametrize("error", [TRACK_BOUND_MV + 1e-4, -TRACK_BOUND_MV - 1e-4])
@pytest.mark.parametrize("level", [0.1, 1.1])
def test_tracking_error_just_past_the_bound_is_unmet(level, error):
    found = misses(PEDESTALS, {**TRACKS, level: error}, MID, SPREAD)
    assert found == [f"tracking error {error:+.4f} mV at {level:g} V over {TRACK_BOUND_MV:g} mV"]
    assert misses(PEDESTALS, {**TRACKS, level: error * 0.99}, MID, SPREAD) == []


def test_missing_or_garbled_figures_are_unmet():
    assert misses({**PEDESTALS, 0.6: float("nan")}, TRACKS, MID, SPREAD)
    assert misses(PEDESTALS, {**TRACKS, 0.35: float("nan")}, MID, SPREAD)
    with pytest.raises(PowerUpError, match="same levels"):
        misses(PEDESTALS, {0.6: 0.0}, MID, SPREAD)
    with pytest.raises(PowerUpError):
        misses({}, {}, MID, SPREAD)


@pytest.mark.parametrize("corners", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_shortest_on_time_needs_every_longer_one_at_every_corner(corners):
    on_times = (20e-9, 50e-9, 100e-9)
    results = {(corner, on_s): [] for corner in corners for on_s in on_times}
    results["ss_cold", 20e-9] = ["tracking error"]
    assert shortest_on_time(results, on_times, corners) == 50e-9
    results["tt", 100e-9] = ["ped_mid"]
    assert shortest_on_time(results, on_times, corners) is None


def test_shortest_on_time_of_a_missing_run_fails():
    with pytest.raises(PowerUpError, match="no run of 50 ns"):
        shortest_on_time({("tt", 100e-9): []}, (50e-9, 100e-9), ("tt",))


def test_study_tables_name_each_unmet_item():
    settled = PowerUp(-548.3, TRACKS, PEDESTALS)
    stuck = PowerUp(-548.3, {**TRACKS, 0.6: -548.0}, {**PEDESTALS, 0.6: 4.2})
    results = {("power_up", "tt", OFF_S): settled, ("power_up", "tt", SHORT_RECOVERY_S): stuck,
               ("rule", "tt", OFF_S): settled}
    lines = power_up_lines(results, ["tt"], [OFF_S, SHORT_RECOVERY_S], MID, SPREAD)
    assert lines[1].startswith("tt       high  50 ns") and lines[1].endswith("none")
    assert "ped_mid 4.2000 mV over 2 mV; ped_spread 3.7800 mV over 1 mV; tracking error -548.0000 mV" in lines[2]
    assert lines[3].startswith("tt       low   50 ns")
    pedestals = dict(zip(PED_LEVELS, (0.8, 0.7, 0.6, 0.6, 0.4)))
    tracks = dict.fromkeys(PED_LEVELS, 0.0)
    results = {("on_time", "tt", 20e-9): (pedestals, {**tracks, 1.1: -0.3}),
               ("on_time", "tt", 50e-9): (pedestals, tracks)}
    lines, shortest = on_time_lines(results, ["tt"], [20e-9, 50e-9], MID, SPREAD)
    assert shortest == 50e-9
    assert "-0.3000" in lines[1] and lines[2].endswith("none")


def test_times_of_the_command_line():
    assert seconds_list("35,40") == pytest.approx([35e-9, 40e-9])
    assert seconds_list("") == []
    with pytest.raises(argparse.ArgumentTypeError, match="4o"):
        seconds_list("35,4o")


def test_limits_of_a_missing_row_or_file_fail(tmp_path):
    assert (MID, SPREAD) == (2.0, 1.0)
    with pytest.raises(PowerUpError, match="no spec row"):
        row_max(LIMITS, "ped_nothing")
    with pytest.raises(PowerUpError, match="no such limits file"):
        row_max(tmp_path / "none.toml", "ped_mid")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 'ped_mid'\n")
    with pytest.raises(PowerUpError, match="not TOML"):
        row_max(garbled, "ped_mid")


# ---------------------------------------------------------------------------
# pedestal bench of a shorter on-time
# ---------------------------------------------------------------------------

def test_measured_uses_take_the_on_time_and_the_early_ones_do_not():
    rises, falls = pedestal_uses(on_s=30e-9)
    assert [fall - rise for rise, fall in zip(rises[EARLY_USES:], falls)] == pytest.approx([30e-9] * len(falls))
    times, levels = pwl_points(pedestal_deck(VDD, on_s=30e-9), "Ven0")
    for rise in rises[:EARLY_USES]:
        assert np.interp(rise + USE_S - 1e-9, times, levels) == pytest.approx(VDD)
    for rise, fall in zip(rises[EARLY_USES:], falls):
        assert np.interp(fall - 1e-9, times, levels) == pytest.approx(VDD)
        assert np.interp(fall + 1e-9, times, levels) == pytest.approx(0.0)
    for fall, rise in zip(falls, rises[EARLY_USES + 1:]):
        assert rise - fall == pytest.approx(OFF_S)


def test_tracking_is_printed_only_when_asked():
    assert "track_worst_mv" not in pedestal_deck(VDD)
    assert "print track_worst_mv" in pedestal_deck(VDD, tracking=True)
    with pytest.raises(BenchError, match="shorter than two enable edges"):
        pedestal_deck(VDD, on_s=0.4e-9)


def test_tracking_reader_of_a_missing_use_fails():
    text = bench_output(-548.3, TRACKS, PEDESTALS).replace("track_0v85_mv", "track_0v8_mv")
    with pytest.raises(BenchError, match="track_0v85_mv"):
        read_tracking(text, POWER_LEVELS)


# ---------------------------------------------------------------------------
# the deck's own figures, on an out node driven by a source
# ---------------------------------------------------------------------------

def driven_deck(tracks, pedestals, recovery_s=OFF_S):
    """The bench with out held at in0 plus each use's tracking error, stepping by its pedestal 5 ns after the fall."""
    powered, rises, falls = power_up_uses(recovery_s=recovery_s)
    points = [(0.0, 0.0), (powered - 10e-9, 0.0), (powered - 5e-9, -0.5), (powered, -0.5)]
    for rise, fall, level in zip(rises, falls, POWER_LEVELS):
        track = tracks[level] * 1e-3
        held = track + pedestals[level] * 1e-3
        points += [(rise + 10e-9, track), (fall + 4e-9, track), (fall + 6e-9, held), (fall + 45e-9, held)]
    offset = " ".join(f"{when:.9g} {value:.9g}" for when, value in points)
    deck = power_up_deck(VDD, recovery_s=recovery_s)
    dut = next(line for line in deck.splitlines() if line.startswith("Xdut"))
    return deck.replace(dut, f"Eout out offset in0 0 1\nVoffset offset 0 PWL({offset})")


def test_deck_reads_the_sense_and_edges_of_a_driven_out(tmp_path):
    tracks = {**TRACKS, 0.85: TRACK_BOUND_MV + 1e-3, 1.1: -0.05}
    pedestals = {**PEDESTALS, 0.6: -2.01}
    result = read_power_up(run_ngspice(driven_deck(tracks, pedestals), tmp_path, "driven"))
    assert result.power_up_error_mv == pytest.approx(-500.0, abs=1e-3)
    assert result.tracks == pytest.approx(tracks, abs=2e-4)
    assert result.pedestals == pytest.approx(pedestals, abs=2e-4)
    assert misses(result.pedestals, result.tracks, MID, SPREAD) == [
        "ped_mid 2.0100 mV over 2 mV", "ped_spread 2.8400 mV over 1 mV",
        f"tracking error +{TRACK_BOUND_MV + 1e-3:.4f} mV at 0.85 V over {TRACK_BOUND_MV:g} mV"]


# ---------------------------------------------------------------------------
# the extracted mux4
# ---------------------------------------------------------------------------
# Two ngspice runs a corner, one thread each, on the sign-off netlist of make pex.
# The too-short case stops after its first use, the one that fails.

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    built = REPO / "build" / "pex" / "mux4.spice"
    assert built.is_file(), f"no {built}: run make pex"
    return Path(shutil.copyfile(built, tmp_path_factory.mktemp("power_up") / "mux4.spice"))


def power_up_run(netlist, name, recovery_s, levels=POWER_LEVELS):
    corner = find_corner(load_corners(LIMITS), name)
    folder = netlist.parent / f"{name}_{recovery_s * 1e9:g}ns"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(header_text(corner, load_kit("sky130").spice_lib))
    return run_power_up_mux4(corner, header, netlist, folder / "run", recovery_s=recovery_s, levels=levels)


def report(name, recovery_s, result, found):
    print(f"{name}, {recovery_s * 1e9:g} ns off after power-up: out {result.power_up_error_mv:+.2f} mV from in0 "
          f"before it; tracking " + ", ".join(f"{level:g} V {error:+.4f}" for level, error in result.tracks.items())
          + " mV; pedestal " + ", ".join(f"{level:g} V {ped:+.4f}" for level, ped in result.pedestals.items())
          + f" mV; unmet: {'; '.join(found) or 'none'}")


@pytest.mark.parametrize("name", CORNERS)
def test_channel_enabled_during_power_up_recovers_after_one_off_time(netlist, name):
    result = power_up_run(netlist, name, OFF_S)
    found = misses(result.pedestals, result.tracks, MID, SPREAD)
    report(name, OFF_S, result, found)
    # the channel was not tracking before the off time (finding V5)
    assert abs(result.power_up_error_mv) > 100
    assert found == []


@pytest.mark.parametrize("name", CORNERS)
def test_too_short_an_off_time_after_power_up_fails(netlist, name):
    result = power_up_run(netlist, name, SHORT_RECOVERY_S, levels=(0.6,))
    found = misses(result.pedestals, result.tracks, MID, SPREAD)
    report(name, SHORT_RECOVERY_S, result, found)
    assert any(item.startswith("tracking error") and "at 0.6 V" in item for item in found)
