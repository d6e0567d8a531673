# ---------------------------------------------------------------------------
# test_soa.py : safe-operating-area check and its bench
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import hydrant.soa as soa
from hydrant.corners import Corner
from hydrant.lut import LutError, Table
from hydrant.soa import (PORTS, RULES, Device, Finding, Result, SoaError, check_corners, check_soa, flatten,
                         read_netlist, read_waveforms, root_subckt, run_soa, soa_deck, summary_line,
                         table_device, threshold, worst_over_corners)
from tests.cases.soa.make_cases import CASES, TIMES, gate_source, raw_text

REPO      = Path(__file__).resolve().parents[1]
CASES_DIR = REPO / "tests" / "cases" / "soa"
SMALL     = REPO / "tests" / "cases" / "lut_small"
TT        = Corner("tt", "tt", 1.2, 27)
FS        = Corner("fs_hot", "fs", 1.2, 85)
NS        = 1e-9


@pytest.fixture(scope="module")
def table():
    return Table(SMALL / "tt.npz")


def check(netlist, raw, table):
    raw = raw if Path(raw).is_absolute() else CASES_DIR / raw
    return check_soa(CASES_DIR / netlist, raw, "xdut", table)


def finding(result, device, rule):
    found = [item for item in result.findings if item.device == device and item.rule == rule]
    assert len(found) == 1, f"{len(found)} findings of {device}, {rule}"
    return found[0]


def write_raw(path, voltages, times=TIMES, garble=None):
    path.write_text(raw_text("written by tests/test_soa.py", voltages, times, garble))
    return path


# ---------------------------------------------------------------------------
# case files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CASES))
def test_case_files_match_their_generator(name):
    title, voltages = CASES[name]
    garble = (2, "1.2.3") if name.startswith("garbled") else None
    assert (CASES_DIR / name).read_text() == raw_text(title, voltages, garble=garble)


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

def test_gate_source_just_past_the_limit_fails(table):
    result = check("one_nmos.spice", "gate_source_196.raw.txt", table)
    worst = finding(result, "xdut.xm1", "gate-source")
    assert worst.value == pytest.approx(1.96) and worst.time == pytest.approx(2 * NS)
    assert result.violations == [worst] and not result.passed


def test_gate_source_just_inside_the_limit_passes(table):
    result = check("one_nmos.spice", "gate_source_194.raw.txt", table)
    assert finding(result, "xdut.xm1", "gate-source").value == pytest.approx(1.94)
    assert result.passed


def test_gate_source_at_the_limit_passes():
    assert Finding("xm1", "nfet_01v8_lvt", "gate-source", 1.95, 0.0, 1.95).passed


def test_forward_junctions_just_past_the_limit_fail(table):
    result = check("pair.spice", "junction_031.raw.txt", table)
    source = finding(result, "xdut.xmn", "source junction")
    drain = finding(result, "xdut.xmp", "drain junction")
    assert source.value == pytest.approx(0.31) and source.time == pytest.approx(2 * NS)
    assert drain.value == pytest.approx(0.31) and drain.time == pytest.approx(3 * NS)
    assert sorted(result.violations) == sorted([source, drain])


def test_forward_junctions_just_inside_the_limit_pass(table):
    result = check("pair.spice", "junction_029.raw.txt", table)
    assert finding(result, "xdut.xmn", "source junction").value == pytest.approx(0.29)
    assert finding(result, "xdut.xmp", "drain junction").value == pytest.approx(0.29)
    assert result.passed


def test_gate_bulk_with_the_channel_on_passes(table):
    result = check("one_nmos.spice", "gate_bulk_on.raw.txt", table)
    # only the rise and fall through the threshold count, at 0.6 V + Vth
    vth = table.threshold("nfet_01v8_lvt", 0.15, 2.0, 0.6)
    assert finding(result, "xdut.xm1", "gate-bulk off").value == pytest.approx(0.6 + vth, abs=1e-6)
    assert result.passed


