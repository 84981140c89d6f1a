"""Alpha-power fits of the cell's devices, swept in ngspice at every corner."""
import math
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thoram import ThoramError
from thoram.kit import CORNERS, NFET, PFET, kit_dir
from thoram.measure import read_wrdata
from thoram.ngspice import RUNS, run
from thoram.sizes import DEVICES, NAMES

DEFAULT = Path("design/device_fits.toml")
MODELS = {"pd": NFET, "pg": NFET, "pu": PFET}

# sweeps, all voltages as magnitudes
DRAIN_SATURATION = 1.8
GATE_TOP = 1.944
GATE_STEP = 0.004
LINEAR_GATES = (1.5, 1.656, 1.8, 1.944)
DRAIN_TOP = 0.70
DRAIN_STEP = 0.005
SATURATION_MARGIN = 0.15

# The linear form is a square law with neither velocity saturation nor mobility reduction,
# and over Vds 0 to 0.5 V at all four gate levels it misses the nfet sweeps by up to 18
# percent. Each role is therefore fitted only where the bounds use it: the pull-down at
# Vgs = VDDC with Vds around the read target, the pass gate at Vgs = WL - bitline with
# Vds = Vm - bitline in the write. The pull-up's linear form is not used by the bounds.
# The pull-down's range reaches 0.62 V so that the read target can be calibrated for the
# cell of the footprint search, whose bound needs a read node near 0.6 V at fs (a range
# that ended at 0.58 V left its cell at the bound 3 mV over the read window). The pass
# gate's range reaches 0.70 V because the write of the cell of the band iteration (PD
# 0.49/0.15) puts Vds = 0.652 V on it at fs and VDDC 1.944 V, past the 0.65 V it ended at.
# (gate levels, least Vds, greatest Vds)
LINEAR_RANGES = {
    "pd": ((1.656, 1.8, 1.944), 0.45, 0.62),
    "pg": ((1.5,), 0.35, 0.70),
    "pu": (LINEAR_GATES, 0.0, 0.5),
}

# Largest relative error of current allowed over each fit range
TOLERANCE = {"saturation": 0.10, "linear": 0.10}

# Vt search of the saturation fit
VT_GRID = 0.001
VT_REFINE = 80
RANGE_ITERATIONS = 50

# threshold guess that seeds the saturation fit range, amperes per square
SEED_CURRENT = 1e-7

THREADS = 3
CONVERGENCE_WARNINGS = ("singular matrix", "gmin stepping failed", "source stepping failed")
KEYS = ("device", "w", "l", "vt", "alpha", "ksat", "klin", "error_sat", "error_lin", "vds_low",
        "vds_high")
TOP_KEYS = ("kit", "tolerance_sat", "tolerance_lin")


@dataclass(frozen=True)
class Fit:
    device: str
    w: float
    l: float
    vt: float
    alpha: float
    ksat: float
    klin: float
    error_sat: float
    error_lin: float
    vds_low: float      # Vds range of the linear fit
    vds_high: float


@dataclass(frozen=True)
class Fits:
    kit: str
    tolerance_sat: float
    tolerance_lin: float
    devices: dict

    def __getitem__(self, key):
        corner, role = key
        return self.devices[corner][role]


# fitting

def _log_fit(gate, current, vt):
    """Least squares of log current on log overdrive: residual, alpha and intercept."""
    x = np.log(gate - vt)
    y = np.log(current)
    x_mean, y_mean = x.mean(), y.mean()
    alpha = float(np.dot(x - x_mean, y - y_mean) / np.dot(x - x_mean, x - x_mean))
    intercept = float(y_mean - alpha * x_mean)
    residual = float(np.sum((alpha * x + intercept - y) ** 2))
    return residual, alpha, intercept


def _best_vt(gate, current):
    """Vt of least squared log error on a fixed range: a grid, then golden section."""
    top = gate[0] - VT_GRID
    grid = np.arange(0.0, top, VT_GRID)
    if not len(grid):
        raise ThoramError(f"saturation fit: the range starts at {gate[0]:.3f} V, "
                          f"no room for a positive Vt")
    residuals = [_log_fit(gate, current, vt)[0] for vt in grid]
    best = int(np.argmin(residuals))
    low, high = grid[max(best - 1, 0)], min(grid[best] + VT_GRID, top)

    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(VT_REFINE):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if _log_fit(gate, current, left)[0] <= _log_fit(gate, current, right)[0]:
            high = right
        else:
            low = left
    return (low + high) / 2


