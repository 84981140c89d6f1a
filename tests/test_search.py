import threading
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from thoram import search, size

CASE = Path(__file__).resolve().parent / "cases" / "search"


# the made-up cell of tests/cases/search

class Model:
    def __init__(self, name, reverse=False, errors=(), **overrides):
        data = tomllib.loads((CASE / name).read_text())
        if "base" in data:
            base = tomllib.loads((CASE / data.pop("base")).read_text())
            base.update(data)
            data = base
        self.grid = {name: sorted(values, reverse=reverse) for name, values in data["grid"].items()}
        self.figures = data["figure"]
        self.rows = {row["name"]: row for row in data["row"]}
        self.errors = set(errors)
        self.overrides = overrides
        self.checks = []
        self.lock = threading.Lock()

    def area(self, candidate):
        pd_w, pd_l, pg_w, pg_l, pu_w, pu_l = candidate
        return round((1000 + max(pd_w, pg_w) + pu_w) * (500 + max(pd_l, pg_l) + pu_l) / 1e6, 6)

    def members(self):
        return list(__import__("itertools").product(*(self.grid[name] for name in search.PARAMS)))

    def footprints(self):
        by_area = {}
        for candidate in self.members():
            by_area.setdefault(self.area(candidate), []).append(candidate)
        for area in sorted(by_area):
            yield search.Footprint(area, f"{area:.4f}", by_area[area])

    def figure(self, name, candidate):
        if (name, candidate) in self.overrides:
            return self.overrides[name, candidate]
        table = self.figures[name]
        return table["constant"] + sum(table.get(param, 0.0) * value
                                       for param, value in zip(search.PARAMS, candidate))

    def simulate(self, candidate, rows=()):
        with self.lock:
            self.checks.append((candidate, tuple(rows)))
        return self.words(candidate, rows)

    def words(self, candidate, rows=()):
        asked = list(rows) or list(self.rows)
        if candidate in self.errors:
            return {row: "error" for row in asked}
        return {row: "pass" if self.figure(self.rows[row]["figure"], candidate) >=
                self.rows[row]["min"] else "fail" for row in asked}

    def feasible(self, candidate):
        return all(word == "pass" for word in self.words(candidate).values())

    def groups(self):
        figures = {"read": "read.snm_mv", "write": "write.trip_mv", "hold": "hold.snm_mv"}
        return search.groups_of([(name, figures[row["figure"]], True)
                                 for name, row in self.rows.items()])[0]


def drive(model, sample=None, window=search.WINDOW):
    """The search run straight on the model; sample(candidate) answers a finalist."""
    engine = search.search(model, model.groups(), sampled=sample is not None, window=window)
    try:
        item = next(engine)
        while True:
            if isinstance(item, tuple):
                item = engine.send(sample(item[1]))
            else:
                item = engine.send([model.simulate(check.candidate, check.rows) for check in item])
    except StopIteration as stop:
        return stop.value


def least_feasible(model):
    return min((model.area(item) for item in model.members() if model.feasible(item)),
               default=None)


def test_directions_are_one_way_and_read_and_write_oppose():
    for figure, directions in search.DIRECTIONS.items():
        assert set(directions) == set(search.PARAMS), figure
    read, write = search.DIRECTIONS["read.snm_mv"], search.DIRECTIONS["write.trip_mv"]
    assert all(read[param] == -write[param] != 0 for param in search.PARAMS)


def test_least_feasible_footprint_past_infeasible_smaller_ones():
    model = Model("cell.toml")
    verdicts = drive(model)
    picked = verdicts[-1]
    assert picked.result == "picked"
    assert picked.area == least_feasible(model)
    assert model.feasible(picked.candidate)
    left = verdicts[:-1]
    assert left and all(verdict.result == "left" and verdict.area < picked.area for verdict in left)
    assert all(verdict.row for verdict in left if verdict.note.startswith("every strongest"))
    # one footprint at a time makes fewer checks than there are members below the pick
    single = Model("cell.toml")
    alone = drive(single, window=1)[-1]
    assert alone.result == "picked" and alone.area == picked.area
    below = sum(1 for item in model.members() if model.area(item) <= picked.area)
    assert len(single.checks) < below


def test_footprint_of_the_pick_does_not_depend_on_how_many_footprints_are_open():
    # the member picked in that footprint may differ, since what other footprints' checks
    # showed decides which of its feasible members is met first; the window is fixed in the
    # search and not taken from the jobs
    picks = {}
    for window in (1, 2, 3, search.WINDOW, 9):
        model = Model("cell.toml")
        picks[window] = drive(model, window=window)[-1]
        assert model.feasible(picks[window].candidate)
    assert {(verdict.area, verdict.result) for verdict in picks.values()} == \
        {(least_feasible(Model("cell.toml")), "picked")}


def test_window_of_no_footprint_stops():
    with pytest.raises(search.ThoramError, match="window of 0"):
        drive(Model("cell.toml"), window=0)


