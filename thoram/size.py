"""thoram size: an Optuna study of the cell's sizes, for the least footprint that holds every row."""
import datetime
import hashlib
import json
import math
import os
import shutil
import socket
import sys
import threading
import time
import tomllib
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from thoram import ThoramError, bands, check, netlist, search, sizes, trial
from thoram.layout.bitcell import footprint

STUDY_FOLDER = Path("build/size")
NAME = "thoram_bitcell"
DEFAULT_TRIALS = 2000
DEFAULT_SEED = 20261224
DEFAULT_BANDS = Path("design/guard_bands.toml")
DEFAULT_FITS = "design/device_fits.toml"
DEFAULT_TARGETS = "design/bound_targets.toml"
BEST = "best.toml"
FINALISTS = 5
# corners of the finalists' mismatch samples besides each sampled row's own, which also
# give the mismatch rows' own bands
FINALIST_CORNERS = bands.BAND_CORNERS
FINISHED = ("COMPLETE", "PRUNED")
# constraint value of a trial whose run or measurement failed
FAILED_RUN = 1.0
# beats every 5 s from a thread of the run; stale after 30 s without one, six lost beats
HEARTBEAT_SECONDS = 5
GRACE_SECONDS = 30
# a candidate whose run died this often is more likely the cause than the victim
RETRIES = 3


def _optuna():
    try:
        import optuna
    except ImportError:
        raise ThoramError("thoram size needs the optuna package (pip install optuna)") from None
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    # Study.ask warns that the heartbeat needs optimize(). Our workers beat for themselves.
    warnings.filterwarnings("ignore", message="Heartbeat of storage is supposed")
    return optuna


# search space

