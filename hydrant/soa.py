# ---------------------------------------------------------------------------
# soa.py : safe-operating-area check of a transient run
# ---------------------------------------------------------------------------

import argparse
import ast
import math
import operator
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from hydrant import HydrantError
from hydrant.corners import LIMITS, load_corners
from hydrant.kit import load_kit
from hydrant.lut import LutError, load_table
from hydrant.raw import RawError, read_raw
from hydrant.spice import run_ngspice

TEMPLATE = Path(__file__).resolve().parent / "templates" / "soa_mux4.sp"
KIT      = "sky130"
LUT      = "build/lut"
NETLIST  = "build/extracted/mux4.spice"
RUNS     = "build/soa"
REPORT   = "report.txt"
RAW      = "soa.raw"
TOP      = "xdut"
BLOCK    = "mux4"
PORTS    = ("in0", "in1", "in2", "in3", "out", "en0", "en1", "en2", "en3", "rel", "vdd", "vss")

CHOLD_F    = 2e-12
STOP_S     = 1570e-9

# With reltol 1e-4 and trtol 1 (in the template), a 1 ns maximum step gave
# every rule's worst within 2 mV of a 0.05 ns run at ss_cold and tt, the
# cascode's 1.741 against 1.743 V at ss_cold, in a seventh of the time. The
# 0.2 ns step at the default tolerances read that peak 14 mV low.
MAX_STEP_S = 1e-9

EXIT_VIOLATION = 1
EXIT_ERROR     = 2


class SoaError(HydrantError):
    pass


# ---------------------------------------------------------------------------
# rules
# ---------------------------------------------------------------------------

OXIDE_V    = 1.95
JUNCTION_V = 0.3

RULES = {
    "gate-source":     OXIDE_V,
    "gate-drain":      OXIDE_V,
    "drain-source":    OXIDE_V,
    "gate-bulk off":   OXIDE_V,
    "source junction": JUNCTION_V,
    "drain junction":  JUNCTION_V,
}


# ---------------------------------------------------------------------------
# expressions
# ---------------------------------------------------------------------------

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*(?![\w.])")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}
FUNCTIONS = {"int": lambda value: float(int(value)), "abs": abs, "min": min, "max": max, "sqrt": math.sqrt}


def _scaled(match):
    return repr(float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0))


def _value(node, scope):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in scope:
            raise SoaError(f"unknown parameter '{node.id}'")
        return scope[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.left, scope), _value(node.right, scope))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _value(node.operand, scope)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
            and not node.keywords:
        return float(FUNCTIONS[node.func.id](*(_value(argument, scope) for argument in node.args)))
    raise SoaError("not a number or an arithmetic expression")


def evaluate(text, scope, where):
    """A parameter value: a SPICE number, or an expression in braces or quotes."""
    expression = text.strip().lower()
    if len(expression) >= 2 and (expression[0], expression[-1]) in (("{", "}"), ("'", "'"), ('"', '"')):
        expression = expression[1:-1]
    expression = NUMBER.sub(_scaled, expression).replace("^", "**")
    try:
        value = _value(ast.parse(expression, mode="eval").body, scope)
    except SoaError as error:
        raise SoaError(f"{where}: cannot evaluate '{text}': {error}") from None
    except (SyntaxError, ValueError, TypeError, ArithmeticError):
        raise SoaError(f"{where}: cannot evaluate '{text}'") from None
    if not math.isfinite(value):
        raise SoaError(f"{where}: '{text}' is not finite")
    return value


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------

KIT_PREFIX     = "sky130_fd_pr__"
GROUNDS        = ("0", "gnd")
INLINE_COMMENT = re.compile(r"(^|\s)[$;].*$")
EQUALS         = re.compile(r"\s*=\s*")


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    where: str
    params: list = field(default_factory=list)
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    subckts: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)

    def subckt(self, name):
        try:
            return self.subckts[name.lower()]
        except KeyError:
            raise SoaError(f"{self.path}: no .subckt {name}") from None


