import re
import subprocess
from pathlib import Path

import pytest

from thoram import ThoramError, pulse
from thoram.ngspice import run as run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pulse"
RESULT = ROOT / pulse.OUT
MODEL = ROOT / "verilog" / "thoram_bitcell.v"
# Runs of benches/write_pulse.sp on the extracted cell at ss with VDDC 1.944 V, VDD 1.8 V and
# 27 C, one condition of the least pulse, each of which holds both cells, written by
# thoram.pulse.simulate as `make write-pulse` runs it, and copied whole.
RECORDED_CORNER, RECORDED_VDDC = "ss", 1.944
RECORDED = {width: CASES / f"write_pulse_ss_1.944_{width}ps.txt" for width in (60, 61, 62)}


def recorded_writes(width, side="zero", vddc=RECORDED_VDDC):
    return pulse.writes(RECORDED[width], pulse.SIDES[side], width, pulse.VDD, vddc)


def threshold_writes(least):
    return lambda width: width >= least


# bisection

@pytest.mark.parametrize("least", [pulse.LOW + 1, 57, 200, pulse.HIGH])
def test_bisection_finds_the_least_width(least):
    found, trail = pulse.bisect(threshold_writes(least))
    assert found == least
    tried = dict(trail)
    assert tried[least - 1] is False and tried[least] is True and tried[least + 1] is True
    # the bracket, exactly STEPS halvings and the width above, with repeats run once
    assert len(trail) <= 2 + pulse.STEPS + 1
    assert len(tried) == len(trail)


def test_bisection_runs_a_fixed_count():
    counts = set()
    for least in range(pulse.LOW + 1, pulse.HIGH + 1):
        calls = []
        found, _ = pulse.bisect(lambda width: calls.append(width) or width >= least)
        assert found == least
        counts.add(len(calls))
    assert max(counts) <= 2 + pulse.STEPS + 1


@pytest.mark.parametrize("writes, message", [
    (threshold_writes(pulse.LOW), "already writes"),
    (threshold_writes(pulse.HIGH + 1), "does not write"),
    # 23 ps is the one width that the halvings toward 22 ps never try
    (lambda width: width >= 22 and width != 23, "writes but one of 23 ps does not"),
], ids=["below", "above", "not-monotonic"])
def test_bisection_refuses_an_open_bracket(writes, message):
    with pytest.raises(ThoramError, match=message):
        pulse.bisect(writes)


def test_bisection_refuses_a_bracket_it_cannot_close():
    with pytest.raises(ThoramError, match="does not close"):
        pulse.bisect(threshold_writes(57), low=20, high=200, steps=7)


@pytest.mark.parametrize("order", [1, -1], ids=["zero-first", "one-first"])
def test_worst_is_the_longer_pulse(order):
    results = [pulse.SideResult("zero", 61, (), 50.0), pulse.SideResult("one", 57, (), 52.0)][::order]
    assert pulse.worst(results).side == "zero"


# recorded runs

@pytest.mark.parametrize("side", list(pulse.SIDES))
def test_recorded_runs_change_at_the_least_pulse(side):
    # 1 ps under the side's figure of doc/write_pulse.toml at the recorded condition does not
    # write, the figure and 1 ps over do
    condition = condition_of(pulse.load(RESULT), RECORDED_CORNER, RECORDED_VDDC)
    least = {result.side: result.least_ps for result in condition.sides}[side]
    widths = (least - 1, least, least + 1)
    assert set(widths) <= set(RECORDED)
    outcome = {width: recorded_writes(width, side) for width in widths}
    assert outcome == {least - 1: False, least: True, least + 1: True}


def test_recorded_run_read_at_another_level_is_refused():
    # the level is the caller's: read as a run at 2.5 V, the stored 1 (2.03 V at the wordline's
    # 50% rise, which couples into it) is under 90 percent of VDDC
    with pytest.raises(ThoramError, match="not a stored"):
        recorded_writes(61, vddc=2.5)


def edited(tmp_path, change, width=61):
    lines = RECORDED[width].read_text().splitlines(keepends=True)
    path = tmp_path / "write_pulse.txt"
    path.write_text("".join(change(lines)))
    return path


def undecided(lines):
    fields = lines[-1].split()
    fields[1] = fields[3] = "0.9"
    return lines[:-1] + [" ".join(fields) + "\n"]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1] + [lines[-1][:40]], "truncated"),
    (lambda lines: lines[:100] + [lines[100].replace(lines[100].split()[3], "nan", 1)] + lines[101:],
     "nan"),
    (lambda lines: [" ".join(line.split()[:8]) + "\n" for line in lines], "4 vectors"),
    (undecided, "undecided"),
    (lambda lines: [], "empty"),
], ids=["truncated", "nan", "vectors", "undecided", "empty"])
def test_garbled_run_is_refused(tmp_path, change, message):
    with pytest.raises(ThoramError, match=message):
        pulse.writes(edited(tmp_path, change), pulse.SIDES["zero"], 61, pulse.VDD, RECORDED_VDDC)