def test_two_feasible_members_of_one_footprint_in_both_orders():
    picks = []
    for reverse in (False, True):
        model = Model("cell.toml", reverse=reverse)
        verdicts = drive(model)
        area = verdicts[-1].area
        both = [item for item in model.members() if model.area(item) == area and model.feasible(item)]
        assert len(both) >= 2
        picks.append(verdicts[-1].candidate)
    assert picks[0] == picks[1]


def test_footprint_where_each_row_alone_holds_but_no_point_holds_both():
    model = Model("split.toml")
    verdicts = drive(model)
    assert least_feasible(model) is None
    assert all(verdict.result == "left" for verdict in verdicts)
    lines = [verdict for verdict in verdicts if verdict.note.startswith("no point of a line")]
    assert lines
    # each row's strongest member of such a footprint holds that row on its own
    footprint = next(item for item in model.footprints() if item.key == lines[0].key)
    for group in model.groups()[:2]:
        assert any(model.words(member, group.rows)[group.rows[0]] == "pass"
                   for member in footprint.strongest(group.sign))


def test_five_finalists_fail_their_samples_before_a_sixth_holds():
    model = Model("cell.toml")
    sampled = []

    def sample(candidate):
        sampled.append(candidate)
        return len(sampled) == 6

    verdicts = drive(model, sample)
    assert len(sampled) == 6 and len(set(sampled)) == 6
    assert all(model.feasible(item) for item in sampled)
    areas = [model.area(item) for item in sampled]
    assert areas == sorted(areas)
    assert verdicts[-1].result == "picked" and verdicts[-1].candidate == sampled[-1]
    assert [verdict.candidate for verdict in verdicts if verdict.result == "finalist fails"] == \
        sampled[:5]


def test_search_ends_with_no_cell_only_when_none_is_feasible():
    model = Model("cell.toml")
    verdicts = drive(model, lambda candidate: False)
    assert all(verdict.result != "picked" for verdict in verdicts)
    assert verdicts[-1].area == max(model.area(item) for item in model.members())


def test_trial_whose_simulation_fails_fails_its_rows_and_the_search_goes_on():
    clean = Model("cell.toml")
    first = drive(clean)[-1]
    # the first check the search makes errors; it is taken as failing, never as holding
    broken = Model("cell.toml", errors={clean.checks[0][0]})
    verdicts = drive(broken)
    assert broken.checks[0][0] == clean.checks[0][0]
    assert verdicts[-1].result == "picked"
    assert verdicts[-1].area >= first.area
    assert broken.feasible(verdicts[-1].candidate)


# the search on an Optuna study, with the model in place of the trials' runs

class ModelStudy(size.Study):
    def __init__(self, study, model, trials, folder):
        plan = SimpleNamespace(constraints=tuple(SimpleNamespace(name=name, runs=("x",))
                                                 for name in model.rows))
        space = {f"{name}_nm": (min(values), max(values)) for name, values in model.grid.items()}
        super().__init__(study, plan, space, "sky130A", None, trials, folder)
        self.model = model

    def evaluate(self, ticket, cell, area, best, twin, first):
        candidate = search.candidate_of(ticket.params)
        rows = ticket.user_attrs.get("rows") or ()
        words = self.model.simulate(candidate, rows)
        feasible = not rows and all(word == "pass" for word in words.values())
        attrs = {"words": words, "feasible": feasible, "result": "model"}
        if "error" in words.values():
            attrs["error"] = "model run failed"
        return attrs, "complete"


@pytest.fixture
def no_area(monkeypatch):
    # the model's candidates are not cells of the generator
    monkeypatch.setattr(size, "area_of", lambda cell: 0.0)
    monkeypatch.setattr(size, "cell_of", lambda params, kit: None)


def study_pick(path, model, jobs, trials=10000, sample=None):
    optuna = pytest.importorskip("optuna")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage = optuna.storages.RDBStorage(f"sqlite:///{path}")
    study = optuna.create_study(storage=storage, study_name="model", load_if_exists=True,
                                direction="minimize")
    worker = ModelStudy(study, model, trials, path.parent / "trials")
    driver = size.Footprints(worker, jobs, sample=sample, out=open("/dev/null", "w"))
    verdicts, done = driver.run(model, model.groups(), (), sample is not None)
    return verdicts, done, study


def test_same_pick_with_one_and_two_jobs(tmp_path, no_area):
    picks = []
    for jobs in (1, 2):
        model = Model("cell.toml")
        verdicts, done, study = study_pick(tmp_path / f"jobs{jobs}.db", model, jobs,
                                           sample=lambda frozen: {"holds": frozen.number % 3 == 2})
        assert done and verdicts[-1].result == "picked"
        picks.append((verdicts[-1].candidate, len(study.trials),
                      [frozen.params for frozen in study.trials]))
    assert picks[0] == picks[1]