def logical_lines(path):
    """(line number, text) of each card, continuations joined and comments dropped."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise SoaError(f"{path}: no such netlist") from None
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = INLINE_COMMENT.sub("", line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not cards:
                raise SoaError(f"{path}, line {number}: a continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line))
    return cards


def split_card(text, where):
    """Whitespace-separated fields, keeping quoted and braced expressions whole."""
    fields, current, depth, quote = [], "", 0, None
    for char in EQUALS.sub("=", text):
        if quote:
            current += char
            quote = None if char == quote else quote
        elif char in "'\"":
            current += char
            quote = char
        elif char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            depth += (char == "{") - (char == "}")
            if depth < 0:
                raise SoaError(f"{where}: a '}}' with no '{{' before it")
            current += char
    if quote or depth:
        raise SoaError(f"{where}: an unclosed quote or brace")
    if current:
        fields.append(current)
    return fields


def split_params(fields, where):
    """Fields before the first key=value, and the key=value pairs after it."""
    fields = [item for item in fields if item.lower() != "params:"]
    positional, params = [], {}
    for item in fields:
        if "=" in item:
            key, _, value = item.partition("=")
            if not key or not value:
                raise SoaError(f"{where}: '{item}' is not a key=value parameter")
            params[key.lower()] = value
        elif params:
            raise SoaError(f"{where}: '{item}' follows the parameters")
        else:
            positional.append(item.lower())
    return positional, params


def read_netlist(path, netlist=None, depth=0):
    """The .subckt blocks, global parameters and global nodes of a netlist and its includes."""
    path = Path(path)
    netlist = netlist or Netlist(path)
    if depth > 10:
        raise SoaError(f"{path}: includes nested more than 10 deep")
    current = None
    skipping = False
    for number, text in logical_lines(path):
        where = f"{path}, line {number}"
        lowered = text.lower()
        card = lowered.split()[0]

        # control blocks and the end
        if skipping:
            skipping = card != ".endc"
            continue
        if card == ".control":
            skipping = True
            continue
        if card == ".end":
            break

        # dot cards
        if card == ".subckt":
            if current is not None:
                raise SoaError(f"{where}: .subckt inside .subckt {current.name}")
            ports, defaults = split_params(split_card(text, where)[1:], where)
            if not ports:
                raise SoaError(f"{where}: .subckt without a name")
            name = ports.pop(0)
            if name in netlist.subckts:
                raise SoaError(f"{where}: a second .subckt {name}")
            current = Subckt(name, ports, defaults, where)
            netlist.subckts[name] = current
        elif card == ".ends":
            if current is None:
                raise SoaError(f"{where}: .ends with no .subckt open")
            current = None
        elif card == ".param":
            positional, params = split_params(split_card(text, where)[1:], where)
            if positional or not params:
                raise SoaError(f"{where}: not a list of key=value parameters")
            if current is not None:
                current.params.extend(params.items())
            else:
                for key, value in params.items():
                    netlist.params[key] = evaluate(value, netlist.params, where)
        elif card in (".include", ".inc"):
            fields = split_card(text, where)
            if len(fields) != 2:
                raise SoaError(f"{where}: .include takes one file")
            included = Path(fields[1].strip("'\""))
            read_netlist(included if included.is_absolute() else path.parent / included, netlist, depth + 1)
        elif card == ".global":
            netlist.globals.update(node.lower() for node in text.split()[1:])
        elif card.startswith("."):
            continue

        # elements
        elif card[0] == "x":
            positional, params = split_params(split_card(text, where), where)
            if len(positional) < 3:
                raise SoaError(f"{where}: an instance needs a name, nodes and a subckt: '{text}'")
            if current is None:
                raise SoaError(f"{where}: {positional[0]} stands outside any .subckt")
            current.elements.append(Element(positional[0], positional[1:-1], positional[-1], params, where))
        elif card[0] == "m":
            raise SoaError(f"{where}: an M card; the kit's transistors are X instances of its subckts")
    if current is not None and depth == 0:
        raise SoaError(f"{current.where}: .subckt {current.name} has no .ends")
    return netlist


def root_subckt(netlist):
    """The only .subckt that no other one instantiates."""
    used = {element.model for subckt in netlist.subckts.values() for element in subckt.elements}
    roots = [name for name in netlist.subckts if name not in used]
    if len(roots) != 1:
        listed = ", ".join(roots) or "none"
        raise SoaError(f"{netlist.path}: the top .subckt is not clear (uninstantiated: {listed}); name it")
    return roots[0]


# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------

class Device(NamedTuple):
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    l: float
    finger_w: float
    where: str


def _subckt_scope(netlist, subckt, overrides, where):
    scope = dict(netlist.params)
    for key, value in subckt.defaults.items():
        scope[key] = evaluate(value, netlist.params, subckt.where)
    scope.update(overrides)
    for key, value in subckt.params:
        scope[key] = evaluate(value, scope, where)
    return scope


def _device(element, name, nodes, scope):
    where = element.where
    if len(nodes) != 4:
        raise SoaError(f"{where}: transistor {element.name} has {len(nodes)} terminals where d g s b are expected")
    values = {}
    for key in ("w", "l"):
        if key not in element.params:
            raise SoaError(f"{where}: transistor {element.name} has no {key.upper()}")
        values[key] = evaluate(element.params[key], scope, where)
        # a length in metres would pass for a tiny length in um
        if not 0.01 <= values[key] <= 1000:
            raise SoaError(f"{where}: {key.upper()} = {values[key]:g} of {element.name} is not a size in um")
    fingers = evaluate(element.params.get("nf", "1"), scope, where)
    if fingers < 1 or fingers != int(fingers):
        raise SoaError(f"{where}: nf = {fingers:g} of {element.name} is not a whole number of fingers")
    model = element.model[len(KIT_PREFIX):] if element.model.startswith(KIT_PREFIX) else element.model
    return Device(name, model, *nodes, values["l"], values["w"] / fingers, where)


def _expand(netlist, subckt, path, nets, scope, stack, devices):
    for element in subckt.elements:
        name = f"{path}.{element.name}"
        nodes = [nets.get(node) or (node if node in GROUNDS or node in netlist.globals else f"{path}.{node}")
                 for node in element.nodes]
        if element.model in netlist.subckts:
            child = netlist.subckts[element.model]
            if child.name in stack:
                raise SoaError(f"{element.where}: .subckt {child.name} instantiates itself")
            if len(nodes) != len(child.ports):
                raise SoaError(f"{element.where}: {element.name} has {len(nodes)} nodes for the "
                               f"{len(child.ports)} ports of {child.name}")
            overrides = {key: evaluate(value, scope, element.where) for key, value in element.params.items()}
            child_scope = _subckt_scope(netlist, child, overrides, element.where)
            _expand(netlist, child, name, dict(zip(child.ports, nodes)), child_scope, stack + (child.name,), devices)
        elif "fet" in element.model:
            devices.append(_device(element, name, nodes, scope))
        elif not element.model.startswith(KIT_PREFIX):
            raise SoaError(f"{element.where}: {element.name} instantiates {element.model}, which is neither "
                           f"a .subckt of the netlist nor a kit device")


def flatten(netlist, top=TOP, block=None, nets=None):
    """Every transistor under the top instance, with node names as ngspice gives them.

    The top instance's ports connect to bench nets of the same names, or to nets in port order.
    """
    subckt = netlist.subckt(block or root_subckt(netlist))
    nets = [net.lower() for net in (nets or subckt.ports)]
    if len(nets) != len(subckt.ports):
        raise SoaError(f"{len(nets)} bench nets for the {len(subckt.ports)} ports of {subckt.name}")
    devices = []
    scope = _subckt_scope(netlist, subckt, {}, subckt.where)
    _expand(netlist, subckt, top.lower(), dict(zip(subckt.ports, nets)), scope, (subckt.name,), devices)
    if not devices:
        raise SoaError(f"{netlist.path}: no transistors under {top} ({subckt.name})")
    return devices


# ---------------------------------------------------------------------------
# raw file
# ---------------------------------------------------------------------------

class Waveforms(NamedTuple):
    path: Path
    time: np.ndarray
    voltages: dict


def read_waveforms(path):
    """Node voltages of an ngspice transient raw file, binary or ASCII, real values only."""
    try:
        raw = read_raw(path, plot="Transient Analysis")
    except RawError as error:
        raise SoaError(str(error)) from None
    if len(raw.values) < 2 or raw.names[0] != "time":
        raise SoaError(f"{raw.path}: no time axis of two or more points")
    times = raw.values[:, 0]
    if not np.all(np.isfinite(times)) or not np.all(np.diff(times) > 0):
        raise SoaError(f"{raw.path}: the time axis is not finite and increasing")
    voltages = {}
    for column, (name, kind) in enumerate(zip(raw.names, raw.kinds)):
        if kind != "voltage":
            continue
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        values = raw.values[:, column]
        if not np.all(np.isfinite(values)):
            raise SoaError(f"{raw.path}: v({name}) holds values that are not finite")
        voltages[name] = values
    return Waveforms(raw.path, times, voltages)


def node_voltage(waves, node, device):
    if node in GROUNDS:
        return np.zeros_like(waves.time)
    try:
        return waves.voltages[node]
    except KeyError:
        raise SoaError(f"{waves.path}: no voltage of node {node} of {device.name} ({device.where}); "
                       f"the bench must save every node") from None


# ---------------------------------------------------------------------------
# thresholds
# ---------------------------------------------------------------------------

class TableDevice(NamedTuple):
    model: str
    l: float
    polarity: str


def table_device(table, device):
    """The table's entry for a device: its model at the longest tabulated length not above the drawn one."""
    keys = [key.split("@") for key in table.devices]
    lengths = sorted(float(length) for model, length in keys if model == device.model)
    where = f"{device.name} ({device.where})"
    if not lengths:
        models = ", ".join(sorted({model for model, length in keys}))
        raise SoaError(f"{where}: the lookup tables have no {device.model} (they hold {models})")
    usable = [length for length in lengths if length <= device.l + 1e-6]
    if not usable:
        raise SoaError(f"{where}: drawn L = {device.l:g} um is below the shortest tabulated "
                       f"{device.model}, L = {lengths[0]:g} um")
    l = usable[-1]
    index = table.devices.index(f"{device.model}@{l:g}")
    return TableDevice(device.model, l, str(table.arrays["polarity"][index]))


