"""thoram crossings: benches at the temperature crossings of the skewed corners."""

import csv
import io
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError
from thoram.limits import Row, _text, read_limits
from thoram.runs import add_run_arguments, finite

CONFIG = "signoff/bitcell.toml"
LIMITS = "signoff/bitcell.limits.toml"
OUT = "doc/crossings.csv"
BUILD = Path("build/crossings")
BENCHES = ("read", "write", "hold", "leakage")
# process corner and temperature (C) of each crossing
CROSSINGS = (("ss", -40.0), ("sf", -40.0), ("fs", -40.0),
             ("ff", 125.0), ("sf", 125.0), ("fs", 125.0))
MOST_JOBS = 3
COMMAND = ("signoff sim signoff/bitcell.toml BENCH --corner CORNER --at temp=TEMP --at vddc=VDDC "
           "--samples 0 -j 1")
TITLE = "# Written by `thoram crossings` (`make crossings`)"
HEADER = ["bench", "corner", "temp", "vddc", "figure", "value", "unit", "row", "gate", "bound",
          "limit", "margin"]

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<conditions>(?: \w+=\S+)*): "
                         r"(?P<figures>.*)$")
ROW_LINE = re.compile(r"^row \w+, (met|missed): ")
EXTRACTED = "Not a sign-off. Extracted netlists;"


def _number(value):
    return format(value, ".10g")


# what to run

@dataclass(frozen=True)
class Sweep:
    config: str
    limits: str
    out: str
    build: Path
    benches: tuple
    crossings: tuple
    command: str
    make: str
    title: str
    each: str
    cell: str | None = None


BITCELL = Sweep(config=CONFIG, limits=LIMITS, out=OUT, build=BUILD, benches=BENCHES,
                crossings=CROSSINGS, command=COMMAND, make="make crossings", title=TITLE,
                each="line")

# The switch makes VDDC, so its bench takes no vddc, and one run prints all three of its figures
SWITCH = Sweep(config="signoff/colswitch.toml", limits="signoff/colswitch.limits.toml",
               out="doc/switch_crossings.csv", build=Path("build/switch_crossings"),
               benches=("switch",),
               crossings=(("ss", -40.0), ("sf", -40.0), ("ff", 125.0), ("fs", 125.0)),
               command="signoff sim signoff/colswitch.toml switch --corner CORNER --at temp=TEMP "
                       "--samples 0 -j 1",
               make="make switch-crossings",
               title="# Written by `thoram crossings --switch` (`make switch-crossings`)",
               each="corner and temperature")

# Only the trimmed array runs here. The full array's rows hold at tt alone and a run of it
# takes about 18 minutes, so its bench is never planned.
ARRAY = Sweep(config="signoff/array.toml", limits="signoff/array.limits.toml",
              out="doc/array_crossings.csv", build=Path("build/array_crossings"),
              benches=("trimmed",),
              crossings=(("ss", -40.0), ("sf", -40.0), ("ff", 125.0), ("fs", 125.0)),
              command="signoff sim signoff/array.toml trimmed --corner CORNER --at temp=TEMP "
                      "--samples 0 -j 1",
              make="make array-crossings",
              title="# Written by `thoram crossings --array` (`make array-crossings`)",
              each="corner and temperature", cell="thoram_array16x4")


def _place(corner, temp, vddc):
    where = f"{corner}, {_number(temp)} C"
    return where if vddc is None else f"{where}, VDDC {_number(vddc)} V"


@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    temp: float
    vddc: float | None
    figure: str
    row: Row

    @property
    def folder(self):
        folder = f"{self.bench}_{self.corner}_{_number(self.temp)}"
        return folder if self.vddc is None else f"{folder}_{_number(self.vddc)}"

    @property
    def key(self):
        return self.bench, self.corner, self.temp, self.vddc, self.figure

    @property
    def place(self):
        return _place(self.corner, self.temp, self.vddc)

    def command(self, config, out):
        levels = [] if self.vddc is None else ["--at", f"vddc={_number(self.vddc)}"]
        return ["signoff", "sim", config, self.bench, "--corner", self.corner,
                "--at", f"temp={_number(self.temp)}", *levels,
                "--samples", "0", "-j", "1", "--out", str(out)]


def _levels(row, limits):
    if "vddc" in row.at:
        levels = row.at["vddc"]
    else:
        levels = [limits.corners[corner].params.get("vddc") for corner in row.corners]
    if all(level is None for level in levels):
        return {None}
    if not all(isinstance(level, float) for level in levels):
        raise ThoramError(f"row {row.name} has no VDDC in volts")
    return set(levels)


