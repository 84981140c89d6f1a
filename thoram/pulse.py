"""thoram pulse: the least wordline pulse that writes the extracted cell, the worst over the
corners and the column supply levels."""

import hashlib
import math
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thoram import ThoramError
from thoram.kit import CORNERS
from thoram.measure import read_wrdata
from thoram.ngspice import run as run_deck
from thoram.runs import add_run_arguments
from thoram.study.population import LEVELS

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "write_pulse.sp"
DATA = "write_pulse.txt"
NETLIST = "build/extracted/thoram_bitcell.spice"
EXTRACT = "make views && signoff extract signoff/bitcell.toml thoram_bitcell"
OUT = "doc/write_pulse.toml"
BUILD = Path("build/pulse")
GENERATOR = "thoram pulse"
COMMAND = "make write-pulse"
TITLE = f"# Written by `{GENERATOR}` (`{COMMAND}`)"

# every corner at every column supply level, with the wordline and bitlines at VDD
VDD = 1.8
TEMP = 27

# pulse widths in ps between the wordline's 50% points
EDGE = 20
LOW = EDGE
STEPS = 8
HIGH = LOW + 2 ** STEPS
LONG = 500
MOST_JOBS = 3

# columns of the deck's wrdata, each vector after its own time column
WORDLINE = 9


@dataclass(frozen=True)
class Side:
    name: str
    about: str
    q: int
    written: int

    @property
    def qb(self):
        return self.q + 2


SIDES = {"zero": Side("zero", "Q from 1 to 0, BL pulled low", 1, 0),
         "one": Side("one", "Q from 0 to 1, BLB pulled low", 5, 1)}


def conditions():
    """(corner, VDDC) of every bisection, corners in the kit's order and levels rising."""
    return tuple((corner, vddc) for corner in CORNERS for vddc in LEVELS)


# one run

def _crossing(time, values, level, start=0, rising=True):
    """Time at which values first cross level at or after index start, interpolated."""
    above = values[start:] > level if rising else values[start:] < level
    found = np.nonzero(above)[0]
    if not len(found) or found[0] == 0:
        return None
    index = start + found[0]
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _wordline(table, vdd, source):
    time, wordline = table[:, 0], table[:, WORDLINE]
    rise = _crossing(time, wordline, vdd / 2)
    if rise is None:
        raise ThoramError(f"{source}: the wordline never rises through {vdd / 2:g} V")
    start = int(np.searchsorted(time, rise))
    fall = _crossing(time, wordline, vdd / 2, start, rising=False)
    return rise, fall


def _held(table, side, rise, vddc, source):
    before = np.searchsorted(table[:, 0], rise) - 1
    q, qb = table[before, side.q], table[before, side.qb]
    stored = 1 - side.written
    high, low = (q, qb) if stored else (qb, q)
    if high < 0.9 * vddc or low > 0.1 * vddc:
        raise ThoramError(f"{source}: cell {side.name} holds Q {q:.3f} V, QB {qb:.3f} V as the "
                          f"wordline rises, not a stored {stored}")


def read_run(path, vdd, vddc):
    """(wrdata table, wordline 50% rise and fall in s) of one run of the deck."""
    table = read_wrdata(path)
    if table.shape[1] != WORDLINE + 1:
        raise ThoramError(f"{path}: {table.shape[1] // 2} vectors, the deck writes "
                          f"{(WORDLINE + 1) // 2}")
    rise, fall = _wordline(table, vdd, path)
    for side in SIDES.values():
        _held(table, side, rise, vddc, path)
    return table, rise, fall


def writes(path, side, width, vdd, vddc):
    """Whether the cell of this side holds the written value at the end of the run."""
    table, rise, fall = read_run(path, vdd, vddc)
    if fall is None:
        raise ThoramError(f"{path}: the wordline never falls, so no pulse was drawn")
    drawn = (fall - rise) * 1e12
    if abs(drawn - width) > 0.5:
        raise ThoramError(f"{path}: the wordline pulse is {drawn:.2f} ps wide, the run asked "
                          f"for {width} ps")

    q, qb = table[-1, side.q], table[-1, side.qb]
    if abs(q - qb) < vddc / 2:
        raise ThoramError(f"{path}: cell {side.name} is undecided at the end of the run "
                          f"(Q {q:.3f} V, QB {qb:.3f} V)")
    return (q > qb) == bool(side.written)