def test_gate_bulk_with_the_channel_off_fails(table):
    result = check("one_nmos.spice", "gate_bulk_off.raw.txt", table)
    worst = finding(result, "xdut.xm1", "gate-bulk off")
    assert worst.value == pytest.approx(2.3) and worst.time == pytest.approx(1 * NS)
    assert result.violations == [worst]


@pytest.mark.parametrize("offset, passes", [(0.01, True), (-0.01, False)])
def test_nmos_counts_as_off_just_below_its_threshold(table, tmp_path, offset, passes):
    # source 1.64 V over the bulk, past the table's 1.2 V, so Vth is taken at 1.2 V
    gate = 1.64 + table.threshold("nfet_01v8_lvt", 0.15, 2.0, 1.2) + offset
    voltages = {"d": [1.64, 1.64], "g": [gate, gate], "s": [1.64, 1.64], "b": [0.0, 0.0]}
    result = check("one_nmos.spice", write_raw(tmp_path / "case.raw", voltages, times=[0.0, NS]), table)
    gate_bulk = finding(result, "xdut.xm1", "gate-bulk off")
    assert result.passed == passes
    assert gate_bulk.applies != passes


@pytest.mark.parametrize("offset, passes", [(0.01, True), (-0.01, False)])
def test_pmos_counts_as_off_just_below_its_threshold(table, tmp_path, offset, passes):
    gate = -(table.threshold("pfet_01v8", 0.35, 2.0, 1.2) + offset)
    voltages = {"nd": [0.0, 0.0], "ng": [0.0, 0.0], "ns": [0.0, 0.0], "pd": [0.0, 0.0], "pg": [gate, gate],
                "ps": [0.0, 0.0], "vdd": [1.2, 1.2]}
    result = check("pair.spice", write_raw(tmp_path / "case.raw", voltages, times=[0.0, NS]), table)
    assert result.passed == passes
    assert [item.device for item in result.violations] == ([] if passes else ["xdut.xmp"])


@pytest.mark.parametrize("drain, source", [(0.6, 2.3), (2.3, 0.6)])
def test_nmos_is_on_by_the_larger_of_gate_source_and_gate_drain(table, tmp_path, drain, source):
    voltages = {"d": [drain] * 2, "g": [2.3, 2.3], "s": [source] * 2, "b": [0.0, 0.0]}
    result = check("one_nmos.spice", write_raw(tmp_path / "case.raw", voltages, times=[0.0, NS]), table)
    assert not finding(result, "xdut.xm1", "gate-bulk off").applies and result.passed


@pytest.mark.parametrize("drain, source", [(0.6, -1.1), (-1.1, 0.6)])
def test_pmos_is_on_by_the_larger_of_source_gate_and_drain_gate(table, tmp_path, drain, source):
    voltages = {"nd": [0.0, 0.0], "ng": [0.0, 0.0], "ns": [0.0, 0.0], "pd": [drain] * 2, "pg": [-1.1, -1.1],
                "ps": [source] * 2, "vdd": [1.2, 1.2]}
    result = check("pair.spice", write_raw(tmp_path / "case.raw", voltages, times=[0.0, NS]), table)
    assert not finding(result, "xdut.xmp", "gate-bulk off").applies and result.passed


def test_device_never_off_passes_gate_bulk(table, tmp_path):
    voltages = {"d": [0.0, 0.0], "g": [1.2, 1.2], "s": [0.0, 0.0], "b": [0.0, 0.0]}
    result = check("one_nmos.spice", write_raw(tmp_path / "case.raw", voltages, times=[0.0, NS]), table)
    gate_bulk = finding(result, "xdut.xm1", "gate-bulk off")
    assert not gate_bulk.applies and gate_bulk.passed
    assert "pass (never off)" in soa.format_report(result)


