import dataclasses
import math
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from thoram import ThoramError, check, cli, search, size, sizes, trial

optuna = pytest.importorskip("optuna")

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "size"
COMMITTED = sizes.load(ROOT / "design" / "thoram_bitcell.toml")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# search space

def test_grid_spans_the_generator_range():
    space = size.grid(sizes.RANGE)
    assert space["pd_w_nm"] == (420, 1200) and space["pu_l_nm"] == (150, 400)
    assert size.cell_of({name: low for name, (low, _) in space.items()}, "sky130A").pd.w == 0.42


def test_grid_rounds_inwards_to_the_grid():
    box = {device: dict(keys) for device, keys in sizes.RANGE.items()}
    box["pd"]["w"] = (0.421, 0.449)
    assert size.grid(box)["pd_w_nm"] == (425, 445)


def test_range_without_a_grid_point_stops():
    with pytest.raises(ThoramError, match="no point of the 5 nm grid"):
        size.grid(size.read_range(CASE / "range_no_grid.toml"))


@pytest.mark.parametrize("name, message", [
    ("range_outside.toml", "not inside the generator's range"),
    ("range_garbled.toml", "not \\[least, greatest\\]"),
])
def test_bad_range_files_stop(name, message):
    with pytest.raises(ThoramError, match=message):
        size.read_range(CASE / name)


def test_parameters_and_sizes_round_trip():
    assert size.cell_of(size.params_of(COMMITTED), COMMITTED.kit) == COMMITTED


# a candidate's fate before simulation

def test_candidate_no_smaller_than_the_best_is_pruned():
    assert size.prune(9.877, 9.877)
    assert size.prune(9.878, 9.877)
    assert not size.prune(9.876, 9.877)
    assert not size.prune(9.877, None)


class Worst:
    def __init__(self, cell_ratio_min, pullup_ratio_max):
        self.cell_ratio_min, self.pullup_ratio_max = cell_ratio_min, pullup_ratio_max


def test_bounds_just_past_each_limit():
    ratio, pullup = COMMITTED.cell_ratio, COMMITTED.pullup_ratio
    assert size.outside_bounds(COMMITTED, lambda cell: Worst(ratio, pullup)) is None
    reason, past = size.outside_bounds(COMMITTED, lambda cell: Worst(ratio * 1.001, 9.0))
    assert reason.startswith("cell ratio") and past == pytest.approx(0.001 / 1.001)
    reason, past = size.outside_bounds(COMMITTED, lambda cell: Worst(0.5, pullup * 0.999))
    assert reason.startswith("pull-up ratio") and past > 0


def test_calibrated_bounds_reject_a_weak_pull_down():
    limits = check.fitted("design/device_fits.toml", "design/bound_targets.toml")
    assert size.outside_bounds(COMMITTED, limits) is None
    reason, _ = size.outside_bounds(sizes.load(CASE / "low_cell_ratio.toml"), limits)
    assert "under the least" in reason


def test_shortfall_is_the_worst_row_relative_to_its_limit():
    plan = trial.load_plan("signoff/bitcell.toml")
    read = next(item for item in plan.constraints if item.name == "read_snm")
    write = next(item for item in plan.constraints if item.name == "write_trip")
    for order in ((read, 108.0, write, 240.0), (write, 240.0, read, 108.0)):
        outcome = trial.Outcome(1.0, 1.0)
        trial._judge(outcome, order[0], order[1], "a")
        trial._judge(outcome, order[2], order[3], "b")
        # read 12 mV under 120 (10 %), write 60 mV under 300 (20 %)
        assert size.violation(outcome, plan) == pytest.approx(0.2)
    outcome = trial.Outcome(1.0, 1.0)
    trial._judge(outcome, read, 130.0, "a")
    assert size.violation(outcome, plan) < 0


def test_trial_whose_run_fails_is_kept_infeasible_with_the_error(tmp_path):
    plan = trial.load_plan("signoff/bitcell.toml")
    broken = dataclasses.replace(plan, benches={
        **plan.benches, "read": dataclasses.replace(plan.benches["read"],
                                                    deck=CASE / "read_broken.sp")})
    worker = size.Study(None, broken, size.grid(sizes.RANGE), "sky130A",
                        lambda cell: Worst(0.5, 9.0), 1, tmp_path)

    class Ticket:
        number = 7

    attrs, state = worker.evaluate(Ticket(), COMMITTED, 9.877, None, None, ())
    assert state == "complete" and attrs["feasible"] is False
    assert attrs["shortfall"] == size.FAILED_RUN
    assert attrs["error"].startswith("read tt: ngspice failed")
    assert attrs["folder"] == str(tmp_path / "7") and (tmp_path / "7" / "read_tt" / "run.log").is_file()