def plan(limits, sweep=BITCELL):
    """Every bench at every crossing whose corner the limits file defines, at each VDDC of
    the rows that judge the bench's figures, or once where those rows set no VDDC. Points
    that share a folder are one run."""
    points = []
    for bench in sweep.benches:
        rows = [row for row in limits.rows.values()
                if row.figure.split(".")[0] == bench and not row.samples
                and row.cell == sweep.cell]
        if not rows:
            raise ThoramError(f"no row of the limits file judges the {bench} bench")
        figures = list(dict.fromkeys(row.figure for row in rows))
        levels = set().union(*(_levels(row, limits) for row in rows))
        if None in levels and len(levels) > 1:
            raise ThoramError(f"rows of the {bench} bench give a VDDC at some corners only")
        levels = [None] if None in levels else sorted(levels)

        for corner, temp in sweep.crossings:
            if corner not in limits.corners:
                continue
            for vddc in levels:
                for figure in figures:
                    judging = [row for row in rows if row.figure == figure
                               and vddc in _levels(row, limits) and corner in row.corners]
                    if len(judging) != 1:
                        names = ", ".join(row.name for row in judging) or "no row"
                        where = corner if vddc is None else f"{corner}, VDDC {_number(vddc)} V"
                        raise ThoramError(f"{figure} at {where} is judged by "
                                          f"{names}, expected exactly one row")
                    points.append(Point(bench, corner, temp, vddc, figure, judging[0]))
    return points


# one run

@dataclass(frozen=True)
class Crossing:
    point: Point
    value: float

    @property
    def unit(self):
        return self.point.row.unit

    @property
    def margin(self):
        return self.point.row.margin(self.value)

    @property
    def quantity(self):
        return f"{self.value:g} {self.unit}".rstrip()

    @property
    def broken(self):
        return self.margin < 0


def _where(conditions, source, line):
    found = {}
    for token in conditions.split():
        key, _, text = token.partition("=")
        if key in found:
            raise ThoramError(f"{source}: {key} is given twice in {line!r}")
        found[key] = finite(text, f"{source}: {key}")
    return found


def read_output(point, returncode, output, source):
    """The point's figure from the output of one `signoff sim` run, whose line of figures reads
    'BENCH CORNER temp=T vddc=V: NAME=VALUE, NAME=VALUE' (vddc only where the point has one)."""
    lines = [line for line in output.splitlines() if line.strip()]
    if returncode != 0:
        last = lines[-1] if lines else "no output"
        raise ThoramError(f"{source}: signoff sim exited {returncode} ({last})")

    figures, extracted = None, False
    for line in lines:
        if line.startswith("row "):
            # a row that was not measured, or was measured on the schematic, says so here
            if not ROW_LINE.match(line):
                raise ThoramError(f"{source}: cannot read {line!r}")
            continue
        if line.startswith("note: "):
            continue
        if line.startswith("Not a sign-off."):
            if not line.startswith(EXTRACTED):
                raise ThoramError(f"{source}: the run was not on the extracted netlists ({line!r})")
            extracted = True
            continue

        match = FIGURE_LINE.match(line)
        if not match:
            raise ThoramError(f"{source}: cannot read {line!r}")
        where = _where(match["conditions"], source, line)
        wanted = {"temp": point.temp}
        if point.vddc is not None:
            wanted["vddc"] = point.vddc
        if (match["bench"], match["corner"]) != (point.bench, point.corner) or where != wanted:
            raise ThoramError(f"{source}: {line!r} is not a run of {point.bench} at {point.place}")
        if figures is not None:
            raise ThoramError(f"{source}: a second line of figures, {line!r}")
        figures = {}
        text = match["figures"].strip()
        for token in re.split(r",?\s+", text) if text else []:
            name, equals, text = token.partition("=")
            if not (name and equals) or name in figures:
                raise ThoramError(f"{source}: cannot read {token!r} in {line!r}")
            figures[name] = finite(text, f"{source}: {name}")

    if not extracted:
        raise ThoramError(f"{source}: no closing line '{EXTRACTED} ...', so the run is unfinished "
                          f"or not on the extracted netlists")
    if figures is None:
        raise ThoramError(f"{source}: no line of figures for {point.bench} at {point.corner}")
    name = point.figure.split(".", 1)[1]
    if name not in figures:
        raise ThoramError(f"{source}: the run printed {', '.join(figures) or 'no figure'}, "
                          f"but not {name}")
    return Crossing(point, figures[name])


def run_point(point, config=CONFIG, root=BUILD):
    """The crossing, or the ThoramError that stopped it."""
    folder = root / point.folder
    try:
        done = subprocess.run(point.command(config, folder), capture_output=True, text=True)
    except OSError as error:
        return ThoramError(f"{point.folder}: signoff cannot be started ({error})")
    output = done.stdout + done.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.txt").write_text(output)
    try:
        return read_output(point, done.returncode, output, folder / "sim.txt")
    except ThoramError as error:
        return error


