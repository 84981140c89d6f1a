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
MISMATCH_CORNERS = ("tt", "sf", "fs")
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

@dataclass(frozen=True)
class Part:
    row: str
    extraction: float
    extraction_at: str
    mismatch: float
    mismatch_at: str

    @property
    def band(self):
        return math.ceil(round((self.extraction + self.mismatch) * 10, 6)) / 10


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


def mismatch_part(constraint, runs, sampled, corners=MISMATCH_CORNERS, count=SAMPLES):
    """Largest distance from the nominal figure to the mean less three sigma of the samples
    (mean plus three sigma for a max row), over the row's runs at the sampled corners."""
    worst, where = 0.0, "none"
    for key in constraint.runs:
        run = runs[key]
        if run.corner not in corners:
            continue
        corner, conditions, _ = _key(run)
        table = sampled[run.bench]
        values = [table[(corner, conditions, sample)][constraint.figure]
                  for sample in range(1, count + 1) if (corner, conditions, sample) in table]
        if len(values) != count:
            raise ThoramError(f"row {constraint.name}: {len(values)} of {count} samples at {key}")
        nominal = table[(corner, conditions, 0)][constraint.figure]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        tail = mean - SIGMAS * sigma if constraint.row.low is not None else mean + SIGMAS * sigma
        loss = _shift(constraint, nominal, tail)
        if loss > worst:
            worst, where = loss, f"{key}, mean {mean:.2f}, sigma {sigma:.2f}"
    return worst, where


def derive(plan, schematic, extracted, sampled):
    runs = {run.key: run for run in plan.runs}
    parts = []
    for constraint in plan.constraints:
        if not constraint.runs:
            continue
        extraction = extraction_part(constraint, runs, schematic, extracted)
        mismatch = mismatch_part(constraint, runs, sampled)
        parts.append(Part(constraint.name, *extraction, *mismatch))
    return parts


def text(parts, cell, source, command):
    lines = [f"# Guard bands of the binding rows, in each row's unit, written by `{command}`",
             f"# from extraction and {SAMPLES} mismatch samples of the cell in {source}.",
             "# A band is the loss from schematic to extracted figure plus the distance from the",
             f"# nominal figure to the mean less {SIGMAS} sigma of the samples, each the worst over",
             "# the row's runs, rounded up to 0.1.",
             "", "[band]"]
    lines += [f"{part.row} = {part.band:.1f}" for part in parts]
    lines += ["", "[run]", f'command = "{command}"', f'date = "{datetime.date.today().isoformat()}"',
              f'cell = "{source}"',
              f'sizes = "PD {cell.pd.w:g}/{cell.pd.l:g}, PG {cell.pg.w:g}/{cell.pg.l:g}, '
              f'PU {cell.pu.w:g}/{cell.pu.l:g}"',
              f"samples = {SAMPLES}", f"mismatch_corners = {list(MISMATCH_CORNERS)}".replace("'", '"')]
    for part in parts:
        lines += ["", f"[run.{part.row}]", f"extraction = {part.extraction:.2f}",
                  f'extraction_at = "{part.extraction_at}"', f"mismatch = {part.mismatch:.2f}",
                  f'mismatch_at = "{part.mismatch_at}"']
    return "\n".join(lines) + "\n"


def run(args):
    plan = trial.load_plan(args.config, args.limits)
    benches = sorted({plan_run.bench for plan_run in plan.runs
                      if any(plan_run.key in constraint.runs for constraint in plan.constraints)})
    build = Path(args.build)
    schematic = simulate(args.config, benches, build / "schematic", schematic=True, jobs=args.jobs)
    extracted = simulate(args.config, benches, build / "extracted", jobs=args.jobs)
    nominal = {bench: collect(schematic, bench) for bench in benches}
    after = {bench: collect(extracted, bench) for bench in benches}

    sampled = {bench: {} for bench in benches}
    conditions = sorted({(plan_run.bench, plan_run.conditions) for plan_run in plan.runs
                         if plan_run.bench in benches})
    for bench, condition in conditions:
        name = "_".join([bench] + [f"{key}_{trial._number(value)}" for key, value in condition])
        print(f"thoram bands: {SAMPLES} samples of {bench} {dict(condition) or ''}", flush=True)
        spec = simulate(args.config, [bench], build / "mismatch" / name, MISMATCH_CORNERS,
                        SAMPLES, condition, jobs=args.jobs)
        sampled[bench].update(collect(spec, bench))

    parts = derive(plan, nominal, after, sampled)
    cell = sizes.load(args.sizes)
    Path(args.out).write_text(text(parts, cell, args.sizes, "thoram bands"))
    for part in parts:
        print(f"{part.row}: band {part.band:.1f} = extraction {part.extraction:.2f} "
              f"({part.extraction_at}) + mismatch {part.mismatch:.2f} ({part.mismatch_at})")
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
