"""thoram study population: mismatched instances of the cell with their read current, read SNM
and write trip at every cell supply level, a few instances to a deck."""
import concurrent.futures
import datetime
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thoram import ThoramError, column, measure, models, sizes

OUT = Path("build/study")
NETLIST = Path("netlist/thoram_bitcell.spice")
INSTANCES = 10000
# The write ramps and the read sweeps of a deck slow down with every cell in it, because the
# cells flip at their own times and each flip holds the whole deck's timestep down. One core
# took 1.1 s an instance with 5 a deck, 1.29 s with 10, 1.48 s with 20 and over 2.6 s with 100.
PER_DECK = 5
SEED = 20261224
VDD = 1.8
LEVELS = (1.656, 1.728, 1.8, 1.944)
# read-current sweep of VDDC, which lands on every level
GRID_START, GRID_STOP, GRID_STEP = 1.600, 2.000, 0.004
# The wordline sweep, which gives each instance its time to the split, is taken at the levels
# and at both ends of the grid. The margins are taken at the levels and at the grid's low end:
# the sense time lets every instance develop by 1.944 V, so no assignment goes above it, and
# between two measured supplies a margin is taken as the lesser of the two, which holds for a
# margin that moves one way with VDDC.
SUPPLIES = (GRID_START, *LEVELS, GRID_STOP)
MARGIN_SUPPLIES = (GRID_START, *LEVELS)
WORDLINE_STEP = 0.01
# same step and span as the read bench
SWEEP_STEP = 0.001
# The write is a slow ramp of the bitline in a transient, 1 mV a ns, not a DC sweep. In a DC
# sweep of several cells, the point where one cell flips can start gmin stepping, which
# throws the cells near their own trip into either state at once.
# The ramp first falls fast to RAMP_FROM, far above any trip, and a cell that flips before the
# slow part starts is refused.
RAMP_FROM = 1.2
RAMP_FAST_NS = 10
RAMP_CLEAR_MV = 50
RAMP_NS = RAMP_FAST_NS + round(1000 * RAMP_FROM)
RAMP_STEP_NS = 1
# reference figure: PD1's current with Q forced to 0.1 V, QB to 1.8 V and the wordline low
REFERENCE_Q, REFERENCE_QB = 0.1, 1.8
# the two state runs of a deck must repeat each reference figure to this relative tolerance,
# because Newton stops about 1e-5 short of exact
SAME = 1e-4
STATES = ("q0", "q1")
TIMEOUT = 3600
_RAMP = f"pwl(0 {VDD} {RAMP_FAST_NS}n {RAMP_FROM} {RAMP_NS}n 0)"
STEPPING = re.compile(r"gmin stepping|source stepping", re.IGNORECASE)


def grid():
    count = round((GRID_STOP - GRID_START) / GRID_STEP)
    return np.round(GRID_START + GRID_STEP * np.arange(count + 1), 6)


def grid_index(vddc):
    """Index of a supply on the read-current grid; a supply off the grid is an error."""
    points = grid()
    index = int(np.argmin(np.abs(points - vddc)))
    if not math.isfinite(vddc) or abs(points[index] - vddc) > 1e-9:
        raise ThoramError(f"VDDC {vddc!r} V is not a point of the sweep grid "
                          f"({GRID_START:.3f} to {GRID_STOP:.3f} V in {GRID_STEP * 1000:g} mV "
                          f"steps), and the study never extrapolates")
    return index


# models

BIN_EDGES = ("lmin", "lmax", "wmin", "wmax")


def _bin(block, source):
    """(kind, lmin, lmax, wmin, wmax) of a model card, edges in um."""
    words = " ".join(line.lstrip("+") for line in block).split()
    kind = words[2].lower()
    edges = []
    for edge in BIN_EDGES:
        try:
            at = [word.lower() for word in words].index(edge)
            edges.append(float(words[at + 2]) * 1e6)
        except (ValueError, IndexError):
            raise ThoramError(f"{source}: model {words[1]} has no readable {edge}") from None
    return (kind, *edges)


