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


# the column switch

SWITCH_LIMITS = read_limits(ROOT / "signoff" / "colswitch.limits.toml")
SWITCH_PLAN = crossings.plan(SWITCH_LIMITS, crossings.SWITCH)
SWITCH_FIGURES = {"level_error": "switch.level_error_mv", "settle": "switch.settle_ns",
                  "rail_leakage": "switch.rail_leak_pa"}
FS_HOT = {point.row.name: point for point in SWITCH_PLAN if point.folder == "switch_fs_125"}


def test_switch_plan_is_one_run_at_each_of_four_crossings():
    runs = {}
    for point in SWITCH_PLAN:
        runs.setdefault(point.folder, []).append(point)
    assert list(runs) == ["switch_ss_-40", "switch_sf_-40", "switch_ff_125", "switch_fs_125"]
    assert [(points[0].corner, points[0].temp) for points in runs.values()] == \
        list(crossings.SWITCH.crossings)
    for points in runs.values():
        assert {point.row.name: point.figure for point in points} == SWITCH_FIGURES
        assert all(point.vddc is None and not point.row.stretch for point in points)


def test_switch_command_sets_no_vddc():
    command = FS_HOT["rail_leakage"].command(crossings.SWITCH.config, "build/switch_crossings/x")
    assert command[:4] == ["signoff", "sim", "signoff/colswitch.toml", "switch"]
    assert "temp=125" in command and not any(word.startswith("vddc=") for word in command)


def test_switch_output_gives_each_figure():
    text = output("switch_fs_125.txt")
    found = {name: crossings.read_output(point, 0, text, "switch_fs_125.txt").value
             for name, point in FS_HOT.items()}
    assert found == {"level_error": 1.987, "settle": 5.612, "rail_leakage": 45.383}


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "no line of figures for switch at fs"),
    (lambda lines: [lines[0].replace("rail_leak_pa=45.383", "rail_leak_pa=45.3.83")] + lines[1:],
     r"rail_leak_pa '45\.3\.83' is not a number"),
    (lambda lines: [lines[0].replace("rail_leak_pa=45.383, ", "")] + lines[1:],
     "printed level_error_mv, settle_ns, settle_up_ns, .* but not rail_leak_pa"),
    (lambda lines: [lines[0].replace("rail_leak_pa=45.383,", "rail_leak_pa 45.383,")] + lines[1:],
     "cannot read 'rail_leak_pa'"),
    (lambda lines: [lines[0].replace("temp=125.0:", "temp=125.0 vddc=1.8:")] + lines[1:],
     "is not a run of switch at fs, 125 C$"),
    (lambda lines: lines[:-1], "no closing line"),
    (lambda lines: lines[:1] + ["row rail_leakage, not measured: 0 of 1 runs"] + lines[1:],
     "cannot read 'row rail_leakage, not measured"),
], ids=["no-figure-line", "garbled", "missing-figure", "no-equals", "vddc", "unfinished",
        "not-measured"])
def test_damaged_switch_output_is_refused(change, message):
    text = "\n".join(change(output("switch_fs_125.txt").splitlines()))
    with pytest.raises(ThoramError, match=message):
        crossings.read_output(FS_HOT["rail_leakage"], 0, text, "switch_fs_125.txt")


def test_failed_switch_run_is_refused():
    with pytest.raises(ThoramError, match="exited 1"):
        crossings.read_output(FS_HOT["settle"], 1, output("switch_fs_125.txt"), "switch_fs_125.txt")


@pytest.mark.parametrize("value, broken", [(200.01, True), (199.99, False)])
def test_switch_leakage_just_past_and_inside_its_limit(value, broken):
    found = crossings.Crossing(FS_HOT["rail_leakage"], value)
    assert found.broken == broken
    assert abs(found.margin) == pytest.approx(0.01)


def switch_table():
    return [crossings.Crossing(point, 1.0 + index) for index, point in enumerate(SWITCH_PLAN)]