def saturation(gate, current, w, l):
    """Fit Id = (Ksat/2)(W/L)(Vgs - Vt)^alpha from Vt + 0.15 V up; returns vt, alpha, ksat, error.

    The range start depends on Vt, so the fit is repeated until the range settles.
    """
    gate, current = np.asarray(gate, float), np.abs(np.asarray(current, float))
    if len(gate) != len(current) or len(gate) < 5:
        raise ThoramError("saturation fit: the sweep is too short or its columns differ")
    squares = w / l

    on = current > SEED_CURRENT * squares
    if not on.any():
        raise ThoramError(f"saturation fit: the current never reaches "
                          f"{SEED_CURRENT * squares:.3g} A, the device does not turn on")
    vt = float(gate[np.argmax(on)])

    start = None
    for _ in range(RANGE_ITERATIONS):
        chosen = gate >= vt + SATURATION_MARGIN - 1e-9
        first = int(np.argmax(chosen))
        if first == start:
            break
        start = first
        if np.count_nonzero(chosen) < 5:
            raise ThoramError(f"saturation fit: fewer than 5 points above "
                              f"Vt + {SATURATION_MARGIN} V = {vt + SATURATION_MARGIN:.3f} V")
        if np.any(current[chosen] <= 0):
            raise ThoramError("saturation fit: zero current inside the fit range")
        vt = _best_vt(gate[chosen], current[chosen])
    else:
        raise ThoramError(f"saturation fit: the range did not settle in {RANGE_ITERATIONS} passes")

    _, alpha, intercept = _log_fit(gate[chosen], current[chosen], vt)
    model = np.exp(intercept) * (gate[chosen] - vt) ** alpha
    error = float(np.max(np.abs(model / current[chosen] - 1)))
    return vt, alpha, 2 * math.exp(intercept) / squares, error


def linear(curves, vt, w, l, drain_range=(0.0, DRAIN_TOP)):
    """Fit Id = Klin (W/L)(Vgs - Vt - Vds/2) Vds with Vt held; returns klin, error.

    curves holds (gate, drain array, current array), and only points with Vds inside
    drain_range count. Klin is the minimax choice, which sits halfway between the least
    and greatest point-wise Klin in relative terms.
    """
    low, high = drain_range
    ratios = []
    for gate, drain, current in curves:
        drain, current = np.asarray(drain, float), np.abs(np.asarray(current, float))
        used = (drain > 0) & (drain >= low - 1e-9) & (drain <= high + 1e-9)
        form = (gate - vt - drain[used] / 2) * drain[used] * (w / l)
        if np.any(form <= 0):
            raise ThoramError(f"linear fit: Vgs = {gate} V is not above Vt + Vds/2 "
                              f"with Vt = {vt:.3f} V")
        ratios.append(current[used] / form)
    ratios = np.concatenate(ratios)
    if len(ratios) < 5 or np.any(ratios <= 0):
        raise ThoramError("linear fit: too few points or no current")
    least, greatest = float(ratios.min()), float(ratios.max())
    return 2 / (1 / least + 1 / greatest), (greatest - least) / (greatest + least)


def check_errors(name, error_sat, error_lin, tolerance_sat, tolerance_lin):
    problems = []
    if error_sat > tolerance_sat:
        problems.append(f"{name}: saturation fit error {error_sat:.1%} is over its "
                        f"tolerance of {tolerance_sat:.0%}")
    if error_lin > tolerance_lin:
        problems.append(f"{name}: linear fit error {error_lin:.1%} is over its "
                        f"tolerance of {tolerance_lin:.0%}")
    return problems


# sweeps

def devices_netlist(sizes):
    lines = ["* devices of thoram_bitcell for `thoram fit`"]
    for role in DEVICES:
        device = getattr(sizes, role)
        lines += [f".subckt thoram_fit_{role} d g s b",
                  f"X1 d g s b {MODELS[role]} W={device.w:g} L={device.l:g}",
                  ".ends"]
    return "\n".join(lines) + "\n"


def polarity(role):
    return -1 if MODELS[role] == PFET else 1