def keep_bins(text, cell, source="models", extra=None):
    """The model text with only the bins that the cell's devices fall in. Every instance of a
    kit subcircuit carries its own copy of the subcircuit's bin models, so a deck of hundreds
    of cells otherwise holds hundreds of thousands of models."""
    wanted = {"nmos": [(cell.pd.w, cell.pd.l), (cell.pg.w, cell.pg.l)],
              "pmos": [(cell.pu.w, cell.pu.l)]}
    for kind, more in (extra or {}).items():
        wanted[kind] = wanted[kind] + list(more)
    lines = text.splitlines()
    kept, found, index = [], {kind: set() for kind in wanted}, 0
    while index < len(lines):
        line = lines[index]
        if not line.lower().startswith(".model"):
            kept.append(line)
            index += 1
            continue
        end = index + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        block = lines[index:end]
        kind, lmin, lmax, wmin, wmax = _bin(block, source)
        inside = [(w, l) for w, l in wanted.get(kind, [])
                  if lmin - 1e-9 <= l < lmax - 1e-9 and wmin - 1e-9 <= w < wmax - 1e-9]
        if inside:
            kept += block
            found[kind].update(inside)
        index = end
    for kind, sizes_wanted in wanted.items():
        missing = set(sizes_wanted) - found[kind]
        if missing:
            w, l = sorted(missing)[0]
            raise ThoramError(f"{source}: no {kind} model bin holds W/L {w:g}/{l:g} um")
    return "\n".join(kept) + "\n"


def driver_bins():
    """Device sizes of the column bench's wordline driver, by kind."""
    stages = column.WORDLINE_DRIVER
    return {"nmos": [(nfet, 0.15) for nfet, _ in stages],
            "pmos": [(pfet, 0.15) for _, pfet in stages]}


def mismatch_models(cell, mismatch=True, kit="sky130A", cache=None):
    """The tt extract of the two devices with the kit's mismatch switched on (or left off),
    written beside the extract once. It keeps the bins of the cell's sizes and of the column's
    wordline driver, which the check decks add. Every bin's expressions draw from the seed
    whether or not a device uses the bin, so the population and its check must load the very
    same bins for a seed to give the same instances."""
    nominal = models.extract(kit, "tt", cache=cache)
    text = nominal.read_text()
    if text.count(".param MC_MM_SWITCH=0\n") != 1:
        raise ThoramError(f"{nominal}: no single '.param MC_MM_SWITCH=0' card to switch on")
    if mismatch:
        text = text.replace(".param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=1\n")
    text = keep_bins(text, cell, str(nominal), driver_bins())
    state = "mismatch" if mismatch else "nominal"
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    path = nominal.with_name(f"{nominal.stem}_{state}_{digest}.spice")
    if not path.is_file():
        partial = path.with_suffix(f".{os.getpid()}.part")
        partial.write_text(text)
        partial.replace(path)
    return path


# decks

# ngspice drops a write command whose line is too long without an error, so vectors go out
# in files of this many at most
WRITE_VECTORS = 200


def _writes(name, vectors):
    return [f"write {name}.{part}.raw " + " ".join(vectors[start:start + WRITE_VECTORS])
            for part, start in enumerate(range(0, len(vectors), WRITE_VECTORS))]