def test_switch_table_reads_back(tmp_path):
    path = tmp_path / "switch_crossings.csv"
    path.write_text(crossings.table_text(switch_table(), "1.6c", crossings.SWITCH))
    back = crossings.read_table(path, SWITCH_LIMITS, crossings.SWITCH)
    assert [(found.point, found.value) for found in back] == \
        [(found.point, found.value) for found in switch_table()]
    lines = path.read_text().splitlines()
    assert lines[0].startswith(crossings.SWITCH.title)
    assert "for each corner and temperature" in lines[0]
    assert lines[2].startswith("switch,ss,-40,,switch.level_error_mv,")


@pytest.mark.parametrize("change, message", [
    (lambda lines: [lines[0].replace("--switch", "")] + lines[1:], "the first line is not the title"),
    (lambda lines: lines[:2] + [lines[2].replace("-40,,", "-40,1.8,")] + lines[3:],
     "switch at ss, -40 C, VDDC 1.8 V is no crossing of the limits file"),
    (lambda lines: lines[:-1], r"no line for switch at fs, 125 C \(1 of 12 missing\)"),
    (lambda lines: lines + lines[-1:], r"repeats switch at fs, 125 C \(switch.rail_leak_pa\)"),
], ids=["title", "vddc", "missing", "repeated"])
def test_damaged_switch_table_is_refused(tmp_path, change, message):
    lines = crossings.table_text(switch_table(), "1.6c", crossings.SWITCH).splitlines()
    path = tmp_path / "switch_crossings.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ThoramError, match=message):
        crossings.read_table(path, SWITCH_LIMITS, crossings.SWITCH)


def test_committed_switch_table_reads():
    found = crossings.read_table(ROOT / "doc" / "switch_crossings.csv", SWITCH_LIMITS,
                                 crossings.SWITCH)
    assert len(found) == len(SWITCH_PLAN) == 12


def fake_switch_runs(monkeypatch, changes):
    # every fake run leaves its sim.txt, because the run's other figures are read from it
    monkeypatch.setattr(crossings, "_signoff_version", lambda: "1.6c")
    calls = []

    def run_point(point, config, root):
        calls.append((point.folder, config))
        figures = {"level_error_mv": 1.987, "settle_ns": 5.612, "rail_leak_pa": 45.383,
                   "settle_up_ns": 4.654}
        figures.update(changes.get(point.folder, {}))
        printed = ", ".join(f"{name}={value}" for name, value in figures.items()
                            if value is not None)
        text = (f"switch {point.corner} temp={point.temp}: {printed}\n"
                f"Not a sign-off. Extracted netlists; runs in {root / point.folder}/spec\n")
        folder = root / point.folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sim.txt").write_text(text)
        try:
            return crossings.read_output(point, 0, text, folder / "sim.txt")
        except ThoramError as error:
            return error
    monkeypatch.setattr(crossings, "run_point", run_point)
    return calls


def switch_command(tmp_path):
    return ["crossings", "--switch", "--jobs", "2", "--out", str(tmp_path / "switch.csv"),
            "--build", str(tmp_path / "runs")]


def test_switch_runs_once_at_each_crossing(monkeypatch, tmp_path):
    calls = fake_switch_runs(monkeypatch, {})
    assert cli.main(switch_command(tmp_path)) == 0
    assert sorted(calls) == sorted((folder, "signoff/colswitch.toml") for folder in
                                   ["switch_ss_-40", "switch_sf_-40", "switch_ff_125",
                                    "switch_fs_125"])
    found = crossings.read_table(tmp_path / "switch.csv", SWITCH_LIMITS, crossings.SWITCH)
    assert len(found) == 12