def write_time(path, side, vdd, vddc):
    """Time in ps from the wordline's 50% rise to the crossing of Q and QB."""
    table, rise, _ = read_run(path, vdd, vddc)
    time = table[:, 0]
    gap = table[:, side.q] - table[:, side.qb]
    if not side.written:
        gap = -gap
    cross = _crossing(time, gap, 0.0, int(np.searchsorted(time, rise)))
    if cross is None:
        raise ThoramError(f"{path}: Q and QB of cell {side.name} never cross, so it was not "
                          f"written")
    return (cross - rise) * 1e12


def simulate(width, netlist, runs, corner, vddc):
    params = {"vdd": VDD, "vddc": vddc, "width": int(width), "edge": EDGE}
    return run_deck(DECK, netlist, corner, params, temp=TEMP, runs=runs) / DATA


# search

def bisect(pulse_writes, low=LOW, high=HIGH, steps=STEPS):
    """The least width on the 1 ps grid that writes, and every (width, writes) tried.

    The bracket [low, high] is halved exactly steps times, so high - low must be
    2 ** steps. The width 1 ps above the result is run as well, and must write.
    """
    if high - low != 2 ** steps:
        raise ThoramError(f"the bracket {low} to {high} ps does not close to 1 ps in {steps} steps")
    trail = []

    def tried(width):
        for earlier, written in trail:
            if earlier == width:
                return written
        trail.append((width, pulse_writes(width)))
        return trail[-1][1]

    tried(low)
    tried(high)
    if trail[0][1]:
        raise ThoramError(f"a pulse of {low} ps already writes, the least pulse is below the "
                          f"search range")
    if not trail[1][1]:
        raise ThoramError(f"a pulse of {high} ps does not write, the least pulse is above the "
                          f"search range")

    for _ in range(steps):
        middle = (low + high) // 2
        if tried(middle):
            high = middle
        else:
            low = middle

    if not tried(high + 1):
        raise ThoramError(f"a pulse of {high} ps writes but one of {high + 1} ps does not, so the "
                          f"outcome is not monotonic in the width")
    return high, tuple(trail)


@dataclass(frozen=True)
class SideResult:
    side: str
    least_ps: int
    trail: tuple
    write_time_ps: float

    @property
    def about(self):
        return SIDES[self.side].about


def worst(results):
    """The result with the longest least pulse, the first one on a tie."""
    if not results:
        raise ThoramError("nothing to pick the worst of")
    return max(results, key=lambda result: result.least_ps)


@dataclass(frozen=True)
class Condition:
    """Both writes at one corner and column supply, sides in the order of SIDES."""
    corner: str
    vddc: float
    sides: tuple

    @property
    def least_ps(self):
        return worst(self.sides).least_ps

    @property
    def side(self):
        return worst(self.sides).side

    @property
    def name(self):
        return f"{self.corner}, VDDC {self.vddc:g} V"


def _check_netlist(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ThoramError(f"extracted netlist {netlist} not found, `{EXTRACT}` writes it")
    first = netlist.read_text().splitlines()[:1]
    if not first or "extracted" not in first[0]:
        raise ThoramError(f"{netlist} does not begin as an extracted netlist "
                          f"({first[0] if first else 'empty'!r}), `{EXTRACT}` writes one")
    return netlist


def _folder(corner, vddc):
    return f"{corner}_{vddc:g}"


def measure(netlist=NETLIST, build=BUILD, jobs=MOST_JOBS):
    """Every condition of conditions(), each side bisected and one long write, a condition
    to a worker. Each run holds both cells, so a width that both sides try is run once."""
    if not 1 <= jobs <= MOST_JOBS:
        raise ThoramError(f"--jobs must be 1 to {MOST_JOBS}")
    netlist = _check_netlist(netlist)
    build = Path(build)
    if build.exists():
        shutil.rmtree(build)

    def condition(corner, vddc):
        folder = build / _folder(corner, vddc)
        done = {}

        def run_width(width):
            if width not in done:
                done[width] = simulate(width, netlist, folder, corner, vddc)
            return done[width]

        sides = []
        for name, side in SIDES.items():
            least, trail = bisect(lambda width: writes(run_width(width), side, width, VDD, vddc))
            time = write_time(run_width(LONG), side, VDD, vddc)
            sides.append(SideResult(name, least, trail, round(time, 1)))
        return Condition(corner, vddc, tuple(sides))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(condition, corner, vddc) for corner, vddc in conditions()]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