def read_range(path):
    """A narrower box than the generator's, as {device: {key: (least, greatest)}}."""
    if path is None:
        return sizes.RANGE
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ThoramError(f"range file {path} cannot be read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ThoramError(f"{path}: not a readable TOML file ({error})") from None
    unknown = set(data) - set(sizes.DEVICES)
    if unknown:
        raise ThoramError(f"{path}: unknown tables {sorted(unknown)}")
    box = {device: dict(keys) for device, keys in sizes.RANGE.items()}
    for device, table in data.items():
        if not isinstance(table, dict) or set(table) - {"w", "l"}:
            raise ThoramError(f"{path}: [{device}] takes w and l only")
        for key, pair in table.items():
            if not (isinstance(pair, list) and len(pair) == 2 and
                    all(isinstance(value, (int, float)) and not isinstance(value, bool)
                        for value in pair)):
                raise ThoramError(f"{path}: [{device}] {key} = {pair!r} is not [least, greatest] in um")
            least, greatest = (float(value) for value in pair)
            widest = sizes.RANGE[device][key]
            if least > greatest or least < widest[0] - 1e-9 or greatest > widest[1] + 1e-9:
                raise ThoramError(f"{path}: [{device}] {key} = {pair} is not inside the generator's "
                                  f"range {widest[0]:g} to {widest[1]:g} um")
            box[device][key] = (least, greatest)
    return box


def grid(box):
    """{parameter: (least, greatest)} in nm on the grid; an error where a side has no point."""
    step = sizes.GRID_NM
    space = {}
    for device in sizes.DEVICES:
        for key in ("w", "l"):
            least, greatest = box[device][key]
            low = math.ceil(round(least * 1000, 6) / step) * step
            high = math.floor(round(greatest * 1000, 6) / step) * step
            if low > high:
                raise ThoramError(f"[{device}] {key} from {least:g} to {greatest:g} um holds no "
                                  f"point of the {step} nm grid")
            space[f"{device}_{key}_nm"] = (low, high)
    return space


def cell_of(params, kit):
    devices = {device: sizes.Device(params[f"{device}_w_nm"] / 1000, params[f"{device}_l_nm"] / 1000)
               for device in sizes.DEVICES}
    return sizes.Sizes(kit, **devices)


def params_of(cell):
    return {f"{device}_{key}_nm": round(getattr(getattr(cell, device), key) * 1000)
            for device in sizes.DEVICES for key in ("w", "l")}


# a candidate's fate before any simulation

def area_of(cell):
    width, height = footprint(cell)
    return round(width * height, 6)


def prune(area, best):
    """True when the candidate is no smaller than the best feasible one."""
    return best is not None and area >= best - 1e-9


def outside_bounds(cell, limits):
    """(reason, how far past the bound as a fraction) when the cell breaks a bound, else None."""
    worst = limits(cell)
    if cell.cell_ratio < worst.cell_ratio_min:
        return (f"cell ratio {cell.cell_ratio:.4f} under the least {worst.cell_ratio_min:.4f}",
                (worst.cell_ratio_min - cell.cell_ratio) / worst.cell_ratio_min)
    if worst.pullup_ratio_max is not None and cell.pullup_ratio > worst.pullup_ratio_max:
        return (f"pull-up ratio {cell.pullup_ratio:.4f} over the greatest "
                f"{worst.pullup_ratio_max:.4f}",
                (cell.pullup_ratio - worst.pullup_ratio_max) / worst.pullup_ratio_max)
    return None


def violation(outcome, plan):
    """The trial's constraint: at most 0 when feasible, else the worst shortfall as a
    fraction of its row's limit."""
    if outcome.error:
        return FAILED_RUN
    scales = {constraint.name: constraint.scale for constraint in plan.constraints}
    return max(-margin / scales[row] for row, (margin, _) in outcome.margins.items())


# the study

@dataclass(frozen=True)
class Settings:
    config: str
    limits: str
    limits_sha: str
    config_sha: str
    bands: dict
    space: dict
    seed: int
    kit: str
    bounds_sha: str            # fits and calibrated targets of the bound check
    sampler: str = "footprint"

    def as_attrs(self):
        return {"settings": json.dumps(self.__dict__, sort_keys=True)}

    def key(self):
        """12 hex digits that name the study file of these settings."""
        return hashlib.sha256(self.as_attrs()["settings"].encode()).hexdigest()[:12]


def _sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class Stale:
    """Optuna's retry of a trial whose heartbeat stopped, which keeps the numbers it failed."""

    def __init__(self, optuna):
        self.retry = optuna.storages.RetryHeartbeatStaleTrialCallback(max_retry=RETRIES)
        self.queued, self.dropped = [], []

    def __call__(self, study, frozen):
        # the retry keeps the parameters and every user attribute, check and rows among them
        tries = len(frozen.system_attrs.get("retry_history", ()))
        (self.queued if tries < RETRIES else self.dropped).append(frozen.number)
        self.retry(study, frozen)

    def take(self):
        taken = self.queued, self.dropped
        self.queued, self.dropped = [], []
        return taken


def location(study, storage, key):
    """(storage URL, name shown, folder of the trials and records) of --study FILE,
    --storage URL or the default file of the settings' key."""
    if study and storage:
        raise ThoramError("give --study FILE or --storage URL, not both")
    if storage is None:
        path = Path(study or STUDY_FOLDER / f"study-{key}.db")
        return f"sqlite:///{path.resolve()}", str(path), path.parent
    url = _url(storage)
    path = _sqlite_file(url)
    return storage, url.render_as_string(hide_password=True), \
        path.parent if path else STUDY_FOLDER


def _url(text):
    import sqlalchemy
    try:
        return sqlalchemy.engine.make_url(text)
    except (sqlalchemy.exc.ArgumentError, ValueError):
        raise ThoramError(f"{text} is not a database URL (sqlite:///FILE, postgresql://..., "
                          f"mysql://...)") from None


def _sqlite_file(url):
    if url.get_backend_name() != "sqlite" or url.database in (None, "", ":memory:"):
        return None
    return Path(url.database)


def _storage(optuna, url, shown):
    path = _sqlite_file(_url(url))
    try:
        if path is not None and path.exists():
            with open(path, "rb") as handle:
                if handle.read(16) != b"SQLite format 3\x00":
                    raise ThoramError(f"{shown} is not an SQLite study database")
        if path is not None:
            path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ThoramError(f"{shown} cannot be opened ({error.strerror or error})") from None
    try:
        return optuna.storages.RDBStorage(url, heartbeat_interval=HEARTBEAT_SECONDS,
                                          grace_period=GRACE_SECONDS,
                                          heartbeat_stale_trial_callback=Stale(optuna))
    except ImportError as error:
        raise ThoramError(f"{shown} needs a database driver that is not installed "
                          f"({error.__cause__ or error})") from None
    except Exception as error:          # SQLAlchemy and Optuna raise many kinds here
        raise ThoramError(f"{shown} cannot be opened as a study database ({error})") from None


def open_study(url, settings, shown=None, name=NAME):
    """The study at url, made with settings, or a new one; settings that differ are an error."""
    optuna = _optuna()
    shown = shown or url
    storage = _storage(optuna, url, shown)
    sampler = optuna.samplers.TPESampler(seed=settings.seed)
    try:
        study = optuna.create_study(storage=storage, sampler=sampler, study_name=name,
                                    direction="minimize", load_if_exists=True)
    except Exception as error:
        raise ThoramError(f"{shown} holds no readable study ({error})") from None
    held = study.user_attrs.get("settings")
    if held is None:
        if study.get_trials(deepcopy=False):
            raise ThoramError(f"{shown} holds trials but no settings; it was not made by thoram size")
        for key, value in settings.as_attrs().items():
            study.set_user_attr(key, value)
        return study
    held = json.loads(held)
    differ = sorted(key for key, value in json.loads(settings.as_attrs()["settings"]).items()
                    if held.get(key) != value)
    if differ:
        raise ThoramError(f"{shown} was made with other settings ({', '.join(differ)}); "
                          f"remove it or give another --study file or --storage URL")

    # A trial left running by a release without the heartbeat has none and would never go
    # stale, so every running trial gets a beat now. A live one beats on by itself.
    for frozen in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        storage.record_heartbeat(frozen._trial_id)
    return study


def recover(study):
    """Trials whose heartbeat stopped, left by a run that died on any host, are failed and
    queued again by Optuna with their parameters and attributes, so no candidate is lost and
    none counts twice. Returns (numbers queued again, numbers failed too often to queue)."""
    optuna = _optuna()
    stale = getattr(study._storage, "get_heartbeat_stale_trial_callback", lambda: None)()
    if not isinstance(stale, Stale):
        return [], []
    optuna.storages.fail_stale_trials(study)
    return stale.take()


def stale_lines(queued, dropped):
    lines = []
    if queued:
        lines.append(f"  trials {', '.join(map(str, queued))} were left running by a stopped run "
                     f"and are queued again")
    if dropped:
        lines.append(f"  trials {', '.join(map(str, dropped))} were left running by a stopped run "
                     f"{RETRIES + 1} times and are not queued again")
    return lines


def best_feasible(study):
    """(area, trial number) of the smallest feasible trial, or None."""
    optuna = _optuna()
    found = [(frozen.value, frozen.number)
             for frozen in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
             if frozen.user_attrs.get("feasible")]
    return min(found) if found else None


class Study:
    """Workers that ask, run and tell, one candidate each at a time."""

    def __init__(self, study, plan, space, kit, limits, trials, folder, first_runs=True,
                 out=sys.stdout, known=None):
        self.optuna = _optuna()
        # {sizes: {run key: figures}} of earlier rounds of the band iteration, whose runs a
        # candidate does not repeat; figures do not depend on the bands
        self.known = {} if known is None else known
        self.study, self.plan, self.space, self.kit = study, plan, space, kit
        self.limits, self.trials, self.folder, self.out = limits, trials, Path(folder), out
        self.first_runs = first_runs
        self.lock = threading.Lock()
        self.stop = False
        self.queued_only = False
        self.order = ()
        self.held = {}

    def _counts(self):
        states = self.optuna.trial.TrialState
        trials = self.study.get_trials(deepcopy=False)
        done = sum(1 for frozen in trials if frozen.state in (states.COMPLETE, states.PRUNED))
        running = sum(1 for frozen in trials if frozen.state == states.RUNNING)
        return done, running

    def _first(self):
        """Run keys in the order of the best feasible trial's least margins, so that an
        infeasible candidate fails early."""
        best = best_feasible(self.study)
        if not (self.first_runs and best):
            return ()
        margins = self.study.get_trials(deepcopy=False)[best[1]].user_attrs.get("run_margins", {})
        return tuple(sorted(margins, key=lambda key: margins[key]))

    def _ask(self):
        while True:
            with self.lock:
                for line in stale_lines(*recover(self.study)):
                    print(line, file=self.out, flush=True)
                done, running = self._counts()
                if self.stop:
                    return None
                if done + running < self.trials:
                    return self._take()
                if self.queued_only or running <= len(self.held):
                    return None
            # The rest are another run's trials. Each ends, or its heartbeat stops and its
            # retry is ours to run, so we wait for them.
            time.sleep(HEARTBEAT_SECONDS)

    def _take(self):
        if self.queued_only and not self.study.get_trials(
                deepcopy=False, states=(self.optuna.trial.TrialState.WAITING,)):
            return None
        ticket = self.study.ask()
        self.held[ticket.number] = ticket._trial_id
        self._beat([ticket._trial_id])
        params = {name: ticket.suggest_int(name, low, high, step=sizes.GRID_NM)
                  for name, (low, high) in self.space.items()}
        # a record only, never a test of whether the trial is alive
        ticket.set_user_attr("owner", {"host": socket.gethostname(), "pid": os.getpid()})
        cell = cell_of(params, self.kit)
        area = area_of(cell)
        best = best_feasible(self.study)
        twin = self._twin(params)
        first = self.order if "check" in ticket.user_attrs else self._first()
        return ticket, cell, area, best, twin, first

    def _beat(self, trial_ids):
        storage = self.study._storage
        if not getattr(storage, "get_heartbeat_interval", lambda: None)():
            return
        for trial_id in trial_ids:
            try:
                storage.record_heartbeat(trial_id)
            except Exception:
                # A locked or unreachable database loses this beat only. The grace period
                # covers several, and Optuna's own beat thread would stop for good here.
                pass

    def _beats(self, finished):
        while not finished.wait(HEARTBEAT_SECONDS):
            with self.lock:
                trial_ids = list(self.held.values())
            self._beat(trial_ids)

    def _twin(self, params):
        states = self.optuna.trial.TrialState
        for frozen in self.study.get_trials(deepcopy=False, states=(states.COMPLETE,)):
            if frozen.params == params and "feasible" in frozen.user_attrs and \
                    not frozen.user_attrs.get("rows"):
                return frozen
        return None

    def _tell(self, ticket, area, attrs, state):
        with self.lock:
            self.held.pop(ticket.number, None)
            try:
                for key, value in attrs.items():
                    ticket.set_user_attr(key, value)
            except self.optuna.exceptions.UpdateFinishedTrialError:
                print(f"  trial {ticket.number} was failed by another run when its heartbeat "
                      f"stopped; its retry runs it again", file=self.out, flush=True)
                return
            if "shortfall" in attrs:
                ticket.set_constraint("shortfall", attrs["shortfall"])
            if state == "pruned":
                self.study.tell(ticket, state=self.optuna.trial.TrialState.PRUNED)
            else:
                self.study.tell(ticket, area)
            print(self._line(ticket.number, area, attrs), file=self.out, flush=True)

    def _line(self, number, area, attrs):
        best = best_feasible(self.study)
        shown = f"best {best[0]:.3f} um2 (trial {best[1]})" if best else "no feasible trial yet"
        return f"trial {number:>4}  {area:7.3f} um2  {attrs['result']}; {shown}"

    def evaluate(self, ticket, cell, area, best, twin, first):
        if "check" in getattr(ticket, "user_attrs", {}):
            return self.check(ticket, cell, area, first)
        attrs = {"sizes": params_of(cell), "area_um2": area}
        if prune(area, best and best[0]):
            attrs["result"] = f"pruned, not under {best[0]:.3f} um2"
            return attrs, "pruned"
        if twin is not None:
            attrs.update({key: value for key, value in twin.user_attrs.items()
                          if key not in ("owner", "retry_of")})
            attrs["same_as"] = twin.number
            attrs["result"] = f"as trial {twin.number}: {twin.user_attrs['result']}"
            return attrs, "complete"

        try:
            broken = outside_bounds(cell, self.limits)
        except ThoramError as error:
            broken, attrs["bound_note"] = None, str(error)
        if broken:
            reason, past = broken
            attrs.update(feasible=False, reason=reason, shortfall=past, result=f"bound, {reason}")
            return attrs, "complete"

        folder = self.folder / str(ticket.number)
        shutil.rmtree(folder, ignore_errors=True)
        outcome = trial.evaluate(self.plan, cell, folder, first=first, known=self._known(cell))
        self._learn(cell, outcome)
        attrs.update(outcome_attrs(outcome, self.plan))
        if outcome.error:
            attrs["folder"] = str(folder)
        else:
            shutil.rmtree(folder, ignore_errors=True)
        return attrs, "complete"

    def check(self, ticket, cell, area, first):
        """A check of the footprint search: the rows it names, or every row, never pruned."""
        rows = ticket.user_attrs.get("rows") or None
        attrs = {"sizes": params_of(cell), "area_um2": area}
        outcome, folder = self.simulate(ticket.number, cell, rows, first)
        attrs.update(outcome_attrs(outcome, self.plan))
        if rows is not None:
            attrs["feasible"] = False
            attrs["result"] = "partial, " + attrs.get("result", "")
        if outcome.error:
            asked = rows or [constraint.name for constraint in self.plan.constraints]
            attrs["words"] = dict({row: "error" for row in asked}, **{
                row: word for row, word in attrs["words"].items() if word == "fail"})
            attrs["folder"] = str(folder)
        else:
            shutil.rmtree(folder, ignore_errors=True)
        return attrs, "complete"

    def simulate(self, number, cell, rows, first):
        folder = self.folder / str(number)
        shutil.rmtree(folder, ignore_errors=True)
        outcome = trial.evaluate(self.plan, cell, folder, first=first, rows=rows,
                                 known=self._known(cell))
        self._learn(cell, outcome)
        return outcome, folder

    def _known(self, cell):
        with self.lock:
            return dict(self.known.get(json.dumps(params_of(cell), sort_keys=True), {}))

    def _learn(self, cell, outcome):
        if outcome.error:
            return
        with self.lock:
            self.known.setdefault(json.dumps(params_of(cell), sort_keys=True), {}).update(
                outcome.figures)

    def worker(self):
        while True:
            asked = self._ask()
            if asked is None:
                return
            ticket, area = asked[0], asked[2]
            try:
                attrs, state = self.evaluate(*asked)
            except BaseException:
                with self.lock:
                    self.stop = True
                    self.held.pop(ticket.number, None)
                    self.study.tell(ticket, state=self.optuna.trial.TrialState.FAIL,
                                    skip_if_finished=True)
                raise
            self._tell(ticket, area, attrs, state)

    def run(self, jobs):
        finished = threading.Event()
        beats = threading.Thread(target=self._beats, args=(finished,), daemon=True)
        beats.start()
        try:
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                futures = [pool.submit(self.worker) for _ in range(jobs)]
                try:
                    for future in futures:
                        future.result()
                except BaseException:
                    # an interrupt lets the trials in hand finish and starts no new one
                    self.stop = True
                    raise
        finally:
            finished.set()
            beats.join()


# the footprint search on the study

class Footprints:
    """Hands the search's checks to the study as enqueued trials, in the search's order, and
    reads their words back once every trial of a batch has finished. The search sees results
    in its own order only, so the pick is the same for any number of jobs."""

    def __init__(self, worker, jobs, sample=None, out=sys.stdout):
        self.worker, self.jobs, self.sample_one, self.out = worker, jobs, sample, out
        self.optuna = worker.optuna
        self.study = worker.study
        self.rows = [constraint.name for constraint in worker.plan.constraints]
        self.margins = {}
        self.finalists = []

    def _finished(self, candidate):
        params = search.params_of(candidate)
        return [frozen for frozen in self.study.get_trials(
                    deepcopy=False, states=(self.optuna.trial.TrialState.COMPLETE,))
                if frozen.params == params and "words" in frozen.user_attrs]

    def lookup(self, check):
        """{row: word} of a finished trial that answers the check, or None."""
        wanted = list(check.rows) or self.rows
        for frozen in self._finished(check.candidate):
            words = frozen.user_attrs["words"]
            full = not frozen.user_attrs.get("rows")
            if not check.rows and not full:
                continue
            if all(row in words for row in wanted) or \
                    any(words.get(row) in ("fail", "error") for row in wanted):
                return {row: words.get(row) for row in wanted}
        return None

    def _waiting(self, check):
        params = search.params_of(check.candidate)
        return any(frozen.params == params and frozen.user_attrs.get("rows") == list(check.rows)
                   for frozen in self.study.get_trials(
                       deepcopy=False, states=(self.optuna.trial.TrialState.WAITING,)))

    def answer(self, checks):
        """Words of every check, or None when the trial count is reached first."""
        missing = [check for check in checks if self.lookup(check) is None]
        states = self.optuna.trial.TrialState
        capped = False
        for check in missing:
            if self._waiting(check):
                continue
            held = len(self.study.get_trials(deepcopy=False, states=(
                states.COMPLETE, states.PRUNED, states.WAITING, states.RUNNING)))
            if held >= self.worker.trials:
                capped = True
                break
            self.study.enqueue_trial(search.params_of(check.candidate),
                                     user_attrs={"check": check.purpose,
                                                 "rows": list(check.rows)})
        if missing:
            # the trials asked for so far are run even when the cap leaves the rest out
            self.worker.run(self.jobs)
        if capped:
            return None
        results = []
        for check in checks:
            words = self.lookup(check)
            if words is None:
                return None
            results.append(words)
        self._learn_order(checks)
        return results

    def _learn_order(self, checks):
        # runs closest to their limits go first in the next checks; taken in the search's
        # order so that it does not depend on which trial finished first
        for check in checks:
            for frozen in self._finished(check.candidate):
                for key, margin in frozen.user_attrs.get("run_margins", {}).items():
                    self.margins[key] = min(margin, self.margins.get(key, margin))
        self.worker.order = tuple(sorted(self.margins, key=lambda key: (self.margins[key], key)))

    def sample(self, candidate):
        full = [frozen for frozen in self._finished(candidate)
                if not frozen.user_attrs.get("rows") and frozen.user_attrs.get("feasible")]
        frozen = min(full, key=lambda item: item.number)
        key = f"samples {frozen.number}"
        held = self.study.user_attrs.get(key)
        if held is None or "nominal" not in held:
            print(f"finalist trial {frozen.number} ({frozen.value:.3f} um2, "
                  f"{search.text(candidate)}): sampling", file=self.out, flush=True)
            held = self.sample_one(frozen)
            self.study.set_user_attr(key, held)
        self.finalists.append((frozen, held))
        return held["holds"]

    def run(self, space, groups, drawn, sampled):
        """(verdicts, done): done is False when the trial count ended the search."""
        self.worker.queued_only = True
        engine = search.search(space, groups, drawn, sampled)
        verdicts = []
        try:
            item = next(engine)
            while True:
                if isinstance(item, tuple):
                    value = self.sample(item[1])
                else:
                    value = self.answer(item)
                    if value is None:
                        engine.close()
                        return verdicts, False
                item = engine.send(value)
        except StopIteration as stop:
            verdicts = stop.value
        return verdicts, True


def search_rows(plan):
    """(groups, drawn rows) of the plan's constraints."""
    triples = [(constraint.name, constraint.row.figure.split(".", 1)[1] if not constraint.runs
                else constraint.row.figure, constraint.row.low is not None)
               for constraint in plan.constraints if constraint.runs]
    groups, _ = search.groups_of(triples)
    drawn = tuple(constraint.name for constraint in plan.constraints if not constraint.runs)
    return groups, drawn


def outcome_attrs(outcome, plan):
    attrs = {"feasible": outcome.feasible,
             "figures": outcome.figures,
             "margins": {row: list(held) for row, held in outcome.margins.items()},
             "recorded": {row: list(held) for row, held in outcome.recorded.items()},
             "shortfall": violation(outcome, plan)}
    scales = {constraint.name: constraint.scale for constraint in plan.constraints}
    run_margins = {}
    for constraint in plan.constraints:
        for key in constraint.runs:
            if key in outcome.figures and constraint.figure in outcome.figures[key]:
                margin = constraint.margin(outcome.figures[key][constraint.figure]) / scales[constraint.name]
                run_margins[key] = min(margin, run_margins.get(key, margin))
    attrs["run_margins"] = run_margins
    attrs["words"] = {row: "pass" if margin >= 0 else "fail"
                      for row, (margin, _) in outcome.margins.items()}
    worst = outcome.worst(plan)
    if outcome.error:
        attrs.update(error=outcome.error, reason="a run or its measurement failed",
                     result="error, " + outcome.error.splitlines()[0][:80])
    elif worst:
        row, margin, where = worst
        unit = next(constraint.row.unit for constraint in plan.constraints if constraint.name == row)
        word = "feasible" if outcome.feasible else "fails"
        attrs["worst"] = {"row": row, "margin": margin, "where": where, "unit": unit}
        attrs["result"] = f"{word}, {row} {margin:+.2f} {unit} ({where})"
        if not outcome.feasible:
            attrs["reason"] = f"{outcome.failed} fails at {outcome.margins[outcome.failed][1]}"
    return attrs


# the finalists

def finalists(study, count=FINALISTS):
    """The count smallest feasible trials, one for each distinct set of sizes."""
    optuna = _optuna()
    chosen, seen = [], set()
    complete = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    for frozen in sorted(complete, key=lambda frozen: (frozen.value, frozen.number)):
        key = tuple(sorted(frozen.params.items()))
        if frozen.user_attrs.get("feasible") and key not in seen:
            seen.add(key)
            chosen.append(frozen)
        if len(chosen) == count:
            break
    return chosen


@dataclass(frozen=True)
class Finalist:
    number: int
    area: float
    cell: sizes.Sizes
    samples: dict              # row name -> ((where, value), ...)
    nominal: dict = field(default_factory=dict)   # row name -> {corner: nominal value}

    def failing(self, rows):
        """(row, where, value) of every sample that misses its row's limit."""
        by_name = {row.name: row for row in rows}
        return [(name, where, value) for name, found in self.samples.items()
                for where, value in found if by_name[name].margin(value) < 0]


def finalist_corners(rows):
    return tuple(sorted({corner for row in rows for corner in row.corners} | set(FINALIST_CORNERS),
                        key=("tt", "ss", "ff", "sf", "fs").index))


def sample_finalist(plan, frozen, kit, folder, jobs):
    """The mismatch samples of the sampled rows on the finalist's schematic, from signoff sim,
    one bench and corner at a time, the corner with the least nominal margin of each row
    first. The samples stop after the first corner where a sample misses its row's limit,
    because the finalist is then not picked; a finalist that holds has every sample."""
    rows = plan.sampled
    cell = cell_of(frozen.params, kit)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    views = folder / "netlist"
    for path, text in netlist.views(cell, views, f"trial {frozen.number}").items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    figures = getattr(frozen, "user_attrs", {}).get("figures", {})
    samples = {row.name: [] for row in rows}
    nominal = {row.name: {} for row in rows}
    for bench in sorted({row.figure.split(".")[0] for row in rows}):
        mine = [row for row in rows if row.figure.split(".")[0] == bench]
        figure = mine[0].figure.split(".")[1]

        def closest(corner):
            value = figures.get(f"{bench} {corner}", {}).get(figure)
            margins = [row.margin(value) for row in mine if value is not None and
                       corner in finalist_corners([row])]
            return (min(margins) if margins else math.inf, corner)

        for corner in sorted(finalist_corners(mine), key=closest):
            spec = bands.simulate(plan.config, [bench], folder / f"{bench}_{corner}", [corner],
                                  max(row.samples for row in mine), schematic=True, jobs=jobs,
                                  defines=(("netlists", views.resolve()),))
            table = bands.collect(spec, bench)
            failed = False
            for row in mine:
                if corner not in finalist_corners([row]):
                    continue
                name = row.figure.split(".")[1]
                if name not in table.get((corner, (), 0), {}):
                    raise ThoramError(f"trial {frozen.number}: no nominal {row.figure} at "
                                      f"{corner} among the samples in {spec}")
                nominal[row.name][corner] = table[(corner, (), 0)][name]
                for sample in range(1, row.samples + 1):
                    key = (corner, (), sample)
                    if key not in table or name not in table[key]:
                        raise ThoramError(f"trial {frozen.number}: no {row.figure} of sample "
                                          f"{sample} at {corner} in {spec}")
                    samples[row.name].append((f"{corner} sample {sample}", table[key][name]))
                    failed |= row.margin(table[key][name]) < 0
            if failed:
                return Finalist(frozen.number, frozen.value, cell,
                                {name: tuple(found) for name, found in samples.items()}, nominal)
    return Finalist(frozen.number, frozen.value, cell,
                    {name: tuple(found) for name, found in samples.items()}, nominal)


def own_bands(plan, finalist, extraction):
    """{row: band} of the plan's mismatch rows that is the finalist's own: the row's extraction
    part plus the worst distance from the nominal figure to the mean less three sigma of the
    finalist's samples of that figure, over their corners."""
    own = {}
    for constraint in plan.constraints:
        if constraint.name not in bands.mismatch_rows(plan):
            continue
        worst = 0.0
        for row in plan.sampled:
            if row.figure != constraint.row.figure:
                continue
            for corner in finalist_corners([row]):
                values = [value for where, value in finalist.samples.get(row.name, ())
                          if where.split()[0] == corner]
                nominal = finalist.nominal.get(row.name, {}).get(corner)
                if nominal is None or not values:
                    raise ThoramError(f"finalist trial {finalist.number}: no samples of "
                                      f"{row.name} at {corner} to take the band of "
                                      f"{constraint.name} from")
                worst = max(worst, bands.spread(constraint, nominal, values)[0])
        own[constraint.name] = extraction.get(constraint.name, 0.0) + worst
    return own


def pick(candidates, rows):
    """The smallest candidate whose every sample holds its row, or None."""
    for candidate in sorted(candidates, key=lambda candidate: (candidate.area, candidate.number)):
        if not candidate.failing(rows):
            return candidate
    return None


def _least(candidate, row):
    return min(candidate.samples[row.name], key=lambda item: row.margin(item[1]))


def finalist_lines(candidates, rows, winner):
    lines = []
    for candidate in sorted(candidates, key=lambda candidate: (candidate.area, candidate.number)):
        parts = [f"{row.name} least {value:g} {row.unit} ({where})".rstrip()
                 for row in rows for where, value in [_least(candidate, row)]]
        failing = candidate.failing(rows)
        word = "picked" if candidate is winner else f"{len(failing)} samples fail" if failing else "holds"
        lines.append(f"finalist trial {candidate.number}, {candidate.area:.3f} um2: {word}; "
                     + ", ".join(parts))
    return lines


def design_text(winner, study, args):
    settings = json.loads(study.user_attrs["settings"])
    comment = (f"Sizes of thoram_bitcell in um, written by thoram size. They are trial {winner.number} "
               f"of a study of {args.trials} trials\n"
               f"(TPE seed {settings['seed']}) made by\n"
               f"  {_command(args)}\n"
               f"the smallest of the {args.finalists} smallest feasible trials whose every mismatch "
               f"sample holds the\nread and write limits. doc/sizing.md explains the study.")
    return sizes.text(winner.cell, comment)


def _command(args):
    return "thoram size " + " ".join(sys.argv[sys.argv.index("size") + 1:]) \
        if "size" in sys.argv else f"thoram size --trials {args.trials}"


# the study on record

def worst_figures(frozen, plan):
    """{figure: worst value over the trial's runs} of every row the trials judge."""
    worst = {}
    for constraint in plan.constraints:
        for key in constraint.runs:
            value = frozen.user_attrs.get("figures", {}).get(key, {}).get(constraint.figure)
            if value is None:
                continue
            held = worst.get(constraint.row.figure)
            if held is None or constraint.row.margin(value) < constraint.row.margin(held):
                worst[constraint.row.figure] = value
    return worst


TRIAL_FIELDS = ["trial", "state", "pd_w", "pd_l", "pg_w", "pg_l", "pu_w", "pu_l", "area_um2",
                "feasible", "read_snm_mv", "write_trip_mv", "hold_snm_mv", "result", "check",
                "leaves"]


def leaving_trial(verdict, trials):
    """(trial number, failing rows) of the trial that left a footprint: the first with the
    verdict's sizes whose words fail a row, else the first with those sizes; of a picked or
    sampled candidate, its trial of every row; (None, ()) when no trial has them."""
    if not verdict.candidate:
        return None, ()
    params = search.params_of(verdict.candidate)
    same = [frozen for frozen in trials if frozen.params == params]
    if verdict.result != "left":
        # a picked or sampled candidate: the trial of every row
        whole = [frozen for frozen in same if "words" in frozen.user_attrs and
                 not frozen.user_attrs.get("rows")]
        return (whole[0].number, ()) if whole else (None, ())
    for frozen in same:
        failing = tuple(row for row, word in frozen.user_attrs.get("words", {}).items()
                        if word in ("fail", "error"))
        if failing:
            return frozen.number, failing
    return (same[0].number, ()) if same else (None, ())


def trials_csv(study, plan, verdicts=()):
    import csv
    import io
    leaves = {}
    trials = study.get_trials(deepcopy=False)
    for verdict in verdicts:
        if verdict.result != "left":
            continue
        number, failing = leaving_trial(verdict, trials)
        if number is not None:
            rows = ", ".join(failing) or verdict.row or "no row"
            leaves.setdefault(number, []).append(f"footprint {verdict.key} um2 on {rows}")
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(TRIAL_FIELDS)
    for frozen in trials:
        if frozen.state.name not in FINISHED:
            continue
        cell = cell_of(frozen.params, "sky130A")
        worst = worst_figures(frozen, plan)
        writer.writerow([frozen.number, frozen.state.name.lower(),
                         *[f"{getattr(getattr(cell, device), key):g}" for device in sizes.DEVICES
                           for key in ("w", "l")],
                         f"{area_of(cell):.4f}", int(bool(frozen.user_attrs.get("feasible"))),
                         *[f"{worst[figure]:.2f}" if figure in worst else ""
                           for figure in ("read.snm_mv", "write.trip_mv", "hold.snm_mv")],
                         frozen.user_attrs.get("result", ""), frozen.user_attrs.get("check", ""),
                         "; ".join(leaves.get(frozen.number, ()))])
    return handle.getvalue()


def finalists_csv(candidates, winner):
    lines = ["trial,area_um2,picked,row,where,value"]
    for candidate in sorted(candidates, key=lambda candidate: (candidate.area, candidate.number)):
        for name, found in candidate.samples.items():
            for where, value in found:
                lines.append(f"{candidate.number},{candidate.area:.4f},"
                             f"{int(candidate is winner)},{name},{where},{value:g}")
    return "\n".join(lines) + "\n"


def pareto_plot(study, plan, path, title, winner=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    optuna = _optuna()
    points = []
    for frozen in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        if frozen.user_attrs.get("feasible") and "same_as" not in frozen.user_attrs:
            worst = worst_figures(frozen, plan)
            points.append((frozen.value, worst.get("read.snm_mv"), worst.get("write.trip_mv"),
                           frozen.number))
    if not points:
        raise ThoramError("no feasible trial to plot")
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2), sharex=True)
    for axis, index, label in ((axes[0], 1, "worst read SNM (mV)"),
                               (axes[1], 2, "worst write trip (mV)")):
        shown = sorted((point[0], point[index], point[3]) for point in points
                       if point[index] is not None)
        axis.scatter([item[0] for item in shown], [item[1] for item in shown], s=14,
                     color="tab:blue", label="feasible trials")
        front, best = [], -math.inf
        for area, value, _ in shown:
            if value > best:
                front.append((area, value))
                best = value
        axis.step([item[0] for item in front], [item[1] for item in front], where="post",
                  color="tab:orange", label="Pareto front")
        if winner is not None:
            mine = [item for item in shown if item[2] == winner.number]
            axis.scatter([item[0] for item in mine], [item[1] for item in mine], s=90,
                         facecolors="none", edgecolors="tab:red", label="picked cell")
        axis.set_xlabel("footprint (um2)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend(loc="lower right", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def footprints_plot(verdicts, study, path, title):
    """Each footprint visited, at the least margin of the trial that left it or picked it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trials = study.get_trials(deepcopy=False)
    points = {}
    for verdict in verdicts:
        number, _ = leaving_trial(verdict, trials)
        worst = trials[number].user_attrs.get("worst", {}) if number is not None else {}
        if "margin" not in worst:
            continue
        kind = verdict.result if verdict.result != "left" else worst["row"]
        points.setdefault(kind, []).append((verdict.area, worst["margin"]))
    if not points:
        raise ThoramError("no footprint with a simulated margin to plot")
    figure, axis = plt.subplots(figsize=(9, 4.2))
    styles = {"picked": dict(marker="*", s=160, color="tab:red", zorder=3),
              "finalist fails": dict(marker="x", s=60, color="black", zorder=3)}
    for kind in sorted(points, key=lambda name: (name in styles, name)):
        shown = points[kind]
        label = {"picked": "picked", "finalist fails": "finalist failing a sample"}.get(
            kind, f"left on {kind}")
        axis.scatter([item[0] for item in shown], [item[1] for item in shown], label=label,
                     **styles.get(kind, dict(s=10)))
    axis.axhline(0.0, color="grey", linewidth=0.8)
    axis.set_xlabel("footprint (um2)")
    axis.set_ylabel("least margin over the band (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# command

def _bands(args):
    # our bands belong to our limits, so another team's file starts with none unless given
    path = args.bands
    if path is None and args.limits is None and DEFAULT_BANDS.is_file():
        path = DEFAULT_BANDS
    return trial.gather_bands(path, args.band), path


def _starts(study, paths, box):
    for path in paths:
        cell = sizes.load(path)
        for device in sizes.DEVICES:
            for key in ("w", "l"):
                least, greatest = box[device][key]
                value = getattr(getattr(cell, device), key)
                if not least - 1e-9 <= value <= greatest + 1e-9:
                    raise ThoramError(f"{path}: [{device}] {key} = {value:g} um is outside the "
                                      f"searched range {least:g} to {greatest:g} um")
        study.enqueue_trial(params_of(cell), user_attrs={"start": str(path)}, skip_if_exists=True)


def _header(args, plan, bands, band_path, done):
    lines = [f"thoram size: study {args.study}, seed {args.seed}, {done} of {args.trials} trials "
             f"done, {args.jobs} at a time"]
    for constraint in plan.constraints:
        row = constraint.row
        held = " (stretch, held)" if row.stretch else ""
        lines.append(f"  row {row.name}{held}: {row.figure} {row.limit}, band {constraint.band:g} "
                     f"{row.unit}".rstrip() + f", {len(constraint.runs) or 'no'} runs")
    for constraint in plan.recorded:
        lines.append(f"  row {constraint.name}: recorded only (stretch)")
    for name, why in plan.left_out:
        lines.append(f"  row {name}: not judged by trials, {why}")
    if band_path is None and not bands:
        lines.append("  no guard bands: rows are held to their bare limits")
    elif band_path is not None:
        lines.append(f"  guard bands from {band_path}")
    return lines


def run(args):
    if args.trials < 1:
        raise ThoramError(f"--trials {args.trials}: give at least one trial")
    if args.jobs < 1:
        raise ThoramError(f"--jobs {args.jobs}: give at least one job")
    if args.finalists < 0:
        raise ThoramError(f"--finalists {args.finalists}: give 0 or more")
    if args.rounds < 1:
        raise ThoramError(f"--rounds {args.rounds}: give at least one round")
    if args.pick and not args.finalists:
        raise ThoramError("--pick needs the finalists' Monte Carlo (--finalists 1 or more)")
    given, band_path = _bands(args)
    plan = trial.load_plan(args.config, args.limits, given, args.hold)
    fixed = {item.split("=", 1)[0].strip() for item in args.band}
    rows = [name for name in bands.mismatch_rows(plan) if name not in fixed] \
        if args.sampler == "footprint" and args.finalists else []
    asked = (args.study, args.storage)
    # figures and finalist samples of earlier rounds, which do not depend on the bands
    known, outcomes = {"figures": {}, "samples": {}}, {}

    def search_with(used):
        # each round has settings of its own, so a file given with --study takes a file of
        # its own from the second round on; the default file and a database URL are named by
        # the settings anyway
        args.study, args.storage = asked
        if args.study and outcomes:
            path = Path(args.study)
            args.study = str(path.with_name(f"{path.stem}-round{len(outcomes) + 1}{path.suffix}"))
        status, winner, comment = _round(args, used, band_path, known, len(outcomes) + 1)
        outcomes[len(outcomes) + 1] = (status, winner, comment, dict(used))
        return winner

    if not rows:
        if args.sampler == "footprint" and args.finalists and plan.sampled:
            print("thoram size: every mismatch row's band is given with --band, so the bands "
                  "are held as given and not the pick's own", flush=True)
        status, winner, comment = _round(args, given, band_path, known, None)
        if status == 0 and winner is not None and args.pick:
            _write_pick(args, winner, comment)
        return status

    extraction = bands.read_parts(band_path) if band_path else {}
    lacking = sorted(name for name in rows if name in given and name not in extraction)
    if lacking:
        raise ThoramError(f"{band_path} gives no extraction part of {', '.join(lacking)} "
                          f"([run.ROW] extraction, which thoram bands writes), so the pick's own "
                          f"band cannot be made from it")
    start = dict(given)
    for name in rows:
        start.setdefault(name, extraction.get(name, 0.0))
    try:
        done = bands.iterate(start, rows, search_with,
                             lambda winner: own_bands(plan, winner, extraction),
                             args.rounds, sys.stdout)
    finally:
        if outcomes:
            report = Path(args.report) if args.report else args.folder
            report.mkdir(parents=True, exist_ok=True)
            (report / "size_rounds.csv").write_text(rounds_csv(outcomes, rows, plan, extraction))
    status, winner, comment, _ = outcomes[len(outcomes)]
    if done[-1].pick is None:
        return status or 1
    print(f"band and pick agree in round {done[-1].number}: "
          + ", ".join(f"{row} {done[-1].own[row]:.1f}" for row in rows))
    if args.pick:
        _write_pick(args, winner, comment + f"\nIts own bands ({', '.join(rows)}) are those it was "
                                            f"searched with, in round {done[-1].number} of the "
                                            f"band iteration (doc/size_rounds.csv).")
    return status


ROUND_FIELDS = ["round", "row", "band_searched_mv", "own_band_mv", "extraction_part",
                "pick_trial", "pick_sizes", "pick_area_um2", "agree"]


def rounds_csv(outcomes, rows, plan, extraction):
    """The record of the band iteration, a line a row and round."""
    import csv
    import io
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(ROUND_FIELDS)
    for number, (_, winner, _, used) in sorted(outcomes.items()):
        own = {} if winner is None else \
            {row: bands.round_up(value) for row, value in own_bands(plan, winner, extraction).items()}
        for row in rows:
            agree = "" if winner is None else \
                ("yes" if round(own.get(row, math.nan), 1) == round(used.get(row, math.nan), 1)
                 else "no")
            writer.writerow([number, row, f"{used.get(row, math.nan):.1f}",
                             "" if winner is None else f"{own.get(row, math.nan):.1f}",
                             f"{extraction.get(row, 0.0):.2f}",
                             "" if winner is None else winner.number,
                             "" if winner is None else sizes_line(winner.cell),
                             "" if winner is None else f"{winner.area:.4f}", agree])
    return handle.getvalue()


def sizes_line(cell):
    return (f"PD {cell.pd.w:g}/{cell.pd.l:g}, PG {cell.pg.w:g}/{cell.pg.l:g}, "
            f"PU {cell.pu.w:g}/{cell.pu.l:g}")


def _write_pick(args, winner, comment):
    Path(args.pick).write_text(sizes.text(winner.cell, comment))
    print(f"written to {args.pick}")


def _round(args, used, band_path, known, number):
    """(status, winner, comment) of one search with the bands used; winner is the picked
    Finalist, or None."""
    plan = trial.load_plan(args.config, args.limits, used, args.hold)
    box = read_range(args.range)
    space = grid(box)
    kit = trial.KITS[plan.kit]
    limits = check.fitted(args.fits, args.targets)
    settings = Settings(str(args.config), str(plan.limits), _sha(plan.limits), _sha(args.config),
                        {constraint.name: constraint.band for constraint in plan.constraints},
                        space, args.seed, kit,
                        hashlib.sha256(Path(args.fits).read_bytes() +
                                       Path(args.targets).read_bytes()).hexdigest(), args.sampler)
    url, args.study, args.folder = location(args.study, args.storage, settings.key())
    name = NAME if args.storage is None else f"{NAME}-{settings.key()}"
    study = open_study(url, settings, args.study, name)
    stale = recover(study)
    _starts(study, args.start, box)

    optuna = _optuna()
    done = len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,
                                                         optuna.trial.TrialState.PRUNED)))
    if number is not None:
        print(f"round {number} of the band iteration", flush=True)
    for line in _header(args, plan, used, band_path, done):
        print(line, flush=True)
    for line in stale_lines(*stale):
        print(line, flush=True)
    _seed_known(study, known)

    folder = args.folder / "trials"
    if args.sampler == "footprint":
        return _footprints(study, plan, space, kit, limits, folder, args, known)
    Study(study, plan, space, kit, limits, args.trials, folder).run(args.jobs)
    status = _summary(study, args)
    if status:
        return status, None, ""
    return _finish(study, plan, kit, args), None, ""


def _seed_known(study, known):
    """Figures and finalist samples of every finished trial of a study, for the next round's
    candidates."""
    optuna = _optuna()
    for frozen in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        key = json.dumps(frozen.params, sort_keys=True)
        figures = frozen.user_attrs.get("figures")
        if figures and "error" not in frozen.user_attrs:
            known["figures"].setdefault(key, {}).update(figures)
        held = study.user_attrs.get(f"samples {frozen.number}")
        if held and "nominal" in held:
            known["samples"][key] = held


def _footprints(study, plan, space, kit, limits, folder, args, known=None):
    known = known or {"figures": {}, "samples": {}}
    worker = Study(study, plan, space, kit, limits, args.trials, folder, known=known["figures"])
    worker.queued_only = True
    worker.run(args.jobs)

    def sample(frozen):
        # the samples of the same sizes in an earlier round are not run again; whether they
        # hold does not depend on the bands either, because each is held to the bare limit
        key = json.dumps(frozen.params, sort_keys=True)
        if key in known["samples"]:
            print("  the samples of these sizes from an earlier round", file=sys.stdout,
                  flush=True)
            return known["samples"][key]
        candidate = sample_finalist(plan, frozen, kit,
                                    args.folder / "finalists" / str(frozen.number),
                                    args.jobs)
        held = {"holds": not candidate.failing(plan.sampled),
                "samples": {name: [list(item) for item in found]
                            for name, found in candidate.samples.items()},
                "nominal": candidate.nominal}
        known["samples"][key] = held
        return held

    sampled = bool(args.finalists and plan.sampled)
    groups, drawn = search_rows(plan)
    driver = Footprints(worker, args.jobs, sample if sampled else None)
    verdicts, done = driver.run(search.CellSpace(space, kit), groups, drawn, sampled)
    status = _summary(study, args)
    report = Path(args.report) if args.report else args.folder
    report.mkdir(parents=True, exist_ok=True)
    (report / "size_trials.csv").write_text(trials_csv(study, plan, verdicts))
    (report / "size_footprints.csv").write_text(footprints_csv(verdicts, study))
    candidates = [Finalist(frozen.number, frozen.value, cell_of(frozen.params, kit),
                           {name: tuple(tuple(item) for item in found)
                            for name, found in held["samples"].items()},
                           held.get("nominal", {}))
                  for frozen, held in driver.finalists if "samples" in held]
    picked = verdicts[-1] if verdicts and verdicts[-1].result == "picked" else None
    winner = next((candidate for candidate in candidates if picked and
                   search.params_of(picked.candidate) == candidate_params(candidate)), None)
    if candidates:
        (report / "size_finalists.csv").write_text(finalists_csv(candidates, winner))
    if any(verdict.candidate for verdict in verdicts):
        footprints_plot(verdicts, study, report / "size_footprints.png",
                        f"footprints of thoram size in rising order, {len(verdicts)} visited, "
                        f"{len(study.get_trials(deepcopy=False))} trials, "
                        f"{datetime.date.today().isoformat()}")
    left = sum(1 for verdict in verdicts if verdict.result == "left")
    print(f"{left} footprints left, {len(driver.finalists)} finalists sampled, "
          f"{len(study.get_trials(deepcopy=False))} trials in the study")
    if not done:
        # a capped study still reports its best trial, but it picks nothing
        print(f"thoram size: the study reached {args.trials} trials before the search ended",
              file=sys.stderr)
        return (1 if args.pick else status), None, ""
    if picked is None:
        print("thoram size: no footprint holds a cell", file=sys.stderr)
        return 1, None, ""
    print(f"picked {search.text(picked.candidate)}, {picked.area:.3f} um2 "
          f"(footprint {len(verdicts)} of the search)")
    cell = search.cell_of(picked.candidate, kit)
    number, _ = leaving_trial(picked, study.get_trials(deepcopy=False))
    mismatch = " and every\nmismatch sample" if sampled else ""
    comment = (f"Sizes of thoram_bitcell in um, written by thoram size. They are trial "
               f"{number} of a study of\n{len(study.get_trials(deepcopy=False))} trials, "
               f"the least footprint of the footprint search that holds every row"
               f"{mismatch}, made by\n"
               f"  {_command(args)}\ndoc/sizing.md explains the search.")
    if winner is None:
        # no finalists sampled: the pick is the search's, with no samples of its own
        winner = Finalist(number, picked.area, cell, {})
    return 0, winner, comment


def candidate_params(candidate):
    return params_of(candidate.cell)


def footprints_csv(verdicts, study):
    import csv
    import io
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(["area_um2", "result", "row", "failing", "trial", "sizes", "note"])
    trials = study.get_trials(deepcopy=False)
    for verdict in verdicts:
        number, failing = leaving_trial(verdict, trials)
        writer.writerow([f"{verdict.area:.4f}", verdict.result, verdict.row, " ".join(failing),
                         "" if number is None else number,
                         search.text(verdict.candidate) if verdict.candidate else "", verdict.note])
    return handle.getvalue()


def _finish(study, plan, kit, args):
    report = Path(args.report) if args.report else args.folder
    report.mkdir(parents=True, exist_ok=True)
    (report / "size_trials.csv").write_text(trials_csv(study, plan))
    winner = None
    if args.finalists and not plan.sampled:
        print("no mismatch row that every sample must hold, so no finalists are sampled")
    elif args.finalists:
        chosen = finalists(study, args.finalists)
        print(f"sampling the {len(chosen)} smallest feasible trials: "
              f"{', '.join(str(frozen.number) for frozen in chosen)}", flush=True)
        candidates = [sample_finalist(plan, frozen, kit,
                                      args.folder / "finalists" / str(frozen.number),
                                      args.jobs)
                      for frozen in chosen]
        winner = pick(candidates, plan.sampled)
        for line in finalist_lines(candidates, plan.sampled, winner):
            print(line)
        (report / "size_finalists.csv").write_text(finalists_csv(candidates, winner))
    settings = json.loads(study.user_attrs["settings"])
    title = (f"feasible trials of thoram size, TPE seed {settings['seed']}, {args.trials} trials, "
             f"{datetime.date.today().isoformat()}")
    pareto_plot(study, plan, report / "size_pareto.png", title, winner)
    print(f"wrote {report / 'size_trials.csv'} and {report / 'size_pareto.png'}")

    if args.pick:
        if winner is None:
            print("thoram size: no finalist holds every mismatch sample; "
                  f"{args.pick} is left as it is", file=sys.stderr)
            return 1
        Path(args.pick).write_text(design_text(winner, study, args))
        print(f"picked trial {winner.number} ({winner.area:.3f} um2), written to {args.pick}")
    return 0


def _summary(study, args):
    optuna = _optuna()
    trials = study.get_trials(deepcopy=False)
    states = optuna.trial.TrialState
    complete = [frozen for frozen in trials if frozen.state == states.COMPLETE]
    feasible = [frozen for frozen in complete if frozen.user_attrs.get("feasible")]
    pruned = sum(1 for frozen in trials if frozen.state == states.PRUNED)
    bound = sum(1 for frozen in complete if frozen.user_attrs.get("result", "").startswith("bound"))
    errors = sum(1 for frozen in complete if "error" in frozen.user_attrs)
    print(f"{len(complete) + pruned} trials: {len(feasible)} feasible, {pruned} pruned, "
          f"{bound} outside the bounds, {errors} with a failed run, "
          f"{len(complete) - len(feasible) - bound - errors} failing a row")
    best = best_feasible(study)
    if best is None:
        print("thoram size: no feasible candidate", file=sys.stderr)
        return 1
    frozen = trials[best[1]]
    cell = cell_of(frozen.params, study.user_attrs and json.loads(study.user_attrs["settings"])["kit"])
    path = args.folder / BEST
    comment = (f"trial {frozen.number} of the study in {args.study} (seed {args.seed}, "
               f"{args.trials} trials), written by thoram size")
    path.write_text(sizes.text(cell, comment))
    worst = frozen.user_attrs.get("worst", {})
    print(f"best: trial {frozen.number}, {best[0]:.3f} um2, least margin "
          f"{worst.get('margin', float('nan')):+.2f} {worst.get('unit', '')} on "
          f"{worst.get('row', '?')} ({worst.get('where', '?')}); sizes in {path}")
    return 0


def _arguments(parser):
    parser.add_argument("--trials", type=int, default=DEFAULT_TRIALS,
                        help=f"trials the study holds when done (default {DEFAULT_TRIALS})")
    cores = len(os.sched_getaffinity(0))
    parser.add_argument("--jobs", type=int, default=cores,
                        help=f"trials at once, one a core (default {cores}, the cores given)")
    parser.add_argument("--sampler", choices=("footprint", "tpe"), default="footprint",
                        help="footprints in rising order (default), or the TPE study of "
                             "earlier releases")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED,
                        help=f"seed of the TPE sampler (default {DEFAULT_SEED}); the footprint "
                             f"search draws nothing")
    parser.add_argument("--config", default=str(trial.CONFIG),
                        help=f"sign-off configuration (default {trial.CONFIG})")
    parser.add_argument("--limits", help="another limits file in place of the configuration's")
    parser.add_argument("--bands", help=f"guard-band file (default {DEFAULT_BANDS} if present and "
                                        f"no --limits is given)")
    parser.add_argument("--band", action="append", default=[], metavar="ROW=VALUE",
                        help="a row's guard band in its unit, over the file's")
    parser.add_argument("--range", help="a box inside the generator's range to search")
    parser.add_argument("--hold", action="append", default=[], metavar="ROW",
                        help="a stretch row to hold like a binding one (may repeat)")
    parser.add_argument("--start", action="append", default=[], metavar="SIZES",
                        help="a sizes file to try first (may repeat)")
    parser.add_argument("--study", metavar="FILE",
                        help=f"SQLite file of the study (default {STUDY_FOLDER}/study-KEY.db, "
                             f"KEY from the study's settings, so that other settings start "
                             f"another file and the same ones resume it)")
    parser.add_argument("--storage", metavar="URL",
                        help="database of the study in place of the file, for example "
                             "postgresql://HOST/DB, so that several machines share one study")
    parser.add_argument("--finalists", type=int, default=FINALISTS,
                        help=f"0 for no Monte Carlo of the mismatch rows; with the TPE study, the "
                             f"smallest feasible trials sampled (default {FINALISTS}); the footprint "
                             f"search samples each feasible candidate in turn until one holds")
    parser.add_argument("--rounds", type=int, default=bands.ROUNDS,
                        help=f"searches at most, each with the last pick's own mismatch bands, "
                             f"until band and pick agree (default {bands.ROUNDS})")
    parser.add_argument("--pick", metavar="SIZES",
                        help="write the smallest finalist that holds every sample to this file")
    parser.add_argument("--report", help="folder of size_trials.csv, size_finalists.csv and "
                                         "size_pareto.png (default the study's folder)")
    parser.add_argument("--fits", default=DEFAULT_FITS, help=f"fit table (default {DEFAULT_FITS})")
    parser.add_argument("--targets", default=DEFAULT_TARGETS,
                        help=f"calibrated bound targets (default {DEFAULT_TARGETS})")


def register(commands):
    command = commands.add_parser("size", help="search the sizes for the least footprint that "
                                               "holds every row")
    _arguments(command)
    command.set_defaults(run=run)
    return command