@pytest.mark.parametrize("value, status", [(200.01, 1), (199.99, 0)])
def test_switch_leakage_past_its_limit_is_reported_broken(monkeypatch, tmp_path, capsys, value,
                                                          status):
    fake_switch_runs(monkeypatch, {"switch_fs_125": {"rail_leak_pa": value}})
    assert cli.main(switch_command(tmp_path)) == status
    found = crossings.read_table(tmp_path / "switch.csv", SWITCH_LIMITS, crossings.SWITCH)
    assert [crossing.value for crossing in found if crossing.broken] == \
        ([value] if status else [])
    err = capsys.readouterr().err
    assert ("rail_leakage broken at fs, 125 C: 200.01 pA (at most 200 pA)" in err) == bool(status)


def test_switch_run_without_a_figure_writes_no_table(monkeypatch, tmp_path, capsys):
    fake_switch_runs(monkeypatch, {"switch_ff_125": {"rail_leak_pa": None}})
    assert cli.main(switch_command(tmp_path)) == 2
    assert not (tmp_path / "switch.csv").exists()
    err = capsys.readouterr().err
    assert "switch_ff_125/sim.txt: the run printed" in err and "but not rail_leak_pa" in err
    assert "1 of 4 runs gave no figure" in err


# the trimmed array

ARRAY_LIMITS = read_limits(ROOT / "signoff" / "array.limits.toml")
ARRAY_PLAN = crossings.plan(ARRAY_LIMITS, crossings.ARRAY)
ARRAY_FIGURES = {"trimmed_pattern_errors": "trimmed.pattern_errors",
                 "trimmed_pattern_checks": "trimmed.pattern_checks",
                 "trimmed_least_split": "trimmed.least_split_mv"}
SS_COLD = {point.row.name: point for point in ARRAY_PLAN if point.folder == "trimmed_ss_-40"}


def test_array_plan_is_one_trimmed_run_at_each_of_four_crossings():
    runs = {}
    for point in ARRAY_PLAN:
        runs.setdefault(point.folder, []).append(point)
    assert list(runs) == ["trimmed_ss_-40", "trimmed_sf_-40", "trimmed_ff_125", "trimmed_fs_125"]
    assert [(points[0].corner, points[0].temp) for points in runs.values()] == \
        list(crossings.ARRAY.crossings)
    for points in runs.values():
        assert {point.row.name: point.figure for point in points} == ARRAY_FIGURES
        assert all(point.bench == "trimmed" and point.vddc is None for point in points)
        assert all(point.row.cell == "thoram_array16x4" and not point.row.stretch
                   for point in points)


def test_array_plan_leaves_out_the_full_array():
    full = {row.name for row in ARRAY_LIMITS.rows.values() if row.figure.startswith("array.")}
    assert full == {"pattern_errors", "pattern_checks", "least_split"}
    assert not full & {point.row.name for point in ARRAY_PLAN}
    assert not any(point.bench == "array" for point in ARRAY_PLAN)


def test_array_command_runs_the_trimmed_bench_alone():
    command = SS_COLD["trimmed_least_split"].command(crossings.ARRAY.config,
                                                     "build/array_crossings/x")
    assert command[:5] == ["signoff", "sim", "signoff/array.toml", "trimmed", "--corner"]
    assert "array" not in command
    assert "temp=-40" in command and not any(word.startswith("vddc=") for word in command)
    assert command[command.index("--samples") + 1] == "0"
    assert command[command.index("-j") + 1] == "1"