# ---------------------------------------------------------------------------
# worst values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("raw, worst, worst_time, other, other_value, other_time", [
    ("unequal_ab.raw.txt", "xdut.xb", 3 * NS, "xdut.xa", 1.5, 1 * NS),
    ("unequal_ba.raw.txt", "xdut.xa", 1 * NS, "xdut.xb", 1.5, 3 * NS),
])
def test_worst_device_and_time_are_picked(table, raw, worst, worst_time, other, other_value, other_time):
    result = check("two_nmos.spice", raw, table)
    top = result.worst("drain-source")
    assert (top.device, top.value, top.time) == (worst, pytest.approx(1.7), pytest.approx(worst_time))
    second = finding(result, other, "drain-source")
    assert (second.value, second.time) == (pytest.approx(other_value), pytest.approx(other_time))


def result_of(corner, value, rule="drain-source"):
    return Result(corner, "xdut", "mux4", 1, 10, [Finding("xdut.xa", "nfet_01v8", rule, value, 1e-9, RULES[rule])])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners_picks_the_highest(order):
    results = dict([("tt", result_of("tt", 1.6)), ("ss_cold", result_of("ss_cold", 1.8)),
                    ("ff_hot", result_of("ff_hot", 1.7))][::order])
    corner, worst = worst_over_corners(results, "drain-source")
    assert corner == "ss_cold" and worst.value == 1.8


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_largest_excess(order):
    findings = [Finding("xdut.xa", "nfet_01v8", "gate-source", 2.0, 1e-9, 1.95),
                Finding("xdut.xb", "nfet_01v8", "source junction", 0.4, 2e-9, 0.3)][::order]
    text = summary_line(Result("tt", "xdut", "mux4", 2, 10, findings))
    assert text.startswith("tt: FAIL, 2 violations") and "worst source junction 0.400 V at xdut.xb" in text


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------

def test_hierarchy_is_flattened_with_ngspice_names():
    netlist = read_netlist(CASES_DIR / "hierarchy.spice")
    assert root_subckt(netlist) == "top"
    devices = {device.name: device for device in flatten(netlist, "xdut")}
    assert sorted(devices) == ["xdut.xb.xone.xn", "xdut.xb.xone.xp", "xdut.xb.xtwo.xn", "xdut.xb.xtwo.xp"]
    assert devices["xdut.xb.xone.xn"] == Device("xdut.xb.xone.xn", "nfet_01v8_lvt", "in", "xdut.xb.mid", "vss", "vss",
                                                0.15, 2.0, devices["xdut.xb.xone.xn"].where)
    assert devices["xdut.xb.xtwo.xn"][2:] == ("xdut.xb.mid", "out", "gnd", "gnd", 0.15, 1.0,
                                              devices["xdut.xb.xtwo.xn"].where)
    pmos = devices["xdut.xb.xone.xp"]
    assert (pmos.model, pmos.source, pmos.bulk, pmos.l, pmos.finger_w) == ("pfet_01v8", "vdd", "vdd", 0.7, 2.0)
    assert pmos.where.endswith("hierarchy.spice, line 7")


def test_extracted_netlist_is_read():
    devices = flatten(read_netlist(REPO / "tests" / "cases" / "extracted" / "two_fingers.spice"), "xdut")
    assert [(device.name, device.drain, device.gate, device.source, device.bulk, device.finger_w)
            for device in devices] == [
        ("xdut.x0", "xdut.in__t0", "xdut.g__t0", "xdut.out__t0", "vss", 2.0),
        ("xdut.x1", "xdut.out__t1", "xdut.g__t1", "xdut.in__t1", "vss", 2.0),
        ("xdut.x2", "xdut.out__t2", "xdut.phi__t0", "xdut.out__t3", "vdd", 1.5)]


def test_ports_follow_the_nets_given():
    netlist = read_netlist(CASES_DIR / "one_nmos.spice")
    device = flatten(netlist, "Xdut", nets=["n1", "n2", "0", "n4"])[0]
    assert (device.name, device.drain, device.gate, device.source, device.bulk) == ("xdut.xm1", "n1", "n2", "0", "n4")


