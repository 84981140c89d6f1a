import csv
import dataclasses
import subprocess
from pathlib import Path

import pytest

from thoram import ThoramError, cli, sizes, trial

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "size"
COMMITTED = sizes.load(ROOT / "design" / "thoram_bitcell.toml")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def plan():
    return trial.load_plan(ROOT / "signoff" / "bitcell.toml")


def constraint(plan, name):
    return next(item for item in plan.constraints if item.name == name)


# the plan

def test_plan_runs_every_condition_of_the_rows(plan):
    keys = [run.key for run in plan.runs]
    assert len(keys) == len(set(keys)) == 5 * 3 + 5 + 5 * 3 + 5
    assert "read sf vddc=1.656" in keys and "write fs vddc=1.944" in keys
    # hold is judged at 1.0 V only, so there is no hold run at the corner's own supply
    assert "hold sf vddc=1" in keys and "hold sf" not in keys
    assert {item.name for item in plan.constraints} == {
        "read_snm", "write_trip", "hold_snm", "area", "read_snm_levels", "write_trip_levels"}
    assert [item.name for item in plan.recorded] == ["leakage"]
    assert dict(plan.left_out)["bitline_split"] == "judged on thoram_column16 by sign-off"
    assert "every sample" in dict(plan.left_out)["read_snm_mc"]
    assert "statistic" in dict(plan.left_out)["read_snm_3sigma"]
    assert [row.name for row in plan.sampled] == ["read_snm_mc", "write_trip_mc"]


def test_deck_sets_supply_temperature_and_condition_as_signoff(plan):
    run = next(run for run in plan.runs if run.key == "read sf vddc=1.656")
    text = trial.deck_text(plan, run, "/x/cell.spice", "section", "sky130A")
    lines = text.splitlines()
    assert lines[0] == "* read sf vddc=1.656"
    assert ".temp 27" in lines and ".param vdd=1.8" in lines
    assert ".param vddc=1.656" in lines and ".param vddc=1.8" not in lines
    assert lines.index('.include "/x/cell.spice"') < lines.index("Xdut bl blb wl vddc 0 thoram_bitcell")
    assert lines[-1] == ".end"


def test_stretch_row_can_be_held():
    plan = trial.load_plan(ROOT / "signoff" / "bitcell.toml", hold=("leakage",))
    assert constraint(plan, "leakage").runs[0] == "leakage tt" and plan.recorded == ()
    with pytest.raises(ThoramError, match="--hold read_snm"):
        trial.load_plan(ROOT / "signoff" / "bitcell.toml", hold=("read_snm",))


def test_held_stretch_row_alone_is_no_binding_row():
    with pytest.raises(ThoramError, match="no binding row"):
        trial.load_plan(ROOT / "signoff" / "bitcell.toml", CASE / "limits_stretch_only.toml",
                        hold=("leakage",))


def test_limits_without_a_binding_row_stop(tmp_path):
    with pytest.raises(ThoramError, match="no binding row"):
        trial.load_plan(ROOT / "signoff" / "bitcell.toml", CASE / "limits_stretch_only.toml")


def test_limits_of_another_kit_stop():
    with pytest.raises(ThoramError, match="nokit"):
        trial.load_plan(ROOT / "signoff" / "bitcell.toml", CASE / "limits_nokit.toml")


def test_missing_limits_file_stops(tmp_path):
    with pytest.raises(ThoramError, match="not found"):
        trial.load_plan(ROOT / "signoff" / "bitcell.toml", tmp_path / "none.toml")


# guard bands

def test_bands_raise_the_limit(plan):
    banded = trial.load_plan(ROOT / "signoff" / "bitcell.toml", bands={"read_snm": 20.0})
    row = constraint(banded, "read_snm")
    assert row.margin(140.0) == pytest.approx(0.0)
    assert row.margin(139.99) < 0
    assert constraint(banded, "write_trip").band == 0.0


def test_band_of_a_max_row_lowers_it(plan):
    banded = trial.load_plan(ROOT / "signoff" / "bitcell.toml", bands={"area": 0.5})
    assert constraint(banded, "area").margin(11.5) == pytest.approx(0.0)
    assert constraint(banded, "area").margin(11.51) < 0