def test_missing_run_is_refused(tmp_path):
    with pytest.raises(ThoramError, match="not found"):
        pulse.writes(tmp_path / "write_pulse.txt", pulse.SIDES["zero"], 58, pulse.VDD, RECORDED_VDDC)


def test_pulse_of_another_width_is_refused():
    with pytest.raises(ThoramError, match="61.00 ps wide, the run asked for 65 ps"):
        pulse.writes(RECORDED[61], pulse.SIDES["zero"], 65, pulse.VDD, RECORDED_VDDC)


def test_cell_that_never_flips_has_no_write_time():
    with pytest.raises(ThoramError, match="never cross"):
        pulse.write_time(RECORDED[60], pulse.SIDES["one"], pulse.VDD, RECORDED_VDDC)


# result file

def condition_of(figure, corner, vddc):
    found = [condition for condition in figure.conditions
             if (condition.corner, condition.vddc) == (corner, vddc)]
    assert len(found) == 1
    return found[0]


def test_committed_result_loads():
    figure = pulse.load(RESULT)
    assert (figure.vdd, figure.temp) == (1.8, 27)
    assert [(item.corner, item.vddc) for item in figure.conditions] == list(pulse.conditions())
    assert len(figure.conditions) == 5 * 4
    assert figure.least_ps == max(side.least_ps for item in figure.conditions for side in item.sides)
    assert condition_of(figure, figure.corner, figure.vddc).least_ps == figure.least_ps
    assert RESULT.read_text().startswith("# Written by `thoram pulse` (`make write-pulse`)")


def made_up(least, earlier=None):
    """Conditions of every corner and level, both sides at least ps but for the ones that
    earlier gives as {(corner, vddc): (zero, one)}."""
    earlier = earlier or {}
    results = []
    for corner, vddc in pulse.conditions():
        sides = []
        for side, width in zip(pulse.SIDES, earlier.get((corner, vddc), (least, least))):
            trail = ((width - 1, False), (width, True), (width + 1, True))
            sides.append(pulse.SideResult(side, width, trail, 50.0))
        results.append(pulse.Condition(corner, vddc, tuple(sides)))
    return results


def written(tmp_path, results, name="write_pulse.toml"):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* extracted\n")
    path = tmp_path / name
    path.write_text(pulse.dumps(results, netlist))
    return path


@pytest.mark.parametrize("zero, one, side", [(57, 61, "one"), (61, 57, "zero"), (61, 61, "zero")],
                         ids=["one-worse", "zero-worse", "tie-first"])
def test_result_names_the_worse_side(tmp_path, zero, one, side):
    figure = pulse.load(written(tmp_path, made_up(50, {("sf", 1.728): (zero, one)})))
    assert (figure.least_ps, figure.side, figure.corner, figure.vddc) == (61, side, "sf", 1.728)


@pytest.mark.parametrize("first, second, worst", [
    (62, 61, ("tt", 1.656)), (61, 62, ("fs", 1.944)), (61, 61, ("tt", 1.656))],
    ids=["first-worse", "last-worse", "tie-first"])
def test_result_names_the_worst_condition(tmp_path, first, second, worst):
    # the first and the last condition in the file's order, unequal in both orders
    results = made_up(50, {("tt", 1.656): (first, 50), ("fs", 1.944): (50, second)})
    figure = pulse.load(written(tmp_path, results))
    assert (figure.corner, figure.vddc, figure.least_ps) == (*worst, 62 if 62 in (first, second) else 61)
    assert [(item.corner, item.vddc) for item in figure.reached()] == (
        [("tt", 1.656), ("fs", 1.944)] if first == second else [worst])


def edit_result(tmp_path, old, new, count=1):
    text = RESULT.read_text()
    assert old in text
    path = tmp_path / "write_pulse.toml"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("least_pulse_ps = {least}\ncorner", "least_pulse_ps = {less}\ncorner", "the file gives least_pulse_ps {less}"),
    ('vddc = {vddc}\nside', 'vddc = 1.656\nside', "the file gives least_pulse_ps {least}, corner"),
    ("least_pulse_ps = {least}\nwidths", "least_pulse_ps = {more}\nwidths", "do not show {least} ps not writing"),
    ('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["tt", "ss", "ff", "sf"]', "taken over"),
    ("vddc_levels = [1.656, 1.728, 1.8, 1.944]", "vddc_levels = [1.656, 1.8, 1.944]", "taken over"),
    ("generator = \"thoram pulse\"", "generator = \"thoram other\"", "generator is"),
    ("# Written", "# Copied", "not the title"),
    ("edge_ps = 20", "edge_ps = twenty", "cannot be read"),
    ("write_time_ps = ", "write_time_ps = \"fast\"\nx = ", "write_time_ps is missing"),
    ('corner = "tt"\nvddc = 1.656', 'corner = "tt"\nvddc = "low"', "vddc is missing or not a number"),
], ids=["least", "worst-condition", "trail", "corners", "levels", "generator", "title", "garbled",
        "write-time", "condition-level"])
