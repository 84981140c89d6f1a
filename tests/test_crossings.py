from pathlib import Path

import pytest

from thoram import ThoramError, cli, crossings
from thoram.limits import read_limits

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "crossings"
LIMITS = read_limits(ROOT / "signoff" / "bitcell.limits.toml")
PLAN = {point.folder: point for point in crossings.plan(LIMITS)}
READ = PLAN["read_sf_-40_1.656"]


def output(name):
    return (CASE / name).read_text()


def crossing(folder, value):
    return crossings.Crossing(PLAN[folder], value)


# the plan

def test_plan_covers_every_crossing_at_each_level():
    assert len(PLAN) == 6 * (3 + 3 + 1 + 1)
    assert {(point.corner, point.temp) for point in PLAN.values()} == set(crossings.CROSSINGS)
    levels = {bench: sorted({point.vddc for point in PLAN.values() if point.bench == bench})
              for bench in crossings.BENCHES}
    assert levels == {"read": [1.656, 1.8, 1.944], "write": [1.656, 1.8, 1.944],
                      "hold": [1.0], "leakage": [1.8]}
    assert PLAN["read_sf_-40_1.8"].row.name == "read_snm"
    assert PLAN["write_fs_125_1.944"].row.name == "write_trip_levels"
    assert PLAN["leakage_ff_125_1.8"].row.stretch


def test_command_sets_each_condition_apart():
    # signoff takes commas in --at as a sweep, so temp and vddc go in two options
    command = READ.command("signoff/bitcell.toml", "build/crossings/x")
    assert command[command.index("--corner") + 1] == "sf"
    assert "temp=-40" in command and "vddc=1.656" in command
    assert command[command.index("-j") + 1] == "1"
    assert command[command.index("--samples") + 1] == "0"


# one run's output

def test_normal_output():
    found = crossings.read_output(READ, 0, output("normal.txt"), "normal.txt")
    assert found.value == 232.93
    assert found.margin == pytest.approx(112.93)
    assert not found.broken


def test_stretch_output_is_read_past_its_limit():
    point = PLAN["leakage_fs_125_1.8"]
    found = crossings.read_output(point, 0, output("leakage_hot.txt"), "leakage_hot.txt")
    assert found.value == 839.47 and found.broken and point.row.stretch


@pytest.mark.parametrize("name, returncode, message", [
    ("garbled.txt", 0, r"snm_mv '232\.9\.3' is not a number"),
    ("missing_figure.txt", 0, "printed lobe_mv, but not snm_mv"),
    ("failed.txt", 1, "exited 1"),
    ("comma_at.txt", 2, "exited 2 .SIGNOFF ERROR"),
    ("schematic.txt", 0, "cannot read 'row read_snm, met on the schematic"),
], ids=["garbled", "missing-figure", "failed", "error", "schematic"])
def test_bad_output_is_refused(name, returncode, message):
    with pytest.raises(ThoramError, match=message):
        crossings.read_output(READ, returncode, output(name), name)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "no line of figures"),
    (lambda lines: lines[:-1], "no closing line"),
    (lambda lines: lines[:1] + lines, "a second line of figures"),
    (lambda lines: [lines[0].replace("vddc=1.656", "vddc=1.944")] + lines[1:],
     "is not a run of read at sf"),
    (lambda lines: [lines[0].replace(": snm", " snm")] + lines[1:], "cannot read"),
    (lambda lines: [lines[0].replace("232.93", "nan")] + lines[1:], "is not finite"),
    (lambda lines: lines[:1] + ["read_snm 232.93"] + lines[1:], "cannot read 'read_snm 232.93'"),
    (lambda lines: [], "no closing line"),
], ids=["no-figure-line", "unfinished", "twice", "other-level", "no-colon", "nan", "stray",
        "empty"])
def test_damaged_output_is_refused(change, message):
    text = "\n".join(change(output("normal.txt").splitlines()))
    with pytest.raises(ThoramError, match=message):
        crossings.read_output(READ, 0, text, "normal.txt")


def test_unmeasured_row_is_refused_even_with_exit_zero():
    text = output("normal.txt").replace("row read_snm, met:", "row read_snm, not measured:")
    with pytest.raises(ThoramError, match="cannot read 'row read_snm, not measured"):
        crossings.read_output(READ, 0, text, "normal.txt")


# limits and the worst

