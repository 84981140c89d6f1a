"""thoram bands: guard bands of the binding rows, from extraction and mismatch of a cell."""
import datetime
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError, sizes, trial

OUT = Path("design/guard_bands.toml")
BUILD = Path("build/bands")
SAMPLES = 40
# corners of the spread at the levels, which the datasheet gives and no band holds
MISMATCH_CORNERS = ("tt", "sf", "fs")
# corners sampled for a mismatch band besides the sampled row's own, the finalists' corners
BAND_CORNERS = ("tt", "sf")
CORNER_ORDER = ("tt", "ss", "ff", "sf", "fs")
SIGMAS = 3
JOBS = 2
FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?P<conditions>(?:_(?!sample_)[a-z]\w*?_-?[0-9.]+)*)"
                    r"(?:_sample_(?P<sample>\d+))?$")
CONDITION = re.compile(r"_(?!sample_)([a-z]\w*?)_(-?[0-9.]+)")


# signoff sim runs

def simulate(config, benches, out, corners=None, samples=0, at=(), schematic=False, jobs=JOBS,
             defines=()):
    command = ["signoff", "sim", str(config), *benches, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    for name, value in defines:
        command += ["-D", f"{name}={value}"]
    if corners:
        command += ["--corner", ",".join(corners)]
    for name, value in at:
        command += ["--at", f"{name}={trial._number(value)}"]
    if schematic:
        command.append("--schematic")
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ThoramError("signoff not found on PATH") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise ThoramError(f"{' '.join(command)} exited {done.returncode}:\n{tail}")
    return Path(out) / "spec"


def collect(spec, bench):
    """{(corner, conditions, sample): figures} from the post.log of every run of bench."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise ThoramError(f"{folder}: no runs of bench {bench}")
    found = {}
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if not run.is_dir() or not match:
            raise ThoramError(f"{run}: not a run folder that can be read")
        log = run / "post.log"
        if not log.is_file():
            raise ThoramError(f"{log} not found")
        conditions = tuple((name, float(value))
                           for name, value in CONDITION.findall(match["conditions"]))
        lines = [line for line in log.read_text().splitlines() if line.strip()]
        found[(match["corner"], conditions, int(match["sample"] or 0))] = \
            trial.read_figures(lines, str(log))
    return found


# the bands

def round_up(value):
    """A band in tenths of the row's unit, never under the value."""
    return math.ceil(round(value * 10, 6)) / 10


@dataclass(frozen=True)
class Part:
    row: str
    extraction: float
    extraction_at: str
    mismatch: float
    mismatch_at: str
    banded: bool = True        # False: the mismatch part is a spread on record, not in the band

    @property
    def band(self):
        return round_up(self.extraction + (self.mismatch if self.banded else 0.0))


def mismatch_rows(plan):
    """Names of the rows whose band keeps a mismatch part: the rows at the specification's
    own supply whose figure a mismatch row samples. The rows at the levels and the hold row
    keep extraction alone, because the supply assignment absorbs the spread there."""
    figures = {row.figure for row in plan.sampled}
    return tuple(constraint.name for constraint in plan.constraints
                 if constraint.runs and constraint.row.figure in figures and not constraint.row.at)


def band_corners(plan, name):
    """Corners of the samples that give row name its mismatch part: those of the mismatch rows
    of its figure and the finalists' corners."""
    figure = next(constraint.row.figure for constraint in plan.constraints
                  if constraint.name == name)
    corners = {corner for row in plan.sampled if row.figure == figure for corner in row.corners}
    return tuple(sorted(corners | set(BAND_CORNERS), key=CORNER_ORDER.index))


def spread(constraint, nominal, values):
    """(loss, mean, sigma): how far the mean less three sigma of values (plus, for a max row)
    lies on the failing side of the nominal figure; at least 2 values."""
    if len(values) < 2:
        raise ThoramError(f"row {constraint.name}: {len(values)} samples give no spread")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    tail = mean - SIGMAS * sigma if constraint.row.low is not None else mean + SIGMAS * sigma
    return _shift(constraint, nominal, tail), mean, sigma


def _key(run):
    return run.corner, tuple((name, float(value)) for name, value in run.conditions), 0


def _shift(constraint, nominal, other):
    """How far other lies on the failing side of nominal, in the row's sense."""
    return nominal - other if constraint.row.low is not None else other - nominal


def extraction_part(constraint, runs, schematic, extracted):
    """Largest loss of margin from the schematic to the extracted cell over the row's runs."""
    worst, where = 0.0, "none"
    for key in constraint.runs:
        run = runs[key]
        try:
            before = schematic[run.bench][_key(run)][constraint.figure]
            after = extracted[run.bench][_key(run)][constraint.figure]
        except KeyError:
            raise ThoramError(f"row {constraint.name}: no figure of {key} on both netlists") from None
        loss = _shift(constraint, before, after)
        if loss > worst:
            worst, where = loss, key
    return worst, where


def spreads(constraint, runs, sampled, corners=MISMATCH_CORNERS, count=SAMPLES):
    """[(run key, nominal, mean, sigma, least sample, loss)] of the row's runs at the
    sampled corners, in the row's order."""
    found = []
    for key in constraint.runs:
        run = runs[key]
        if run.corner not in corners:
            continue
        corner, conditions, _ = _key(run)
        table = sampled.get(run.bench, {})
        values = [table[(corner, conditions, sample)].get(constraint.figure)
                  for sample in range(1, count + 1) if (corner, conditions, sample) in table]
        values = [value for value in values if value is not None]
        if len(values) != count:
            raise ThoramError(f"row {constraint.name}: {len(values)} of {count} samples at {key}")
        nominal = table.get((corner, conditions, 0), {}).get(constraint.figure)
        if nominal is None:
            raise ThoramError(f"row {constraint.name}: no nominal figure among the samples at {key}")
        loss, mean, sigma = spread(constraint, nominal, values)
        least = min(values) if constraint.row.low is not None else max(values)
        found.append((key, nominal, mean, sigma, least, loss))
    if not found:
        raise ThoramError(f"row {constraint.name}: no run at the sampled corners "
                          f"{', '.join(corners)}")
    return found


def mismatch_part(constraint, runs, sampled, corners=MISMATCH_CORNERS, count=SAMPLES):
    """Largest distance from the nominal figure to the mean less three sigma of the samples
    (mean plus three sigma for a max row), over the row's runs at the sampled corners; never
    under zero."""
    worst, where = 0.0, "none"
    for key, _, mean, sigma, _, loss in spreads(constraint, runs, sampled, corners, count):
        if loss > worst:
            worst, where = loss, f"{key}, mean {mean:.2f}, sigma {sigma:.2f}"
    return worst, where


def derive(plan, schematic, extracted, own, spread_samples, count=SAMPLES):
    """Parts of every row that runs: the mismatch rows' mismatch part from own, the schematic
    samples at their band corners, and the other rows' spread from spread_samples, on record
    only. A row that is neither has no mismatch part."""
    runs = {run.key: run for run in plan.runs}
    banded = mismatch_rows(plan)
    parts = []
    for constraint in plan.constraints:
        if not constraint.runs:
            continue
        extraction = extraction_part(constraint, runs, schematic, extracted)
        if constraint.name in banded:
            mismatch = mismatch_part(constraint, runs, own, band_corners(plan, constraint.name),
                                     count)
            parts.append(Part(constraint.name, *extraction, *mismatch))
        elif constraint.row.figure.split(".")[0] in spread_samples:
            mismatch = mismatch_part(constraint, runs, spread_samples, count=count)
            parts.append(Part(constraint.name, *extraction, *mismatch, banded=False))
        else:
            parts.append(Part(constraint.name, *extraction, 0.0, "not sampled", banded=False))
    return parts


def spread_rows(plan):
    """Rows whose spread the datasheet gives without a band: the mismatch rows' figures at
    the other supplies."""
    figures = {row.figure for row in plan.sampled}
    banded = mismatch_rows(plan)
    return tuple(constraint.name for constraint in plan.constraints
                 if constraint.runs and constraint.row.figure in figures
                 and constraint.name not in banded)


def _list(items):
    return "[" + ", ".join(f'"{item}"' for item in items) + "]"


def text(parts, cell, source, command, spread_table=(), band_corners_of=None):
    banded = [part.row for part in parts if part.banded]
    lines = [f"# Guard bands of the binding rows, in each row's unit, written by `{command}`",
             f"# from extraction and {SAMPLES} mismatch samples of the cell in {source}.",
             "# A band is the loss from schematic to extracted figure, the worst over the row's",
             "# runs, rounded up to 0.1. The rows at the specification's own supply that its",
             f"# mismatch rows sample ({', '.join(banded) or 'none'}) add the distance from the",
             f"# nominal figure to the mean less {SIGMAS} sigma of that cell's own samples on its",
             "# schematic, at the mismatch rows' corners and the finalists'. The rows at the levels",
             "# and the hold row keep no mismatch part, because the supply assignment absorbs",
             "# that spread; [[spread]] gives it on the extracted cell, for the datasheet.",
             "", "[band]"]
    lines += [f"{part.row} = {part.band:.1f}" for part in parts]
    lines += ["", "[run]", f'command = "{command}"', f'date = "{datetime.date.today().isoformat()}"',
              f'cell = "{source}"',
              f'sizes = "PD {cell.pd.w:g}/{cell.pd.l:g}, PG {cell.pg.w:g}/{cell.pg.l:g}, '
              f'PU {cell.pu.w:g}/{cell.pu.l:g}"',
              f"samples = {SAMPLES}", f"mismatch_rows = {_list(banded)}",
              f"spread_corners = {_list(MISMATCH_CORNERS)}"]
    for part in parts:
        lines += ["", f"[run.{part.row}]", f"extraction = {part.extraction:.2f}",
                  f'extraction_at = "{part.extraction_at}"']
        if part.banded:
            corners = band_corners_of(part.row) if band_corners_of else ()
            lines += [f"mismatch = {part.mismatch:.2f}", f'mismatch_at = "{part.mismatch_at}"',
                      f"mismatch_corners = {_list(corners)}", 'mismatch_netlist = "schematic"']
        else:
            lines += [f"spread = {part.mismatch:.2f}", f'spread_at = "{part.mismatch_at}"']
    for row, (key, nominal, mean, sigma, least, loss) in spread_table:
        lines += ["", "[[spread]]", f'row = "{row}"', f'run = "{key}"', f"nominal = {nominal:.2f}",
                  f"mean = {mean:.2f}", f"sigma = {sigma:.2f}", f"least = {least:.2f}",
                  f"mean_less_3_sigma = {mean - SIGMAS * sigma:.2f}"]
    return "\n".join(lines) + "\n"


def read_parts(path):
    """{row: extraction part} of a band file's [run.ROW] tables."""
    data = trial._toml(path, "guard-band file")
    parts = {}
    for name, table in data.get("run", {}).items():
        if isinstance(table, dict) and "extraction" in table:
            value = table["extraction"]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise ThoramError(f"{path}: [run.{name}] extraction = {value!r} is not a "
                                  f"number of at least 0")
            parts[name] = float(value)
    return parts


def run(args):
    plan = trial.load_plan(args.config, args.limits)
    benches = sorted({plan_run.bench for plan_run in plan.runs
                      if any(plan_run.key in constraint.runs for constraint in plan.constraints)})
    build = Path(args.build)
    schematic = simulate(args.config, benches, build / "schematic", schematic=True, jobs=args.jobs)
    extracted = simulate(args.config, benches, build / "extracted", jobs=args.jobs)
    nominal = {bench: collect(schematic, bench) for bench in benches}
    after = {bench: collect(extracted, bench) for bench in benches}

    by_name = {constraint.name: constraint for constraint in plan.constraints}
    # the mismatch rows' own samples, on the schematic as the finalists of thoram size take them
    own = {}
    for name in mismatch_rows(plan):
        bench = by_name[name].row.figure.split(".")[0]
        corners = band_corners(plan, name)
        print(f"thoram bands: {SAMPLES} samples of {bench} on the schematic at "
              f"{', '.join(corners)}", flush=True)
        spec = simulate(args.config, [bench], build / "own" / bench, corners, SAMPLES,
                        schematic=True, jobs=args.jobs)
        own.setdefault(bench, {}).update(collect(spec, bench))

    # the spread at the other supplies, on the extracted cell, on record for the datasheet
    spread_samples = {}
    wanted = sorted({(plan_run.bench, plan_run.conditions) for name in spread_rows(plan)
                     for plan_run in plan.runs if plan_run.key in by_name[name].runs})
    for bench, condition in wanted:
        folder = "_".join([bench] + [f"{key}_{trial._number(value)}" for key, value in condition])
        print(f"thoram bands: {SAMPLES} samples of {bench} {dict(condition) or ''} on the "
              f"extracted cell at {', '.join(MISMATCH_CORNERS)}", flush=True)
        spec = simulate(args.config, [bench], build / "spread" / folder, MISMATCH_CORNERS,
                        SAMPLES, condition, jobs=args.jobs)
        spread_samples.setdefault(bench, {}).update(collect(spec, bench))

    parts = derive(plan, nominal, after, own, spread_samples)
    runs = {plan_run.key: plan_run for plan_run in plan.runs}
    table = [(name, item) for name in spread_rows(plan)
             for item in spreads(by_name[name], runs, spread_samples)]
    cell = sizes.load(args.sizes)
    Path(args.out).write_text(text(parts, cell, args.sizes, "thoram bands", table,
                                   lambda name: band_corners(plan, name)))
    for part in parts:
        word = "mismatch" if part.banded else "spread, not in the band,"
        print(f"{part.row}: band {part.band:.1f} = extraction {part.extraction:.2f} "
              f"({part.extraction_at}); {word} {part.mismatch:.2f} ({part.mismatch_at})")
    print(f"wrote {args.out}")
    return 0


def register(commands):
    command = commands.add_parser("bands", help="guard bands of the binding rows from extraction "
                                                "and mismatch of the committed cell")
    command.add_argument("--config", default=str(trial.CONFIG))
    command.add_argument("--limits", help="another limits file in place of the configuration's")
    command.add_argument("--sizes", default=str(sizes.DEFAULT),
                         help="the sizes the views were built from, named in the file")
    command.add_argument("--out", default=str(OUT), help=f"band file (default {OUT})")
    command.add_argument("--build", default=str(BUILD), help=f"run folder (default {BUILD})")
    command.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once (default {JOBS})")
    command.set_defaults(run=run)
    return command


# the pick's own bands: the search repeated until band and pick agree

ROUNDS = 4


@dataclass(frozen=True)
class Round:
    number: int
    used: dict                 # row -> band the round searched with
    pick: object               # the round's pick, None when no footprint held a cell
    own: dict                  # row -> the pick's own band, {} without a pick

    @property
    def agrees(self):
        return self.pick is not None and \
            all(round(self.own[row], 1) == round(self.used.get(row, math.nan), 1)
                for row in self.own)


def iterate(start, rows, search, own_of, rounds=ROUNDS, out=None):
    """Rounds of the search until the pick's own bands of rows equal those it was searched
    with. search(bands) gives a pick or None, own_of(pick) the pick's own {row: band}; each
    round searches with the last pick's own bands of rows and start's for the others. The
    rounds are counted, never timed: past the last, a ThoramError names the band searched
    with and the pick's own of every row that differs. Returns every round, the last agreeing
    or without a pick."""
    if rounds < 1:
        raise ThoramError(f"--rounds {rounds}: give at least one round")
    used, done = dict(start), []
    for number in range(1, rounds + 1):
        pick = search(dict(used))
        if pick is None:
            done.append(Round(number, dict(used), None, {}))
            return done
        own = {row: round_up(value) for row, value in own_of(pick).items() if row in rows}
        missing = sorted(set(rows) - set(own))
        if missing:
            raise ThoramError(f"the pick of round {number} gives no own band of "
                              f"{', '.join(missing)}")
        this = Round(number, dict(used), pick, own)
        done.append(this)
        if out is not None:
            print(round_line(this), file=out, flush=True)
        if this.agrees:
            return done
        used.update(own)
    last = done[-1]
    differ = "; ".join(f"{row} searched with a band of {last.used.get(row, 0.0):.1f}, the "
                       f"pick's own is {last.own[row]:.1f}"
                       for row in sorted(last.own)
                       if round(last.own[row], 1) != round(last.used.get(row, math.nan), 1))
    raise ThoramError(f"band and pick do not agree after {rounds} rounds ({differ}); give "
                      f"--rounds more or look at the rounds above")


def round_line(this):
    bands_text = ", ".join(f"{row} {this.used.get(row, 0.0):.1f}" for row in sorted(this.own))
    own_text = ", ".join(f"{row} {this.own[row]:.1f}" for row in sorted(this.own))
    word = "they agree" if this.agrees else "searching again with the pick's own"
    return f"round {this.number}: bands {bands_text}; the pick's own {own_text}; {word}"