# bad input to the command

def command(tmp_path, *extra):
    return ["size", "--study", str(tmp_path / "study.db"), *extra]


def test_zero_trials_stop(tmp_path, capsys):
    assert cli.main(command(tmp_path, "--trials", "0")) == 2
    assert "thoram: --trials 0" in capsys.readouterr().err


def test_zero_rounds_stop(tmp_path, capsys):
    assert cli.main(command(tmp_path, "--rounds", "0")) == 2
    assert "thoram: --rounds 0: give at least one round" in capsys.readouterr().err


def test_garbled_study_file_stops(tmp_path, capsys):
    (tmp_path / "study.db").write_bytes(b"SQLite format 3\x00" + b"\x07" * 600)
    assert cli.main(command(tmp_path, "--trials", "1")) == 2
    assert "thoram:" in capsys.readouterr().err


def test_study_file_of_something_else_stops(tmp_path, capsys):
    (tmp_path / "study.db").write_text("trial,area\n0,9.877\n")
    assert cli.main(command(tmp_path, "--trials", "1")) == 2
    assert "is not an SQLite study database" in capsys.readouterr().err
    url = f"sqlite:///{tmp_path / 'study.db'}"
    assert cli.main(["size", "--storage", url, "--trials", "1"]) == 2
    assert "is not an SQLite study database" in capsys.readouterr().err


@pytest.mark.parametrize("url", ["not a url", "postgresql://host:port/thoram", "nodriver://host/db"])
def test_garbled_storage_url_stops(url, capsys):
    assert cli.main(["size", "--storage", url, "--trials", "1"]) == 2
    assert capsys.readouterr().err.startswith("thoram: ")


def test_storage_that_cannot_be_opened_stops(tmp_path, capsys):
    # the database's folder would have to be made inside a plain file
    (tmp_path / "plain").write_text("")
    url = f"sqlite:///{tmp_path / 'plain' / 'study.db'}"
    assert cli.main(["size", "--storage", url, "--trials", "1"]) == 2
    assert "cannot be opened" in capsys.readouterr().err


def test_study_and_storage_together_stop(tmp_path, capsys):
    status = cli.main(command(tmp_path, "--storage", f"sqlite:///{tmp_path / 'other.db'}"))
    assert status == 2
    assert "thoram: give --study FILE or --storage URL, not both" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_limits_without_a_binding_row_stop(tmp_path, capsys):
    assert cli.main(command(tmp_path, "--limits", str(CASE / "limits_stretch_only.toml"))) == 2
    assert "no binding row" in capsys.readouterr().err


def test_range_without_a_grid_point_stops_the_command(tmp_path, capsys):
    assert cli.main(command(tmp_path, "--range", str(CASE / "range_no_grid.toml"))) == 2
    assert "no point of the 5 nm grid" in capsys.readouterr().err


def test_start_outside_the_range_stops(tmp_path, capsys):
    status = cli.main(command(tmp_path, "--trials", "1", "--range", str(CASE / "range_narrow.toml"),
                              "--start", str(CASE / "footprint_pick.toml")))
    assert status == 2
    assert "outside the searched range" in capsys.readouterr().err


def test_study_made_with_other_settings_stops(tmp_path, capsys):
    # a pruned-only study is enough to store the settings: the start is larger than the range
    first = cli.main(command(tmp_path, "--trials", "1", "--range", str(CASE / "range_narrow.toml"),
                             "--band", "area=11.9"))
    assert first == 1
    capsys.readouterr()
    again = cli.main(command(tmp_path, "--trials", "2", "--range", str(CASE / "range_narrow.toml")))
    assert again == 2
    assert "other settings (bands)" in capsys.readouterr().err


def test_default_study_file_is_named_by_its_settings(tmp_path, monkeypatch, capsys):
    # each call fails the drawn area row before any run, which stores the settings
    monkeypatch.setattr(size, "STUDY_FOLDER", tmp_path)
    base = ["size", "--trials", "1", "--range", str(CASE / "range_narrow.toml")]
    assert cli.main(base + ["--band", "area=11.9"]) == 1
    first = sorted(tmp_path.glob("study-*.db"))
    assert len(first) == 1
    assert cli.main(base + ["--band", "area=11.8"]) == 1
    second = sorted(tmp_path.glob("study-*.db"))
    assert len(second) == 2
    # the first settings again resume their own file, which already holds its trial
    capsys.readouterr()
    assert cli.main(base + ["--band", "area=11.9"]) == 1
    assert sorted(tmp_path.glob("study-*.db")) == second
    out = capsys.readouterr().out
    assert f"study {first[0]}, seed" in out and "1 of 1 trials done" in out


