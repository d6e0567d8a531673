# ---------------------------------------------------------------------------
# lut.py : per-corner device lookup tables from ngspice
# ---------------------------------------------------------------------------

import os
import re
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hydrant import HydrantError
from hydrant.corners import find_corner, load_corners
from hydrant.kit import load_kit
from hydrant.raw import RawError, read_raw as read_raw_file
from hydrant.spice import SpiceError, run_ngspice

FORMAT = 3


class LutError(HydrantError):
    pass


@dataclass(frozen=True)
class SweptDevice:
    name: str
    polarity: str
    l: float

    @property
    def key(self):
        return f"{self.name}@{self.l:g}"

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

DEVICES = (
    SweptDevice("nfet_01v8_lvt", "n", 0.15),
    SweptDevice("nfet_01v8",     "n", 0.15),
    SweptDevice("pfet_01v8_lvt", "p", 0.35),
    SweptDevice("pfet_01v8",     "p", 0.15),
    SweptDevice("pfet_01v8",     "p", 0.35),
    SweptDevice("nfet_03v3_nvt", "n", 0.5),
    SweptDevice("nfet_01v8",     "n", 1.0),    # the pull-downs and the timer's capacitors
    SweptDevice("pfet_01v8",     "p", 1.0),    # the booster's gate hold
    SweptDevice("nfet_01v8",     "n", 4.0),    # CB, CB2 and the timer's tails
    SweptDevice("pfet_01v8_lvt", "p", 0.6),    # the dummy booster's bottom PMOS
)
FINGER_WIDTHS = tuple(round(0.5 + 0.25 * step, 2) for step in range(15))   # 0.5 to 4 um

VGS_START, VGS_STOP, VGS_STEP = -0.4, 1.4, 0.02
VSB_START, VSB_STOP, VSB_STEP = 0.0, 1.2, 0.05
OFF_VGS_STOP = 0.0
VDS_TABLE = 0.005
VDS_THRESHOLD = 0.05
VDS_OFF = 1.2
THRESHOLD_CURRENT = 100e-9          # A per square, times W/L

# quantities of the main pass, each read from the device and stored as an NMOS would read;
# BSIM4 leaves the overlap charge out of q_g, so the overlap capacitances are kept
# apart, and c_j is the drain junction at the sweep's reverse bias
QUANTITIES = ("g_ch", "gds", "q_ch", "q_g", "cgg", "cgs", "cgd", "c_ov_s", "c_ov_d", "c_j")


def _grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


VGS = _grid(VGS_START, VGS_STOP, VGS_STEP)
VSB = _grid(VSB_START, VSB_STOP, VSB_STEP)
VGS_OFF = _grid(VGS_START, OFF_VGS_STOP, VGS_STEP)


def _instances(devices, widths):
    return [(index, device, width) for index, (device, width) in
            enumerate((device, width) for device in devices for width in widths)]


def _terminal(index, device, width):
    return f"@m.x{index}.m{device.model}"


