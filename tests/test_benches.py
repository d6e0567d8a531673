# ---------------------------------------------------------------------------
# test_benches.py : Ron bench of the switch core and its corner runner
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

import hydrant.benches as benches
from hydrant.benches import (COLUMNS, RLOAD_OHM, BenchError, RonPoint, input_levels, read_ron_data,
                             ron_core_deck, ron_figures, ron_max, ron_method_pct, ron_ratio,
                             run_ron_core)
from hydrant.characterise import (Agreement, CharacteriseError, agreement, commit_name, error_pct,
                                  run_corners, worst_error)
from hydrant.corners import Corner, find_corner, load_corners
from tests.extraction import extracted_copy
from tests.hand_ron import RON_HAND, within_bound

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
VDD = 1.2


def point(vin, ron, direct=None, direction="up"):
    return RonPoint(direction, vin, ron, ron if direct is None else direct)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_ron_max_picks_the_greatest(order):
    points = [point(0.0, 250.0), point(0.6, 310.0), point(0.9, 305.0), point(1.2, 260.0)][::order]
    assert ron_max(points) == 310.0


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("low_end, high_end", [(250.0, 260.0), (260.0, 250.0)])
def test_ratio_is_taken_against_the_lower_end(order, low_end, high_end):
    points = [point(0.0, low_end), point(0.6, 300.0), point(1.2, high_end)][::order]
    assert ron_ratio(points) == pytest.approx(300.0 / 250.0)


def test_ratio_takes_the_lower_end_over_both_ramps():
    points = [point(0.0, 250.0), point(0.6, 300.0), point(1.2, 260.0),
              point(1.2, 262.0, direction="down"), point(0.0, 240.0, direction="down")]
    assert ron_ratio(points) == pytest.approx(300.0 / 240.0)


@pytest.mark.parametrize("order", [1, -1])
def test_method_error_is_the_worst_point(order):
    points = [point(0.0, 250.0, 250.0 / 1.005), point(0.6, 306.0, 300.0), point(1.2, 259.0, 260.0)][::order]
    assert ron_method_pct(points) == pytest.approx(2.0)


def test_method_error_counts_either_sign():
    assert ron_method_pct([point(0.6, 297.0, 300.0), point(0.0, 251.0, 250.0)]) == pytest.approx(1.0)


def test_figures_of_no_points_fail():
    with pytest.raises(BenchError, match="no Ron points"):
        ron_figures([])


# ---------------------------------------------------------------------------
# data file
# ---------------------------------------------------------------------------

def sample_row(time, sweep, vin, ron_lo, ron_hi, sense_gain=1.0):
    vout_lo = vin * RLOAD_OHM / (RLOAD_OHM + ron_lo)
    vout_hi = vin + (VDD - vin) * ron_hi / (RLOAD_OHM + ron_hi)
    return [time, sweep, vin, vout_lo, vout_lo / RLOAD_OHM * sense_gain,
            vin, vout_hi, (VDD - vout_hi) / RLOAD_OHM * sense_gain]


def synthetic_rows(ron_lo=250.0, ron_hi=260.0, skip=()):
    """Rows as the bench writes them, with one Ron for each load pass."""
    rows = [sample_row(0.0, 0, 0.0, ron_lo, ron_hi)]
    levels = input_levels(VDD)
    for sweep, ramp in ((1, levels), (-1, levels[::-1])):
        for vin in ramp:
            if (sweep, vin) not in skip:
                rows.append(sample_row(len(rows) * 2e-6, sweep, vin, ron_lo, ron_hi))
    return rows


def write_rows(path, rows):
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_points_are_read_from_the_farther_pass(tmp_path):
    points = read_ron_data(write_rows(tmp_path / "ron.dat", synthetic_rows()), VDD)
    assert [p.direction for p in points] == ["up"] * 25 + ["down"] * 25
    assert [p.vin for p in points[:25]] == input_levels(VDD)
    assert [p.vin for p in points[25:]] == input_levels(VDD)[::-1]
    for p in points:
        expected = 250.0 if p.vin >= VDD / 2 else 260.0
        assert p.ron_bench_ohm == pytest.approx(expected, rel=1e-6)
        assert p.ron_direct_ohm == pytest.approx(expected, rel=1e-6)


def test_mid_rail_takes_the_load_to_vss(tmp_path):
    points = {p.vin: p for p in read_ron_data(write_rows(tmp_path / "ron.dat", synthetic_rows()), VDD)
              if p.direction == "up"}
    assert points[0.55].ron_bench_ohm == pytest.approx(260.0, rel=1e-6)
    assert points[0.6].ron_bench_ohm == pytest.approx(250.0, rel=1e-6)


