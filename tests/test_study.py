# ---------------------------------------------------------------------------
# test_study.py : candidate study on the small table
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from hydrant.lut import LutError, Table
from hydrant.sizing import load_sizing
from hydrant.study import (HOLD_CAP, candidates, needed_width, off_state, run_study, variant,
                           width_configurations)

REPO = Path(__file__).resolve().parents[1]
SMALL = REPO / "tests" / "cases" / "lut_small"


@pytest.fixture(scope="module")
def table():
    return Table(SMALL / "tt.npz")


@pytest.fixture(scope="module")
def switch():
    return load_sizing(REPO / "tests" / "cases" / "sizing_mn6.toml").switch


def by_letter(letter):
    return next(candidate for candidate in candidates() if candidate.letter == letter)


def test_variant_swaps_the_low_side(switch):
    native = variant(switch, by_letter("B"))
    assert native.mn.device.name == "nfet_03v3_nvt" and native.mn.l == 0.5
    assert native.mp == switch.mp
    lvt_high = variant(switch, by_letter("A2"))
    assert lvt_high.mp.device.name == "pfet_01v8_lvt" and lvt_high.mp.l == 0.35


def test_variant_scales_both_sides(switch):
    wider = variant(switch, by_letter("C"), fingers=5, finger_w=2.0)
    assert (wider.mn.w, wider.mn.fingers) == (10.0, 5)
    assert wider.mp.w == pytest.approx(switch.mp.w * 10 / 6) and wider.mp.fingers == 5


def test_width_configurations_are_odd_and_ascending(switch):
    widths = width_configurations(switch)
    assert all(fingers % 2 == 1 for _, fingers, _ in widths)
    assert [total for total, _, _ in widths] == sorted(total for total, _, _ in widths)


def test_off_state_by_hand(table, switch):
    # one channel's off current with 1.2 V across, into 2 pF, and its conductance against 2 pF at 10 MHz
    off = off_state(table, switch)
    current = sum(main.fingers * float(table.off_current(main.device.name, main.l, main.finger_w, 0.0))
                  for main in (switch.mn, switch.mp))
    assert off["droop_mv_per_us"] == pytest.approx(current / HOLD_CAP * 1e3 / 1e6)
    admittance = 2 * math.pi * 10e6 * 2e-12
    assert off["iso_bound_db"] == pytest.approx(20 * math.log10(admittance / off["g_off_s"]))
    assert off["iso_bound_db"] > 60


def test_needed_width_stops_at_the_first_that_meets(table, switch, monkeypatch):
    import hydrant.study as study
    monkeypatch.setattr(study, "FINGER_WIDTHS", (1.5, 2.0))
    monkeypatch.setattr(study, "MAX_FINGERS", 3)
    tables = {"tt": table}
    # 3 x 2 um gives about 236 ohm at tt, 1 x 2 um about three times that
    met = needed_width(tables, switch, by_letter("C"), target=400)
    assert met["met"] and (met["fingers"], met["finger_w"]) == (3, 1.5)
    missed = needed_width(tables, switch, by_letter("C"), target=100)
    assert not missed["met"] and (missed["fingers"], missed["finger_w"]) == (3, 2.0)
    assert missed["ron"] > 100


def test_study_without_tables_fails(switch, tmp_path):
    with pytest.raises(LutError, match="no such table"):
        run_study(switch, tmp_path, REPO / "signoff" / "mux4.limits.toml")


def test_needed_width_without_a_configuration_fails(table, switch, monkeypatch):
    import hydrant.study as study
    monkeypatch.setattr(study, "FINGER_WIDTHS", ())
    with pytest.raises(study.StudyError, match="no finger width"):
        needed_width({"tt": table}, switch, by_letter("C"), target=400)