def deck(corner, lib, devices=DEVICES, widths=FINGER_WIDTHS):
    """One ngspice deck for a corner: three DC passes over every device and finger width."""
    lines = [f"* lookup tables for corner {corner.name}, written by hydrant lut",
             f".lib {lib} {corner.process}",
             f".option temp={corner.temp:g}",
             "",
             "* sweep sources, mirrored for the PMOS",
             "Vg  g  0 0",
             "Vb  b  0 0",
             "Egp gp 0 g 0 -1",
             "Ebp bp 0 b 0 -1",
             f"Vdn dn 0 {VDS_TABLE:g}",
             f"Vdp dp 0 {-VDS_TABLE:g}",
             "",
             "* one finger of each device, with an ammeter in its drain"]
    saves, currents = [], []
    for index, device, width in _instances(devices, widths):
        gate, bulk, drain = ("g", "b", "dn") if device.polarity == "n" else ("gp", "bp", "dp")
        lines.append(f"Vd{index} d{index} {drain} 0")
        lines.append(f"X{index} d{index} {gate} 0 {bulk} {device.model} L={device.l:g} W={width:g} nf=1")
        currents.append(f"i(vd{index})")
        term = _terminal(index, device, width)
        saves += [f"{term}[{name}]" for name in ("gds", "qs", "qd", "qg", "cgg", "cgs", "cgd", "cgso", "cgdo",
                                                   "capbd")]
    lines.append("")
    for start in range(0, len(saves + currents), 8):
        lines.append(".save " + " ".join((saves + currents)[start:start + 8]))
    sweep = f"Vg {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g} Vb 0 {-VSB_STOP:g} {-VSB_STEP:g}"
    full_sweep = f"Vg {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}"
    lines += [".control",
              "set num_threads=1",
              "set filetype=binary",
              f"dc {sweep}",
              "write main.raw",
              f"alter Vdn dc={VDS_THRESHOLD:g}",
              f"alter Vdp dc={-VDS_THRESHOLD:g}",
              f"dc {sweep}",
              "write threshold.raw " + " ".join(currents),
              "alter Vb dc=0",
              f"alter Vdn dc={VDS_OFF:g}",
              f"alter Vdp dc={-VDS_OFF:g}",
              f"dc {full_sweep}",
              "write off.raw " + " ".join(currents),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def read_raw(path):
    """Every vector of a raw file of the table run, by lower-case name."""
    try:
        raw = read_raw_file(path)
    except RawError as error:
        raise LutError(str(error)) from None
    return {name: raw.values[:, column] for column, name in enumerate(raw.names)}


def _vector(raw, name, path):
    try:
        return raw[name.lower()]
    except KeyError:
        raise LutError(f"{path}: raw file has no vector {name}") from None


# ---------------------------------------------------------------------------
# Threshold
# ---------------------------------------------------------------------------

def threshold(vgs, current, target):
    """Gate voltage at which the current first reaches target, by log-linear interpolation."""
    current = np.abs(np.asarray(current, dtype=float))
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        where = "never reaches" if len(above) == 0 else "already exceeds at the sweep start"
        raise LutError(f"drain current {where} the threshold current {target:.3g} A")
    high = above[0]
    low = high - 1
    if current[low] <= 0:
        raise LutError("drain current is not positive below the threshold")
    span = np.log(current[high]) - np.log(current[low])
    fraction = (np.log(target) - np.log(current[low])) / span
    return float(vgs[low] + fraction * (vgs[high] - vgs[low]))


# ---------------------------------------------------------------------------
# Table build
# ---------------------------------------------------------------------------

def collect(folder, corner, devices=DEVICES, widths=FINGER_WIDTHS):
    """Turns the three raw files of a corner's run into the table's arrays."""
    folder = Path(folder)
    main = read_raw(folder / "main.raw")
    low = read_raw(folder / "threshold.raw")
    off = read_raw(folder / "off.raw")
    shape = (len(VSB), len(VGS))
    for path, raw, points in ((folder / "main.raw", main, shape[0] * shape[1]),
                              (folder / "threshold.raw", low, shape[0] * shape[1]),
                              (folder / "off.raw", off, len(VGS))):
        length = len(next(iter(raw.values())))
        if length != points:
            raise LutError(f"{path}: {length} points, expected {points}")

    arrays = {name: np.zeros((len(devices), len(widths)) + shape) for name in QUANTITIES}
    arrays["vth"] = np.zeros((len(devices), len(widths), len(VSB)))
    arrays["i_off"] = np.zeros((len(devices), len(widths), len(VGS_OFF)))
    arrays["i_sat"] = np.zeros((len(devices), len(widths), len(VGS)))
    for index, device, width in _instances(devices, widths):
        d, w = divmod(index, len(widths))
        sign = 1.0 if device.polarity == "n" else -1.0
        term = _terminal(index, device, width)

        def grid(name):
            return _vector(main, f"{term}[{name}]", folder / "main.raw").reshape(shape)

        drain_current = -_vector(main, f"i(vd{index})", folder / "main.raw").reshape(shape) * sign
        arrays["g_ch"][d, w] = drain_current / VDS_TABLE
        arrays["gds"][d, w] = grid("gds")
        # BSIM4 in ngspice gives a PMOS's charges already mirrored
        arrays["q_ch"][d, w] = grid("qs") + grid("qd")
        arrays["q_g"][d, w] = grid("qg")
        arrays["cgg"][d, w] = grid("cgg")
        arrays["cgs"][d, w] = -grid("cgs")
        arrays["cgd"][d, w] = -grid("cgd")
        arrays["c_ov_s"][d, w] = grid("cgso")
        arrays["c_ov_d"][d, w] = grid("cgdo")
        arrays["c_j"][d, w] = grid("capbd")

        threshold_current = np.abs(_vector(low, f"i(vd{index})", folder / "threshold.raw")).reshape(shape)
        target = THRESHOLD_CURRENT * width / device.l
        for row in range(len(VSB)):
            # a long PMOS with its full body bias at a cold corner stays under the
            # threshold current over the whole sweep; its threshold is kept as
            # unknown, and reading it is an error
            if np.abs(threshold_current[row]).max() < target:
                arrays["vth"][d, w, row] = np.nan
                continue
            try:
                arrays["vth"][d, w, row] = threshold(VGS, threshold_current[row], target)
            except LutError as error:
                raise LutError(f"{corner.name}: {device.key} at {width} um, vsb {VSB[row]:g} V: {error}") from None
        # the drain current at vds_off over the whole gate sweep; its part below
        # 0 V is the off current
        arrays["i_sat"][d, w] = np.abs(_vector(off, f"i(vd{index})", folder / "off.raw"))
        arrays["i_off"][d, w] = arrays["i_sat"][d, w, :len(VGS_OFF)]

    for name, values in arrays.items():
        if name != "vth" and not np.all(np.isfinite(values)):
            raise LutError(f"{corner.name}: {name} holds values that are not finite")
    if np.all(np.isnan(arrays["vth"])):
        raise LutError(f"{corner.name}: no device reaches its threshold current")
    return arrays


def build_corner(corner, lib, out_dir, devices=DEVICES, widths=FINGER_WIDTHS):
    """Runs one corner's deck in its own folder and writes out_dir/CORNER.npz."""
    out_dir = Path(out_dir)
    folder = out_dir / "run" / corner.name
    start = time.monotonic()
    try:
        run_ngspice(deck(corner, lib, devices, widths), folder, "lut")
    except SpiceError as error:
        raise LutError(f"{corner.name}: {error}") from None
    arrays = collect(folder, corner, devices, widths)
    path = out_dir / f"{corner.name}.npz"
    np.savez_compressed(
        path, format=FORMAT, corner=corner.name, process=corner.process, temp=corner.temp, vdd=corner.vdd,
        devices=np.array([device.key for device in devices]),
        polarity=np.array([device.polarity for device in devices]),
        finger_w=np.array(widths, dtype=float), vgs=VGS, vsb=VSB, vgs_off=VGS_OFF,
        vds=VDS_TABLE, vds_off=VDS_OFF, **arrays)
    return path, time.monotonic() - start


def check_kit_corners(lib, corners):
    """Fails on a corner whose process section the kit's library lacks."""
    text = Path(lib).read_text()
    sections = set(re.findall(r"^\.lib\s+(\S+)\s*$", text, re.MULTILINE))
    for corner in corners:
        if corner.process not in sections:
            raise LutError(f"corner {corner.name}: the kit's {Path(lib).name} has no section '{corner.process}'")


def build_tables(corners, out_dir, kit="sky130", jobs=None, devices=DEVICES, widths=FINGER_WIDTHS, log=print):
    """Builds every corner's table, several corners at once, and fails if any corner failed."""
    lib = load_kit(kit).spice_lib
    check_kit_corners(lib, corners)
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(corners)))
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    log(f"lut: {len(corners)} corners, {len(devices)} devices at {len(widths)} finger widths, {jobs} at once")

    failures = []
    done = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_corner, corner, lib, out_dir, devices, widths): corner for corner in corners}
        for future in as_completed(futures):
            corner = futures[future]
            try:
                path, seconds = future.result()
            except LutError as error:
                failures.append(str(error))
                log(f"lut: {corner.name} failed: {error}")
                continue
            done += 1
            log(f"lut: {corner.name} written to {path} in {seconds:.1f} s ({done} of {len(corners)})")
    if failures:
        raise LutError(f"{len(failures)} of {len(corners)} corners failed: " + "; ".join(failures))


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