def test_direct_current_is_read(tmp_path):
    rows = synthetic_rows()
    rows[5] = sample_row(rows[5][0], 1, rows[5][2], 250.0, 260.0, sense_gain=1.02)
    points = read_ron_data(write_rows(tmp_path / "ron.dat", rows), VDD)
    assert ron_method_pct(points) == pytest.approx(2.0, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such data file"):
        read_ron_data(tmp_path / "absent.dat", VDD)


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="line 4: not a row of numbers"):
        read_ron_data(CASES / "ron_core_garbled.dat", VDD)


def test_short_line_fails(tmp_path):
    path = write_rows(tmp_path / "ron.dat", synthetic_rows())
    path.write_text(path.read_text() + "1e-4 0 0\n")
    with pytest.raises(BenchError, match="3 columns where 8 are expected"):
        read_ron_data(path, VDD)


def test_missing_header_fails(tmp_path):
    path = write_rows(tmp_path / "ron.dat", synthetic_rows())
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(BenchError, match="does not name the columns"):
        read_ron_data(path, VDD)


def test_missing_direction_fails(tmp_path):
    rows = [row for row in synthetic_rows() if row[1] != -1]
    with pytest.raises(BenchError, match="no samples of the down ramp"):
        read_ron_data(write_rows(tmp_path / "ron.dat", rows), VDD)


def test_missing_level_fails(tmp_path):
    rows = synthetic_rows(skip={(1, 0.65)})
    with pytest.raises(BenchError, match="up ramp has no sample at 0.65 V"):
        read_ron_data(write_rows(tmp_path / "ron.dat", rows), VDD)


def test_unknown_sweep_fails(tmp_path):
    rows = synthetic_rows()
    rows[3][1] = 2
    with pytest.raises(BenchError, match="sweep 2 is none of"):
        read_ron_data(write_rows(tmp_path / "ron.dat", rows), VDD)


@pytest.mark.parametrize("offset, found", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_input_level_tolerance(tmp_path, offset, found):
    rows = synthetic_rows()
    index = next(i for i, row in enumerate(rows) if row[1] == 1 and row[2] == 0.6)
    rows[index] = sample_row(rows[index][0], 1, 0.6 + offset, 250.0, 260.0)
    path = write_rows(tmp_path / "ron.dat", rows)
    if found:
        assert len(read_ron_data(path, VDD)) == 50
    else:
        with pytest.raises(BenchError, match="is on no input level"):
            read_ron_data(path, VDD)


@pytest.mark.parametrize("column, name", [(4, "sense current"), (3, "load current")])
@pytest.mark.parametrize("value, passes", [(1e-12, True), (0.0, False), (-1e-12, False)])
def test_non_positive_current_fails(tmp_path, column, name, value, passes):
    rows = synthetic_rows()
    index = next(i for i, row in enumerate(rows) if row[1] == 1 and row[2] == 0.9)
    rows[index][column] = value
    path = write_rows(tmp_path / "ron.dat", rows)
    if passes:
        assert len(read_ron_data(path, VDD)) == 50
    else:
        with pytest.raises(BenchError, match=f"up ramp at 0.9 V, load to vss: {name} is"):
            read_ron_data(path, VDD)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def test_deck_is_filled_for_the_corner():
    corner = find_corner(load_corners(REPO / "signoff" / "mux4.limits.toml"), "ss_cold")
    deck = ron_core_deck(corner, "switch.spice", "kit.lib", "ron.dat")
    assert "{" not in deck and "}" not in deck
    assert ".lib kit.lib ss\n" in deck
    assert ".option temp=-40\n" in deck
    assert "set num_threads=1\n" in deck
    assert "wrdata ron.dat " in deck
    assert deck.count("Rload_") == 2 and deck.count(" switch\n") == 2


def test_ramp_is_slow_enough_for_the_hold_capacitor():
    # hold capacitor current under 0.5 % of 30 uA
    slope = VDD / ((benches.LEVELS - 1) * benches.SAMPLE_S)
    assert benches.CHOLD_F * slope < 0.005 * 0.3 / RLOAD_OHM


# ---------------------------------------------------------------------------
# agreement and corner runs
# ---------------------------------------------------------------------------

def row(corner, error):
    return Agreement(corner, "up", 0.6, 250.0, 250.0 * (1 + error / 100), error)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_magnitude(order):
    rows = [row("tt", 3.0), row("ss_hot", -7.5), row("ff_cold", 7.4)][::order]
    assert worst_error(rows).corner == "ss_hot"


def test_worst_error_of_no_rows_fails():
    with pytest.raises(CharacteriseError, match="no points"):
        worst_error([])


def test_error_is_signed_against_the_bench():
    assert error_pct(275.0, 250.0) == pytest.approx(10.0)
    assert error_pct(225.0, 250.0) == pytest.approx(-10.0)


TT = Corner("tt", "tt", 1.2, 27)
FS = Corner("fs_hot", "fs", 1.2, 85)


def fake_results():
    points = [point(0.0, 250.0), point(1.2, 260.0), point(1.2, 261.0, direction="down"),
              point(0.0, 251.0, direction="down")]
    return {"tt": (ron_figures(points), points)}


def test_agreement_compares_each_point():
    rows = agreement([TT], fake_results(), lambda corner, vins: [255.0 for vin in vins])
    assert [(r.direction, r.vin) for r in rows] == [("up", 0.0), ("up", 1.2), ("down", 1.2), ("down", 0.0)]
    assert rows[0].error_pct == pytest.approx(2.0)


@pytest.mark.parametrize("predict, message", [(lambda corner, vins: [255.0], "gave 1 values for 2"),
                                              (lambda corner, vins: [255.0, 0.0], "gave Ron 0.0"),
                                              (lambda corner, vins: [255.0, float("nan")], "gave Ron nan")])
def test_unusable_prediction_fails(predict, message):
    with pytest.raises(CharacteriseError, match=message):
        agreement([TT], fake_results(), predict)


def test_failing_model_fails():
    def predict(corner, vins):
        raise ValueError("interpolation out of range")

    with pytest.raises(CharacteriseError, match="tt: the model failed .ValueError: interpolation out of range"):
        agreement([TT], fake_results(), predict)


def test_failed_corner_fails_after_the_others(tmp_path):
    benched = []

    def bench(corner, netlist, folder):
        if corner.name == "tt":
            raise BenchError("ngspice exited with 1")
        benched.append(corner.name)
        return fake_results()["tt"]

    with pytest.raises(CharacteriseError, match=r"1 of 2 corner runs failed: tt \(BenchError"):
        run_corners([TT, FS], "switch.spice", tmp_path, workers=1, bench=bench)
    assert benched == ["fs_hot"]


def git(folder, *args):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *args],
                   cwd=folder, check=True, capture_output=True)