def test_band_of_an_unknown_row_stops():
    with pytest.raises(ThoramError, match="read_nsm"):
        trial.load_plan(ROOT / "signoff" / "bitcell.toml", bands={"read_nsm": 5.0})


@pytest.mark.parametrize("name, message", [
    ("bands_negative.toml", "at least 0"),
    ("bands_garbled.toml", "not a readable TOML"),
    ("bands_no_table.toml", "table \\[band\\]"),
])
def test_bad_band_files_stop(name, message):
    with pytest.raises(ThoramError, match=message):
        trial.read_bands(CASE / name)


def test_band_on_the_command_line_is_checked():
    assert trial.gather_bands(None, ["read_snm=12.5"]) == {"read_snm": 12.5}
    with pytest.raises(ThoramError, match="ROW=NUMBER"):
        trial.gather_bands(None, ["read_snm"])
    with pytest.raises(ThoramError, match="at least 0"):
        trial.gather_bands(None, ["read_snm=-1"])


# figures and margins

def test_post_lines_are_read_as_figures():
    assert trial.read_figures(["snm_mv = 278.70"], "x") == {"snm_mv": 278.7}


@pytest.mark.parametrize("line", ["snm_mv 278.70", "snm_mv = abc", "snm_mv = nan", ""])
def test_garbled_post_lines_stop(line):
    with pytest.raises(ThoramError):
        trial.read_figures([line], "x")


def test_least_margin_is_kept_whatever_the_order(plan):
    row = constraint(plan, "read_snm")
    for values in ((150.0, 130.0), (130.0, 150.0)):
        outcome = trial.Outcome(1.0, 1.0)
        for index, value in enumerate(values):
            trial._judge(outcome, row, value, f"run {index}")
        assert outcome.margins["read_snm"] == (pytest.approx(10.0), f"run {values.index(130.0)}")
        assert outcome.feasible


def test_a_value_just_under_the_limit_fails(plan):
    outcome = trial.Outcome(1.0, 1.0)
    trial._judge(outcome, constraint(plan, "read_snm"), 119.99, "read sf")
    assert outcome.failed == "read_snm" and not outcome.feasible
    outcome = trial.Outcome(1.0, 1.0)
    trial._judge(outcome, constraint(plan, "read_snm"), 120.0, "read sf")
    assert outcome.feasible


def test_worst_row_is_relative_to_each_limit_in_both_orders(plan):
    # 30 mV over 120 (25 %) is worse than 100 mV over 300 (33 %)
    for order in ((("read_snm", 150.0), ("write_trip", 400.0)),
                  (("write_trip", 400.0), ("read_snm", 150.0))):
        outcome = trial.Outcome(1.0, 1.0)
        for name, value in order:
            trial._judge(outcome, constraint(plan, name), value, name)
        assert outcome.worst(plan)[0] == "read_snm"


def test_drawn_row_counts_as_worst_only_when_it_fails(plan):
    outcome = trial.Outcome(1.0, 1.0)
    trial._judge(outcome, constraint(plan, "area"), 9.0, "as drawn")
    trial._judge(outcome, constraint(plan, "read_snm"), 400.0, "read tt")
    assert outcome.worst(plan)[0] == "read_snm"
    trial._judge(outcome, constraint(plan, "area"), 12.5, "as drawn")
    assert outcome.worst(plan)[0] == "area"


def test_area_over_the_limit_stops_before_any_run(plan, tmp_path):
    banded = trial.load_plan(ROOT / "signoff" / "bitcell.toml", bands={"area": 3.0})
    outcome = trial.evaluate(banded, COMMITTED, tmp_path)
    assert outcome.failed == "area" and outcome.figures == {}


def test_a_failed_run_is_kept_as_an_error(plan, tmp_path):
    broken = dataclasses.replace(plan, benches={
        **plan.benches, "read": dataclasses.replace(plan.benches["read"],
                                                    deck=CASE / "read_broken.sp")})
    outcome = trial.evaluate(broken, COMMITTED, tmp_path)
    assert not outcome.feasible and outcome.failed is None
    assert outcome.error.startswith("read tt: ngspice failed")


def test_post_script_without_lines_stops(plan, tmp_path):
    broken = dataclasses.replace(plan, benches={
        **plan.benches, "leakage": dataclasses.replace(plan.benches["leakage"],
                                                       post=CASE / "post_without_lines.py")})
    outcome = trial.evaluate(broken, COMMITTED, tmp_path, first=("leakage tt",))
    assert "has no function lines" in outcome.error