def threshold(table, device, entry, vsb):
    # Approximation: the tabulated length at or below the drawn one, the finger
    # width clipped to the table and interpolated, |Vsb| clipped to 0 to 1.2 V.
    widths = np.sort(np.asarray(table.finger_w, dtype=float))
    width = float(np.clip(device.finger_w, widths[0], widths[-1]))
    vsb = np.clip(vsb, table.vsb[0], table.vsb[-1])
    upper = int(np.searchsorted(widths, width - 1e-6))
    try:
        high = table.threshold(entry.model, entry.l, float(widths[upper]), vsb)
        if abs(widths[upper] - width) < 1e-6:
            return high
        low = table.threshold(entry.model, entry.l, float(widths[upper - 1]), vsb)
    except LutError as error:
        raise SoaError(f"{device.name} ({device.where}): {error}") from None
    fraction = (width - widths[upper - 1]) / (widths[upper] - widths[upper - 1])
    return low + fraction * (high - low)


# ---------------------------------------------------------------------------
# check
# ---------------------------------------------------------------------------

class Finding(NamedTuple):
    device: str
    model: str
    rule: str
    value: float
    time: float
    limit: float

    @property
    def applies(self):
        return not math.isnan(self.value)

    @property
    def passed(self):
        return not self.applies or self.value <= self.limit