def test_commit_name_leaves_out_the_report_only(tmp_path, monkeypatch):
    git(tmp_path, "init", "-q")
    (tmp_path / "source.py").write_text("x = 1\n")
    git(tmp_path, "add", "source.py")
    git(tmp_path, "commit", "-q", "-m", "first")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "report.csv").write_text("old report\n")
    assert not commit_name("runs/report.csv").endswith("-dirty")
    (tmp_path / "source.py").write_text("x = 2\n")
    assert commit_name("runs/report.csv").endswith("-dirty")


def test_commit_name_outside_git_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    with pytest.raises(CharacteriseError, match="git rev-parse"):
        commit_name("runs/report.csv")


# ---------------------------------------------------------------------------
# the bench at tt
# ---------------------------------------------------------------------------
# One ngspice run, one thread, on the switch from `signoff extract`.

RUN_COUNT = 1


@pytest.fixture(scope="module")
def tt_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ron_core_tt")
    netlist = extracted_copy("switch", folder)

    runs = []

    def counted(*args, **kwargs):
        runs.append(args)
        assert len(runs) <= RUN_COUNT, f"more than {RUN_COUNT} ngspice runs"
        return original(*args, **kwargs)

    original = benches.run_ngspice
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(benches, "run_ngspice", counted)
        tt = find_corner(load_corners(REPO / "signoff" / "mux4.limits.toml"), "tt")
        figures, points = run_ron_core(tt, netlist, folder / "tt")
    assert len(runs) == RUN_COUNT
    return figures, {(p.direction, p.vin): p for p in points}