def sweep_deck():
    """One deck for every sweep of a corner. The pfet runs with its source and body at 0 V
    and negative gate and drain, so that every sweep is of the same magnitudes."""
    lines = ["* thoram device sweeps",
             "",
             "* saturation: gate swept, drain held",
             "Vgate gate_n 0 0",
             "Egate_p gate_p 0 gate_n 0 -1",
             f"Vdrain_n drain_n 0 {DRAIN_SATURATION}",
             f"Vdrain_p drain_p 0 {-DRAIN_SATURATION}"]
    for role in DEVICES:
        suffix = "p" if polarity(role) < 0 else "n"
        lines += [f"Vsense_{role} drain_{suffix} d_{role} 0",
                  f"X{role} d_{role} gate_{suffix} 0 0 thoram_fit_{role}"]

    lines += ["",
              "* linear: drain swept, gate at each level",
              "Vdrain drain_lin_n 0 0",
              "Edrain_p drain_lin_p 0 drain_lin_n 0 -1"]
    for index, level in enumerate(LINEAR_GATES):
        lines += [f"Vgate{index}_n gate{index}_n 0 {level}",
                  f"Vgate{index}_p gate{index}_p 0 {-level}"]
    for role in DEVICES:
        suffix = "p" if polarity(role) < 0 else "n"
        drain = f"drain_lin_{suffix}"
        for index in range(len(LINEAR_GATES)):
            lines += [f"Vsense_{role}{index} {drain} d_{role}{index} 0",
                      f"X{role}{index} d_{role}{index} gate{index}_{suffix} 0 0 thoram_fit_{role}"]

    saturation_vectors = " ".join(f"i(vsense_{role})" for role in DEVICES)
    linear_vectors = " ".join(f"i(vsense_{role}{index})" for role in DEVICES
                              for index in range(len(LINEAR_GATES)))
    lines += ["",
              ".control",
              "set num_threads=1",
              f"dc Vgate 0 {GATE_TOP} {GATE_STEP}",
              f"wrdata saturation.txt {saturation_vectors}",
              f"dc Vdrain 0 {DRAIN_TOP} {DRAIN_STEP}",
              f"wrdata linear.txt {linear_vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def _check_sweep(path, sweep, top):
    if abs(sweep[0]) > 1e-9 or abs(sweep[-1] - top) > 1e-6:
        raise ThoramError(f"{path}: the sweep runs {sweep[0]:g} V to {sweep[-1]:g} V, "
                          f"not 0 V to {top} V")


def fit_folder(folder, sizes):
    """Fits of every role from the wrdata files of one corner's run."""
    folder = Path(folder)
    saturation_table = read_wrdata(folder / "saturation.txt")
    linear_table = read_wrdata(folder / "linear.txt")
    if saturation_table.shape[1] != 2 * len(DEVICES):
        raise ThoramError(f"{folder}/saturation.txt: {saturation_table.shape[1] // 2} "
                          f"vectors, {len(DEVICES)} expected")
    if linear_table.shape[1] != 2 * len(DEVICES) * len(LINEAR_GATES):
        raise ThoramError(f"{folder}/linear.txt: {linear_table.shape[1] // 2} vectors, "
                          f"{len(DEVICES) * len(LINEAR_GATES)} expected")
    gate, drain = saturation_table[:, 0], linear_table[:, 0]
    _check_sweep(folder / "saturation.txt", gate, GATE_TOP)
    _check_sweep(folder / "linear.txt", drain, DRAIN_TOP)

    fits = {}
    for number, role in enumerate(DEVICES):
        device = getattr(sizes, role)
        current = saturation_table[:, 2 * number + 1]
        if np.any(current * polarity(role) < -1e-9):
            raise ThoramError(f"{folder}: {NAMES[role]} current flows the wrong way")
        vt, alpha, ksat, error_sat = saturation(gate, current, device.w, device.l)

        gates, vds_low, vds_high = LINEAR_RANGES[role]
        curves = []
        for index, level in enumerate(LINEAR_GATES):
            column = 2 * (number * len(LINEAR_GATES) + index) + 1
            if np.any(linear_table[:, column] * polarity(role) < -1e-9):
                raise ThoramError(f"{folder}: {NAMES[role]} current at Vgs = {level} V "
                                  f"flows the wrong way")
            if level in gates:
                curves.append((level, drain, linear_table[:, column]))
        klin, error_lin = linear(curves, vt, device.w, device.l, (vds_low, vds_high))

        fits[role] = Fit(MODELS[role], device.w, device.l, vt, alpha, ksat, klin,
                         error_sat, error_lin, vds_low, vds_high)
    return fits


def write_inputs(sizes, folder):
    """The sweep deck and the device netlist, shared by the runs of every corner."""
    folder = Path(folder)
    deck = folder / "sweeps.sp"
    netlist = folder / "devices.spice"
    deck.write_text(sweep_deck())
    netlist.write_text(devices_netlist(sizes))
    return deck, netlist


def measure(sizes, runs=RUNS, corners=CORNERS):
    """Sweep and fit every corner, three ngspice processes at a time."""
    kit_dir(sizes.kit)
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="fit-", dir=runs))
    deck, netlist = write_inputs(sizes, folder)
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        futures = {corner: pool.submit(run, deck, netlist, corner, {}, kit=sizes.kit, runs=folder)
                   for corner in corners}
        folders = {corner: future.result() for corner, future in futures.items()}

    # ngspice can finish a sweep after a failed operating point with only a warning
    for corner, run_folder in folders.items():
        log = (run_folder / "run.log").read_text(errors="replace")
        for warning in CONVERGENCE_WARNINGS:
            if warning in log.lower():
                raise ThoramError(f"{corner} sweeps: '{warning}' in {run_folder}/run.log")

    devices = {corner: fit_folder(folders[corner], sizes) for corner in corners}
    fits = Fits(sizes.kit, TOLERANCE["saturation"], TOLERANCE["linear"], devices)
    judge(fits, f"sweeps in {folder}")
    return fits