ARRAYS = ("devices", "polarity", "finger_w", "vgs", "vsb", "vgs_off", "vth", "i_off", "i_sat") + QUANTITIES


class Table:
    """One corner's table. Voltages and charges of a PMOS read as those of an NMOS."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as data:
                missing = [name for name in ARRAYS + ("format", "corner") if name not in data.files]
                if missing:
                    raise LutError(f"{self.path}: table lacks {', '.join(missing)}")
                if int(data["format"]) != FORMAT:
                    raise LutError(f"{self.path}: table format {int(data['format'])}, this tool reads {FORMAT}")
                self.corner = str(data["corner"])
                self.temp = float(data["temp"])
                self.vdd = float(data["vdd"])
                self.vds_off = float(data["vds_off"])
                self.arrays = {name: data[name] for name in ARRAYS}
        except FileNotFoundError:
            raise LutError(f"{self.path}: no such table (run hydrant lut)") from None
        except (OSError, ValueError, zipfile.BadZipFile) as error:
            raise LutError(f"{self.path}: not a readable table ({error})") from None
        self.devices = [str(name) for name in self.arrays["devices"]]
        self.finger_w = self.arrays["finger_w"]
        self.vgs = self.arrays["vgs"]
        self.vsb = self.arrays["vsb"]
        expected = (len(self.devices), len(self.finger_w), len(self.vsb), len(self.vgs))
        for name in QUANTITIES:
            if self.arrays[name].shape != expected:
                raise LutError(f"{self.path}: {name} has shape {self.arrays[name].shape}, expected {expected}")
            if not np.all(np.isfinite(self.arrays[name])):
                raise LutError(f"{self.path}: {name} holds values that are not finite")

    # index lookup
    def _index(self, device, l, finger_w):
        key = f"{device}@{l:g}"
        if key not in self.devices:
            raise LutError(f"{self.path}: no {device} at L = {l:g} um (table holds {', '.join(self.devices)})")
        widths = np.nonzero(np.abs(self.finger_w - finger_w) < 1e-4)[0]
        if len(widths) == 0:
            listed = ", ".join(f"{width:g}" for width in self.finger_w)
            raise LutError(f"{self.path}: finger width {finger_w:g} um is not tabulated ({listed} um)")
        return self.devices.index(key), int(widths[0])

    @staticmethod
    def _check_range(name, values, axis):
        values = np.asarray(values, dtype=float)
        if np.any(values < axis[0] - 1e-9) or np.any(values > axis[-1] + 1e-9):
            outside = values[(values < axis[0] - 1e-9) | (values > axis[-1] + 1e-9)]
            raise LutError(f"{name} = {float(outside.flat[0]):g} V is outside the swept "
                           f"{axis[0]:g} to {axis[-1]:g} V")

    def threshold(self, device, l, finger_w, vsb):
        d, w = self._index(device, l, finger_w)
        self._check_range("vsb", vsb, self.vsb)
        values = np.interp(vsb, self.vsb, self.arrays["vth"][d, w])
        if np.any(np.isnan(values)):
            raise LutError(f"{self.path}: the threshold of {device} at L = {l:g} um, {finger_w:g} um lies above "
                           f"the swept gate voltage at vsb = {float(np.max(vsb)):g} V")
        return values

    def thresholds(self, device, l, finger_w):
        """The threshold of a finger at every swept vsb, NaN where it lies above the gate sweep."""
        d, w = self._index(device, l, finger_w)
        return np.array(self.arrays["vth"][d, w], dtype=float)

    def value(self, quantity, device, l, finger_w, vsb, vgs=None, vov=None):
        """A quantity per finger at (vgs or overdrive, vsb), bilinear inside the swept grid."""
        if quantity not in QUANTITIES:
            raise LutError(f"unknown quantity '{quantity}' (known: {', '.join(QUANTITIES)})")
        if (vgs is None) == (vov is None):
            raise LutError("give exactly one of vgs and vov")
        d, w = self._index(device, l, finger_w)
        vsb = np.asarray(vsb, dtype=float)
        self._check_range("vsb", vsb, self.vsb)
        if vgs is None:
            vgs = np.asarray(vov, dtype=float) + self.threshold(device, l, finger_w, vsb)
        vgs = np.asarray(vgs, dtype=float)
        self._check_range("vgs", vgs, self.vgs)
        vsb, vgs = np.broadcast_arrays(vsb, vgs)
        return _bilinear(self.vsb, self.vgs, self.arrays[quantity][d, w], vsb, vgs)

    def saturation_current(self, device, l, finger_w, vgs):
        """Drain current of a finger at the drain voltage vds_off and vsb 0, as an NMOS reads it."""
        d, w = self._index(device, l, finger_w)
        self._check_range("vgs", vgs, self.vgs)
        return np.interp(vgs, self.vgs, self.arrays["i_sat"][d, w])

    def off_current(self, device, l, finger_w, vgs):
        d, w = self._index(device, l, finger_w)
        axis = self.arrays["vgs_off"]
        self._check_range("vgs", vgs, axis)
        return np.exp(np.interp(vgs, axis, np.log(np.maximum(self.arrays["i_off"][d, w], 1e-30))))


def _bilinear(x_axis, y_axis, grid, x, y):
    i = np.clip(np.searchsorted(x_axis, x, side="right") - 1, 0, len(x_axis) - 2)
    j = np.clip(np.searchsorted(y_axis, y, side="right") - 1, 0, len(y_axis) - 2)
    tx = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i])
    ty = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j])
    return ((1 - tx) * (1 - ty) * grid[i, j] + tx * (1 - ty) * grid[i + 1, j]
            + (1 - tx) * ty * grid[i, j + 1] + tx * ty * grid[i + 1, j + 1])


def load_table(folder, corner_name, corners=None):
    """The table of a named corner of the specification."""
    corners = corners or load_corners()
    find_corner(corners, corner_name)
    return Table(Path(folder) / f"{corner_name}.npz")