def test_unparseable_device_line_fails():
    with pytest.raises(SoaError, match=r"unparseable.spice, line 3: transistor xm1 has 3 terminals"):
        flatten(read_netlist(CASES_DIR / "unparseable.spice"))


def test_model_not_in_the_tables_fails(table):
    with pytest.raises(SoaError, match=r"xdut.xm1 .*nokit_fet.spice, line 3.: the lookup tables have no nokit_fet"):
        check("nokit_fet.spice", "gate_source_194.raw.txt", table)


@pytest.mark.parametrize("lines, words", [
    (["XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2x3"], "line 3: cannot evaluate '2x3'"),
    (["XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15"], "line 3: transistor xm1 has no W"),
    (["XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2u"], "W = 2e-06 of xm1 is not a size in um"),
    (["XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wide}"], "unknown parameter 'wide'"),
    (["XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1.5"], "not a whole number of fingers"),
    (["XM1 d g s b nosuch"], "xm1 instantiates nosuch, which is neither"),
    (["XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.15 W='2"], "an unclosed quote or brace"),
    (["M1 d g s b nmos L=0.15 W=2"], "line 3: an M card"),
])
def test_garbled_netlist_fails(tmp_path, lines, words):
    path = tmp_path / "case.spice"
    path.write_text("\n".join(["* garbled case", ".subckt cell d g s b", *lines, ".ends"]) + "\n")
    with pytest.raises(SoaError, match=re.escape(words)):
        flatten(read_netlist(path))


