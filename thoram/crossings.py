"""thoram crossings: the cell's benches at the temperature crossings of the skewed corners."""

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
class Point:
    bench: str
    corner: str
    temp: float
    vddc: float
    figure: str
    row: Row

    @property
    def folder(self):
        return f"{self.bench}_{self.corner}_{_number(self.temp)}_{_number(self.vddc)}"

    @property
    def key(self):
        return self.bench, self.corner, self.temp, self.vddc

    def command(self, config, out):
        return ["signoff", "sim", config, self.bench, "--corner", self.corner,
                "--at", f"temp={_number(self.temp)}", "--at", f"vddc={_number(self.vddc)}",
                "--samples", "0", "-j", "1", "--out", str(out)]


def _levels(row, limits):
    if "vddc" in row.at:
        levels = row.at["vddc"]
    else:
        levels = [limits.corners[corner].params.get("vddc") for corner in row.corners]
    if not all(isinstance(level, float) for level in levels):
        raise ThoramError(f"row {row.name} has no VDDC in volts")
    return set(levels)


def plan(limits):
    """Every bench at every crossing whose corner the limits file defines, at each VDDC of
    the rows that judge the bench's figure."""
    points = []
    for bench in BENCHES:
        rows = [row for row in limits.rows.values()
                if row.figure.split(".")[0] == bench and not row.samples and row.cell is None]
        if not rows:
            raise ThoramError(f"no row of the limits file judges the {bench} bench")
        figures = {row.figure for row in rows}
        if len(figures) != 1:
            raise ThoramError(f"rows of the {bench} bench judge {', '.join(sorted(figures))}, "
                              f"expected one figure")
        figure = figures.pop()
        levels = sorted(set().union(*(_levels(row, limits) for row in rows)))

        for corner, temp in CROSSINGS:
            if corner not in limits.corners:
                continue
            for vddc in levels:
                judging = [row for row in rows if vddc in _levels(row, limits)
                           and corner in row.corners]
                if len(judging) != 1:
                    names = ", ".join(row.name for row in judging) or "no row"
                    raise ThoramError(f"{bench} at {corner}, VDDC {_number(vddc)} V is judged by "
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
    """The figure of one `signoff sim` run, from the line 'BENCH CORNER temp=T vddc=V: NAME=VALUE'."""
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
        if (match["bench"], match["corner"]) != (point.bench, point.corner) or where != {
                "temp": point.temp, "vddc": point.vddc}:
            raise ThoramError(f"{source}: {line!r} is not a run of {point.bench} at {point.corner}, "
                              f"{_number(point.temp)} C, VDDC {_number(point.vddc)} V")
        if figures is not None:
            raise ThoramError(f"{source}: a second line of figures, {line!r}")
        figures = {}
        for token in match["figures"].split():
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


def _bound(row):
    if row.low is not None and row.high is not None:
        raise ThoramError(f"row {row.name} has both a min and a max, a crossing has one bound")
    return ("min", row.low) if row.low is not None else ("max", row.high)


def table_text(crossings, version):
    out = io.StringIO()
    out.write(f"{TITLE}, one run of `{COMMAND}` for each line, signoff {version}. "
              f"Do not edit.\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(HEADER)
    for crossing in crossings:
        point, row = crossing.point, crossing.point.row
        bound, limit = _bound(row)
        writer.writerow([point.bench, point.corner, _number(point.temp), _number(point.vddc),
                         point.figure, _number(crossing.value), row.unit, row.name,
                         "stretch" if row.stretch else "binding", bound, _number(limit),
                         _number(round(crossing.margin, 6))])
    return out.getvalue()


def read_table(path, limits):
    """The crossings of a table written by table_text, checked against the limits."""
    if not Path(path).is_file():
        raise ThoramError(f"crossings table {path} not found, `make crossings` writes it")
    text = _text(path, "crossings table")
    lines = text.splitlines()
    if not lines or not lines[0].startswith(TITLE):
        raise ThoramError(f"{path}:1: the first line is not the title {TITLE!r} ...")
    records = list(csv.reader(io.StringIO("\n".join(lines[1:]))))
    if not records or records[0] != HEADER:
        raise ThoramError(f"{path}:2: header {','.join(records[0]) if records else ''!r}, "
                          f"expected {','.join(HEADER)!r}")

    points = {point.key: point for point in plan(limits)}
    found = {}
    for number, fields in enumerate(records[1:], 3):
        source = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise ThoramError(f"{source}: {len(fields)} fields where the header has {len(HEADER)}")
        record = dict(zip(HEADER, fields))
        numbers = {key: finite(record[key], f"{source}: {key}")
                   for key in ("temp", "vddc", "value", "limit", "margin")}
        key = (record["bench"], record["corner"], numbers["temp"], numbers["vddc"])
        point = points.get(key)
        if point is None:
            raise ThoramError(f"{source}: {record['bench']} at {record['corner']}, "
                              f"{record['temp']} C, VDDC {record['vddc']} V is no crossing of "
                              f"the limits file")
        if key in found:
            raise ThoramError(f"{source}: repeats {record['bench']} at {record['corner']}, "
                              f"{record['temp']} C, VDDC {record['vddc']} V")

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

    missing = [key for key in points if key not in found]
    if missing:
        bench, corner, temp, vddc = missing[0]
        raise ThoramError(f"{path}: no line for {bench} at {corner}, {_number(temp)} C, "
                          f"VDDC {_number(vddc)} V ({len(missing)} of {len(points)} missing)")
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
        lines.append(f"{point.bench:<9}{point.corner:<8}{point.temp:>7g}{point.vddc:>8g}"
                     f"{crossing.value:>11g}  {crossing.unit:<5}{crossing.margin:>10.2f}  "
                     f"{point.row.name}{note}")
    lines.append("worst of each bench:")
    for bench, crossing in worst_by_bench(crossings).items():
        point = crossing.point
        lines.append(f"  {bench} {crossing.value:g} {crossing.unit} at {point.corner}, "
                     f"{point.temp:g} C, VDDC {point.vddc:g} V, margin {crossing.margin:.2f} "
                     f"against {point.row.name} ({point.row.limit})")
    return "\n".join(lines)


def run(args):
    if not 1 <= args.jobs <= MOST_JOBS:
        raise ThoramError(f"--jobs must be 1 to {MOST_JOBS}")
    limits = read_limits(args.limits)
    absent = sorted({corner for corner, _ in CROSSINGS if corner not in limits.corners})
    if absent:
        raise ThoramError(f"{args.limits} defines no corner {', '.join(absent)}")
    version = _signoff_version()
    points = plan(limits)

    root = Path(args.build)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda point: run_point(point, args.config, root), points))
    errors = [result for result in results if isinstance(result, ThoramError)]
    if errors:
        for error in errors:
            print(f"thoram: {error}", file=sys.stderr)
        raise ThoramError(f"{len(errors)} of {len(points)} runs gave no figure, "
                          f"{args.out} is left as it was")

    print(summary(results))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table_text(results, version))
    print(f"wrote {out}")

    broken = [crossing for crossing in results if crossing.broken and not crossing.point.row.stretch]
    if broken:
        for crossing in broken:
            point = crossing.point
            print(f"thoram: {point.row.name} broken at {point.corner}, {point.temp:g} C, "
                  f"VDDC {point.vddc:g} V: {crossing.value:g} {crossing.unit} ({point.row.limit})",
                  file=sys.stderr)
        return 1
    return 0


def register(commands):
    command = commands.add_parser("crossings", help="run the read, write, hold and leakage benches "
                                                    "at the temperature crossings")
    command.add_argument("--config", default=CONFIG, help=f"signoff configuration (default {CONFIG})")
    command.add_argument("--limits", default=LIMITS, help=f"limits file (default {LIMITS})")
    add_run_arguments(command, OUT, BUILD, MOST_JOBS)
    command.set_defaults(run=run)
    return command
