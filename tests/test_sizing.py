# ---------------------------------------------------------------------------
# test_sizing.py : sizing reader and kit lookup
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from hydrant.kit import KitError, load_kit
from hydrant.sizing import SizingError, load_sizing

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "sizing"


def hydrant(*args):
    return subprocess.run([sys.executable, "-m", "hydrant.cli", *args], cwd=REPO,
                          capture_output=True, text=True)


def test_design_sizing_reads():
    sizing = load_sizing(REPO / "design" / "mux4.sizing.toml")
    mn, mp = sizing.switch.mn, sizing.switch.mp
    assert (mn.device.name, mn.w, mn.l, mn.fingers) == ("nfet_01v8_lvt", 9.0, 0.15, 3)
    assert mp.device.polarity == "p" and mp.fingers % 2 == 1
    assert sizing.switch.dummies


def test_dummy_half_is_a_quarter_of_main():
    switch = load_sizing(REPO / "design" / "mux4.sizing.toml").switch
    half = switch.dummy_half(switch.mn)
    assert (half.role, half.w, half.fingers) == ("dn", 2.25, 1)
    assert half.device == switch.mn.device and half.l == switch.mn.l


def test_finger_at_limit_reads():
    assert load_sizing(CASES / "finger_at_limit.toml").switch.mn.finger_w == pytest.approx(4.0)


@pytest.mark.parametrize("case, words", [
    ("finger_past_limit",    "finger width 4.005"),
    ("finger_under_minimum", "finger width 0.415"),
    ("length_under_minimum", "under the nfet_01v8_lvt minimum"),
    ("even_fingers",         "must be odd"),
    ("unknown_device",       "unknown device 'pfet_01v8_xyz'"),
    ("wrong_polarity",       "not a p-channel device"),
    ("dummy_under_minimum",  "dn half"),
    ("nokit",                "unknown kit 'nokit'"),
    ("garbled",              "not valid TOML"),
    ("missing_mp",           "[switch.mp] is not a table"),
])
def test_bad_sizing_fails(case, words):
    with pytest.raises(SizingError, match=None) as error:
        load_sizing(CASES / f"{case}.toml")
    assert words in str(error.value)


def variant(tmp_path, old, new):
    """The design's sizing with one piece of text replaced, as a file."""
    text = (REPO / "design" / "mux4.sizing.toml").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


def test_dummy_booster_takes_a_low_threshold_join():
    dummy_booster = load_sizing(REPO / "design" / "mux4.sizing.toml").dummy_booster
    assert dummy_booster["join"].device.lvt and dummy_booster["bottom_n"].device.lvt
    assert not dummy_booster["top_charge"].device.lvt


@pytest.mark.parametrize("table, device", [
    ("[dummy_booster.top_charge]\ndevice  = \"pfet_01v8\"", "pfet_01v8_lvt"),
    ("[booster.top_switch]\ndevice  = \"pfet_01v8\"", "pfet_01v8_lvt"),
    ("[dummy_booster.gate_keep]\ndevice  = \"nfet_01v8\"", "nfet_01v8_lvt"),
])
def test_low_threshold_device_on_a_boosted_node_fails(tmp_path, table, device):
    replaced = table.rsplit('"', 2)[0] + f'"{device}"'
    with pytest.raises(SizingError, match="low-threshold device"):
        load_sizing(variant(tmp_path, table, replaced))


def test_sizing_without_a_timer_fails(tmp_path):
    path = variant(tmp_path, "[timer.delay_n]", "[clock.delay_n]")
    with pytest.raises(SizingError, match="lacks"):
        load_sizing(path)


def test_missing_sizing_fails():
    with pytest.raises(SizingError, match="not found"):
        load_sizing(CASES / "absent.toml")


@pytest.mark.parametrize("case", ["absent", "garbled", "unknown_device", "nokit"])
def test_cli_exits_non_zero(case, tmp_path):
    result = hydrant("layout", "--sizing", str(CASES / f"{case}.toml"), "--out", str(tmp_path))
    assert result.returncode == 1
    assert result.stderr.startswith("hydrant layout: error:")
    assert not list(tmp_path.iterdir())


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit("sky130")


def test_kit_not_installed_fails(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        load_kit("sky130", pdk_root=tmp_path)


def test_sky130_is_found():
    kit = load_kit("sky130")
    assert kit.spice_lib.is_file() and kit.xschemrc.is_file()