def test_resumed_study_picks_what_an_uninterrupted_one_picks(tmp_path, no_area):
    whole, done, _ = study_pick(tmp_path / "whole.db", Model("cell.toml"), 2)
    assert done
    path = tmp_path / "resumed.db"
    for trials in (5, 9, 10000):
        model = Model("cell.toml")
        if trials == 10000:
            finished = sum(1 for frozen in study.trials if frozen.state.is_finished())
        verdicts, done, study = study_pick(path, model, 2, trials=trials)
        assert done == (trials == 10000)
    assert verdicts[-1].candidate == whole[-1].candidate
    # the resumed run made only the trials the first two left undone, those they had asked
    # for but not run included
    assert 0 < finished <= 9
    assert len(model.checks) == len(study.trials) - finished


def test_trial_whose_run_fails_is_kept_with_its_error(tmp_path, no_area):
    clean = Model("cell.toml")
    study_pick(tmp_path / "clean.db", clean, 1)
    broken = Model("cell.toml", errors={clean.checks[0][0]})
    verdicts, done, study = study_pick(tmp_path / "broken.db", broken, 2)
    assert done and verdicts[-1].result == "picked"
    first = study.trials[0]
    assert first.user_attrs["error"] == "model run failed"
    assert set(first.user_attrs["words"].values()) == {"error"}


def test_record_names_the_trial_and_row_that_left_each_footprint(tmp_path, no_area):
    model = Model("cell.toml")
    verdicts, done, study = study_pick(tmp_path / "record.db", model, 2)
    assert done and verdicts[-1].result == "picked"
    trials = study.get_trials(deepcopy=False)
    left = [verdict for verdict in verdicts if verdict.result == "left"]
    assert left
    for verdict in left:
        number, failing = size.leaving_trial(verdict, trials)
        assert number is not None, verdict
        if verdict.note.startswith("every strongest"):
            # the trial's point is at least as strong as a member, so its failing row is
            # one of the group's and the footprint's members fail it too
            assert failing and set(failing) & set(model.rows), verdict
            frozen = trials[number]
            assert search.candidate_of(frozen.params) == verdict.candidate
    lines = size.footprints_csv(verdicts, study).splitlines()
    assert lines[0] == "area_um2,result,row,failing,trial,sizes,note"
    assert len(lines) == len(verdicts) + 1
    assert all(line.split(",")[4] for line in lines[1:] if ",left," in line)


# the generator's footprints, on a small box of the range

SMALL_BOX = {"pd_w_nm": (420, 470), "pd_l_nm": (150, 160), "pg_w_nm": (420, 445),
             "pg_l_nm": (150, 165), "pu_w_nm": (420, 430), "pu_l_nm": (150, 160)}


@pytest.fixture(scope="module")
def cell_space():
    space = search.CellSpace(SMALL_BOX)
    return space, list(space.footprints())


def members_of(footprint):
    return {footprint._join(widths, lengths)
            for widths_set, lengths_set in footprint.parts
            for widths in widths_set for lengths in lengths_set}


def test_footprints_rise_and_hold_every_point_of_the_box_once(cell_space):
    space, footprints = cell_space
    areas = [footprint.area for footprint in footprints]
    assert areas == sorted(set(areas))
    seen = set()
    for footprint in footprints:
        members = members_of(footprint)
        assert members and not members & seen
        seen |= members
        assert {space.area(member) for member in members} == {footprint.area}
    grid = set(__import__("itertools").product(*(space.values[name] for name in search.PARAMS)))
    assert seen == grid


def test_strongest_members_are_the_front_of_the_footprint(cell_space):
    _, footprints = cell_space
    signs = [tuple(search.DIRECTIONS[figure][param] for param in search.PARAMS)
             for figure in ("read.snm_mv", "write.trip_mv")]
    for footprint in footprints:
        members = list(members_of(footprint))
        for sign in signs:
            assert sorted(footprint.strongest(sign)) == sorted(search.front(members, sign))


def test_line_runs_from_read_member_to_write_member_weakening_the_read(cell_space):
    _, footprints = cell_space
    read = tuple(search.DIRECTIONS["read.snm_mv"][param] for param in search.PARAMS)
    write = tuple(-value for value in read)
    walked = 0
    for footprint in footprints:
        members = members_of(footprint)
        for start in footprint.strongest(read):
            for end in footprint.strongest(write):
                if not search.stronger_or_equal(start, end, read):
                    continue
                path = footprint.line(start, end, read)
                assert path[0] == start and path[-1] == end
                assert set(path) <= members
                assert all(search.stronger_or_equal(a, b, read) for a, b in zip(path, path[1:]))
                walked += 1
    assert walked


def test_record_names_a_failing_trial_for_a_footprint_left_by_its_line(tmp_path, no_area):
    model = Model("split.toml")
    verdicts, done, study = study_pick(tmp_path / "split.db", model, 2)
    assert done and all(verdict.result == "left" for verdict in verdicts)
    lines = [verdict for verdict in verdicts if verdict.note.startswith("no point of a line")]
    assert lines
    trials = study.get_trials(deepcopy=False)
    group = {group.name: group for group in model.groups()}
    for verdict in lines:
        number, failing = size.leaving_trial(verdict, trials)
        assert number is not None and set(failing) & set(group[verdict.row].rows), verdict