@dataclass
class Result:
    corner: str
    top: str
    block: str
    devices: int
    points: int
    findings: list
    seconds: float = 0.0

    @property
    def violations(self):
        return [finding for finding in self.findings if not finding.passed]

    @property
    def passed(self):
        return not self.violations

    def worst(self, rule):
        """The finding of a rule with the highest value; the first one wins a tie."""
        best = None
        for finding in self.findings:
            if finding.rule == rule and finding.applies and (best is None or finding.value > best.value):
                best = finding
        return best


def stresses(device, entry, waves, table):
    """Each rule's (times, values); gate-bulk only while the channel is off."""
    drain, gate, source, bulk = (node_voltage(waves, node, device)
                                 for node in (device.drain, device.gate, device.source, device.bulk))
    if entry.polarity == "n":
        low = np.minimum(drain, source)
        vsb, drive = low - bulk, gate - low
        source_junction, drain_junction = bulk - source, bulk - drain
    else:
        high = np.maximum(drain, source)
        vsb, drive = bulk - high, high - gate
        source_junction, drain_junction = source - bulk, drain - bulk
    margin = drive - threshold(table, device, entry, np.abs(vsb))
    gate_bulk = np.abs(gate - bulk)
    return {
        "gate-source":     (waves.time, np.abs(gate - source)),
        "gate-drain":      (waves.time, np.abs(gate - drain)),
        "drain-source":    (waves.time, np.abs(drain - source)),
        "gate-bulk off":   off_values(waves.time, gate_bulk, margin),
        "source junction": (waves.time, source_junction),
        "drain junction":  (waves.time, drain_junction),
    }