# result file

@dataclass(frozen=True)
class Figure:
    least_ps: int
    side: str
    corner: str
    vddc: float
    vdd: float
    temp: float
    edge_ps: int
    write_time_width_ps: int
    conditions: tuple

    def reached(self):
        """The conditions whose least pulse is the figure, in the file's order."""
        return tuple(condition for condition in self.conditions
                     if condition.least_ps == self.least_ps)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _toml_list(items):
    return "[" + ", ".join(items) + "]"


def dumps(results, netlist):
    chosen = worst(results)
    corners = [f'"{corner}"' for corner in CORNERS]
    lines = [f"{TITLE} from runs of benches/write_pulse.sp on the extracted cell. "
             f"Do not edit, run `{COMMAND}` again.",
             f'generator = "{GENERATOR}"',
             f'command = "{COMMAND}"',
             'deck = "benches/write_pulse.sp"',
             f'netlist = "{NETLIST}"',
             f'netlist_sha256 = "{digest(netlist)}"',
             f"vdd = {VDD}",
             f"temp = {TEMP}",
             f"edge_ps = {EDGE}",
             f"steps = {STEPS}",
             f"write_time_width_ps = {LONG}",
             f"corners = {_toml_list(corners)}",
             f"vddc_levels = {_toml_list(str(level) for level in LEVELS)}",
             "# the worst condition, the first in the order of the tables below on a tie",
             f"least_pulse_ps = {chosen.least_ps}",
             f'corner = "{chosen.corner}"',
             f"vddc = {chosen.vddc}",
             f'side = "{chosen.side}"']
    for condition in results:
        lines += ["",
                  "[[condition]]",
                  f'corner = "{condition.corner}"',
                  f"vddc = {condition.vddc}",
                  f"least_pulse_ps = {condition.least_ps}",
                  f'side = "{condition.side}"']
        for result in condition.sides:
            widths = [str(width) for width, _ in result.trail]
            written = ["true" if flag else "false" for _, flag in result.trail]
            lines += ["",
                      f"[condition.{result.side}]",
                      f'about = "{result.about}"',
                      f"least_pulse_ps = {result.least_ps}",
                      f"widths_ps = {_toml_list(widths)}",
                      f"writes = {_toml_list(written)}",
                      f"write_time_ps = {result.write_time_ps}"]
    return "\n".join(lines) + "\n"


def _number(data, key, source, kind=(int, float)):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, kind):
        raise ThoramError(f"{source}: {key} is missing or not a number ({value!r})")
    if not math.isfinite(value):
        raise ThoramError(f"{source}: {key} = {value!r} is not finite")
    return value


def _side(data, name, source):
    table = data.get(name)
    if not isinstance(table, dict):
        raise ThoramError(f"{source}: no table [{name}]")
    where = f"{source} [{name}]"
    least = _number(table, "least_pulse_ps", where, int)
    widths, written = table.get("widths_ps"), table.get("writes")
    if not (isinstance(widths, list) and isinstance(written, list) and len(widths) == len(written)
            and all(isinstance(width, int) and not isinstance(width, bool) for width in widths)
            and all(isinstance(flag, bool) for flag in written)):
        raise ThoramError(f"{where}: widths_ps and writes are not two lists of equal length")
    trail = dict(zip(widths, written))
    for width, expected in ((least - 1, False), (least, True), (least + 1, True)):
        if trail.get(width) is not expected:
            raise ThoramError(f"{where}: least_pulse_ps = {least}, but the runs do not show "
                              f"{width} ps {'writing' if expected else 'not writing'}")
    if any(flag for width, flag in trail.items() if width < least) or \
            not all(flag for width, flag in trail.items() if width > least):
        raise ThoramError(f"{where}: the runs do not change from not writing to writing at "
                          f"{least} ps")
    write_time_ps = _number(table, "write_time_ps", where)
    return SideResult(name, least, tuple(zip(widths, written)), write_time_ps)


