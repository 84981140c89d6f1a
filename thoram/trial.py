"""One candidate of `thoram size`: the bench decks run as sign-off runs them, judged by the rows."""
import dataclasses
import importlib.util
import itertools
import math
import os
import re
import shlex
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from thoram import ThoramError, models, netlist, sizes
from thoram.layout.bitcell import footprint
from thoram.limits import Row, read_limits
from thoram.ngspice import ERROR, TAIL_LINES, deck_body

CONFIG = Path("signoff/bitcell.toml")
# sign-off's kit name and the process folder under PDK_ROOT
KITS = {"sky130": "sky130A"}
DRAWN = ("area_um2", "width_um", "height_um")
# what sign-off puts in the .spiceinit of a sky130 run
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def _number(value):
    return format(value, ".10g") if isinstance(value, float) else str(value)


# what to run

@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    post: Path


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    conditions: tuple          # (key, value) pairs of a row's at, in the row's order

    @property
    def key(self):
        return " ".join([self.bench, self.corner] +
                        [f"{name}={_number(value)}" for name, value in self.conditions])

    @property
    def folder(self):
        return "_".join([self.bench, self.corner] +
                        [f"{name}_{_number(value)}" for name, value in self.conditions])


@dataclass(frozen=True)
class Constraint:
    row: Row
    band: float
    runs: tuple                # run keys the row judges; empty for a drawn figure

    @property
    def name(self):
        return self.row.name

    @property
    def figure(self):
        return self.row.figure.split(".", 1)[1]

    @property
    def scale(self):
        limit = self.row.low if self.row.low is not None else self.row.high
        return abs(limit) or 1.0

    def margin(self, value):
        """How far value is inside the limit raised by the band, in the row's unit."""
        return self.row.margin(value) - self.band


@dataclass(frozen=True)
class Plan:
    cell: str
    kit: str
    corners: dict              # name -> thoram.limits.Corner
    passives: dict             # corner name -> (res, cap)
    benches: dict              # name -> Bench
    runs: tuple                # every Run a trial makes, in a fixed order
    constraints: tuple         # Constraint of every binding row the trials judge
    recorded: tuple            # stretch rows whose figures are kept but gate nothing
    left_out: tuple            # (row name, why the trials don't judge it)
    sampled: tuple             # mismatch rows that every sample must hold, for the finalists
    options: str
    config: Path
    limits: Path