def deck_text(model_path, netlist, count, seed, state, margins=True):
    """One ngspice run of count instances in one stored state. Each node is forced as the read
    bench forces it, through a resistor to a shared source that alter sets to 1 mOhm or 1 TOhm."""
    if state not in STATES:
        raise ThoramError(f"state {state!r} is not one of {', '.join(STATES)}")
    high = state == "q1"
    lines = [f"* thoram study population, {count} instances, seed {seed}, stored {state}",
             f".include {model_path}", f".include {Path(netlist).resolve()}",
             f".option seed={seed}", ".temp 27",
             # with the default 1e-3, the first point of a forced sweep can stop a mV or two
             # off, past the supply, where the butterfly's cover check refuses it
             ".option reltol=1e-4",
             f"Vwl wl 0 {VDD}", f"Vvddc vddc 0 {VDD}",
             f"Vbl blsrc 0 dc {VDD}" + (f" {_RAMP}" if high else ""),
             f"Vblb blbsrc 0 dc {VDD}" + ("" if high else f" {_RAMP}"),
             f"Vfq force_q 0 {REFERENCE_Q}", f"Vfqb force_qb 0 {REFERENCE_QB}"]
    nodesets = []
    for index in range(count):
        name = f"x{index}"
        lines += [f"X{index} bl{index} blb{index} wl vddc 0 thoram_bitcell",
                  f"Vb{index} blsrc bl{index} 0", f"Vc{index} blbsrc blb{index} 0",
                  f"Vq{index} fq{index} {name}.q 0",
                  f"Rfq{index} force_q fq{index} 1T",
                  f"Rfqb{index} force_qb {name}.qb 1T"]
        nodesets.append(f"v({name}.q)={VDD if high else 0} v({name}.qb)={0 if high else VDD}")
    lines += [".nodeset " + " ".join(nodesets[start:start + 16])
              for start in range(0, count, 16)]

    everyone = range(count)
    control = [".control", "set filetype=binary"]

    def force(node, resistance):
        return [f"alter rf{node}{index} = {resistance}" for index in everyone]

    # reference: both nodes forced, wordline low
    control += ["alter vwl dc=0", *force("q", "1m"), *force("qb", "1m"), "op",
                *_writes("reference", [f"i(vq{index})" for index in everyone]),
                *force("q", "1T"), *force("qb", "1T"), f"alter vwl dc={VDD}"]

    # read current over the VDDC grid
    control += [f"dc vvddc {GRID_START} {GRID_STOP} {GRID_STEP}",
                *_writes("current", [vector for index in everyone for vector in (
                    f"i(vb{index})", f"i(vc{index})", f"v(x{index}.q)", f"v(x{index}.qb)")])]

    # read current along the wordline, on the side that the stored value discharges
    side = "vc" if high else "vb"
    for level in SUPPLIES:
        control += [f"alter vvddc dc={level}", f"dc vwl 0 {VDD} {WORDLINE_STEP}",
                    *_writes(f"wordline_{level:.3f}", [vector for index in everyone for vector in (
                        f"i({side}{index})", f"v(x{index}.q)", f"v(x{index}.qb)")])]
    control += [f"alter vwl dc={VDD}"]

    # write trip: the side that holds 1 is ramped down from VDD
    bitline, stored, other = ("blsrc", "q", "qb") if high else ("blbsrc", "qb", "q")
    for level in MARGIN_SUPPLIES if margins else ():
        control += [f"alter vvddc dc={level}",
                    f"tran {RAMP_STEP_NS}n {RAMP_NS}n 0 {RAMP_STEP_NS}n",
                    *_writes(f"write_{level:.3f}", [f"v({bitline})"] + [
                        vector for index in everyone
                        for vector in (f"v(x{index}.{stored})", f"v(x{index}.{other})")])]

    # butterfly of the read, once a deck, as the read bench forces one node at a time
    if not high and margins:
        for level in MARGIN_SUPPLIES:
            control += [f"alter vvddc dc={level}",
                        *force("q", "1m"), f"dc vfq 0 {level} {SWEEP_STEP}",
                        *_writes(f"forced_q_{level:.3f}", [f"v(x{index}.qb)" for index in everyone]),
                        *force("q", "1T"), *force("qb", "1m"), f"dc vfqb 0 {level} {SWEEP_STEP}",
                        *_writes(f"forced_qb_{level:.3f}", [f"v(x{index}.q)" for index in everyone]),
                        *force("qb", "1T")]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ngspice's own binary raw file