def _worst_named(data, chosen, source, keys):
    """Stop unless the file's own worst (least_pulse_ps and the keys) is chosen's."""
    stated = {"least_pulse_ps": data.get("least_pulse_ps")} | {key: data.get(key) for key in keys}
    wanted = {"least_pulse_ps": chosen.least_ps} | {key: getattr(chosen, key) for key in keys}
    if stated != wanted:
        def spoken(values):
            return ", ".join(f"{key} {value!r}" for key, value in values.items())
        raise ThoramError(f"{source}: the file gives {spoken(stated)}, but its runs give the worst "
                          f"as {spoken(wanted)}")


def _condition(data, index, source):
    where = f"{source} condition {index + 1}"
    corner, vddc = data.get("corner"), _number(data, "vddc", where)
    where = f"{source} condition {corner}, VDDC {vddc!r} V"
    condition = Condition(corner, vddc, tuple(_side(data, name, where) for name in SIDES))
    _worst_named(data, worst(condition.sides), where, ("side",))
    return condition


def load(path=OUT):
    """The least write pulse of a result file written by dumps, checked throughout."""
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"write pulse file {path} not found, `{COMMAND}` writes it")
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ThoramError(f"write pulse file {path} cannot be read ({error})") from None
    if not text.startswith(TITLE):
        raise ThoramError(f"{path}:1: the first line is not the title {TITLE!r} ...")
    for key, wanted in (("generator", GENERATOR), ("command", COMMAND)):
        if data.get(key) != wanted:
            raise ThoramError(f"{path}: {key} is {data.get(key)!r}, expected {wanted!r}")
    for key, wanted in (("corners", CORNERS), ("vddc_levels", LEVELS)):
        if data.get(key) != list(wanted):
            raise ThoramError(f"{path}: {key} is {data.get(key)!r}, the least pulse is taken over "
                              f"{list(wanted)!r}")

    tables = data.get("condition")
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise ThoramError(f"{path}: no [[condition]] tables")
    results = [_condition(table, index, path) for index, table in enumerate(tables)]
    found = [(result.corner, result.vddc) for result in results]
    if found != list(conditions()):
        missing = [f"{corner} {vddc:g} V" for corner, vddc in conditions() if (corner, vddc) not in found]
        raise ThoramError(f"{path}: the conditions are not every corner at every level in order"
                          + (f" (missing {', '.join(missing)})" if missing else
                             " (one is repeated or out of order)"))
    chosen = worst(results)
    _worst_named(data, chosen, path, ("corner", "vddc", "side"))
    return Figure(chosen.least_ps, chosen.side, chosen.corner, chosen.vddc,
                  _number(data, "vdd", path), _number(data, "temp", path),
                  _number(data, "edge_ps", path, int), _number(data, "write_time_width_ps", path, int),
                  tuple(results))


# command

def run(args):
    results = measure(args.netlist, args.build, args.jobs)
    for condition in results:
        print(f"{condition.name}: " + "; ".join(
            f"{result.side} {result.least_ps} ps (write time {result.write_time_ps:g} ps)"
            for result in condition.sides))
    chosen = worst(results)
    print(f"least write pulse {chosen.least_ps} ps ({chosen.side}) at {chosen.name}, "
          f"VDD {VDD:g} V, {TEMP} C")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dumps(results, args.netlist))
    load(out)
    print(f"wrote {out}")
    return 0


def register(commands):
    command = commands.add_parser("pulse", help="least wordline pulse that writes the extracted "
                                                "cell, the worst over the corners and levels")
    command.add_argument("--netlist", default=NETLIST,
                         help=f"extracted netlist of the cell (default {NETLIST})")
    add_run_arguments(command, OUT, BUILD, MOST_JOBS)
    command.set_defaults(run=run)
    return command