def off_values(times, values, margin):
    """Times and values while the channel is off, with each crossing of the threshold added.

    The stress at the crossing is interpolated between the two samples, since
    the gate-bulk peak of a turn-off lies at the crossing and a sample may fall
    well past it.
    """
    off = margin < 0
    crossing = np.nonzero(off[:-1] != off[1:])[0]
    fraction = margin[crossing] / (margin[crossing] - margin[crossing + 1])
    at = times[crossing] + fraction * (times[crossing + 1] - times[crossing])
    value = values[crossing] + fraction * (values[crossing + 1] - values[crossing])
    return np.concatenate([times[off], at]), np.concatenate([values[off], value])


def check_devices(devices, waves, table):
    entries = [table_device(table, device) for device in devices]
    findings = []
    for device, entry in zip(devices, entries):
        for rule, (times, values) in stresses(device, entry, waves, table).items():
            if len(values) == 0:
                findings.append(Finding(device.name, device.model, rule, math.nan, math.nan, RULES[rule]))
                continue
            index = int(np.argmax(values))
            findings.append(Finding(device.name, device.model, rule, float(values[index]),
                                    float(times[index]), RULES[rule]))
    return findings


def check_soa(netlist, raw, top, table, block=None, nets=None):
    """Checks every transistor under the top instance against the rules over a transient run."""
    parsed = read_netlist(netlist)
    block = block or root_subckt(parsed)
    devices = flatten(parsed, top, block, nets)
    for device in devices:
        table_device(table, device)
    waves = read_waveforms(raw)
    return Result(table.corner, top, block, len(devices), len(waves.time), check_devices(devices, waves, table))


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def verdict(finding):
    if not finding.applies:
        return "pass (never off)"
    return "pass" if finding.passed else "FAIL"


def finding_row(finding, corner=None):
    value = f"{finding.value:8.3f}" if finding.applies else f"{'-':>8}"
    at = f"{finding.time * 1e9:9.2f}" if finding.applies else f"{'-':>9}"
    lead = f"{corner:<8} " if corner else ""
    return (f"{lead}{finding.device:<36} {finding.model:<14} {finding.rule:<16} {value} {at} "
            f"{finding.limit:6.2f}  {verdict(finding)}")


def header_row(corner=False):
    lead = f"{'corner':<8} " if corner else ""
    return f"{lead}{'device':<36} {'model':<14} {'rule':<16} {'worst V':>8} {'at ns':>9} {'limit':>6}  verdict"