def test_bench_at_tt(tt_bench):
    figures, points = tt_bench
    print("tt: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    for vin in (0.0, 0.6, 1.2):
        up, down = points["up", vin], points["down", vin]
        print(f"tt, vin {vin:g} V: Ron {up.ron_bench_ohm:.1f} ohm up, {down.ron_bench_ohm:.1f} ohm down, "
              f"direct {up.ron_direct_ohm:.1f} ohm up")
    assert figures["ron_max_ohm"] > 0


@pytest.mark.parametrize("direction", ["up", "down"])
def test_bench_at_zero_matches_hand_calculation(tt_bench, direction):
    # the textbook Ron of tests/hand_ron.py, within its factor-of-two bound
    assert within_bound(tt_bench[1][direction, 0.0].ron_bench_ohm, RON_HAND)


def test_method_error_is_the_hold_capacitor_share(tt_bench):
    # By hand: the ramp makes the hold capacitor take C * dV/dt besides the
    # load current, and the share is largest where the load current is least,
    # at 0.6 V with the load to vss (60 uA): 2 pF * 25 V/ms = 50 nA, 0.083 %.
    slope = VDD / ((benches.LEVELS - 1) * benches.SAMPLE_S)
    hand_pct = benches.CHOLD_F * slope / (0.6 / RLOAD_OHM) * 100
    assert hand_pct == pytest.approx(0.0833, abs=0.0005)
    assert tt_bench[0]["ron_method_pct"] == pytest.approx(hand_pct, rel=0.05)


@pytest.mark.parametrize("direction", ["up", "down"])
def test_bench_matches_direct_current_at_zero(tt_bench, direction):
    p = tt_bench[1][direction, 0.0]
    assert abs(p.ron_bench_ohm - p.ron_direct_ohm) <= 0.10 * p.ron_direct_ohm


def test_ramp_directions_agree_at_mid_rail(tt_bench):
    points = tt_bench[1]
    up, down = points["up", 0.6].ron_bench_ohm, points["down", 0.6].ron_bench_ohm
    assert abs(up - down) <= 0.02 * min(up, down)


# ---------------------------------------------------------------------------
# mux4 bench and its comparison with the model
# ---------------------------------------------------------------------------

from hydrant.benches import enable_points, ron_mux4_deck  # noqa: E402
from hydrant.ron_model import RonModelError, compare  # noqa: E402


def test_mux4_deck_leaves_the_supply_to_signoff():
    deck = ron_mux4_deck()
    assert deck.splitlines()[0].startswith("Ron bench of mux4")
    assert "Vvdd   vdd   0  {vdd}" in deck
    assert deck.count("{") == deck.count("{vdd}") + deck.count("{$to_vdd}")
    assert deck.count("vdd  0  mux4\n") == 1
    assert "print ron_max_ohm" in deck and "print ron_method_pct" in deck


def test_mux4_deck_with_a_supply_has_no_placeholder():
    deck = ron_mux4_deck(1.2, ".include header.spice\n").replace("{$to_vdd}", "")
    assert "{" not in deck and "}" not in deck
    assert ".include header.spice\n" in deck


def test_mux4_deck_takes_the_vdd_load_then_the_vss_load():
    lines = ron_mux4_deck(1.2).splitlines()
    trans = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    alter = lines.index("alter Vrail dc = 0")
    assert len(trans) == 2 and trans[0] < alter < trans[1]
    assert "Vrail   rail  0     1.2" in lines
    assert lines.index("set to_vdd = $curplot") < alter


def test_mux4_ramp_steps_longer_than_the_core_ramp():
    core = ron_core_deck(TT, "switch.spice", "kit.lib")
    assert "tran 2e-06 0.000102 0 5e-07\n" in core
    assert ron_mux4_deck(1.2).count("tran 2e-06 0.000102 0 1e-06\n") == 2


def test_fifth_use_and_ramp_on_the_sample_grid():
    enable, fifth_use = enable_points("1.2")
    levels = enable.split()[1::2]
    rises = sum(1 for before, after in zip(levels, levels[1:]) if before == "0" and after == "1.2")
    assert rises == 5
    assert fifth_use == pytest.approx(100e-9 + 4 * 150e-9)
    deck = ron_mux4_deck(1.2)
    ramp = next(line for line in deck.splitlines() if line.startswith("Vin "))
    rise_start = float(ramp.split("PWL(")[1].split()[2])
    assert rise_start == pytest.approx(2e-6)


def bench_point(vin, ron, direction="up"):
    return RonPoint(direction, vin, ron, ron)


@pytest.mark.parametrize("order", [1, -1])
def test_model_worst_error_is_the_largest_magnitude(order):
    points = [bench_point(0.0, 250.0), bench_point(0.6, 300.0), bench_point(1.2, 280.0),
              bench_point(1.2, 282.0, "down"), bench_point(0.0, 251.0, "down")][::order]
    model = {0.0: 255.0, 0.6: 291.0, 1.2: 280.0}
    worst = worst_error(compare(TT, points, lambda corner, vins: [model[vin] for vin in vins]))
    assert (worst.direction, worst.vin) == ("up", 0.6)
    assert worst.error_pct == pytest.approx(-3.0)


def test_model_error_just_past_the_row():
    rows = compare(TT, [bench_point(0.0, 100.0), bench_point(0.0, 100.0, "down")],
                   lambda corner, vins: [110.1 for vin in vins])
    assert abs(worst_error(rows).error_pct) > 10


def test_model_without_a_ramp_fails():
    with pytest.raises(RonModelError, match="no points on the down ramp"):
        compare(TT, [bench_point(0.0, 100.0)], lambda corner, vins: [100.0 for vin in vins])


def test_model_with_a_bad_value_fails():
    with pytest.raises(CharacteriseError, match="gave Ron nan"):
        compare(TT, [bench_point(0.0, 100.0), bench_point(0.0, 100.0, "down")],
                lambda corner, vins: [float("nan") for vin in vins])


def test_model_outside_signoff_fails(monkeypatch):
    from hydrant.ron_model import main
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