def judge(fits, origin="device fits"):
    """Raise with every fit whose error is over its tolerance."""
    problems = []
    for corner in fits.devices:
        for role in DEVICES:
            fit = fits[corner, role]
            problems += check_errors(f"{corner} {NAMES[role]}", fit.error_sat, fit.error_lin,
                                     fits.tolerance_sat, fits.tolerance_lin)
    if problems:
        raise ThoramError(f"device fits out of tolerance ({origin}):\n  " + "\n  ".join(problems))


# table file

def _number(value):
    return repr(float(f"{value:.6g}"))


def dumps(fits, source="design/thoram_bitcell.toml"):
    ranges = "; ".join(f"{role} Vgs {', '.join(f'{gate:g}' for gate in gates)} V, "
                       f"Vds {low:g} to {high:g} V" for role, (gates, low, high) in LINEAR_RANGES.items())
    lines = [f"# Device fits of thoram_bitcell, written by `thoram fit` from {source}; do not edit",
             "# Per square: ksat in A/V^alpha, klin in A/V^2. Errors are the largest relative",
             "# error of current over each fit range. Saturation: Vds 1.8 V, Vgs from Vt + 0.15 V",
             f"# to {GATE_TOP:g} V. Linear, narrowed to the bias the bounds use: {ranges}.",
             f'kit = "{fits.kit}"',
             f"tolerance_sat = {_number(fits.tolerance_sat)}",
             f"tolerance_lin = {_number(fits.tolerance_lin)}"]
    for corner in fits.devices:
        for role in DEVICES:
            fit = fits[corner, role]
            lines += ["", f"[{corner}.{role}]", f'device = "{fit.device}"']
            lines += [f"{key} = {_number(getattr(fit, key))}" for key in KEYS[1:]]
    return "\n".join(lines) + "\n"


def _value(source, where, table, key, zero_allowed=False):
    place = f"{source}: [{where}]" if where else f"{source}:"
    if key not in table:
        raise ThoramError(f"{place} no key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ThoramError(f"{place} {key} = {value!r} is not a number")
    if value < 0 or (value == 0 and not zero_allowed):
        raise ThoramError(f"{place} {key} = {value!r} must be positive")
    return float(value)


def parse(text, source="device fits", check_kit=True):
    if not text.strip():
        raise ThoramError(f"{source}: the fit table is empty")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ThoramError(f"{source}: not a readable TOML file ({error})") from None

    kit = data.get("kit")
    if not isinstance(kit, str):
        raise ThoramError(f"{source}: no key 'kit' naming the process kit")
    if check_kit:
        kit_dir(kit)
    tolerance_sat = _value(source, None, data, "tolerance_sat")
    tolerance_lin = _value(source, None, data, "tolerance_lin")
    unknown = set(data) - set(TOP_KEYS) - set(CORNERS)
    if unknown:
        raise ThoramError(f"{source}: unknown keys or corners {sorted(unknown)}")

    devices = {}
    for corner in CORNERS:
        table = data.get(corner)
        if not isinstance(table, dict):
            raise ThoramError(f"{source}: no fits for corner {corner}")
        unknown = set(table) - set(DEVICES)
        if unknown:
            raise ThoramError(f"{source}: [{corner}] has unknown roles {sorted(unknown)}")
        devices[corner] = {}
        for role in DEVICES:
            where = f"{corner}.{role}"
            entry = table.get(role)
            if not isinstance(entry, dict):
                raise ThoramError(f"{source}: no table [{where}] for the {NAMES[role]}")
            unknown = set(entry) - set(KEYS)
            if unknown:
                raise ThoramError(f"{source}: [{where}] has unknown keys {sorted(unknown)}")
            if entry.get("device") != MODELS[role]:
                raise ThoramError(f"{source}: [{where}] device = {entry.get('device')!r}, "
                                  f"the {NAMES[role]} is {MODELS[role]}")
            values = {key: _value(source, where, entry, key,
                                  key.startswith("error") or key == "vds_low")
                      for key in KEYS[1:]}
            if values["vds_low"] >= values["vds_high"]:
                raise ThoramError(f"{source}: [{where}] vds_low = {values['vds_low']!r} is not "
                                  f"under vds_high = {values['vds_high']!r}")
            devices[corner][role] = Fit(MODELS[role], **values)

    fits = Fits(kit, tolerance_sat, tolerance_lin, devices)
    judge(fits, source)
    return fits


def load(path=DEFAULT, check_kit=True):
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"fit table {path} not found, run `thoram fit` to write it")
    return parse(path.read_text(), str(path), check_kit)