def summary_line(result):
    text = (f"{result.corner}: {'pass' if result.passed else 'FAIL'}, {len(result.violations)} violations "
            f"in {len(result.findings)} checks of {result.devices} devices")
    if not result.passed:
        worst = max(result.violations, key=lambda finding: finding.value - finding.limit)
        text += (f"; worst {worst.rule} {worst.value:.3f} V at {worst.device}, "
                 f"{worst.time * 1e9:.2f} ns")
    return text


def format_report(result):
    lines = [f"SOA check of {result.top} ({result.block}) at corner {result.corner}: "
             f"{result.devices} devices, {result.points} time points", "", header_row()]
    lines += [finding_row(finding) for finding in result.findings]
    lines += ["", "worst per rule", header_row()]
    lines += [finding_row(result.worst(rule)) for rule in RULES if result.worst(rule)]
    lines += ["", summary_line(result)]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------

def spice_number(value):
    return f"{value:.9g}"


def soa_deck(corner, netlist, lib, raw=RAW, max_step=MAX_STEP_S):
    return TEMPLATE.read_text().format(
        lib=lib, process=corner.process, temp=spice_number(corner.temp), vdd=spice_number(corner.vdd),
        mid=spice_number(corner.vdd / 2), netlist=netlist, chold=spice_number(CHOLD_F),
        stop=spice_number(STOP_S), max_step=spice_number(max_step),
        raw=raw)


def run_soa(corner, netlist, folder, lut=LUT, lib=None, max_step=MAX_STEP_S):
    """Runs the switching sequence at one corner in its own folder and checks it."""
    started = time.monotonic()
    netlist = Path(netlist).resolve()
    parsed = read_netlist(netlist)
    if parsed.subckt(BLOCK).ports != list(PORTS):
        raise SoaError(f"{netlist}: .subckt {BLOCK} has ports {' '.join(parsed.subckt(BLOCK).ports)}, "
                       f"the bench wires {' '.join(PORTS)}")

    # a missing table or model fails here, before the run
    table = load_table(lut, corner.name, [corner])
    devices = flatten(parsed, TOP, BLOCK)
    for device in devices:
        table_device(table, device)

    # a raw file left by an earlier run would pass for this one's
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW).unlink(missing_ok=True)

    run_ngspice(soa_deck(corner, netlist, lib or load_kit(KIT).spice_lib, RAW, max_step), folder, "soa")
    waves = read_waveforms(folder / RAW)
    result = Result(corner.name, TOP, BLOCK, len(devices), len(waves.time), check_devices(devices, waves, table))
    result.seconds = time.monotonic() - started
    (folder / "soa.report").write_text(format_report(result))
    return result


# ---------------------------------------------------------------------------
# every corner
# ---------------------------------------------------------------------------

def worker_count(corners):
    return max(1, min(len(corners), len(os.sched_getaffinity(0))))


def run_corners(corners, netlist, runs, lut=LUT, workers=None, bench=run_soa, log=print):
    """Results and errors by corner name; every corner runs, whatever the others do."""
    results, errors = {}, {}
    workers = workers or worker_count(corners)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(bench, corner, netlist, Path(runs) / corner.name, lut): corner for corner in corners}
        for done, future in enumerate(as_completed(futures), start=1):
            corner = futures[future]
            try:
                results[corner.name] = future.result()
            except Exception as error:
                errors[corner.name] = f"{type(error).__name__}: {error}"
                log(f"[{done}/{len(corners)}] {corner.name}: ERROR, {errors[corner.name]}")
            else:
                result = results[corner.name]
                log(f"[{done}/{len(corners)}] {summary_line(result)} ({result.seconds:.1f} s)")
    order = [corner.name for corner in corners]
    return ({name: results[name] for name in order if name in results},
            {name: errors[name] for name in order if name in errors})