def test_array_output_gives_each_figure():
    text = output("trimmed_ss_-40.txt")
    found = {name: crossings.read_output(point, 0, text, "trimmed_ss_-40.txt").value
             for name, point in SS_COLD.items()}
    assert found == {"trimmed_pattern_errors": 0, "trimmed_pattern_checks": 128,
                     "trimmed_least_split": 1616.3}


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "no line of figures for trimmed at ss"),
    (lambda lines: [lines[0].replace("=1616.3", "=16l6.3")] + lines[1:],
     r"least_split_mv '16l6\.3' is not a number"),
    (lambda lines: [lines[0].replace(", least_split_mv=1616.3", "")] + lines[1:],
     "printed pattern_errors, pattern_checks, but not least_split_mv"),
    (lambda lines: [lines[0].replace("least_split_mv=1616.3", "least_split_mv 1616.3")] + lines[1:],
     "cannot read 'least_split_mv'"),
    (lambda lines: [lines[0].replace("trimmed ss", "array ss")] + lines[1:],
     "is not a run of trimmed at ss, -40 C$"),
    (lambda lines: [lines[0].replace("temp=-40.0", "temp=27.0")] + lines[1:],
     "is not a run of trimmed at ss, -40 C$"),
    (lambda lines: [lines[0][:40]] + lines[1:], "pattern_errors '0,' is not a number"),
    (lambda lines: lines[:-1], "no closing line"),
    (lambda lines: lines[:1] + ["row trimmed_least_split, not measured: 0 of 1 runs"] + lines[1:],
     "cannot read 'row trimmed_least_split, not measured"),
], ids=["no-figure-line", "garbled", "missing-figure", "no-equals", "full-array", "room-temp",
        "cut-short", "unfinished", "not-measured"])
def test_damaged_array_output_is_refused(change, message):
    text = "\n".join(change(output("trimmed_ss_-40.txt").splitlines()))
    with pytest.raises(ThoramError, match=message):
        crossings.read_output(SS_COLD["trimmed_least_split"], 0, text, "trimmed_ss_-40.txt")


def test_failed_array_run_is_refused():
    with pytest.raises(ThoramError, match="exited 1"):
        crossings.read_output(SS_COLD["trimmed_pattern_errors"], 1, output("trimmed_ss_-40.txt"),
                              "trimmed_ss_-40.txt")


@pytest.mark.parametrize("name, value, broken", [
    ("trimmed_pattern_errors", 1, True), ("trimmed_pattern_errors", 0, False),
    ("trimmed_least_split", 99.99, True), ("trimmed_least_split", 100.01, False),
    ("trimmed_pattern_checks", 127, True), ("trimmed_pattern_checks", 128, False),
])
def test_array_limits_just_past_and_inside(name, value, broken):
    found = crossings.Crossing(SS_COLD[name], value)
    assert found.broken == broken


def array_table():
    values = {"trimmed.pattern_errors": 0.0, "trimmed.pattern_checks": 128.0,
              "trimmed.least_split_mv": 1600.0}
    return [crossings.Crossing(point, values[point.figure] + index)
            for index, point in enumerate(ARRAY_PLAN)]


def test_array_table_reads_back(tmp_path):
    path = tmp_path / "array_crossings.csv"
    path.write_text(crossings.table_text(array_table(), "1.6c", crossings.ARRAY))
    back = crossings.read_table(path, ARRAY_LIMITS, crossings.ARRAY)
    assert [(found.point, found.value) for found in back] == \
        [(found.point, found.value) for found in array_table()]
    lines = path.read_text().splitlines()
    assert lines[0].startswith(crossings.ARRAY.title)
    assert "signoff sim signoff/array.toml trimmed" in lines[0]
    assert lines[2] == "trimmed,ss,-40,,trimmed.pattern_errors,0,,trimmed_pattern_errors," \
                       "binding,max,0,0"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [lines[0].replace("--array", "--switch")] + lines[1:],
     "the first line is not the title"),
    (lambda lines: lines[:2] + [lines[2].replace("trimmed,ss", "trimmed,tt")] + lines[3:],
     "trimmed at tt, -40 C is no crossing"),
    (lambda lines: lines[:-1], r"no line for trimmed at fs, 125 C \(1 of 12 missing\)"),
], ids=["title", "corner", "missing"])
def test_damaged_array_table_is_refused(tmp_path, change, message):
    lines = crossings.table_text(array_table(), "1.6c", crossings.ARRAY).splitlines()
    path = tmp_path / "array_crossings.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ThoramError, match=message):
        crossings.read_table(path, ARRAY_LIMITS, crossings.ARRAY)