# DR-14: a row of the configuration with its own condition

def test_own_row_with_an_at_is_run_and_judged(tmp_path):
    config = tmp_path / "bitcell.toml"
    text = (ROOT / "signoff" / "bitcell.toml").read_text()
    config.write_text(text + """
[[spec]]
name = "read_snm_cold"
figure = "read.snm_mv"
min = 400
unit = "mV"
corners = ["sf"]
reason = "a crossing kept as a row"
about = "read static noise margin at sf and -40 C"
at = {temp = -40}
""")
    plan = trial.load_plan(config, ROOT / "signoff" / "bitcell.limits.toml")
    row = constraint(plan, "read_snm_cold")
    assert row.runs == ("read sf temp=-40",)

    run = next(run for run in plan.runs if run.key == "read sf temp=-40")
    assert ".temp -40" in trial.deck_text(plan, run, "/x.spice", "extract", "sky130A")

    outcome = trial.evaluate(plan, COMMITTED, tmp_path / "trial", first=row.runs)
    assert list(outcome.figures) == ["read sf temp=-40"]
    assert 250 < outcome.figures["read sf temp=-40"]["snm_mv"] < 400
    assert outcome.failed == "read_snm_cold" and not outcome.feasible


# DR-1: a trial's figures against signoff sim on the same netlist

def _signoff_values(bench, out):
    done = subprocess.run(["signoff", "sim", "signoff/bitcell.toml", bench, "--schematic",
                           "--corner", "tt,sf", "--samples", "0", "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    with open(out / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner, *conditions = record["where"].split()
            conditions = tuple((key, float(value)) for key, value in
                               (item.split("=") for item in conditions))
            values[(bench, corner, conditions)] = float(record["value"])
    return values


def test_trial_figures_equal_signoff_sim_at_tt_and_sf(plan, tmp_path):
    signoff = {}
    for bench in ("read", "hold", "write", "leakage"):
        signoff.update(_signoff_values(bench, tmp_path / bench))

    runs = tuple(run for run in plan.runs if run.corner in ("tt", "sf"))
    outcome = trial.evaluate(dataclasses.replace(plan, runs=runs), COMMITTED, tmp_path / "trial",
                             stop_early=False)
    assert outcome.error is None
    compared = 0
    for run in runs:
        key = (run.bench, run.corner, tuple((name, float(value)) for name, value in run.conditions))
        (figure, value), = outcome.figures[run.key].items()
        unit = 1.0 if figure.endswith("_mv") else 0.001        # 1 mV, or 1 fA of leakage in pA
        assert value == pytest.approx(signoff[key], abs=unit), run.key
        compared += 1
    assert compared == len(signoff) == 2 * (3 + 1 + 3 + 1)


# the command

def test_trial_command_prints_rows(tmp_path, capsys):
    status = cli.main(["trial", "--sizes", str(CASE / "small_fails.toml"), "--dir", str(tmp_path),
                       "--band", "read_snm_levels=60"])
    out = capsys.readouterr().out
    assert status == 1
    assert "row read_snm_levels, missed with a band of 60: least margin" in out
    assert "infeasible, 8.536 um2" in out


# figures of an earlier round of the band iteration

def test_known_figures_are_judged_and_not_run_again(plan, tmp_path):
    # every run given as known: nothing is simulated, and the figures are judged as if run,
    # so a read figure just under the banded limit fails its row
    known = {run.key: {"snm_mv": 400.0, "trip_mv": 600.0, "cell_pa": 5.0} for run in plan.runs}
    banded = trial.load_plan(ROOT / "signoff" / "bitcell.toml", bands={"read_snm": 280.01})
    outcome = trial.evaluate(banded, COMMITTED, tmp_path, known=known)
    assert outcome.failed == "read_snm" and outcome.error is None
    assert outcome.figures["read tt"] == {"snm_mv": 400.0, "trip_mv": 600.0, "cell_pa": 5.0}
    assert not [path for path in tmp_path.iterdir() if path.is_dir()]
    held = trial.evaluate(trial.load_plan(ROOT / "signoff" / "bitcell.toml",
                                          bands={"read_snm": 280.0}),
                          COMMITTED, tmp_path / "held", known=known)
    assert held.feasible