def read_raw(path):
    """(names, table) of a real binary raw file, one column a vector, the sweep first."""
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"{path} not found")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ThoramError(f"{path}: no 'Binary:' section, not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names, in_variables = [], False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ThoramError(f"{path}: no readable variable and point counts") from None
    if "complex" in fields.get("Flags", ""):
        raise ThoramError(f"{path}: complex data, a DC or operating-point file was expected")
    if len(names) != variables:
        raise ThoramError(f"{path}: {len(names)} variable names for {variables} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise ThoramError(f"{path}: {len(body)} bytes of data, {8 * variables * points} expected "
                          f"for {points} points of {variables} vectors; the file is cut short")
    table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise ThoramError(f"{path}: a value is not a finite number")
    return names, table


def read_parts(folder, name):
    """(names, table) of the files name.0.raw, name.1.raw, ... of one analysis, side by side,
    the sweep once."""
    parts = sorted(Path(folder).glob(f"{name}.*.raw"),
                   key=lambda path: int(path.name[len(name) + 1:-4]))
    if not parts:
        raise ThoramError(f"{Path(folder) / name}.0.raw not found")
    if [int(path.name[len(name) + 1:-4]) for path in parts] != list(range(len(parts))):
        raise ThoramError(f"{Path(folder) / name}: the parts are not numbered 0 to {len(parts) - 1}")
    names, table = read_raw(parts[0])
    for path in parts[1:]:
        more_names, more = read_raw(path)
        if more.shape[0] != table.shape[0] or not np.array_equal(more[:, 0], table[:, 0]):
            raise ThoramError(f"{path}: its sweep is not that of {parts[0].name}")
        names, table = names + more_names[1:], np.hstack([table, more[:, 1:]])
    return names, table


def _columns(path, names, wanted):
    index = {name: number for number, name in enumerate(names)}
    missing = [name for name in wanted if name not in index]
    if missing:
        raise ThoramError(f"{path}: no vector {missing[0]}")
    return [index[name] for name in wanted]


# measurement of one run folder

@dataclass
class StateRun:
    state: str
    reference: np.ndarray      # uA, one an instance
    current: np.ndarray        # uA, instance by grid point, from the bitline on the 0 side
    trip: np.ndarray           # mV, instance by supply of MARGIN_SUPPLIES
    snm: np.ndarray | None     # mV, instance by supply of MARGIN_SUPPLIES, q0 runs only
    wordline: np.ndarray | None = None   # V, the points of the wordline sweep
    along: np.ndarray | None = None      # uA, instance by supply by wordline point
    split: np.ndarray | None = None      # ps to the split on the column, instance by supply


def read_state(folder, count, state):
    folder = Path(folder)
    names, table = read_parts(folder, "reference")
    reference = table[0, _columns(folder / "reference", names,
                                  [f"i(vq{index})" for index in range(count)])]
    # the current the forcing source drives into Q, which PD1 sinks
    reference = reference * 1e6

    names, table = read_parts(folder, "current")
    points = grid()
    if table.shape[0] != len(points) or not np.allclose(table[:, 0], points, atol=1e-9):
        raise ThoramError(f"{folder / 'current'}: the sweep is not the VDDC grid")
    side = "vb" if state == "q0" else "vc"
    current = table[:, _columns(folder / "current", names,
                                [f"i({side}{index})" for index in range(count)])].T * 1e6
    low, high = ("q", "qb") if state == "q0" else ("qb", "q")
    held_low = table[:, _columns(folder / "current", names,
                                 [f"v(x{index}.{low})" for index in range(count)])]
    held_high = table[:, _columns(folder / "current", names,
                                  [f"v(x{index}.{high})" for index in range(count)])]
    # a cell that flips in the read has no read current to speak of
    flipped = np.any(held_high - held_low < points[:, None] / 2, axis=0)
    current[flipped] = np.nan

    wordline, along = None, np.empty((count, len(SUPPLIES), 0))
    for column, level in enumerate(SUPPLIES):
        path = folder / f"wordline_{level:.3f}"
        names, table = read_parts(folder, f"wordline_{level:.3f}")
        if wordline is None:
            wordline = table[:, 0]
            along = np.empty((count, len(SUPPLIES), len(wordline)))
        elif not np.array_equal(table[:, 0], wordline):
            raise ThoramError(f"{path}: its wordline sweep is not that of the other supplies")
        if abs(wordline[0]) > 1e-9 or abs(wordline[-1] - VDD) > 1e-9:
            raise ThoramError(f"{path}: the wordline sweep does not run from 0 to {VDD} V")
        currents = _columns(path, names, [f"i({side}{index})" for index in range(count)])
        held_low = table[:, _columns(path, names, [f"v(x{index}.{low})" for index in range(count)])]
        held_high = table[:, _columns(path, names, [f"v(x{index}.{high})" for index in range(count)])]
        along[:, column, :] = table[:, currents].T * 1e6
        along[np.any(held_high - held_low < level / 2, axis=0), column, :] = np.nan

    stored, other = ("q", "qb") if state == "q1" else ("qb", "q")
    trip = np.empty((count, len(MARGIN_SUPPLIES)))
    for column, level in enumerate(MARGIN_SUPPLIES):
        path = folder / f"write_{level:.3f}"
        names, table = read_parts(folder, f"write_{level:.3f}")
        (bitline,) = _columns(path, names, ["v(blsrc)" if state == "q1" else "v(blbsrc)"])
        stored_columns = _columns(path, names, [f"v(x{index}.{stored})" for index in range(count)])
        other_columns = _columns(path, names, [f"v(x{index}.{other})" for index in range(count)])
        # the first point is the operating point at VDD, the ramp starts from it
        ramp = table[:, bitline]
        for index in range(count):
            trip[index, column] = 1000 * measure.trip(
                ramp, table[:, stored_columns[index]], table[:, other_columns[index]],
                level, f"{path}, instance {index}")
            slow_part(trip[index, column], f"{path}, instance {index}")

    snm = None
    if state == "q0":
        snm = np.empty((count, len(MARGIN_SUPPLIES)))
        for column, level in enumerate(MARGIN_SUPPLIES):
            q_path, qb_path = folder / f"forced_q_{level:.3f}", folder / f"forced_qb_{level:.3f}"
            q_names, q_table = read_parts(folder, f"forced_q_{level:.3f}")
            qb_names, qb_table = read_parts(folder, f"forced_qb_{level:.3f}")
            qb_columns = _columns(q_path, q_names, [f"v(x{index}.qb)" for index in range(count)])
            q_columns = _columns(qb_path, qb_names, [f"v(x{index}.q)" for index in range(count)])
            for index in range(count):
                snm[index, column] = 1000 * measure.snm(
                    q_table[:, 0], q_table[:, qb_columns[index]],
                    qb_table[:, 0], qb_table[:, q_columns[index]])
    return StateRun(state, reference, current, trip, snm, wordline, along)


def slow_part(trip_mv, name):
    """A trip read in the fast part of the write ramp, or too near it, is refused."""
    if trip_mv > 1000 * RAMP_FROM - RAMP_CLEAR_MV:
        raise ThoramError(f"{name}: the cell flips at {trip_mv:.1f} mV, less than "
                          f"{RAMP_CLEAR_MV} mV under the fast part of the ramp above "
                          f"{RAMP_FROM} V, where the trip can't be read")
    return trip_mv


def split_times(run, edge):
    """ps from the wordline's 50 % point to the split on the column, each instance at each
    supply, from its own current along the nominal wordline edge; NaN for a cell that flips."""
    times = np.full(run.along.shape[:2], np.nan)
    for index in range(times.shape[0]):
        for column, level in enumerate(SUPPLIES):
            if np.all(np.isfinite(run.along[index, column])):
                times[index, column] = edge.time_to_split(level, run.wordline,
                                                          run.along[index, column])
    return times


# a deck: both state runs of one seed

@dataclass
class Deck:
    number: int
    seed: int
    reference: np.ndarray
    current: np.ndarray        # uA, the weaker state at each grid point
    snm: np.ndarray            # mV
    trip: np.ndarray           # mV, the lower side
    split: np.ndarray | None = None   # ps, the slower state


def combine(number, seed, runs):
    """The weaker state of each instance, after the reference figures of both runs agree."""
    by_state = {run.state: run for run in runs}
    if set(by_state) != set(STATES):
        raise ThoramError(f"deck {number}: runs of states {sorted(by_state)}, both of "
                          f"{', '.join(STATES)} are needed")
    first, second = by_state["q0"], by_state["q1"]
    if first.reference.shape != second.reference.shape:
        raise ThoramError(f"deck {number}: the two state runs hold different instance counts")
    scale = np.maximum(np.abs(first.reference), 1e-12)
    moved = np.abs(first.reference - second.reference) / scale
    if np.any(moved > SAME):
        worst = int(np.argmax(moved))
        raise ThoramError(f"deck {number} (seed {seed}): the reference figure of instance {worst} "
                          f"is {first.reference[worst]:.6g} uA in one state run and "
                          f"{second.reference[worst]:.6g} uA in the other, so the two runs did not "
                          f"draw the same instances")
    current = np.fmin(first.current, second.current)
    # a cell that flips in any read sweep of either state has no read current and no split
    # anywhere: it counts as a cell that fails every read
    flipped = np.any(np.isnan(first.current) | np.isnan(second.current), axis=1)
    split = None
    if first.split is not None and second.split is not None:
        split = np.maximum(first.split, second.split)
        flipped |= np.any(np.isnan(split), axis=1)
        split[flipped] = np.nan
    current[flipped] = np.nan
    return Deck(number, seed, first.reference, current, first.snm,
                np.minimum(first.trip, second.trip), split)


def check_distinct(decks):
    """Stop when two decks drew the same instances. The same seed gives the same figures to
    the last digit, so decks are compared by their figures rounded to 1 nA."""
    seen = {}
    for deck in decks:
        key = tuple(np.round(deck.reference, 3))
        if key in seen:
            earlier = seen[key]
            raise ThoramError(f"decks {earlier.number} (seed {earlier.seed}) and {deck.number} "
                              f"(seed {deck.seed}) hold the same reference figures, so they "
                              f"drew the same instances")
        seen[key] = deck


# running

def run_ngspice(folder, text, refuse_stepping=True):
    """Run one deck in a fresh folder, one thread, its output kept in run.log. A run that
    fails, or that fell back on a convergence aid where refuse_stepping, stops the study."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    # hsa behaviour is left off here: with it, the time of a DC point grows with the square
    # of the instances in a deck, and a nominal instance gives the same figures without it
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise ThoramError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise ThoramError(f"{folder}: ngspice ran past {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or "error" in output.lower():
        tail = "\n".join(output.splitlines()[-10:])
        raise ThoramError(f"{folder}: ngspice failed\n{tail}")
    # a convergence aid solves the whole deck again from scratch, which can leave the other
    # cells in either state, so its figures are not kept
    stepped = STEPPING.search(output) if refuse_stepping else None
    if stepped:
        raise ThoramError(f"{folder}: ngspice fell back on {stepped[0].lower()}, which can throw "
                          f"the other cells of the deck into either state")
    return folder


def _run_state(model_path, netlist, count, seed, state, folder, edge=None):
    folder = run_ngspice(folder, deck_text(model_path, netlist, count, seed, state))
    measured = read_state(folder, count, state)
    if edge is not None:
        measured.split = split_times(measured, edge)
    measured.along = None
    for path in folder.glob("*.raw"):
        path.unlink()
    return measured


# the population file

FIELDS_FIXED = ["deck", "seed", "instance", "reference_ua"]


def fields():
    return (FIELDS_FIXED + [f"read_ua_{vddc:.3f}" for vddc in grid()]
            + [f"split_ps_{level:.3f}" for level in SUPPLIES]
            + [f"snm_mv_{level:.3f}" for level in MARGIN_SUPPLIES]
            + [f"trip_mv_{level:.3f}" for level in MARGIN_SUPPLIES])


DEVELOPMENT = "# development:"
CELL = "# cell:"


def cell_text(cell):
    """The sizes of cell as the population file and the study report name them."""
    return ", ".join(f"{device.upper()} {getattr(cell, device).w:g}/{getattr(cell, device).l:g}"
                     for device in sizes.DEVICES) + " um"


def text(decks, command, edge, cell=None):
    offsets = " ".join(f"offset_ps_{level:.3f}={edge.offsets_ps[level]:.4f}" for level in SUPPLIES)
    lines = [f"# Mismatched instances of thoram_bitcell at tt and 27 C, written by `{command}`",
             f"# on {datetime.date.today().isoformat()}. Read current is the weaker stored state "
             "at each VDDC point, with the wordline and both bitlines at 1.8 V; the time to the "
             "split is the slower state's, from its current along the nominal wordline edge; "
             "read SNM and write trip are the lower side.",
             f"{DEVELOPMENT} capacitance_ff={edge.capacitance_ff:.4f} split_mv={edge.split_mv:g} "
             + offsets]
    if cell is not None:
        lines.append(f"{CELL} {cell_text(cell)}")
    lines.append(",".join(fields()))
    for deck in decks:
        for index in range(len(deck.reference)):
            values = [deck.number, deck.seed, index, f"{deck.reference[index]:.6f}"]
            values += ["" if math.isnan(value) else f"{value:.4f}" for value in deck.current[index]]
            values += ["" if math.isnan(value) else f"{value:.3f}" for value in deck.split[index]]
            values += [f"{value:.2f}" for value in deck.snm[index]]
            values += [f"{value:.2f}" for value in deck.trip[index]]
            lines.append(",".join(map(str, values)))
    return "\n".join(lines) + "\n"


def _measured(vddc, supplies=MARGIN_SUPPLIES):
    found = [abs(vddc - level) < 1e-9 for level in supplies]
    if not any(found):
        raise ThoramError(f"VDDC {vddc!r} V is not one of the supplies where the margins are "
                          f"measured ({', '.join(f'{level:g}' for level in supplies)})")
    return found.index(True)


def _neighbours(vddc, supplies):
    """The measured supplies at and either side of a grid point, as indices of supplies; a
    grid point past the last measured supply is an error, never an extrapolation."""
    grid_index(vddc)
    below = [column for column, level in enumerate(supplies) if level <= vddc + 1e-9]
    above = [column for column, level in enumerate(supplies) if level >= vddc - 1e-9]
    if not below or not above:
        raise ThoramError(f"VDDC {vddc:g} V lies outside {supplies[0]:g} to {supplies[-1]:g} V, "
                          f"where the population's figures are measured")
    return max(below), min(above)


@dataclass
class Population:
    deck: np.ndarray
    seed: np.ndarray
    instance: np.ndarray
    reference: np.ndarray
    current: np.ndarray        # uA, instance by grid point
    split: np.ndarray          # ps to split_mv on the column, instance by supply of SUPPLIES
    snm: np.ndarray            # mV, instance by supply of MARGIN_SUPPLIES
    trip: np.ndarray
    capacitance_ff: float
    split_mv: float
    offsets_ps: dict | None = None     # the nominal instance's edge offset at each supply
    cell: str | None = None            # the sizes the file names, None in a file without them

    def current_at(self, vddc):
        return self.current[:, grid_index(vddc)]

    def level(self, vddc):
        return _measured(vddc)

    def margins(self, vddc):
        """(read SNM, write trip) at a grid point: the measured figures, or between two
        measured supplies the lesser of the two."""
        below, above = _neighbours(vddc, MARGIN_SUPPLIES)
        return (np.minimum(self.snm[:, below], self.snm[:, above]),
                np.minimum(self.trip[:, below], self.trip[:, above]))

    def t0(self, vddc):
        """The edge offset of each instance at a grid point: exact at a measured supply, where
        it gives the instance's own time to the split, and linear in VDDC between two."""
        below, above = _neighbours(vddc, SUPPLIES)
        offsets = [self.split[:, column] - self.split_mv * self.capacitance_ff
                   / self.current_at(SUPPLIES[column]) for column in (below, above)]
        if below == above:
            return offsets[0]
        weight = (vddc - SUPPLIES[below]) / (SUPPLIES[above] - SUPPLIES[below])
        return offsets[0] + weight * (offsets[1] - offsets[0])

    def development_mv(self, vddc, time_ps):
        """Development of each instance time_ps after the wordline's 50 % point, NaN for an
        instance that flips in the read."""
        return self.current_at(vddc) * np.maximum(time_ps - self.t0(vddc), 0.0) / self.capacitance_ff

    def time_to_split(self, vddc):
        return self.t0(vddc) + self.split_mv * self.capacitance_ff / self.current_at(vddc)

    def least_supply(self, time_ps):
        """The least grid point at which each instance reaches split_mv by time_ps; NaN for an
        instance that needs more than the grid's top or flips in the read."""
        least = np.full(len(self.instance), np.nan)
        for vddc in grid()[::-1]:
            reached = self.time_to_split(vddc) <= time_ps
            least[reached] = vddc
        return least

    def sense_time(self, vddc=LEVELS[-1]):
        """The time at which the slowest instance that reads at all just reaches split_mv at
        vddc."""
        times = self.time_to_split(vddc)
        if not np.any(np.isfinite(times)):
            raise ThoramError("no instance of the population reads")
        return float(np.nanmax(times))


def _development(path, lines):
    found = [line for line in lines if line.startswith(DEVELOPMENT)]
    if len(found) != 1:
        raise ThoramError(f"{path}: no single '{DEVELOPMENT}' line with the column's capacitance")
    pairs = dict(word.split("=", 1) for word in found[0][len(DEVELOPMENT):].split() if "=" in word)
    try:
        capacitance, split = float(pairs["capacitance_ff"]), float(pairs["split_mv"])
    except (KeyError, ValueError):
        raise ThoramError(f"{path}: the '{DEVELOPMENT}' line has no readable capacitance_ff "
                          f"and split_mv") from None
    if not (math.isfinite(capacitance) and capacitance > 0 and math.isfinite(split) and split > 0):
        raise ThoramError(f"{path}: capacitance {capacitance} fF and split {split} mV must be "
                          f"positive")
    offsets = {}
    for level in SUPPLIES:
        try:
            offsets[level] = float(pairs[f"offset_ps_{level:.3f}"])
        except (KeyError, ValueError):
            raise ThoramError(f"{path}: the '{DEVELOPMENT}' line has no readable edge offset at "
                              f"{level:.3f} V") from None
    return capacitance, split, offsets


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"{path} not found, `thoram study population` writes it")
    lines = path.read_text().splitlines()
    capacitance, split_mv, offsets = _development(path, lines)
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows or rows[0].split(",") != fields():
        raise ThoramError(f"{path}: the header is not that of a population file")
    width = len(fields())
    values = []
    for number, line in enumerate(rows[1:], 2):
        cells = line.split(",")
        if len(cells) != width:
            raise ThoramError(f"{path}: row {number} has {len(cells)} fields, {width} expected "
                              f"(the file is cut short or garbled)")
        try:
            values.append([float(cell) if cell else math.nan for cell in cells])
        except ValueError:
            raise ThoramError(f"{path}: row {number} holds a field that is not a number") from None
    if not values:
        raise ThoramError(f"{path}: no instance")
    table = np.array(values)
    fixed, points, edges = len(FIELDS_FIXED), len(grid()), len(SUPPLIES)
    measured = len(MARGIN_SUPPLIES)
    current = table[:, fixed:fixed + points]
    split = table[:, fixed + points:fixed + points + edges]
    margins = table[:, fixed + points + edges:]
    if not np.all(np.isfinite(margins)) or not np.all(np.isfinite(table[:, :fixed])):
        raise ThoramError(f"{path}: a margin or reference field is empty or not finite")
    # an instance that flips in the read has neither current nor split, and no other empties
    flipped = np.all(np.isnan(current), axis=1)
    if np.any(np.isnan(current[~flipped])) or np.any(np.isnan(split[~flipped])) \
            or not np.all(np.isnan(split[flipped])):
        raise ThoramError(f"{path}: an instance has read current at some supplies and not at "
                          f"others, or a time to the split without a current")
    named = [line[len(CELL):].strip() for line in lines if line.startswith(CELL)]
    if len(named) > 1 or (named and not named[0]):
        raise ThoramError(f"{path}: more than one '{CELL}' line, or one that names no sizes")
    return Population(table[:, 0].astype(int), table[:, 1].astype(int), table[:, 2].astype(int),
                      table[:, 3], current, split, margins[:, :measured], margins[:, measured:],
                      capacitance, split_mv, offsets, named[0] if named else None)