def test_committed_array_table_reads():
    found = crossings.read_table(ROOT / "doc" / "array_crossings.csv", ARRAY_LIMITS,
                                 crossings.ARRAY)
    assert len(found) == len(ARRAY_PLAN) == 12
    assert (ROOT / "doc" / "array_crossings.csv").read_text().startswith(crossings.ARRAY.title)


def fake_array_runs(monkeypatch, changes):
    monkeypatch.setattr(crossings, "_signoff_version", lambda: "1.6c")
    calls = []

    def run_point(point, config, root):
        calls.append((point.bench, point.folder, config))
        figures = {"pattern_errors": 0, "pattern_checks": 128, "least_split_mv": 1616.3}
        figures.update(changes.get(point.folder, {}))
        printed = ", ".join(f"{name}={value}" for name, value in figures.items()
                            if value is not None)
        text = (f"trimmed {point.corner} temp={point.temp}: {printed}\n"
                f"Not a sign-off. Extracted netlists; runs in {root / point.folder}/spec\n")
        folder = root / point.folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sim.txt").write_text(text)
        try:
            return crossings.read_output(point, 0, text, folder / "sim.txt")
        except ThoramError as error:
            return error
    monkeypatch.setattr(crossings, "run_point", run_point)
    return calls


def array_command(tmp_path):
    return ["crossings", "--array", "--jobs", "2", "--out", str(tmp_path / "array.csv"),
            "--build", str(tmp_path / "runs")]


def test_array_runs_the_trimmed_bench_once_at_each_crossing(monkeypatch, tmp_path):
    calls = fake_array_runs(monkeypatch, {})
    assert cli.main(array_command(tmp_path)) == 0
    assert sorted(calls) == sorted(("trimmed", folder, "signoff/array.toml") for folder in
                                   ["trimmed_ss_-40", "trimmed_sf_-40", "trimmed_ff_125",
                                    "trimmed_fs_125"])
    found = crossings.read_table(tmp_path / "array.csv", ARRAY_LIMITS, crossings.ARRAY)
    assert len(found) == 12


@pytest.mark.parametrize("figure, value, message", [
    ("pattern_errors", 1, "trimmed_pattern_errors broken at fs, 125 C: 1 (at most 0)"),
    ("pattern_errors", 0, None),
    ("least_split_mv", 99.99,
     "trimmed_least_split broken at fs, 125 C: 99.99 mV (at least 100 mV)"),
    ("least_split_mv", 100.01, None),
    ("pattern_checks", 127, "trimmed_pattern_checks broken at fs, 125 C: 127 (at least 128)"),
    ("pattern_checks", 128, None),
])
def test_array_row_past_its_limit_is_reported_broken(monkeypatch, tmp_path, capsys, figure, value,
                                                     message):
    fake_array_runs(monkeypatch, {"trimmed_fs_125": {figure: value}})
    assert cli.main(array_command(tmp_path)) == (1 if message else 0)
    found = crossings.read_table(tmp_path / "array.csv", ARRAY_LIMITS, crossings.ARRAY)
    assert [crossing.point.figure for crossing in found if crossing.broken] == \
        ([f"trimmed.{figure}"] if message else [])
    err = capsys.readouterr().err
    assert (message in err) if message else "broken" not in err


@pytest.mark.parametrize("figure", ["pattern_checks", "least_split_mv"])
def test_array_run_without_a_figure_writes_no_table(monkeypatch, tmp_path, capsys, figure):
    fake_array_runs(monkeypatch, {"trimmed_sf_-40": {figure: None}})
    assert cli.main(array_command(tmp_path)) == 2
    assert not (tmp_path / "array.csv").exists()
    err = capsys.readouterr().err
    assert "trimmed_sf_-40/sim.txt: the run printed" in err and f"but not {figure}" in err
    assert "1 of 4 runs gave no figure" in err


def test_switch_and_array_together_are_refused(capsys):
    with pytest.raises(SystemExit):
        cli.main(["crossings", "--switch", "--array"])
    assert "not allowed with argument" in capsys.readouterr().err