def worst_over_corners(results, rule):
    """(corner, finding) of the highest value of a rule; the first corner wins a tie."""
    best = None
    for name, result in results.items():
        finding = result.worst(rule)
        if finding and (best is None or finding.value > best[1].value):
            best = (name, finding)
    return best


def overall_line(results, errors):
    failed = sum(not result.passed for result in results.values())
    verdict_text = "pass" if not failed and not errors else "FAIL"
    return (f"overall: {verdict_text}, {failed} corners with violations and {len(errors)} in error, "
            f"of {len(results) + len(errors)}")


def corners_report(names, results, errors):
    """Summaries, worst per rule and violations, as sections of lines."""
    summaries = [f"{summary_line(results[name])} ({results[name].seconds:.1f} s)" if name in results
                 else f"{name}: ERROR, {errors[name]}" for name in names]
    worst = ["worst per rule over the corners", header_row(corner=True)]
    for rule in RULES:
        found = worst_over_corners(results, rule)
        if found:
            worst.append(finding_row(found[1], found[0]))
    violations = [finding_row(finding, name) for name, result in results.items() for finding in result.violations]
    if violations:
        violations = ["violations", header_row(corner=True)] + violations
    return {"summaries": summaries, "worst": worst, "violations": violations,
            "overall": [overall_line(results, errors)]}


def check_corners(corners, netlist, runs, lut=LUT, workers=None, bench=run_soa, log=print):
    """Runs every corner, prints the summaries and writes runs/report.txt; True if all pass."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SoaError(f"{netlist}: no such netlist")

    # every corner reads one copy, since signoff extract rewrites the netlist in place
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    snapshot = runs / netlist.name
    if netlist.resolve() != snapshot.resolve():
        shutil.copyfile(netlist, snapshot)

    workers = workers or worker_count(corners)
    log(f"SOA check of {netlist} at {len(corners)} corners, {workers} at a time")
    results, errors = run_corners(corners, snapshot, runs, lut, workers, bench, log)

    sections = corners_report([corner.name for corner in corners], results, errors)
    title = f"SOA check of {netlist} at {len(corners)} corners, written by python -m hydrant.soa --all-corners"
    text = "\n\n".join("\n".join(lines) for lines in [[title]] + [lines for lines in sections.values() if lines])
    (runs / REPORT).write_text(text + "\n")
    for name in ("summaries", "worst", "overall"):
        log("")
        log("\n".join(sections[name]))
    log(f"wrote {runs / REPORT}")
    return not errors and all(result.passed for result in results.values())


# ---------------------------------------------------------------------------
# command
# ---------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(prog="python -m hydrant.soa",
                                     description="safe-operating-area check of the multiplexer's transistors")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--raw", help="ngspice raw file of the transient, every node saved")
    parser.add_argument("--top", default=TOP, help="instance of the block in the bench")
    parser.add_argument("--block", help="subckt of the top instance (default: the netlist's top .subckt)")
    parser.add_argument("--corner", help="corner of the raw file")
    parser.add_argument("--lut", default=LUT, help="folder of the lookup tables")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--all-corners", action="store_true", help="run the bench at every corner and check it")
    parser.add_argument("--runs", default=RUNS, help="folder of the per-corner run folders")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: one per core)")
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    if args.all_corners and (args.raw or args.corner):
        parser.error("--all-corners runs its own benches and takes no --raw or --corner")
    if not args.all_corners and not (args.raw and args.corner):
        parser.error("give --raw and --corner, or --all-corners")
    try:
        corners = load_corners(args.limits)
        if args.all_corners:
            passed = check_corners(corners, args.netlist, args.runs, args.lut, args.workers)
        else:
            table = load_table(args.lut, args.corner, corners)
            result = check_soa(args.netlist, args.raw, args.top, table, args.block)
            print(format_report(result), end="")
            passed = result.passed
    except HydrantError as error:
        print(f"soa: error: {error}", file=sys.stderr)
        return EXIT_ERROR
    return 0 if passed else EXIT_VIOLATION


if __name__ == "__main__":
    sys.exit(main())