# the short study: pruning, infeasible trials and a resume, on two cores

def _thoram(tmp_path, trials, *starts, jobs=2, storage=None):
    where = ["--storage", storage] if storage else ["--study", str(tmp_path / "study.db")]
    arguments = [sys.executable, "-m", "thoram.cli", "size", "--sampler", "tpe", *where,
                 "--trials", str(trials), "--jobs", str(jobs), "--seed", "7",
                 "--bands", str(CASE / "bands_fixed.toml"), "--finalists", "0"]
    for start in starts:
        path = CASE / f"{start}.toml"
        arguments += ["--start", str(path)]
    return arguments


def _states(tmp_path):
    # a study given with --storage is named by its settings, so that one database holds a
    # study for each round of the band iteration
    storage = optuna.storages.RDBStorage(f"sqlite:///{tmp_path / 'study.db'}")
    names = optuna.study.get_all_study_names(storage)
    assert len(names) == 1 and names[0].startswith(size.NAME), names
    return optuna.load_study(study_name=names[0], storage=storage).get_trials(deepcopy=False)


def _wait_for_runs(process, running):
    for _ in range(1200):
        if running.is_dir() and len([path for path in running.iterdir() if path.is_dir()]) >= 2:
            return
        assert process.poll() is None, process.stdout.read()
        time.sleep(0.1)
    pytest.fail(f"trial {running.name} never started its runs")