def run_together(points, config=CONFIG, root=BUILD):
    """The crossings of points that share one run, or the ThoramErrors that stopped them.
    The first point runs signoff, and the others read the output that it left in sim.txt."""
    first = run_point(points[0], config, root)
    if isinstance(first, ThoramError):
        return [first]
    found = [first]
    for point in points[1:]:
        source = root / point.folder / "sim.txt"
        try:
            found.append(read_output(point, 0, _text(source, "signoff output"), source))
        except ThoramError as error:
            found.append(error)
    return found


# the table

def worst(crossings):
    """The crossing with the least margin to its row's limit, the first one on a tie."""
    if not crossings:
        raise ThoramError("no crossings to pick the worst of")
    return min(crossings, key=lambda crossing: crossing.margin)


def worst_by_bench(crossings):
    benches = {}
    for crossing in crossings:
        benches.setdefault(crossing.point.bench, []).append(crossing)
    return {bench: worst(found) for bench, found in benches.items()}


def worst_by_figure(crossings):
    figures = {}
    for crossing in crossings:
        figures.setdefault(crossing.point.figure, []).append(crossing)
    return {figure: worst(found) for figure, found in figures.items()}


def _bound(row):
    if row.low is not None and row.high is not None:
        raise ThoramError(f"row {row.name} has both a min and a max, a crossing has one bound")
    return ("min", row.low) if row.low is not None else ("max", row.high)


