# ---------------------------------------------------------------------------
# test_lut.py : lookup tables, their reader and the corner list
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hydrant.corners import Corner, CornerError, load_corners
from hydrant.kit import KitError, load_kit
from hydrant.lut import (DEVICES, LutError, Table, build_corner, build_tables, check_kit_corners,
                         load_table, read_raw, threshold)
from hydrant.spice import read_values, run_ngspice

REPO = Path(__file__).resolve().parents[1]
SMALL = REPO / "tests" / "cases" / "lut_small"
LIMITS = REPO / "tests" / "cases" / "limits"
TT = Corner("tt", "tt", 1.2, 27)


@pytest.fixture(scope="module")
def table():
    return Table(SMALL / "tt.npz")


def hydrant(*args):
    return subprocess.run([sys.executable, "-m", "hydrant.cli", *args], cwd=REPO, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# against a direct operating point
# ---------------------------------------------------------------------------

# one finger per device at a grid point and between grid points, one ngspice run
OP_DECK = """* operating points against the table
.lib {lib} tt
.option temp=27
Vgn1 gn1 0 0.8
Vbn1 bn1 0 -0.3
Vdn1 dn1 0 0.005
Xn1 dn1 gn1 0 bn1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
Vgn2 gn2 0 0.81
Vbn2 bn2 0 -0.325
Vdn2 dn2 0 0.005
Xn2 dn2 gn2 0 bn2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
Vgp1 gp1 0 -1.0
Vbp1 bp1 0 0.2
Vdp1 dp1 0 -0.005
Xp1 dp1 gp1 0 bp1 sky130_fd_pr__pfet_01v8 L=0.35 W=1.5 nf=1
Vgn3 gn3 0 0.8
Vdn3 dn3 0 1.2
Xn3 dn3 gn3 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
Vgp3 gp3 0 -0.9
Vdp3 dp3 0 -1.2
Xp3 dp3 gp3 0 0 sky130_fd_pr__pfet_01v8 L=0.35 W=1.5 nf=1
.control
set num_threads=1
op
let g_n1 = -i(Vdn1) / 0.005
let g_n2 = -i(Vdn2) / 0.005
let g_p1 = i(Vdp1) / 0.005
let i_n3 = -i(Vdn3)
let i_p3 = i(Vdp3)
print g_n1 g_n2 g_p1 i_n3 i_p3
.endc
.end
"""


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    deck = OP_DECK.format(lib=load_kit("sky130").spice_lib)
    output = run_ngspice(deck, tmp_path_factory.mktemp("op"), "op")
    return read_values(output, ["g_n1", "g_n2", "g_p1", "i_n3", "i_p3"])


def test_conductance_at_grid_point_matches_operating_point(table, operating_points):
    nmos = table.value("g_ch", "nfet_01v8_lvt", 0.15, 2.0, vsb=0.3, vgs=0.8)
    pmos = table.value("g_ch", "pfet_01v8", 0.35, 1.5, vsb=0.2, vgs=1.0)
    assert nmos == pytest.approx(operating_points["g_n1"], rel=1e-3)
    assert pmos == pytest.approx(operating_points["g_p1"], rel=1e-3)


def test_saturation_current_matches_operating_point(table, operating_points):
    nmos = table.saturation_current("nfet_01v8_lvt", 0.15, 2.0, 0.8)
    pmos = table.saturation_current("pfet_01v8", 0.35, 1.5, 0.9)
    assert table.vds_off == 1.2
    assert nmos == pytest.approx(operating_points["i_n3"], rel=1e-3)
    assert pmos == pytest.approx(operating_points["i_p3"], rel=1e-3)


def test_saturation_current_off_the_sweep_fails(table):
    with pytest.raises(LutError, match="vgs = 1.5 V is outside"):
        table.saturation_current("nfet_01v8_lvt", 0.15, 2.0, 1.5)


def test_conductance_between_grid_points_matches_operating_point(table, operating_points):
    nmos = table.value("g_ch", "nfet_01v8_lvt", 0.15, 2.0, vsb=0.325, vgs=0.81)
    assert nmos == pytest.approx(operating_points["g_n2"], rel=0.01)


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------

def test_overdrive_reads_from_threshold(table):
    vth = float(table.threshold("nfet_01v8_lvt", 0.15, 2.0, 0.6))
    by_vov = table.value("g_ch", "nfet_01v8_lvt", 0.15, 2.0, vsb=0.6, vov=0.3)
    by_vgs = table.value("g_ch", "nfet_01v8_lvt", 0.15, 2.0, vsb=0.6, vgs=vth + 0.3)
    assert by_vov == pytest.approx(by_vgs)


def test_threshold_rises_with_body_bias(table):
    vth = table.threshold("nfet_01v8_lvt", 0.15, 2.0, np.array([0.0, 0.6, 1.2]))
    assert vth[0] < vth[1] < vth[2]


def test_pmos_reads_as_nmos(table):
    assert table.value("g_ch", "pfet_01v8", 0.35, 2.0, vsb=0.0, vgs=1.2) > 0
    assert table.value("q_g", "pfet_01v8", 0.35, 2.0, vsb=0.0, vgs=1.2) > 0
    assert table.value("cgs", "pfet_01v8", 0.35, 2.0, vsb=0.0, vgs=1.2) > 0


def test_off_current_grows_towards_zero_gate(table):
    low, high = table.off_current("nfet_01v8_lvt", 0.15, 2.0, np.array([-0.4, 0.0]))
    assert 0 < low < high


@pytest.mark.parametrize("vgs, vsb, words", [
    (1.41, 0.0, "vgs = 1.41 V is outside"),
    (-0.41, 0.0, "vgs = -0.41 V is outside"),
    (0.8, 1.25, "vsb = 1.25 V is outside"),
    (0.8, -0.01, "vsb = -0.01 V is outside"),
])
def test_reading_outside_the_sweep_fails(table, vgs, vsb, words):
    with pytest.raises(LutError, match=words):
        table.value("g_ch", "nfet_01v8_lvt", 0.15, 2.0, vsb=vsb, vgs=vgs)


def test_reading_at_the_sweep_edges(table):
    assert np.isfinite(table.value("g_ch", "nfet_01v8_lvt", 0.15, 2.0, vsb=1.2, vgs=1.4))
    assert np.isfinite(table.value("g_ch", "nfet_01v8_lvt", 0.15, 2.0, vsb=0.0, vgs=-0.4))


@pytest.mark.parametrize("device, l, width, words", [
    ("nfet_01v8_lvt", 0.15, 1.75, "finger width 1.75 um is not tabulated"),
    ("nfet_01v8", 0.15, 2.0, "no nfet_01v8 at L = 0.15 um"),
    ("pfet_01v8", 0.15, 2.0, "no pfet_01v8 at L = 0.15 um"),
])
def test_untabulated_device_fails(table, device, l, width, words):
    with pytest.raises(LutError, match=words):
        table.value("g_ch", device, l, width, vsb=0.0, vgs=1.0)


def test_reading_needs_one_of_vgs_and_vov(table):
    with pytest.raises(LutError, match="exactly one"):
        table.value("g_ch", "nfet_01v8_lvt", 0.15, 2.0, vsb=0.0, vgs=1.0, vov=0.3)
    with pytest.raises(LutError, match="unknown quantity"):
        table.value("gm", "nfet_01v8_lvt", 0.15, 2.0, vsb=0.0, vgs=1.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(LutError, match="no such table"):
        Table(tmp_path / "tt.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(b"PK\x03\x04 this is not a table")
    with pytest.raises(LutError, match="not a readable table"):
        Table(path)


def test_table_lacking_an_array_fails(tmp_path):
    with np.load(SMALL / "tt.npz") as data:
        arrays = {name: data[name] for name in data.files if name != "g_ch"}
    np.savez(tmp_path / "tt.npz", **arrays)
    with pytest.raises(LutError, match="lacks g_ch"):
        Table(tmp_path / "tt.npz")


def test_table_with_nan_fails(tmp_path):
    with np.load(SMALL / "tt.npz") as data:
        arrays = dict(data)
    arrays["cgg"] = arrays["cgg"].copy()
    arrays["cgg"][0, 0, 3, 7] = np.nan
    np.savez(tmp_path / "tt.npz", **arrays)
    with pytest.raises(LutError, match="cgg holds values that are not finite"):
        Table(tmp_path / "tt.npz")


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="unknown corner 'nocorner'"):
        load_table(SMALL, "nocorner", load_corners(REPO / "signoff" / "mux4.limits.toml"))


# ---------------------------------------------------------------------------
# threshold extraction
# ---------------------------------------------------------------------------

def test_threshold_of_synthetic_exponential():
    # 10x per 90 mV through 1 uA at 0.45 V: log-linear interpolation is exact here
    vgs = np.round(np.arange(-0.4, 1.41, 0.02), 6)
    current = 1e-6 * 10 ** ((vgs - 0.45) / 0.09)
    assert threshold(vgs, current, 1e-6) == pytest.approx(0.45, abs=1e-9)
    assert threshold(vgs, current, 2e-6) == pytest.approx(0.45 + 0.09 * np.log10(2), abs=1e-9)


def test_threshold_ignores_current_sign():
    vgs = np.round(np.arange(-0.4, 1.41, 0.02), 6)
    current = -1e-6 * 10 ** ((vgs - 0.31) / 0.09)
    assert threshold(vgs, current, 1e-6) == pytest.approx(0.31, abs=1e-9)


def test_threshold_never_reached_fails():
    vgs = np.linspace(-0.4, 1.4, 91)
    with pytest.raises(LutError, match="never reaches"):
        threshold(vgs, np.full(91, 1e-9), 1e-6)


def test_threshold_exceeded_at_start_fails():
    vgs = np.linspace(-0.4, 1.4, 91)
    with pytest.raises(LutError, match="already exceeds"):
        threshold(vgs, np.full(91, 1e-3), 1e-6)


# ---------------------------------------------------------------------------
# build failures
# ---------------------------------------------------------------------------

def test_garbled_raw_fails(tmp_path):
    (tmp_path / "main.raw").write_bytes(b"Title: x\nNo. Variables: 2\nBinary:\n\x00\x01")
    with pytest.raises(LutError, match="lacks its counts"):
        read_raw(tmp_path / "main.raw")


def test_truncated_raw_fails(tmp_path):
    header = b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(a)\tvoltage\n\t1\ti(b)\tcurrent\nBinary:\n"
    (tmp_path / "main.raw").write_bytes(header + np.zeros(5).tobytes())
    with pytest.raises(LutError, match="40 data bytes, expected 48"):
        read_raw(tmp_path / "main.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(LutError, match="wrote no raw file"):
        read_raw(tmp_path / "main.raw")


def test_failed_ngspice_run_fails(tmp_path):
    lib = tmp_path / "empty.lib.spice"
    lib.write_text("* no models\n.lib tt\n.endl tt\n")
    with pytest.raises(LutError, match="tt: "):
        build_corner(TT, lib, tmp_path / "lut", devices=DEVICES[:1], widths=(2.0,))
    assert not (tmp_path / "lut" / "tt.npz").exists()


def test_kit_without_the_process_fails(tmp_path):
    lib = tmp_path / "small.lib.spice"
    lib.write_text(".lib tt\n.endl tt\n")
    with pytest.raises(LutError, match="has no section 'ss'"):
        check_kit_corners(lib, [TT, Corner("ss_hot", "ss", 1.2, 85)])


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        build_tables([TT], tmp_path, kit="nokit")


@pytest.mark.parametrize("limits, words", [
    ("nokit.toml", "unknown kit 'nokit'"),
    ("no_corners.toml", "no [[corner]] entries"),
    ("garbled.toml", "not TOML"),
    ("bad_process.toml", "unknown process 'xx'"),
    ("absent.toml", "no such limits file"),
])
def test_lut_command_fails_clearly(limits, words, tmp_path):
    result = hydrant("lut", "--limits", str(LIMITS / limits), "--out", str(tmp_path))
    assert result.returncode == 1
    assert words in result.stderr


def test_lut_command_unknown_corner_fails(tmp_path):
    result = hydrant("lut", "--corner", "nocorner", "--out", str(tmp_path))
    assert result.returncode == 1
    assert "unknown corner 'nocorner'" in result.stderr


def test_specification_has_eleven_corners():
    corners = load_corners(REPO / "signoff" / "mux4.limits.toml")
    assert len(corners) == 11 and corners[0].name == "tt"


def test_threshold_above_the_sweep_fails_only_where_it_is_read(tmp_path):
    # a long PMOS at a cold corner can stay under its threshold current at full body bias
    with np.load(SMALL / "tt.npz") as data:
        arrays = dict(data)
    arrays["vth"][0, 0, -1] = np.nan
    path = tmp_path / "tt.npz"
    np.savez_compressed(path, **arrays)
    table = Table(path)
    device, l = str(arrays["devices"][0]).split("@")
    width = float(arrays["finger_w"][0])
    assert np.isfinite(table.threshold(device, float(l), width, 0.0))
    with pytest.raises(LutError, match="lies above the swept gate voltage"):
        table.threshold(device, float(l), width, 1.2)
    with pytest.raises(LutError, match="lies above the swept gate voltage"):
        table.value("g_ch", device, float(l), width, vsb=1.2, vov=0.1)