def test_bad_result_is_refused(tmp_path, old, new, message):
    figure = pulse.load(RESULT)
    names = {"least": figure.least_ps, "less": figure.least_ps - 1, "more": figure.least_ps + 1,
             "vddc": figure.vddc}
    old, new, message = (text.format(**names) for text in (old, new, message))
    with pytest.raises(ThoramError, match=re.escape(message)):
        pulse.load(edit_result(tmp_path, old, new))


@pytest.mark.parametrize("change, message", [
    (lambda blocks: blocks[:5] + blocks[6:], "missing ss 1.656 V"),
    (lambda blocks: blocks[:5] + [blocks[6], blocks[5]] + blocks[7:], "repeated or out of order"),
    (lambda blocks: blocks + [blocks[-1]], "repeated or out of order"),
], ids=["missing", "swapped", "repeated"])
def test_conditions_not_each_once_in_order_are_refused(tmp_path, change, message):
    blocks = RESULT.read_text().split("\n[[condition]]\n")
    path = tmp_path / "write_pulse.toml"
    path.write_text("\n[[condition]]\n".join(change(blocks)))
    with pytest.raises(ThoramError, match=message):
        pulse.load(path)


def test_missing_result_is_refused(tmp_path):
    with pytest.raises(ThoramError, match="not found, `make write-pulse` writes it"):
        pulse.load(tmp_path / "write_pulse.toml")


def test_schematic_netlist_is_refused(tmp_path):
    with pytest.raises(ThoramError, match="not begin as an extracted netlist"):
        pulse.measure(ROOT / "netlist" / "thoram_bitcell.spice", tmp_path / "runs")


# a second computation

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(["signoff", "extract", "signoff/bitcell.toml", "thoram_bitcell",
                           "--to", str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = folder / "thoram_bitcell.spice"
    assert netlist.is_file()
    return netlist


def test_result_is_of_the_current_layout(extracted):
    text = RESULT.read_text()
    assert f'netlist_sha256 = "{pulse.digest(extracted)}"' in text


def test_least_pulse_is_near_the_write_time(extracted, tmp_path):
    # The least pulse and the time from the wordline's 50% rise to the crossing of Q and QB
    # in a long write differ only by how far the cell must be past the crossing when the
    # wordline falls, about 10 percent here. The band rejects a factor of 2 either way.
    figure = pulse.load(RESULT)
    path = pulse.simulate(pulse.LONG, extracted, tmp_path, figure.corner, figure.vddc)
    for side in condition_of(figure, figure.corner, figure.vddc).sides:
        write_time = pulse.write_time(path, pulse.SIDES[side.side], pulse.VDD, figure.vddc)
        assert 40 < write_time < 80
        assert 0.8 < side.least_ps / write_time < 1.4, (side.side, side.least_ps, write_time)


# the model against the cell

def model_least_pulse():
    found = re.findall(r"parameter\s+LEAST_PULSE\s*=\s*(\d+)", MODEL.read_text())
    assert len(found) == 1, f"{MODEL} sets LEAST_PULSE {len(found)} times"
    return int(found[0])


@pytest.mark.parametrize("corner", ["ss", "fs"])
def test_model_least_pulse_writes_at_the_highest_level(extracted, tmp_path, corner):
    # In the model every wordline pulse of LEAST_PULSE or longer writes. At VDDC 1.944 V, the
    # highest level, the pull-up that the pass gate has to overcome is strongest, and at ss
    # and fs the cell writes slowest there; both writes must complete with that pulse.
    least = model_least_pulse()
    vdd, vddc = 1.8, 1.944
    params = {"vdd": vdd, "vddc": vddc, "width": least, "edge": pulse.EDGE}
    path = run_deck(pulse.DECK, extracted, corner, params, temp=27, runs=tmp_path) / pulse.DATA
    failed = [side.about for side in pulse.SIDES.values()
              if not pulse.writes(path, side, least, vdd, vddc)]
    assert not failed, (f"a wordline pulse of LEAST_PULSE = {least} ps does not write at "
                        f"{corner}, VDDC {vddc} V, 27 C: {'; '.join(failed)}")