def table_text(crossings, version, sweep=BITCELL):
    out = io.StringIO()
    out.write(f"{sweep.title}, one run of `{sweep.command}` for each {sweep.each}, "
              f"signoff {version}. Do not edit.\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(HEADER)
    for crossing in crossings:
        point, row = crossing.point, crossing.point.row
        bound, limit = _bound(row)
        vddc = "" if point.vddc is None else _number(point.vddc)
        writer.writerow([point.bench, point.corner, _number(point.temp), vddc,
                         point.figure, _number(crossing.value), row.unit, row.name,
                         "stretch" if row.stretch else "binding", bound, _number(limit),
                         _number(round(crossing.margin, 6))])
    return out.getvalue()


def read_table(path, limits, sweep=BITCELL):
    """The crossings of a table written by table_text, checked against the limits."""
    if not Path(path).is_file():
        raise ThoramError(f"crossings table {path} not found, `{sweep.make}` writes it")
    text = _text(path, "crossings table")
    lines = text.splitlines()
    if not lines or not lines[0].startswith(sweep.title):
        raise ThoramError(f"{path}:1: the first line is not the title {sweep.title!r} ...")
    records = list(csv.reader(io.StringIO("\n".join(lines[1:]))))
    if not records or records[0] != HEADER:
        raise ThoramError(f"{path}:2: header {','.join(records[0]) if records else ''!r}, "
                          f"expected {','.join(HEADER)!r}")

    points = {point.key: point for point in plan(limits, sweep)}
    found = {}
    for number, fields in enumerate(records[1:], 3):
        source = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise ThoramError(f"{source}: {len(fields)} fields where the header has {len(HEADER)}")
        record = dict(zip(HEADER, fields))
        keys = ("temp", "value", "limit", "margin") + (("vddc",) if record["vddc"] else ())
        numbers = {key: finite(record[key], f"{source}: {key}") for key in keys}
        vddc = numbers.get("vddc")
        key = (record["bench"], record["corner"], numbers["temp"], vddc, record["figure"])
        place = _place(record["corner"], numbers["temp"], vddc)
        point = points.get(key)
        if point is None:
            raise ThoramError(f"{source}: {record['bench']} at {place} is no crossing of the "
                              f"limits file for {record['figure']}")
        if key in found:
            raise ThoramError(f"{source}: repeats {record['bench']} at {place} ({record['figure']})")

        row = point.row
        bound, limit = _bound(row)
        expected = {"figure": point.figure, "unit": row.unit, "row": row.name,
                    "gate": "stretch" if row.stretch else "binding", "bound": bound}
        for name, wanted in expected.items():
            if record[name] != wanted:
                raise ThoramError(f"{source}: {name} is {record[name]!r}, the limits file gives "
                                  f"{wanted!r}")
        crossing = Crossing(point, numbers["value"])
        if numbers["limit"] != limit or abs(numbers["margin"] - crossing.margin) > 1e-6:
            raise ThoramError(f"{source}: limit {record['limit']} and margin {record['margin']} "
                              f"differ from row {row.name} of the limits file")
        found[key] = crossing

    missing = [point for key, point in points.items() if key not in found]
    if missing:
        raise ThoramError(f"{path}: no line for {missing[0].bench} at {missing[0].place} "
                          f"({len(missing)} of {len(points)} missing)")
    return [found[key] for key in points]


# command

def _signoff_version():
    try:
        done = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    except OSError as error:
        raise ThoramError(f"signoff cannot be started ({error})") from None
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 2 or words[0] != "signoff":
        raise ThoramError(f"`signoff --version` printed {done.stdout.strip()!r} "
                          f"(exit {done.returncode})")
    return words[1]


def summary(crossings):
    lines = [f"{'bench':<9}{'corner':<8}{'temp C':>7}{'VDDC V':>8}{'value':>11}  "
             f"{'unit':<5}{'margin':>10}  row"]
    for crossing in crossings:
        point = crossing.point
        note = " (stretch)" if point.row.stretch else ""
        vddc = "" if point.vddc is None else format(point.vddc, "g")
        lines.append(f"{point.bench:<9}{point.corner:<8}{point.temp:>7g}{vddc:>8}"
                     f"{crossing.value:>11g}  {crossing.unit:<5}{crossing.margin:>10.2f}  "
                     f"{point.row.name}{note}")
    # margins of one bench's figures are in different units, so each figure has its own worst
    worsts = worst_by_figure(crossings)
    by_bench = len({crossing.point.bench for crossing in worsts.values()}) == len(worsts)
    lines.append("worst of each bench:" if by_bench else "worst of each figure:")
    for figure, crossing in worsts.items():
        point = crossing.point
        name = point.bench if by_bench else figure
        lines.append(f"  {name} {crossing.quantity} at {point.place}, "
                     f"margin {crossing.margin:.2f} against {point.row.name} ({point.row.limit})")
    return "\n".join(lines)


def run(args):
    if not 1 <= args.jobs <= MOST_JOBS:
        raise ThoramError(f"--jobs must be 1 to {MOST_JOBS}")
    sweep = SWITCH if args.switch else ARRAY if args.array else BITCELL
    config = args.config or sweep.config
    limits_path = args.limits or sweep.limits
    out = Path(args.out or sweep.out)
    root = Path(args.build or sweep.build)

    limits = read_limits(limits_path)
    absent = sorted({corner for corner, _ in sweep.crossings if corner not in limits.corners})
    if absent:
        raise ThoramError(f"{limits_path} defines no corner {', '.join(absent)}")
    version = _signoff_version()
    points = plan(limits, sweep)

    runs = {}
    for point in points:
        runs.setdefault(point.folder, []).append(point)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = list(pool.map(lambda together: run_together(together, config, root),
                              runs.values()))
    errors = [result for results in found for result in results if isinstance(result, ThoramError)]
    if errors:
        for error in errors:
            print(f"thoram: {error}", file=sys.stderr)
        failed = sum(any(isinstance(result, ThoramError) for result in results) for results in found)
        raise ThoramError(f"{failed} of {len(runs)} runs gave no figure, {out} is left as it was")
    results = [result for results in found for result in results]

    print(summary(results))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table_text(results, version, sweep))
    print(f"wrote {out}")

    broken = [crossing for crossing in results if crossing.broken and not crossing.point.row.stretch]
    if broken:
        for crossing in broken:
            point = crossing.point
            print(f"thoram: {point.row.name} broken at {point.place}: {crossing.quantity} "
                  f"({point.row.limit})", file=sys.stderr)
        return 1
    return 0


def register(commands):
    command = commands.add_parser("crossings", help="run the read, write, hold and leakage benches "
                                                    "at the temperature crossings, the column "
                                                    "switch's bench with --switch, or the trimmed "
                                                    "array's with --array")
    sweeps = command.add_mutually_exclusive_group()
    sweeps.add_argument("--switch", action="store_true",
                        help=f"run the switch bench of {SWITCH.config} at its crossings and "
                             f"write {SWITCH.out}, the runs in {SWITCH.build}")
    sweeps.add_argument("--array", action="store_true",
                        help=f"run the trimmed bench of {ARRAY.config} at its crossings and "
                             f"write {ARRAY.out}, the runs in {ARRAY.build}")
    command.add_argument("--config", help=f"signoff configuration (default {CONFIG}, "
                                          f"{SWITCH.config} with --switch or {ARRAY.config} "
                                          f"with --array)")
    command.add_argument("--limits", help=f"limits file (default {LIMITS}, "
                                          f"{SWITCH.limits} with --switch or {ARRAY.limits} "
                                          f"with --array)")
    add_run_arguments(command, OUT, BUILD, MOST_JOBS)
    # with --switch or --array the defaults are the sweep's own, so they are filled in by run
    command.set_defaults(run=run, out=None, build=None)
    return command