@pytest.mark.parametrize("folder, value, broken", [
    ("read_ss_-40_1.8", 120.01, False), ("read_ss_-40_1.8", 119.99, True),
    ("write_fs_125_1.944", 300.01, False), ("write_fs_125_1.944", 299.99, True),
    ("hold_sf_125_1", 150.01, False), ("hold_sf_125_1", 149.99, True),
    ("leakage_ff_125_1.8", 99.99, False), ("leakage_ff_125_1.8", 100.01, True),
])
def test_just_past_each_limit(folder, value, broken):
    found = crossing(folder, value)
    assert found.broken == broken
    assert abs(found.margin) == pytest.approx(0.01)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_worst_is_the_least_margin(order):
    found = [crossing("read_ss_-40_1.8", 250.0), crossing("read_sf_-40_1.656", 140.5),
             crossing("leakage_fs_125_1.8", 839.47), crossing("leakage_ss_-40_1.8", 2.1)][::order]
    worst = crossings.worst_by_bench(found)
    assert worst["read"].point.folder == "read_sf_-40_1.656"
    assert worst["leakage"].point.folder == "leakage_fs_125_1.8"
    assert crossings.worst(found).point.bench == "leakage"


def test_worst_of_nothing_is_an_error():
    with pytest.raises(ThoramError, match="no crossings"):
        crossings.worst([])


# the table

def full_table():
    return [crossings.Crossing(point, 200.0 + index) for index, point in enumerate(PLAN.values())]


def test_table_reads_back(tmp_path):
    path = tmp_path / "crossings.csv"
    path.write_text(crossings.table_text(full_table(), "1.6c"))
    back = crossings.read_table(path, LIMITS)
    assert [(found.point, found.value) for found in back] == \
        [(found.point, found.value) for found in full_table()]
    assert path.read_text().startswith(crossings.TITLE)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "the first line is not the title"),
    (lambda lines: lines[:1], "header ''"),
    (lambda lines: lines[:7] + lines[8:], r"no line for read at sf, -40 C, VDDC 1.944 V \(1 of 48"),
    (lambda lines: lines + lines[-1:], "repeats leakage at fs, 125 C"),
    (lambda lines: lines[:2] + [lines[2].replace(",200,", ",2OO,")] + lines[3:],
     "value '2OO' is not a number"),
    (lambda lines: lines[:2] + [lines[2].removesuffix(",80") + ",81"] + lines[3:],
     "margin 81 differ from row read_snm_levels"),
    (lambda lines: lines[:2] + [lines[2].replace(",min,", ",max,")] + lines[3:],
     "bound is 'max'"),
    (lambda lines: lines[:2] + [lines[2].replace("ss,-40", "tt,-40")] + lines[3:],
     "read at tt, -40 C, VDDC 1.656 V is no crossing"),
    (lambda lines: lines[:2] + [lines[2] + ",extra"] + lines[3:], "13 fields"),
], ids=["title", "empty", "missing", "repeated", "value", "margin", "bound", "corner", "fields"])
def test_damaged_table_is_refused(tmp_path, change, message):
    lines = crossings.table_text(full_table(), "1.6c").splitlines()
    path = tmp_path / "crossings.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ThoramError, match=message):
        crossings.read_table(path, LIMITS)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(ThoramError, match="crossings table .* not found"):
        crossings.read_table(tmp_path / "absent.csv", LIMITS)


def test_committed_table_reads():
    found = crossings.read_table(ROOT / "doc" / "crossings.csv", LIMITS)
    assert len(found) == len(PLAN)


@pytest.mark.parametrize("jobs", ["0", "4"])
def test_more_than_three_runs_at_once_is_refused(jobs, capsys):
    assert cli.main(["crossings", "--jobs", jobs]) == 2
    assert "--jobs must be 1 to 3" in capsys.readouterr().err


# the command

def fake_runs(monkeypatch, values):
    monkeypatch.setattr(crossings, "_signoff_version", lambda: "1.6c")

    def run_point(point, config, root):
        value = values.get(point.folder, 300.0)
        return value if isinstance(value, ThoramError) else crossings.Crossing(point, value)
    monkeypatch.setattr(crossings, "run_point", run_point)


def test_failed_run_writes_no_table(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, {"hold_fs_125_1": ThoramError("hold_fs_125_1: signoff sim exited 1")})
    out = tmp_path / "crossings.csv"
    assert cli.main(["crossings", "--out", str(out), "--build", str(tmp_path)]) == 2
    assert not out.exists()
    err = capsys.readouterr().err
    assert "hold_fs_125_1: signoff sim exited 1" in err and "1 of 48 runs gave no figure" in err


def test_broken_binding_row_fails_after_writing_the_table(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, {"read_sf_125_1.656": 119.99, "leakage_fs_125_1.8": 839.47})
    out = tmp_path / "crossings.csv"
    assert cli.main(["crossings", "--out", str(out), "--build", str(tmp_path)]) == 1
    assert len(crossings.read_table(out, LIMITS)) == 48
    err = capsys.readouterr().err
    assert "read_snm_levels broken at sf, 125 C, VDDC 1.656 V" in err
    assert "leakage" not in err


def test_stretch_row_past_its_limit_passes(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"leakage_fs_125_1.8": 839.47})
    assert cli.main(["crossings", "--out", str(tmp_path / "crossings.csv"),
                     "--build", str(tmp_path)]) == 0