# the command

def _progress(done, total, width=40):
    """A bar on a terminal, a line every tenth of the runs in a log."""
    if sys.stdout.isatty():
        filled = width * done // total
        end = "\n" if done == total else ""
        print(f"\r[{'#' * filled}{'.' * (width - filled)}] {done} of {total} runs", end=end,
              flush=True)
    elif done == total or done % max(total // 10, 1) == 0:
        print(f"{done} of {total} runs done", flush=True)


def run(args):
    if args.instances < 1 or args.per_deck < 1:
        raise ThoramError("--instances and --per-deck must be at least 1")
    if args.jobs < 1:
        raise ThoramError(f"--jobs {args.jobs}: give at least one job")
    cell = sizes.load(args.sizes)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise ThoramError(f"{netlist} not found, `make netlist` writes it")
    model_path = mismatch_models(cell)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    counts = [min(args.per_deck, args.instances - start)
              for start in range(0, args.instances, args.per_deck)]
    command = "thoram study population " + " ".join(sys.argv[sys.argv.index("population") + 1:]) \
        if "population" in sys.argv else "thoram study population"
    # the check decks import this module, so the edge calibration is imported here
    from thoram.study import check, development
    capacitance = development.column_capacitance().total_ff
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        edge = check.calibrate_edge(netlist, cell, capacitance, out / "edge", pool)
        print("nominal edge offsets: " + ", ".join(
            f"{level:.3f} V {edge.offsets_ps[level]:+.2f} ps" for level in SUPPLIES), flush=True)
        futures = {(number, state): pool.submit(_run_state, model_path, netlist, count,
                                                args.seed + number, state,
                                                out / "runs" / f"deck{number}_{state}", edge)
                   for number, count in enumerate(counts) for state in STATES}
        for done, future in enumerate(concurrent.futures.as_completed(futures.values()), 1):
            future.result()
            _progress(done, len(futures))
    decks = [combine(number, args.seed + number, [futures[(number, state)].result()
                                                  for state in STATES])
             for number in range(len(counts))]
    check_distinct(decks)
    path = out / "population.csv"
    path.write_text(text(decks, command, edge, cell))
    print(f"wrote {path}: {sum(counts)} instances in {len(counts)} decks, seeds {args.seed} to "
          f"{args.seed + len(counts) - 1}")
    return 0


def register(commands):
    command = commands.add_parser("population", help="mismatched instances of the cell with "
                                                     "their read current, read SNM and write trip")
    command.add_argument("--instances", type=int, default=INSTANCES,
                         help=f"instances (default {INSTANCES})")
    command.add_argument("--per-deck", type=int, default=PER_DECK,
                         help=f"instances in one deck (default {PER_DECK})")
    command.add_argument("--seed", type=int, default=SEED,
                         help=f"seed of deck 0; deck k takes seed + k (default {SEED})")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                         help="ngspice runs at once, one thread each (default the cores given)")
    command.add_argument("--sizes", default=str(sizes.DEFAULT))
    command.add_argument("--netlist", default=str(NETLIST))
    command.add_argument("--out", default=str(OUT), help=f"output folder (default {OUT})")
    command.set_defaults(run=run)
    return command