def _toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise ThoramError(f"{what} {path} cannot be read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ThoramError(f"{path}: not a readable TOML file ({error})") from None


def _benches(config, data):
    benches = {}
    for table in data.get("bench", []):
        name = table.get("name")
        if "deck" not in table or "post" not in table:
            continue
        words = shlex.split(table["post"])
        if len(words) != 2 or not words[0].startswith("python"):
            raise ThoramError(f"{config}: bench {name} runs '{table['post']}', not a Python "
                              f"script that a trial can load")
        benches[name] = Bench(name, Path(table["deck"]), Path(words[1]))
    return benches


def _passives(limits_path):
    passives = {}
    for table in _toml(limits_path, "limits file").get("corner", []):
        passives[table.get("name")] = (table.get("res", "typ"), table.get("cap", "typ"))
    return passives


def _combinations(row):
    keys = list(row.at)
    return [tuple(zip(keys, values)) for values in itertools.product(*(row.at[key] for key in keys))]


def read_bands(path):
    """{row name: band} from a guard-band file, or {} when path is None."""
    if path is None:
        return {}
    data = _toml(path, "guard-band file")
    table = data.get("band")
    if not isinstance(table, dict) or set(data) - {"band", "run", "spread"}:
        raise ThoramError(f"{path}: expected a table [band] of row = band and nothing else "
                          f"but [run] and [[spread]]")
    bands = {}
    for name, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or \
                not math.isfinite(value) or value < 0:
            raise ThoramError(f"{path}: band {name} = {value!r} is not a number of at least 0")
        bands[name] = float(value)
    return bands


def gather_bands(path, items):
    """Bands of a file, with ROW=VALUE items from the command line over them."""
    bands = read_bands(path)
    for item in items:
        name, _, text = item.partition("=")
        try:
            value = float(text)
        except ValueError:
            raise ThoramError(f"--band {item!r} is not ROW=NUMBER") from None
        if not math.isfinite(value) or value < 0:
            raise ThoramError(f"--band {item!r}: a band is a number of at least 0")
        bands[name] = value
    return bands


def load_plan(config=CONFIG, limits=None, bands=None, hold=()):
    """The runs and constraints of a trial, from the configuration and its limits file, or
    from another limits file in its place. Stretch rows named in hold are held like binding
    rows."""
    config = Path(config)
    data = _toml(config, "configuration")
    limits = Path(limits) if limits else Path(data.get("include", ""))
    if not limits.is_file():
        raise ThoramError(f"limits file {limits} not found")
    kit = _toml(limits, "limits file").get("kit")
    if kit not in KITS:
        raise ThoramError(f"{limits}: kit = {kit!r}; trials run on {', '.join(KITS)} only")
    table = read_limits(limits, config)
    cells = [entry.get("name") for entry in data.get("cell", [])]
    if not cells:
        raise ThoramError(f"{config}: no [[cell]]")
    cell = cells[0]
    benches = _benches(config, data)
    spice = data.get("spice", {})
    if set(spice) - {"options"}:
        raise ThoramError(f"{config}: [spice] {', '.join(sorted(set(spice) - {'options'}))} "
                          f"is not something trials can repeat")

    bands = dict(bands or {})
    stray = sorted(set(bands) - set(table.rows))
    if stray:
        raise ThoramError(f"guard bands name rows that no file defines: {', '.join(stray)}")

    constraints, recorded, left_out, sampled, runs = [], [], [], [], {}
    for row in table.rows.values():
        bench, _, _ = row.figure.partition(".")
        if row.cell not in (None, cell):
            left_out.append((row.name, f"judged on {row.cell} by sign-off"))
            continue
        if row.samples:
            if row.statistic is None and bench in benches:
                sampled.append(row)
                left_out.append((row.name, "a mismatch row, every sample judged on the finalists"))
            else:
                left_out.append((row.name, "a mismatch statistic, judged by sign-off"))
            continue
        if bench == cell:
            if row.figure.split(".", 1)[1] not in DRAWN:
                raise ThoramError(f"row {row.name}: {row.figure} is no drawn figure of {cell}")
            if not row.stretch:
                constraints.append(Constraint(row, bands.get(row.name, 0.0), ()))
            continue
        if bench not in benches:
            if row.stretch:
                left_out.append((row.name, f"bench {bench} has no deck and post script"))
                continue
            raise ThoramError(f"row {row.name} needs bench {bench}, which {config} does not "
                              f"give as a deck with a post script")
        keys = []
        for corner in row.corners:
            for conditions in _combinations(row):
                run = Run(bench, corner, conditions)
                runs.setdefault(run.key, run)
                keys.append(run.key)
        if row.stretch and row.name not in hold:
            recorded.append(Constraint(row, 0.0, tuple(keys)))
        else:
            constraints.append(Constraint(row, bands.get(row.name, 0.0), tuple(keys)))

    held = {constraint.name for constraint in constraints if constraint.row.stretch}
    stray = sorted(set(hold) - held)
    if stray:
        raise ThoramError(f"--hold {', '.join(stray)}: not a stretch row that a trial can run")
    if not any(constraint.runs and not constraint.row.stretch for constraint in constraints):
        raise ThoramError(f"{limits}: no binding row that a trial can judge on {cell}")

    bench_order = list(benches)
    corner_order = list(table.corners)
    ordered = sorted(runs.values(), key=lambda run: (bench_order.index(run.bench),
                                                     corner_order.index(run.corner),
                                                     run.conditions))
    return Plan(cell, kit, table.corners, _passives(limits), benches, tuple(ordered),
                tuple(constraints), tuple(recorded), tuple(left_out), tuple(sampled),
                str(spice.get("options", "")), config, limits)


# one run

def deck_text(plan, run, netlist_path, source, kit, cache=None):
    bench = plan.benches[run.bench]
    corner = plan.corners[run.corner]
    res, cap = plan.passives.get(run.corner, ("typ", "typ"))
    conditions = dict(run.conditions)
    temp = conditions.pop("temp", corner.temp)
    vdd = conditions.pop("vdd", corner.vdd)
    params = dict(corner.params)
    params.update(conditions)
    lines = [f"* {run.key}",
             *models.header(source, kit, corner.process, res, cap, cache),
             f".option seed=1 {plan.options}".rstrip(),
             f".temp {_number(temp)}",
             f".param vdd={_number(vdd)}",
             *[f".param {name}={_number(value)}" for name, value in params.items()],
             f'.include "{netlist_path}"',
             *deck_body(bench.deck),
             ".end"]
    return "\n".join(lines) + "\n"


_posts = {}


def _post(path):
    path = Path(path).resolve()
    if path not in _posts:
        if not path.is_file():
            raise ThoramError(f"post script {path} not found")
        spec = importlib.util.spec_from_file_location(f"thoram_post_{path.stem}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        if not callable(getattr(module, "lines", None)):
            raise ThoramError(f"post script {path} has no function lines(folder)")
        _posts[path] = module.lines
    return _posts[path]


def read_figures(lines, source):
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            raise ThoramError(f"{source}: cannot read {line!r} as name = number")
        try:
            value = float(match[2])
        except ValueError:
            raise ThoramError(f"{source}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ThoramError(f"{source}: {match[1]} = {match[2]} is not finite")
        figures[match[1]] = value
    return figures


def run_one(plan, run, netlist_path, folder, source="extract", kit="sky130A", cache=None):
    """Figures of one bench run in folder, measured by the bench's own post script."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(deck_text(plan, run, netlist_path, source, kit, cache))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise ThoramError("ngspice not found on PATH") from None
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        tail = "\n".join(text.splitlines()[-TAIL_LINES:])
        raise ThoramError(f"ngspice failed on {folder / 'run.sp'} (exit {done.returncode}):\n{tail}")
    return read_figures(_post(plan.benches[run.bench].post)(folder), f"{run.key} post script")


# one candidate

@dataclass
class Outcome:
    width: float
    height: float
    figures: dict = field(default_factory=dict)      # run key -> {name: value}
    margins: dict = field(default_factory=dict)      # row -> (margin, where), least so far
    recorded: dict = field(default_factory=dict)     # stretch row -> (value, where), worst so far
    failed: str | None = None                        # first row found failing
    error: str | None = None

    @property
    def area(self):
        return round(self.width * self.height, 6)

    @property
    def feasible(self):
        return self.failed is None and self.error is None

    def worst(self, plan):
        """(row, margin, where) of the least margin relative to each row's limit. A drawn row
        only counts when it fails, since its margin is the footprint that the study shrinks."""
        scales = {constraint.name: constraint.scale for constraint in plan.constraints}
        simulated = {constraint.name for constraint in plan.constraints if constraint.runs}
        rows = [row for row in self.margins if row in simulated or self.margins[row][0] < 0]
        if not rows:
            return None
        name = min(rows, key=lambda row: (self.margins[row][0] / scales[row], row))
        return name, *self.margins[name]


def _judge(outcome, constraint, value, where):
    margin = constraint.margin(value)
    held = outcome.margins.get(constraint.name)
    if held is None or margin < held[0]:
        outcome.margins[constraint.name] = (margin, where)
    if margin < 0 and outcome.failed is None:
        outcome.failed = constraint.name


def _record(outcome, constraint, value, where):
    held = outcome.recorded.get(constraint.name)
    if held is None or constraint.row.margin(value) < constraint.row.margin(held[0]):
        outcome.recorded[constraint.name] = (value, where)


def evaluate(plan, cell, folder, source="extract", first=(), stop_early=True, cache=None,
             rows=None, known=None):
    """Runs the candidate's benches in folder and judges every constraint, or the drawn rows
    and those named in rows. With stop_early, the trial ends at the first row that fails. Runs
    named in first go ahead of the rest. A run whose figures known gives ({run key: figures}
    of this cell, from an earlier run of the same decks) is not run again."""
    known = known or {}
    if rows is not None:
        plan = dataclasses.replace(
            plan, constraints=tuple(constraint for constraint in plan.constraints
                                    if constraint.name in rows or not constraint.runs),
            recorded=())
        wanted = {key for constraint in plan.constraints for key in constraint.runs}
        plan = dataclasses.replace(plan, runs=tuple(run for run in plan.runs if run.key in wanted))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    width, height = footprint(cell)
    outcome = Outcome(width, height)
    drawn = {"area_um2": outcome.area, "width_um": width, "height_um": height}
    for constraint in plan.constraints:
        if not constraint.runs:
            _judge(outcome, constraint, drawn[constraint.figure], "as drawn")
    if stop_early and outcome.failed:
        return outcome

    (folder / "sizes.toml").write_text(sizes.text(cell, "candidate of thoram size"))
    netlist_path = (folder / f"{plan.cell}.spice").resolve()
    netlist_path.write_text(netlist.bitcell(cell, str(folder / "sizes.toml")))

    ahead = [key for key in first if any(run.key == key for run in plan.runs)]
    order = [run for key in ahead for run in plan.runs if run.key == key]
    order += [run for run in plan.runs if run.key not in ahead]
    for run in order:
        try:
            figures = dict(known[run.key]) if run.key in known else \
                run_one(plan, run, netlist_path, folder / run.folder, source, cell.kit, cache)
        except ThoramError as error:
            outcome.error = f"{run.key}: {error}"
            return outcome
        outcome.figures[run.key] = figures
        for constraint, judge in [(constraint, _judge) for constraint in plan.constraints] + \
                [(constraint, _record) for constraint in plan.recorded]:
            if run.key not in constraint.runs:
                continue
            if constraint.figure not in figures:
                outcome.error = f"{run.key}: the post script printed no {constraint.figure}"
                return outcome
            judge(outcome, constraint, figures[constraint.figure], run.key)
        if stop_early and outcome.failed:
            return outcome
    return outcome


# command

def report(plan, outcome):
    lines = []
    for key, figures in outcome.figures.items():
        lines.append(f"{key}: " + ", ".join(f"{name}={value:g}" for name, value in figures.items()))
    for constraint in plan.constraints:
        held = outcome.margins.get(constraint.name)
        if held is None:
            lines.append(f"row {constraint.name}: not reached")
            continue
        margin, where = held
        word = "met" if margin >= 0 else "missed"
        band = f" with a band of {constraint.band:g}" if constraint.band else ""
        lines.append(f"row {constraint.name}, {word}{band}: least margin {margin:+.2f} "
                     f"{constraint.row.unit} at {where}".rstrip())
    for constraint in plan.recorded:
        if constraint.name in outcome.recorded:
            value, where = outcome.recorded[constraint.name]
            lines.append(f"row {constraint.name} (stretch): worst {value:g} {constraint.row.unit} "
                         f"at {where}")
    if outcome.error:
        lines.append(f"error: {outcome.error}")
    lines.append(f"{'feasible' if outcome.feasible else 'infeasible'}, {outcome.area:.3f} um2")
    return lines


def run(args):
    plan = load_plan(args.config, args.limits, gather_bands(args.bands, args.band))
    outcome = evaluate(plan, sizes.load(args.sizes), args.dir, source=args.models,
                       stop_early=False)
    for line in report(plan, outcome):
        print(line)
    return 0 if outcome.feasible else 1


def register(commands):
    command = commands.add_parser("trial", help="run one candidate's trial and print its figures")
    command.add_argument("--sizes", default=str(sizes.DEFAULT),
                         help=f"sizes file (default {sizes.DEFAULT})")
    command.add_argument("--config", default=str(CONFIG),
                         help=f"sign-off configuration (default {CONFIG})")
    command.add_argument("--limits", help="another limits file in place of the configuration's")
    command.add_argument("--bands", help="guard-band file (default none)")
    command.add_argument("--band", action="append", default=[], metavar="ROW=VALUE",
                         help="a row's guard band in its unit")
    command.add_argument("--models", choices=models.SOURCES, default="extract",
                         help="extract of the two devices (default), the kit's whole corner "
                              "section as sign-off loads it, or the plain .lib call")
    command.add_argument("--dir", default="build/trial", help="run folder (default build/trial)")
    command.set_defaults(run=run)
    return command