@pytest.mark.parametrize("text, words", [
    ("+ W=2\n", "a continuation with no card before it"),
    (".subckt a x\n.ends\n.subckt b y\n.ends\n", "the top .subckt is not clear (uninstantiated: a, b)"),
    (".subckt a x\nXM1 x x x x sky130_fd_pr__nfet_01v8 L=0.15 W=1\n", "has no .ends"),
    ("XM1 x x x x sky130_fd_pr__nfet_01v8 L=0.15 W=1\n", "stands outside any .subckt"),
    (".subckt a x\nR1 x 0 1k\n.ends\n", "no transistors under xdut (a)"),
])
def test_unusable_netlist_fails(tmp_path, text, words):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(SoaError, match=re.escape(words)):
        flatten(read_netlist(path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SoaError, match="no such netlist"):
        read_netlist(tmp_path / "absent.spice")


# ---------------------------------------------------------------------------
# raw file
# ---------------------------------------------------------------------------

def test_missing_raw_fails(table, tmp_path):
    with pytest.raises(SoaError, match="absent.raw: no such raw file"):
        check("one_nmos.spice", tmp_path / "absent.raw", table)


def test_garbled_raw_fails(table):
    with pytest.raises(SoaError, match="point 2 holds a value that is not a number"):
        check("one_nmos.spice", "garbled.raw.txt", table)


def test_raw_without_a_node_fails(table, tmp_path):
    voltages = gate_source(1.5)
    del voltages["b"]
    with pytest.raises(SoaError, match="no voltage of node b of xdut.xm1"):
        check("one_nmos.spice", write_raw(tmp_path / "case.raw", voltages), table)


def test_raw_with_nan_fails(table, tmp_path):
    voltages = gate_source(1.5)
    voltages["g"][3] = float("nan")
    with pytest.raises(SoaError, match=r"v\(g\) holds values that are not finite"):
        check("one_nmos.spice", write_raw(tmp_path / "case.raw", voltages), table)


@pytest.mark.parametrize("times", [[0.0, 1 * NS, 1 * NS, 3 * NS, 4 * NS], [0.0, 2 * NS, 1 * NS, 3 * NS, 4 * NS]])
def test_time_not_increasing_fails(table, tmp_path, times):
    with pytest.raises(SoaError, match="time axis is not finite and increasing"):
        check("one_nmos.spice", write_raw(tmp_path / "case.raw", gate_source(1.5), times), table)


@pytest.mark.parametrize("old, new, words", [
    ("Plotname: Transient Analysis", "Plotname: DC transfer characteristic", "holds no transient analysis"),
    ("Flags: real", "Flags: complex", "values are not real"),
    ("No. Variables: 5", "No. Variables: 6", "does not hold 6 variables"),
    ("No. Points: 5", "No. Points: 6", "fields in Values, expected 36"),
    ("Title:", "Heading:", "not an ngspice raw file"),
    ("\n 2\t", "\n 7\t", "point 2 is numbered '7'"),
])
def test_garbled_raw_header_fails(table, tmp_path, old, new, words):
    path = write_raw(tmp_path / "case.raw", gate_source(1.5))
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(SoaError, match=re.escape(words)):
        read_waveforms(path)


def binary_raw(path, count, points, values):
    header = (f"Title: binary case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {count}\n"
              f"No. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\ti(v1)\tcurrent\nBinary:\n")
    path.write_bytes(header.encode() + np.asarray(values, dtype="<f8").tobytes())
    return path


def test_binary_raw_is_read(tmp_path):
    waves = read_waveforms(binary_raw(tmp_path / "case.raw", 3, 2, [0.0, 0.5, 1e-3, 1e-9, 0.7, 2e-3]))
    assert list(waves.time) == [0.0, 1e-9] and list(waves.voltages) == ["a"]
    assert list(waves.voltages["a"]) == [0.5, 0.7]


@pytest.mark.parametrize("values, length", [([0.0, 0.5, 1e-3, 1e-9, 0.7], 40),
                                           ([0.0, 0.5, 1e-3, 1e-9, 0.7, 2e-3, 2e-9], 56)])
def test_binary_raw_of_the_wrong_length_fails(tmp_path, values, length):
    with pytest.raises(SoaError, match=f"{length} data bytes, expected 48"):
        read_waveforms(binary_raw(tmp_path / "case.raw", 3, 2, values))


def test_ground_nodes_need_no_vector(table, tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text(".subckt cell d g\nXM1 d g gnd 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2\n.ends\n")
    raw = write_raw(tmp_path / "case.raw", {"d": [0.0, -0.31], "g": [0.0, 0.0]}, times=[0.0, NS])
    result = check_soa(netlist, raw, "xdut", table)
    assert [(item.device, item.rule, round(item.value, 6)) for item in result.violations] == [
        ("xdut.xm1", "drain junction", 0.31)]


# ---------------------------------------------------------------------------
# thresholds
# ---------------------------------------------------------------------------

def fake_table(keys):
    return SimpleNamespace(devices=keys, arrays={"polarity": np.array(["p"] * len(keys))})


def device(model="pfet_01v8", l=0.35, finger_w=2.0):
    return Device("xdut.xm1", model, "d", "g", "s", "b", l, finger_w, "case.spice, line 3")


@pytest.mark.parametrize("drawn, used", [(0.15, 0.15), (0.3, 0.15), (0.35, 0.35), (1.0, 0.35)])
def test_table_length_is_the_longest_not_above_the_drawn(drawn, used):
    entry = table_device(fake_table(["pfet_01v8@0.15", "pfet_01v8@0.35", "nfet_01v8@0.15"]), device(l=drawn))
    assert (entry.model, entry.l, entry.polarity) == ("pfet_01v8", used, "p")


def test_drawn_length_below_every_table_length_fails():
    with pytest.raises(SoaError, match="drawn L = 0.15 um is below the shortest tabulated pfet_01v8_lvt"):
        table_device(fake_table(["pfet_01v8_lvt@0.35"]), device("pfet_01v8_lvt", 0.15))


@pytest.mark.parametrize("finger_w, low, high, fraction", [
    (1.75, 1.5, 2.0, 0.5), (0.42, 1.5, 1.5, 0.0), (5.0, 3.0, 3.0, 0.0), (2.0, 2.0, 2.0, 0.0)])
def test_threshold_width_is_clipped_and_interpolated(table, finger_w, low, high, fraction):
    vsb = np.array([0.0, 0.6, 2.0])
    entry = table_device(table, device(finger_w=finger_w))
    expected = [(1 - fraction) * table.threshold("pfet_01v8", 0.35, low, min(value, 1.2))
                + fraction * table.threshold("pfet_01v8", 0.35, high, min(value, 1.2)) for value in vsb]
    assert threshold(table, device(finger_w=finger_w), entry, vsb) == pytest.approx(expected)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def pwl(deck, source):
    """Times and values of a source's PWL, or a constant, from the filled deck."""
    joined = deck.replace("\n+", " ")
    fields = re.search(rf"^{source}\s+\S+\s+0\s+(.*)$", joined, re.MULTILINE).group(1)
    match = re.fullmatch(r"PWL\((.*)\)", fields.strip())
    if not match:
        return [0.0], [float(fields)]
    numbers = [float(text[:-1]) * 1e-9 if text.endswith("n") else float(text) for text in match.group(1).split()]
    return numbers[0::2], numbers[1::2]


def level(deck, source, moment):
    times, values = pwl(deck, source)
    return float(np.interp(moment, times, values)) if len(times) > 1 else values[0]


@pytest.fixture(scope="module")
def deck():
    return soa_deck(Corner("ss_cold", "ss", 1.2, -40), "mux4.spice", "kit.lib", "soa.raw")


def test_deck_is_filled_for_the_corner(deck):
    assert "{" not in deck and "}" not in deck
    assert ".lib kit.lib ss\n" in deck and ".option temp=-40\n" in deck and ".include mux4.spice\n" in deck
    assert "set num_threads=1\n" in deck
    assert "tran 1e-09 1.57e-06 0 1e-09\n" in deck and "write soa.raw\n" in deck
    assert ".option reltol=1e-4 trtol=1 klu\n" in deck
    assert re.search(r"^Xdut\s+" + r"\s+".join(PORTS) + r"\s+mux4$", deck, re.MULTILINE)
    assert re.search(r"^Chold\s+out\s+vss\s+2e-12$", deck, re.MULTILINE)


def test_every_enable_starts_low_for_100_ns(deck):
    for source in ("Ven0", "Ven1", "Ven2", "Ven3", "Vrel"):
        times, values = pwl(deck, source)
        assert all(value == 0 for moment, value in zip(times, values) if moment <= 100 * NS)


@pytest.mark.parametrize("moment, high", [(99, None), (100.2, "en0"), (300.2, None), (350.2, "en1"), (550.2, None),
                                          (600.2, "en0"), (800.2, None), (900.2, "en0"), (1100.2, None),
                                          (1150.2, "en2"), (1250.2, None), (1300.2, "en1"), (1400.2, None),
                                          (1450, None), (1470.2, "en2"), (1520.2, None)])
def test_sequence_turns_one_channel_on_at_a_time(deck, moment, high):
    enabled = [name for name in ("en0", "en1", "en2", "en3") if level(deck, "V" + name, moment * NS) == 1.2]
    assert enabled == ([high] if high else [])


def edges(deck, source):
    """Start and length of each change of a source's PWL."""
    times, values = pwl(deck, source)
    return [(earlier, later - earlier) for earlier, later, low, high in zip(times, times[1:], values, values[1:])
            if low != high]


@pytest.mark.parametrize("source, count", [("Ven0", 6), ("Ven1", 4), ("Ven2", 4), ("Vrel", 2)])
def test_edges_take_0_2_ns(deck, source, count):
    assert [length for start, length in edges(deck, source)] == pytest.approx([0.2 * NS] * count)


def test_inputs_follow_the_sequence(deck):
    assert [level(deck, "Vin0", moment * NS) for moment in (800, 880, 1450)] == [0.0, 1.2, 1.2]
    assert [level(deck, source, 0.0) for source in ("Vin1", "Vin2", "Vin3")] == [1.2, 0.0, 0.6]


def test_out_is_driven_to_both_rails_while_channel_0_holds_1_2_v(deck):
    # channel 0 last turns off at 1100 ns; channel 1 also turns on again from its own hold at 1.2 V
    driven = [(name, level(deck, "Vin" + name[-1], moment * NS)) for moment in (1200, 1350)
              for name in ("en0", "en1", "en2", "en3") if level(deck, "V" + name, moment * NS) == 1.2]
    assert driven == [("en2", 0.0), ("en1", 1.2)]
    assert level(deck, "Vin1", 550 * NS) == 1.2

    # the dummy's gate of the last channel used is boosted about 20 ns after its turn-off at sf_cold
    last = max(start + length for source in ("Ven0", "Ven1", "Ven2") for start, length in edges(deck, source))
    assert soa.STOP_S - last > 40 * NS


def test_rel_releases_a_held_channel_with_every_enable_low(deck):
    # channel 1 last turns off at 1400 ns, and its lift ends within 30 ns at ss_cold
    assert [level(deck, "Vrel", moment * NS) for moment in (1439, 1450, 1461)] == [0.0, 1.2, 0.0]
    assert not [name for name in ("en0", "en1", "en2", "en3") for moment in (1430, 1450, 1465)
                if level(deck, "V" + name, moment * NS) == 1.2]
    assert level(deck, "Vin1", 1350 * NS) == 1.2 and level(deck, "Vin2", 1500 * NS) == 0.0
    assert edges(deck, "Ven1")[-1][0] + 30 * NS < edges(deck, "Vrel")[0][0]


# ---------------------------------------------------------------------------
# the bench at tt on a stand-in multiplexer
# ---------------------------------------------------------------------------
# One ngspice run, one thread.

RUN_COUNT = 1


@pytest.fixture(scope="module")
def stub_run(tmp_path_factory):
    runs = []

    def counted(*args, **kwargs):
        runs.append(args)
        assert len(runs) <= RUN_COUNT, f"more than {RUN_COUNT} ngspice runs"
        return original(*args, **kwargs)

    original = soa.run_ngspice
    folder = tmp_path_factory.mktemp("soa_tt")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(soa, "run_ngspice", counted)
        result = run_soa(TT, CASES_DIR / "mux4_stub.spice", folder, lut=SMALL)
    assert len(runs) == RUN_COUNT
    return result, folder


def test_stub_passes_at_tt(stub_run):
    result, folder = stub_run
    print(summary_line(result))
    assert result.passed and result.devices == 16 and len(result.findings) == 16 * len(RULES)
    assert result.points > soa.STOP_S / soa.MAX_STEP_S
    assert (folder / "soa.report").read_text().rstrip().endswith(summary_line(result))


def test_stub_stresses_match_the_sequence(stub_run):
    # channel 1 off, holding in1 at vdd against the output at 0 V
    result = stub_run[0]
    held = finding(result, "xdut.xch1.xn", "drain-source")
    assert held.value == pytest.approx(1.2, abs=0.01)
    assert not any(start * NS <= held.time <= end * NS for start, end in ((350, 550.2), (1300, 1400.2)))

    # the inverters' outputs overshoot the rails on the 0.2 ns edges
    assert 1.2 < result.worst("drain-source").value < 1.5


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was run")
    monkeypatch.setattr(soa, "run_ngspice", refuse)


def test_ports_out_of_order_fail_before_the_run(tmp_path, no_ngspice):
    text = (CASES_DIR / "mux4_stub.spice").read_text()
    swapped = tmp_path / "mux4_swapped.spice"
    swapped.write_text(text.replace(".subckt mux4 in0 in1 in2 in3 out", ".subckt mux4 in1 in0 in2 in3 out"))
    with pytest.raises(SoaError, match="the bench wires in0 in1"):
        run_soa(TT, swapped, tmp_path / "tt", lut=SMALL)


def test_missing_table_fails_before_the_run(tmp_path, no_ngspice):
    with pytest.raises(LutError, match="no such table"):
        run_soa(TT, CASES_DIR / "mux4_stub.spice", tmp_path / "tt", lut=tmp_path)


# ---------------------------------------------------------------------------
# every corner
# ---------------------------------------------------------------------------

def fake_bench(table, raws):
    def bench(corner, netlist, folder, lut):
        if raws[corner.name] is None:
            raise SoaError("ngspice exited with 1")
        result = check("one_nmos.spice", raws[corner.name], table)
        result.corner = corner.name
        return result
    return bench


@pytest.mark.parametrize("raws, passes, words, worst", [
    ({"tt": "gate_source_194.raw.txt", "fs_hot": "gate_bulk_on.raw.txt"}, True, "overall: pass", "tt"),
    ({"tt": "gate_source_194.raw.txt", "fs_hot": "gate_source_196.raw.txt"}, False, "fs_hot: FAIL, 1 violations",
     "fs_hot"),
    ({"tt": None, "fs_hot": "gate_source_194.raw.txt"}, False, "tt: ERROR, SoaError: ngspice exited with 1",
     "fs_hot"),
])
def test_corners_are_summarised(table, tmp_path, raws, passes, words, worst):
    lines = []
    netlist = shutil.copyfile(CASES_DIR / "one_nmos.spice", tmp_path / "one_nmos.spice")
    passed = check_corners([TT, FS], netlist, tmp_path / "runs", SMALL, workers=1,
                           bench=fake_bench(table, raws), log=lines.append)
    report = (tmp_path / "runs" / "report.txt").read_text()
    assert passed == passes
    assert words in report and words in "\n".join(lines)
    assert re.search(rf"^{worst}\s+xdut.xm1\s+nfet_01v8_lvt\s+gate-source\s", report, re.MULTILINE)


def test_corners_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(SoaError, match="no such netlist"):
        check_corners([TT], tmp_path / "absent.spice", tmp_path / "runs", SMALL)


# ---------------------------------------------------------------------------
# command
# ---------------------------------------------------------------------------

def command(*args):
    return subprocess.run([sys.executable, "-m", "hydrant.soa", *args], cwd=REPO, capture_output=True, text=True)


@pytest.mark.parametrize("raw, status, words", [
    ("gate_source_194.raw.txt", 0, "tt: pass, 0 violations in 6 checks of 1 devices"),
    ("gate_source_196.raw.txt", 1, "tt: FAIL, 1 violations in 6 checks of 1 devices"),
])
def test_command_exit_status_follows_the_check(raw, status, words):
    result = command("--netlist", str(CASES_DIR / "one_nmos.spice"), "--raw", str(CASES_DIR / raw),
                     "--top", "xdut", "--corner", "tt", "--lut", str(SMALL))
    assert result.returncode == status, result.stderr
    assert words in result.stdout


@pytest.mark.parametrize("args, words", [
    (["--raw", "absent.raw", "--corner", "tt"], "absent.raw: no such raw file"),
    (["--raw", str(CASES_DIR / "gate_source_194.raw.txt"), "--corner", "nocorner"], "unknown corner 'nocorner'"),
])
def test_command_errors_fail(args, words):
    result = command("--netlist", str(CASES_DIR / "one_nmos.spice"), "--lut", str(SMALL), *args)
    assert result.returncode == soa.EXIT_ERROR
    assert words in result.stderr


@pytest.mark.parametrize("args", [["--all-corners", "--raw", "x.raw"], ["--raw", "x.raw"], []])
def test_command_usage_errors_fail(args):
    result = command(*args)
    assert result.returncode == 2 and "usage:" in result.stderr