def test_short_study_prunes_rejects_and_resumes(tmp_path):
    # the former pick (footprint_pick) and a smaller cell that misses the read margin with the band, two at once
    done = subprocess.run(_thoram(tmp_path, 2, "footprint_pick", "small_fails"), cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    before = {frozen.number: frozen.datetime_complete for frozen in _states(tmp_path)}

    # a cell under the bounds, a larger one and a smaller one, stopped while the last one runs
    process = subprocess.Popen(_thoram(tmp_path, 5, "low_cell_ratio", "large", "under_pick"), cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    _wait_for_runs(process, tmp_path / "trials" / "4")
    os.killpg(process.pid, signal.SIGKILL)
    process.wait()

    # the resumed run waits for the heartbeat of trial 4 to go stale, then runs its retry
    done = subprocess.run(_thoram(tmp_path, 5), cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "trials 4 were left running by a stopped run and are queued again" in done.stdout

    trials = _states(tmp_path)
    states = optuna.trial.TrialState
    by_number = {frozen.number: frozen for frozen in trials}
    assert [frozen.state for frozen in trials] == [states.COMPLETE, states.COMPLETE, states.COMPLETE,
                                                   states.PRUNED, states.FAIL, states.COMPLETE]
    assert {number: by_number[number].datetime_complete for number in before} == before

    assert by_number[0].user_attrs["feasible"]
    assert by_number[1].user_attrs["reason"].startswith("read_snm_levels fails")
    assert by_number[2].user_attrs["result"].startswith("bound, cell ratio")
    assert "figures" not in by_number[2].user_attrs
    assert by_number[3].user_attrs["area_um2"] > by_number[0].user_attrs["area_um2"]
    assert by_number[5].system_attrs["retry_history"] == [4]
    assert by_number[5].params == by_number[4].params
    assert by_number[5].user_attrs["feasible"]

    # the resumed run made the one trial that was lost and nothing else
    assert [line.split()[1] for line in done.stdout.splitlines() if line.startswith("trial ")] == ["5"]
    best = sizes.load(tmp_path / "best.toml", check_kit=False)
    assert best == sizes.load(CASE / "under_pick.toml")
    assert "best: trial 5" in done.stdout


def test_stale_check_of_the_footprint_search_comes_back_with_its_rows(tmp_path, monkeypatch):
    # a short heartbeat, and a run that dies right after it has asked for the check
    monkeypatch.setattr(size, "HEARTBEAT_SECONDS", 1)
    monkeypatch.setattr(size, "GRACE_SECONDS", 1)
    monkeypatch.setattr(size, "RETRIES", 1)
    storage = size._storage(size._optuna(), f"sqlite:///{tmp_path / 'study.db'}", "study.db")
    study = optuna.create_study(storage=storage, study_name=size.NAME)
    params = size.params_of(COMMITTED)
    attrs = {"check": "read member of 9.317", "rows": ["read_snm", "read_snm_levels"]}
    study.enqueue_trial(params, user_attrs=attrs)
    for number in (0, 1):
        left = study.ask()
        storage.record_heartbeat(left._trial_id)
        for name, (low, high) in size.grid(sizes.RANGE).items():
            left.suggest_int(name, low, high, step=sizes.GRID_NM)
        assert left.number == number and size.recover(study) == ([], [])
        time.sleep(3)
        if number == 0:
            assert size.recover(study) == ([0], [])
        else:
            assert size.recover(study) == ([], [1])

    trials = study.get_trials(deepcopy=False)
    states = optuna.trial.TrialState
    assert [frozen.state for frozen in trials] == [states.FAIL, states.FAIL]
    assert trials[1].params == params and trials[1].user_attrs == attrs
    assert trials[1].system_attrs["retry_history"] == [0]
    assert size.stale_lines([], [1]) == [
        "  trials 1 were left running by a stopped run 2 times and are not queued again"]


def test_trial_of_a_killed_run_is_retried_once_and_live_trials_are_left_alone(tmp_path):
    # the first run is killed in its trial of under_pick while the second runs the former pick
    # and small_fails, and a third run joins the study while those are running
    url = f"sqlite:///{tmp_path / 'study.db'}"
    pipes = dict(cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                 start_new_session=True)
    first = subprocess.Popen(_thoram(tmp_path, 3, "under_pick", jobs=1, storage=url), **pipes)
    _wait_for_runs(first, tmp_path / "trials" / "0")
    second = subprocess.Popen(_thoram(tmp_path, 3, "footprint_pick", "small_fails", storage=url),
                              **pipes)
    lines = []
    for _ in range(100):
        lines.append(second.stdout.readline())
        if lines[-1].startswith("thoram size: study") or not lines[-1]:
            break
    assert lines[-1].startswith("thoram size: study"), "".join(lines)
    os.killpg(first.pid, signal.SIGKILL)
    first.wait()

    third = subprocess.run(_thoram(tmp_path, 3, jobs=1, storage=url), cwd=ROOT,
                           capture_output=True, text=True)
    rest, _ = second.communicate()
    output = "".join(lines) + rest + third.stdout
    assert second.returncode == 0, "".join(lines) + rest
    assert third.returncode == 0, third.stdout + third.stderr

    trials = _states(tmp_path)
    states = optuna.trial.TrialState
    assert [frozen.state for frozen in trials] == [states.FAIL, states.COMPLETE, states.COMPLETE,
                                                   states.COMPLETE]
    killed, retry = trials[0], trials[3]
    assert killed.user_attrs["owner"]["pid"] == first.pid
    assert all(frozen.user_attrs["owner"]["pid"] == second.pid for frozen in trials[1:3])
    assert retry.system_attrs["retry_history"] == [0]
    assert retry.params == killed.params
    assert retry.user_attrs["start"] == killed.user_attrs["start"]
    assert retry.user_attrs["feasible"]
    assert output.count("trials 0 were left running by a stopped run and are queued again") == 1
    made = [line.split()[1] for line in output.splitlines() if line.startswith("trial ")]
    assert sorted(made) == ["1", "2", "3"]


# the seed

def _draws(tmp_path, name, seed):
    # with the area band every candidate fails on its footprint or on the bounds, so nothing
    # is simulated
    status = cli.main(["size", "--sampler", "tpe", "--study", str(tmp_path / f"{name}.db"),
                       "--trials", "6", "--jobs", "1", "--seed", str(seed), "--band", "area=11.9",
                       "--finalists", "0"])
    assert status == 1
    storage = optuna.storages.RDBStorage(f"sqlite:///{tmp_path / f'{name}.db'}")
    trials = optuna.load_study(study_name=size.NAME, storage=storage).get_trials(deepcopy=False)
    assert not any(frozen.user_attrs.get("figures") for frozen in trials)
    return [frozen.params for frozen in trials]


def test_one_job_draws_the_same_candidates_from_the_same_seed(tmp_path, capsys):
    first = _draws(tmp_path, "first", 3)
    assert _draws(tmp_path, "again", 3) == first
    assert _draws(tmp_path, "other", 4) != first


# the finalists

def finalist(number, area, read, write):
    return size.Finalist(number, area, COMMITTED, {
        "read_snm_mc": tuple((f"sf sample {index}", value) for index, value in enumerate(read, 1)),
        "write_trip_mc": tuple((f"fs sample {index}", value)
                               for index, value in enumerate(write, 1))})


@pytest.fixture(scope="module")
def sampled_rows():
    return trial.load_plan(ROOT / "signoff" / "bitcell.toml").sampled


def test_candidate_with_one_failing_sample_is_not_picked_in_either_order(sampled_rows):
    small = finalist(3, 9.0, [200.0, 119.99, 180.0], [400.0, 410.0, 420.0])
    large = finalist(8, 9.5, [150.0, 160.0, 170.0], [300.0, 350.0, 360.0])
    for order in ([small, large], [large, small]):
        assert size.pick(order, sampled_rows) is large
    assert small.failing(sampled_rows) == [("read_snm_mc", "sf sample 2", 119.99)]


def test_failing_write_sample_also_rules_a_candidate_out(sampled_rows):
    small = finalist(3, 9.0, [200.0], [299.99])
    large = finalist(8, 9.5, [150.0], [300.0])
    for order in ([small, large], [large, small]):
        assert size.pick(order, sampled_rows) is large


def test_smallest_candidate_that_holds_at_the_limit_is_picked(sampled_rows):
    small = finalist(3, 9.0, [120.0, 130.0], [300.0, 301.0])
    large = finalist(8, 9.5, [150.0, 160.0], [350.0, 360.0])
    for order in ([small, large], [large, small]):
        assert size.pick(order, sampled_rows) is small
    assert size.pick([finalist(1, 9.0, [100.0], [400.0])], sampled_rows) is None


def _study_with(trials):
    study = optuna.create_study(direction="minimize")
    distributions = {name: optuna.distributions.IntDistribution(low, high, step=5)
                     for name, (low, high) in size.grid(sizes.RANGE).items()}
    for area, params, feasible in trials:
        study.add_trial(optuna.trial.create_trial(
            params=params, distributions=distributions, value=area,
            user_attrs={"feasible": feasible, "figures": {"read sf": {"snm_mv": 200.0 + area},
                                                          "write fs": {"trip_mv": 500.0 - area}}}))
    return study


def test_finalists_are_the_smallest_feasible_and_distinct():
    base = size.params_of(COMMITTED)
    other = dict(base, pd_w_nm=700)
    third = dict(base, pd_w_nm=750)
    study = _study_with([(9.9, base, True), (9.0, dict(base, pd_w_nm=500), False),
                         (9.9, base, True), (10.1, other, True), (10.3, third, True)])
    chosen = size.finalists(study, 2)
    assert [frozen.number for frozen in chosen] == [0, 3]
    assert len(size.finalists(study, 5)) == 3


def test_pareto_plot_and_trial_record_are_written(tmp_path):
    base = size.params_of(COMMITTED)
    study = _study_with([(9.9, base, True), (10.1, dict(base, pd_w_nm=700), True)])
    plan = trial.load_plan(ROOT / "signoff" / "bitcell.toml")
    plan = dataclasses.replace(plan, constraints=tuple(
        dataclasses.replace(item, runs=("read sf",) if item.name == "read_snm" else
                            ("write fs",) if item.name == "write_trip" else ())
        for item in plan.constraints if item.name in ("read_snm", "write_trip")))
    size.pareto_plot(study, plan, tmp_path / "pareto.png", "test")
    assert (tmp_path / "pareto.png").read_bytes()[:4] == b"\x89PNG"
    lines = size.trials_csv(study, plan).splitlines()
    assert lines[0].startswith("trial,state,pd_w")
    assert lines[1].split(",")[10:12] == ["209.90", "490.10"]


def test_pareto_plot_without_a_feasible_trial_stops(tmp_path):
    study = _study_with([(9.0, size.params_of(COMMITTED), False)])
    with pytest.raises(ThoramError, match="no feasible trial"):
        size.pareto_plot(study, trial.load_plan(ROOT / "signoff" / "bitcell.toml"),
                         tmp_path / "p.png", "test")


# the study on record

def test_committed_cell_is_the_pick_and_holds_every_sample(sampled_rows):
    import csv
    with open(ROOT / "doc" / "size_finalists.csv") as handle:
        records = list(csv.DictReader(handle))
    picked = {record["trial"] for record in records if record["picked"] == "1"}
    assert len(picked) == 1
    number = picked.pop()
    limits = {row.name: row for row in sampled_rows}
    mine = [record for record in records if record["trial"] == number]
    assert {record["row"] for record in mine} == set(limits)
    assert len(mine) == sum(row.samples * len(size.finalist_corners([row])) for row in sampled_rows)
    assert all(limits[record["row"]].margin(float(record["value"])) >= 0 for record in mine)

    # every smaller finalist has a failing sample
    area = float(mine[0]["area_um2"])
    for record in records:
        if float(record["area_um2"]) < area:
            others = [item for item in records if item["trial"] == record["trial"]]
            assert any(limits[item["row"]].margin(float(item["value"])) < 0 for item in others)

    with open(ROOT / "doc" / "size_trials.csv") as handle:
        trials = {record["trial"]: record for record in csv.DictReader(handle)}
    committed = sizes.load(ROOT / "design" / "thoram_bitcell.toml")
    record = trials[number]
    assert [float(record[f"{device}_{key}"]) for device in sizes.DEVICES for key in ("w", "l")] == \
        [getattr(getattr(committed, device), key) for device in sizes.DEVICES for key in ("w", "l")]
    assert f"trial {number} of a study" in (ROOT / "design" / "thoram_bitcell.toml").read_text()


def test_no_known_cell_smaller_than_the_pick_holds_every_row(tmp_path, capsys):
    # every sizes file of tests/cases/size under the committed pick, with the committed bands,
    # fails a row, or the study missed a smaller feasible cell; smaller.toml is the cell that
    # the TPE study of an earlier release missed
    known = []
    for path in sorted(CASE.glob("*.toml")):
        try:
            cell = sizes.load(path)
        except ThoramError:
            continue
        if size.area_of(cell) < size.area_of(COMMITTED):
            known.append(path)
    assert known, "no known cell under the pick to hold against it"
    for path in known:
        status = cli.main(["trial", "--sizes", str(path),
                           "--bands", str(ROOT / "design" / "guard_bands.toml"),
                           "--dir", str(tmp_path / path.stem)])
        assert status in (0, 1)
        last = capsys.readouterr().out.strip().splitlines()[-1]
        assert not last.startswith("feasible"), \
            f"{path.name}: {last}: a smaller cell than the pick holds every row"


def test_record_leaves_every_footprint_under_the_pick():
    # the committed study's record names, for every footprint of the generator's box under the
    # pick, the trial and row that left it
    import csv
    with open(ROOT / "doc" / "size_footprints.csv") as handle:
        records = list(csv.DictReader(handle))
    picked = [record for record in records if record["result"] == "picked"]
    assert len(picked) == 1 and records[-1] is picked[0]
    area = size.area_of(COMMITTED)
    assert abs(float(picked[0]["area_um2"]) - area) < 1e-3
    below = [footprint.key for footprint in search.CellSpace(size.grid(sizes.RANGE)).footprints()
             if footprint.area < area - 1e-6]
    left = [record for record in records if record["result"] == "left"]
    assert [record["area_um2"] for record in left] == below
    assert all(record["trial"] and (record["failing"] or record["note"]) for record in left)
    with open(ROOT / "doc" / "size_trials.csv") as handle:
        trials = {record["trial"]: record for record in csv.DictReader(handle)}
    assert all(f"footprint {record['area_um2']} um2 on" in trials[record["trial"]]["leaves"]
               for record in left)


# the footprint search on the real cell, in a small box

def test_short_footprint_search_leaves_the_smaller_footprints_and_resumes(tmp_path):
    import csv
    arguments = [sys.executable, "-m", "thoram.cli", "size", "--study", str(tmp_path / "s.db"),
                 "--range", str(CASE / "range_pick.toml"), "--finalists", "0", "--jobs", "2",
                 "--bands", str(CASE / "bands_first_pass.toml"),
                 "--report", str(tmp_path)]
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "picked PD 0.535/0.15, PG 0.42/0.175, PU 0.42/0.2, 9.400 um2" in done.stdout
    with open(tmp_path / "size_footprints.csv") as handle:
        records = list(csv.DictReader(handle))
    assert [record["result"] for record in records] == ["left"] * (len(records) - 1) + ["picked"]
    areas = [float(record["area_um2"]) for record in records]
    assert areas == sorted(set(areas)) and len(records) >= 4
    for record in records[:-1]:
        # each footprint below the pick is left by a named trial on a named failing row
        assert record["trial"] and record["failing"], record
    with open(tmp_path / "size_trials.csv") as handle:
        trials = {record["trial"]: record for record in csv.DictReader(handle)}
    picked = trials[records[-1]["trial"]]
    assert picked["feasible"] == "1" and picked["check"].startswith("every row")
    assert all(f"footprint {record['area_um2']} um2 on" in trials[record["trial"]]["leaves"]
               for record in records[:-1])

    # the same settings again find every check in the study and make no trial
    again = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    assert again.returncode == 0, again.stdout + again.stderr
    assert not [line for line in again.stdout.splitlines() if line.startswith("trial ")]
    assert "picked PD 0.535/0.15, PG 0.42/0.175, PU 0.42/0.2, 9.400 um2" in again.stdout


# the pick's own bands, from its finalist samples

def _sampled(read, write):
    """A finalist with read samples {corner: (nominal, values)} and write samples likewise."""
    samples, nominal = {}, {}
    for name, table in (("read_snm_mc", read), ("write_trip_mc", write)):
        samples[name] = tuple((f"{corner} sample {index}", value)
                              for corner, (_, values) in table.items()
                              for index, value in enumerate(values, 1))
        nominal[name] = {corner: value for corner, (value, _) in table.items()}
    return size.Finalist(4, 9.0, COMMITTED, samples, nominal)


def test_own_band_by_hand_takes_the_worse_corner_in_both_orders():
    # read at sf: 280 - (255 - 3 sqrt(500/3)) = 63.73 mV; at tt: 300 - (300 - 3 sqrt(200/3))
    # = 24.49 mV; write at fs: 500 - (500 - 3 sqrt(800/3)) = 48.99 mV, at tt and sf nothing lost
    plan = trial.load_plan(ROOT / "signoff" / "bitcell.toml")
    wide = (280.0, [250.0, 260.0, 240.0, 270.0])
    narrow = (300.0, [300.0, 300.0, 290.0, 310.0])
    write = {"tt": (600.0, [650.0, 650.0]), "sf": (600.0, [700.0, 700.0]),
             "fs": (500.0, [480.0, 520.0, 500.0, 500.0])}
    for read in ({"tt": narrow, "sf": wide}, {"tt": wide, "sf": narrow}):
        own = size.own_bands(plan, _sampled(read, write), {"read_snm": 1.0})
        assert own["read_snm"] == pytest.approx(1.0 + 280.0 - 255.0 + 3 * math.sqrt(500 / 3))
        assert own["write_trip"] == pytest.approx(3 * math.sqrt(800 / 3))
        assert set(own) == {"read_snm", "write_trip"}


def test_own_band_without_the_samples_of_a_corner_stops():
    plan = trial.load_plan(ROOT / "signoff" / "bitcell.toml")
    read = {"tt": (300.0, [300.0, 290.0])}
    write = {corner: (600.0, [600.0, 610.0]) for corner in ("tt", "sf", "fs")}
    with pytest.raises(ThoramError, match="no samples of read_snm_mc at sf"):
        size.own_bands(plan, _sampled(read, write), {})


def test_rounds_record_has_a_line_a_row_and_round():
    plan = trial.load_plan(ROOT / "signoff" / "bitcell.toml")
    write = {corner: (600.0, [600.0, 610.0]) for corner in ("tt", "sf", "fs")}
    first = _sampled({"tt": (300.0, [300.0, 290.0]), "sf": (280.0, [250.0, 260.0])}, write)
    outcomes = {1: (0, first, "", {"read_snm": 20.0, "write_trip": 0.0}), 2: (1, None, "", {})}
    lines = size.rounds_csv(outcomes, ("read_snm", "write_trip"), plan, {}).splitlines()
    assert lines[0].split(",") == size.ROUND_FIELDS
    # read at sf: 280 - (255 - 3 sqrt(50)) = 46.21 mV, rounded up to 46.3
    assert lines[1].startswith("1,read_snm,20.0,46.3,0.00,4,")
    assert lines[1].endswith(",9.0000,no")
    # write at fs: 600 - (605 - 3 sqrt(50)) = 16.21 mV
    assert lines[2].startswith("1,write_trip,0.0,16.3,0.00,4,") and lines[2].endswith(",no")
    assert lines[3] == "2,read_snm,nan,,0.00,,,,"


def test_band_file_without_an_extraction_part_stops(tmp_path, capsys):
    path = tmp_path / "bands.toml"
    path.write_text("[band]\nread_snm = 90.0\n")
    assert cli.main(command(tmp_path, "--bands", str(path), "--trials", "1")) == 2
    err = capsys.readouterr().err
    assert err.startswith("thoram: ") and "gives no extraction part of read_snm" in err


def test_near_minimum_cell_fails_the_read_with_its_own_band(tmp_path):
    # DR-19: PD 0.42/0.15, PG 0.42/0.15, PU 0.42/0.20 holds every nominal row with a band for
    # extraction alone; its own read band from 40 schematic samples at tt and sf was 180.0 mV
    # (least read sample 13.27 mV at sf, a run of 2026-12-25 recorded in the sizing note), and
    # with that band its read at sf misses by about 99 mV
    cell = sizes.load(CASE / "near_minimum.toml")
    bare = trial.load_plan(ROOT / "signoff" / "bitcell.toml", bands={})
    held = trial.evaluate(bare, cell, tmp_path / "bare", first=("read sf",), rows=["read_snm"])
    assert held.feasible, held.margins
    own = trial.load_plan(ROOT / "signoff" / "bitcell.toml", bands={"read_snm": 180.0})
    outcome = trial.evaluate(own, cell, tmp_path / "own", first=("read sf",), rows=["read_snm"])
    assert outcome.failed == "read_snm"
    assert outcome.margins["read_snm"] == (pytest.approx(-99.15, abs=0.01), "read sf")


# the finalist's samples, weakest corner first, stopped at the first that fails

def _fake_sampling(monkeypatch, values):
    """bands.simulate and bands.collect replaced by made-up tables: values[(bench, corner)] is
    (nominal, [samples]); returns the list of (bench, corner) simulated."""
    called = []

    def simulate(config, benches, out, corners=None, samples=0, at=(), schematic=False,
                 jobs=2, defines=()):
        called.append((benches[0], corners[0]))
        return (benches[0], corners[0])

    def collect(spec, bench):
        nominal, found = values[spec]
        figure = "snm_mv" if bench == "read" else "trip_mv"
        table = {(spec[1], (), 0): {figure: nominal}}
        table.update({(spec[1], (), index): {figure: value} for index, value in enumerate(found, 1)})
        return table

    monkeypatch.setattr(size.bands, "simulate", simulate)
    monkeypatch.setattr(size.bands, "collect", collect)
    return called


def _frozen(figures):
    import types
    return types.SimpleNamespace(number=7, value=9.0, params=size.params_of(COMMITTED),
                                 user_attrs={"figures": figures})


def test_finalist_sampling_starts_at_the_weakest_corner_and_stops_at_a_failing_one(
        monkeypatch, tmp_path):
    plan = trial.load_plan(ROOT / "signoff" / "bitcell.toml")
    plan = dataclasses.replace(plan, sampled=tuple(
        dataclasses.replace(row, samples=2) for row in plan.sampled))
    values = {("read", "tt"): (300.0, [290.0, 280.0]), ("read", "sf"): (200.0, [130.0, 119.99]),
              ("write", "tt"): (700.0, [650.0, 640.0]), ("write", "sf"): (800.0, [780.0, 790.0]),
              ("write", "fs"): (600.0, [500.0, 510.0])}
    called = _fake_sampling(monkeypatch, values)
    figures = {"read tt": {"snm_mv": 300.0}, "read sf": {"snm_mv": 200.0}}
    failing = size.sample_finalist(plan, _frozen(figures), "sky130A", tmp_path / "a", 2)
    # sf has the least nominal read margin, goes first and fails, so nothing else is run
    assert called == [("read", "sf")]
    assert failing.failing(plan.sampled) == [("read_snm_mc", "sf sample 2", 119.99)]

    # with the read at sf held, every corner runs, the write's weakest (fs) first
    called.clear()
    values[("read", "sf")] = (200.0, [130.0, 120.0])
    figures.update({"write tt": {"trip_mv": 700.0}, "write sf": {"trip_mv": 800.0},
                    "write fs": {"trip_mv": 600.0}})
    held = size.sample_finalist(plan, _frozen(figures), "sky130A", tmp_path / "b", 2)
    assert called == [("read", "sf"), ("read", "tt"), ("write", "fs"), ("write", "tt"),
                      ("write", "sf")]
    assert not held.failing(plan.sampled)
    assert held.nominal["write_trip_mc"] == {"fs": 600.0, "tt": 700.0, "sf": 800.0}
    assert len(held.samples["read_snm_mc"]) == 4 and len(held.samples["write_trip_mc"]) == 6
