import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from thoram import ThoramError, colswitch, switchbench
from thoram.ngspice import run
from thoram.switchbench import (Point, crossing, level_error, rail_leakage, read_end, read_point,
                                read_transient, require_held, settle_time, settling, stored)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "switch"
RECORDED = CASES / "run_tt"
DECK = ROOT / switchbench.DECK
LEVELS = (1.656, 1.728, 1.8, 1.944)
ROWS = colswitch.COLUMN_ROWS
BAND = switchbench.BAND_MV / 1000
# DR-22's operating point, with every storage node midway and VDDC 238 mV under V1
UNDECIDED = 0.635
SAGGED = 1.656 - 0.238


def write_wrdata(path, time, vectors):
    """wrdata layout: the time scale ahead of every vector."""
    time = np.atleast_1d(time)
    vectors = [np.atleast_1d(vector) for vector in vectors]
    rows = []
    for index, x in enumerate(time):
        rows.append("".join(f" {x: .10e} {vector[index]: .10e}" for vector in vectors))
    path.write_text("\n".join(rows) + "\n")
    return path


def held(supply, rows=ROWS):
    return tuple((supply, 0.0) if stored(row) else (0.0, supply) for row in range(rows))


def write_point(path, vddc, currents, storage):
    values = [vddc, *currents] + [value for pair in storage for value in pair]
    return write_wrdata(path, 1.8, values)


# deck

def test_committed_deck_is_written_by_the_module():
    assert DECK.read_text() == switchbench.deck()


def test_deck_check(tmp_path):
    committed = subprocess.run([sys.executable, "-m", "thoram.switchbench", "--check"],
                               cwd=ROOT, capture_output=True, text=True)
    assert committed.returncode == 0, committed.stderr

    changed = tmp_path / "switch.sp"
    changed.write_text(DECK.read_text().replace("tran 10p 42n", "tran 20p 42n"))
    assert changed.read_text() != DECK.read_text()
    result = subprocess.run([sys.executable, "-m", "thoram.switchbench", "--check",
                             "--out", str(changed)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "out of date" in result.stderr


def test_every_storage_node_is_set_to_its_value():
    nodesets = [line.split()[1:] for line in DECK.read_text().splitlines()
                if line.startswith(".nodeset")]
    assert len(nodesets) == ROWS
    seen = set()
    for pairs in nodesets:
        values = dict(pair.split("=") for pair in pairs)
        assert len(values) == 2
        rows = {int(re.fullmatch(r"v\(xcol\.xr(\d+)c0\.qb?\)", node).group(1)) for node in values}
        assert len(rows) == 1
        row = rows.pop()
        seen.add(row)
        q, qb = values[f"v(xcol.xr{row}c0.q)"], values[f"v(xcol.xr{row}c0.qb)"]
        # even rows hold 1, so Q is the high node there
        expected = ("{v1}", "0") if row % 2 == 0 else ("0", "{v1}")
        assert (q, qb) == expected, row
        assert stored(row) == (1 if row % 2 == 0 else 0)
    assert seen == set(range(ROWS))


def test_each_operating_point_selects_its_own_rail():
    lines = DECK.read_text().splitlines()
    for index, select in enumerate(colswitch.SELECTS, 1):
        source = next(line for line in lines if line.startswith(f"V{select.lower()} "))
        assert f"PULSE({{(sel == {index}) ? 0 : v4}}" in source
        write = next(number for number, line in enumerate(lines)
                     if line.startswith(f"wrdata dc{index}.txt"))
        assert lines[write - 3:write] == [f"alterparam sel = {index}", "reset", "op"]


def deck_vectors(name):
    line = next(line for line in DECK.read_text().splitlines()
                if line.startswith(f"wrdata {name} "))
    return line.split()[2:]


def test_readers_take_the_vectors_the_deck_writes(tmp_path):
    # every vector gets its own value, so a reader that takes the wrong column shows
    names = deck_vectors("dc1.txt")
    value = {name: index + 1.0 for index, name in enumerate(names)}
    point = read_point(write_wrdata(tmp_path / "dc1.txt", 1.8, [value[name] for name in names]))
    assert point.vddc == value["v(vddc)"]
    assert point.currents == tuple(value[f"i(vv{index})"] for index in range(1, 5))
    assert point.storage == tuple((value[f"v(xcol.xr{row}c0.q)"], value[f"v(xcol.xr{row}c0.qb)"])
                                  for row in range(ROWS))

    names = deck_vectors("transient.txt")
    assert names == switchbench.TRANSIENT_VECTORS
    time = np.arange(10) * 1e-11
    vectors = [np.full(10, index + 1.0) for index in range(len(names))]
    transient = read_transient(write_wrdata(tmp_path / "transient.txt", time, vectors))
    value = {name: index + 1.0 for index, name in enumerate(names)}
    assert (transient.vddc[0], transient.first[0], transient.last[0]) == (
        value["v(vddc)"], value["v(s1b)"], value["v(s4b)"])
    assert list(transient.currents[:, 0]) == [value[f"i(vv{index})"] for index in range(1, 5)]

    assert deck_vectors("end.txt") == ["supply_end"] + [f"end{row}" for row in range(ROWS)]


# holding the data

def hold_case(row, node, value, supply=1.656):
    storage = list(held(supply))
    high_first = bool(stored(row))
    pair = list(storage[row])
    # node is "high" or "low", whichever of Q and QB that is for this row
    position = (0 if high_first else 1) if node == "high" else (1 if high_first else 0)
    pair[position] = value
    storage[row] = tuple(pair)
    return storage


@pytest.mark.parametrize("row", [0, 1])
@pytest.mark.parametrize("node, value, holds", [
    ("high", 0.9 * 1.656 - 1e-4, False),
    ("high", 0.9 * 1.656 + 1e-4, True),
    ("low", 0.1 * 1.656 + 1e-4, False),
    ("low", 0.1 * 1.656 - 1e-4, True),
])
def test_hold_limits(row, node, value, holds):
    storage = hold_case(row, node, value)
    if holds:
        require_held(storage, 1.656, "V1 selected")
    else:
        message = f"V1 selected: cell {row} does not hold its {stored(row)}"
        with pytest.raises(ThoramError, match=message):
            require_held(storage, 1.656, "V1 selected")


@pytest.mark.parametrize("undecided", [[13], list(range(ROWS))], ids=["one", "all"])
def test_undecided_cells_stop_the_post(undecided, tmp_path):
    storage = [(UNDECIDED, UNDECIDED) if row in undecided else pair
               for row, pair in enumerate(held(SAGGED))]
    path = write_point(tmp_path / "dc1.txt", SAGGED, (-2e-10, 1e-13, 1e-13, -1e-12), storage)
    point = read_point(path)
    assert point.storage == tuple(storage)
    message = f"cell {undecided[0]} does not hold .*Q 0.635 V, QB 0.635 V"
    with pytest.raises(ThoramError, match=message):
        require_held(point.storage, point.vddc, "V1 selected")


def test_recorded_run_holds_its_data():
    for index, rail in enumerate(colswitch.RAILS, 1):
        point = read_point(RECORDED / f"dc{index}.txt")
        require_held(point.storage, point.vddc, f"{rail} selected")
    leads = read_end(RECORDED / "end.txt")
    assert len(leads) == ROWS


def test_cell_lost_in_the_transient_is_an_error(tmp_path):
    values = [1.656] + [1.656 if stored(row) else -1.656 for row in range(ROWS)]
    values[1 + 5] = -values[1 + 5]
    path = write_wrdata(tmp_path / "end.txt", [41.99e-9, 42e-9], [[value] * 2 for value in values])
    with pytest.raises(ThoramError, match="cell 5 does not hold its 0 after the steps"):
        read_end(path)


def test_end_rows_that_differ_are_an_error(tmp_path):
    values = [1.656] + [1.656 if stored(row) else -1.656 for row in range(ROWS)]
    columns = [[value, value] for value in values]
    columns[3] = [values[3], values[3] + 1e-3]
    path = write_wrdata(tmp_path / "end.txt", [41.99e-9, 42e-9], columns)
    with pytest.raises(ThoramError, match="differ from row to row"):
        read_end(path)


# level error and rail leakage

def points(vddc, currents=None):
    currents = currents or [(0.0,) * 4] * 4
    return [Point(value, tuple(current), held(value)) for value, current in zip(vddc, currents)]


@pytest.mark.parametrize("offsets, expected", [
    ((3e-3, 1e-3, -2e-3, 0.5e-3), (3.0, "V1")),
    ((0.5e-3, 1e-3, -2e-3, -3e-3), (3.0, "V4")),
], ids=["first", "last"])
def test_level_error_takes_the_worst_selection(offsets, expected):
    vddc = [level + offset for level, offset in zip(LEVELS, offsets)]
    error, rail = level_error(points(vddc), LEVELS)
    assert (error, rail) == (pytest.approx(expected[0], abs=1e-9), expected[1])


def test_level_error_needs_four_selections():
    with pytest.raises(ThoramError, match="needs 4 selections, got 3"):
        level_error(points(LEVELS[:3]), LEVELS)


def leakage_currents(entries):
    """Four rows of rail currents, one a selection, zero but for the entries
    (selected rail, rail) -> current; the selected rail carries the column's own 250 pA."""
    table = [[0.0] * 4 for _ in range(4)]
    for selected in range(4):
        table[selected][selected] = -250e-12
    for (selected, rail), current in entries.items():
        table[colswitch.RAILS.index(selected)][colswitch.RAILS.index(rail)] = current
    return table


LEAKAGE_CASES = [
    ({("V1", "V4"): 40e-12, ("V3", "V1"): 30e-12}, (40.0, "V4", "V1")),
    ({("V1", "V4"): 30e-12, ("V3", "V1"): 40e-12}, (40.0, "V1", "V3")),
    ({("V2", "V3"): 20e-12, ("V4", "V2"): 25e-12}, (25.0, "V2", "V4")),
    ({("V2", "V3"): 25e-12, ("V4", "V2"): 20e-12}, (25.0, "V3", "V2")),
    ({("V1", "V2"): 30e-12, ("V4", "V1"): -50e-12}, (50.0, "V1", "V4")),
    ({("V1", "V2"): -50e-12, ("V4", "V1"): 30e-12}, (50.0, "V2", "V1")),
]


@pytest.mark.parametrize("entries, expected", LEAKAGE_CASES,
                         ids=["first", "first_reversed", "middle", "middle_reversed",
                              "negative_last", "negative_first"])
def test_rail_leakage_takes_the_largest_magnitude(entries, expected):
    leak, rail, selected = rail_leakage(points(LEVELS, leakage_currents(entries)))
    assert (leak, rail, selected) == (pytest.approx(expected[0], rel=1e-9), *expected[1:])


@pytest.mark.parametrize("selected", colswitch.RAILS)
def test_selected_rail_never_counts_as_leakage(selected):
    currents = leakage_currents({("V2", "V4"): 3e-12})
    currents[colswitch.RAILS.index(selected)][colswitch.RAILS.index(selected)] = -1e-6
    leak, rail, at = rail_leakage(points(LEVELS, currents))
    assert (leak, rail, at) == (pytest.approx(3.0, rel=1e-9), "V4", "V2")


def test_recorded_run_figures():
    recorded = [read_point(RECORDED / f"dc{index}.txt") for index in range(1, 5)]
    error, rail = level_error(recorded, LEVELS)
    leak, leaking, selected = rail_leakage(recorded)
    assert (round(error, 3), rail) == (0.108, "V3")
    assert (round(leak, 3), leaking, selected) == (1.803, "V4", "V1")


# transient: crossings and settling

def test_crossing_sense_and_start():
    time = np.arange(6) * 1.0
    wave = np.array([0.0, 2.0, 0.0, 2.0, 0.0, 2.0])
    assert crossing(time, wave, 1.0, 0.0, rising=True) == pytest.approx(0.5)
    assert crossing(time, wave, 1.0, 0.0, rising=False) == pytest.approx(1.5)
    assert crossing(time, wave, 1.0, 2.0, rising=True) == pytest.approx(2.5)
    assert crossing(time, wave, 1.0, 4.0, rising=False) is None


@pytest.mark.parametrize("offsets, expected_ns", [
    # from above, entering at 2.5 ns, halfway between the samples at 2 and 3 ns
    ((0.030, 0.020, 0.008, 0.002, 0.0), 2.0),
    # from below, entering at 2.6 ns, where the step from 11 mV to 1 mV passes 5 mV
    ((-0.030, -0.020, -0.011, -0.001, 0.0), 2.1),
], ids=["from_above", "from_below"])
def test_settle_time_interpolates_the_entry(offsets, expected_ns):
    time = np.arange(5) * 1e-9
    vddc = 1.944 + np.array(offsets)
    assert settle_time(time, vddc, 0.5e-9, 4e-9, 1.944, BAND) == pytest.approx(expected_ns * 1e-9,
                                                                              rel=1e-9)


def test_settle_time_takes_the_last_entry():
    time = np.arange(7) * 1e-9
    vddc = 1.944 + np.array([0.030, 0.002, 0.0, 0.008, 0.002, 0.001, 0.0])
    # in at 1 ns, out again at 3 ns, in for good at 3.5 ns
    assert settle_time(time, vddc, 0.0, 6e-9, 1.944, BAND) == pytest.approx(3.5e-9, rel=1e-9)


def test_settle_time_inside_from_the_start_is_zero():
    time = np.arange(5) * 1e-9
    assert settle_time(time, np.full(5, 1.945), 0.5e-9, 4e-9, 1.944, BAND) == 0.0


@pytest.mark.parametrize("entry_ns, expected", [(9.995, 8.995e-9), (10.005, None)],
                         ids=["just_before_stop", "just_after_stop"])
def test_settle_time_at_the_window_end(entry_ns, expected):
    time = np.arange(1201) * 1e-11
    # VDDC falls 1 mV every 10 ps and crosses the upper band edge at entry_ns
    vddc = 1.944 + BAND + 0.1 * (entry_ns * 1e-9 - time) / 1e-9
    found = settle_time(time, vddc, 1e-9, time[1000], 1.944, BAND)
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected, rel=1e-6)


def test_settle_time_needs_points_in_the_window():
    time = np.arange(5) * 1e-9
    with pytest.raises(ThoramError, match="no time points"):
        settle_time(time, np.full(5, 1.944), 5e-9, 6e-9, 1.944, BAND)


# A made-up transient on the bench's time scale: S4B falls and S1B rises from 2 ns over
# 0.1 ns, and back from 22 ns. VDDC moves exponentially from each edge's 50 % point.
EDGE = switchbench.EDGE_NS * 1e-9
RISE = switchbench.RISE_NS * 1e-9
BACK = EDGE + switchbench.PERIOD_NS * 1e-9
STOP = switchbench.STOP_NS * 1e-9
TAU_UP, TAU_DOWN = 0.5e-9, 0.8e-9


def made_up(low=1.656, high=1.944, swing=1.944, currents=None, step=10e-12):
    time = np.linspace(0, STOP, round(STOP / step) + 1)
    s4b = np.interp(time, [0, EDGE, EDGE + RISE, BACK, BACK + RISE, STOP],
                    [swing, swing, 0, 0, swing, swing])
    s1b = swing - s4b
    up, down = EDGE + RISE / 2, BACK + RISE / 2
    vddc = np.where(time > up, high - (high - low) * np.exp(-(time - up) / TAU_UP), low)
    from_level = high - (high - low) * math.exp(-(down - up) / TAU_UP)
    vddc = np.where(time > down, low + (from_level - low) * np.exp(-(time - down) / TAU_DOWN), vddc)
    rails = np.zeros((4, len(time)))
    for (rail, start, length), current in (currents or {}).items():
        # 10 ps ramps at both ends, so that the charge is current * length
        corners = [start, start + 10e-12, start + length, start + length + 10e-12]
        rails[rail - 1] += np.interp(time, corners, [0, current, current, 0], left=0, right=0)
    return time, [vddc, s1b, s4b, *rails]


def hand_settle(tau, step):
    return tau * math.log(step / BAND)


def test_settling_matches_the_hand_figure(tmp_path):
    transient = read_transient(write_wrdata(tmp_path / "transient.txt", *made_up()))
    settled = settling(transient, 1.656, 1.944, 1.944)
    step = 1.944 - 1.656
    assert settled.up_ns == pytest.approx(hand_settle(TAU_UP, step) * 1e9, rel=0.01)
    assert settled.down_ns == pytest.approx(hand_settle(TAU_DOWN, step) * 1e9, rel=0.01)
    assert settled.slower_ns == settled.down_ns


def test_swapped_selects_are_caught(tmp_path):
    time, (vddc, s1b, s4b, *rails) = made_up()
    path = write_wrdata(tmp_path / "transient.txt", time, [vddc, s4b, s1b, *rails])
    transient = read_transient(path)
    with pytest.raises(ThoramError):
        settling(transient, 1.656, 1.944, 1.944)


def test_swapped_levels_are_caught(tmp_path):
    transient = read_transient(write_wrdata(tmp_path / "transient.txt", *made_up()))
    with pytest.raises(ThoramError, match="not within 5 mV"):
        settling(transient, 1.944, 1.656, 1.944)


def test_settling_that_misses_the_step_is_an_error(tmp_path):
    # VDDC still 10 mV off V4 when the selection moves back
    time, (vddc, *others) = made_up()
    late = (time > EDGE) & (time < BACK + RISE / 2)
    vddc = np.where(late, np.minimum(vddc, 1.934), vddc)
    transient = read_transient(write_wrdata(tmp_path / "transient.txt", time, [vddc, *others]))
    with pytest.raises(ThoramError, match="S1B to S4B step"):
        settling(transient, 1.656, 1.944, 1.944)


# ngspice gives the current into each source, so a rail that feeds the column is negative.
# A selector starts to conduct before its select's 50 % point, so we expect the step's charge
# to count from the start of the edge, as the back step's does.
CHARGE_CASES = {
    "after_the_half_point": {(4, EDGE + RISE, 1e-9): -20e-6, (1, BACK + RISE, 1e-9): 20e-6},
    "from_the_edge_start": {(4, EDGE, 1e-9): -20e-6, (1, BACK, 1e-9): 20e-6},
}


@pytest.mark.parametrize("case", CHARGE_CASES)
def test_step_charge_is_current_times_time(case, tmp_path):
    transient = read_transient(write_wrdata(tmp_path / "transient.txt",
                                            *made_up(currents=CHARGE_CASES[case])))
    settled = settling(transient, 1.656, 1.944, 1.944)
    assert settled.up_charge_fc == pytest.approx(20.0, rel=0.01)
    assert settled.down_charge_fc == pytest.approx(-20.0, rel=0.01)


def test_crowbar_current_cancels(tmp_path):
    crowbar = {}
    for start in (EDGE, BACK):
        crowbar[(4, start, 0.3e-9)] = -50e-6
        crowbar[(1, start, 0.3e-9)] = 50e-6
    transient = read_transient(write_wrdata(tmp_path / "transient.txt", *made_up(currents=crowbar)))
    settled = settling(transient, 1.656, 1.944, 1.944)
    assert settled.up_charge_fc == pytest.approx(0.0, abs=1e-6)
    assert settled.down_charge_fc == pytest.approx(0.0, abs=1e-6)

    both = dict(crowbar)
    both[(4, EDGE + RISE, 1e-9)] = -20e-6
    transient = read_transient(write_wrdata(tmp_path / "both.txt", *made_up(currents=both)))
    assert settling(transient, 1.656, 1.944, 1.944).up_charge_fc == pytest.approx(20.0, rel=0.01)


def test_short_transient_is_an_error(tmp_path):
    time, vectors = made_up()
    path = write_wrdata(tmp_path / "transient.txt", time[:9], [vector[:9] for vector in vectors])
    with pytest.raises(ThoramError, match="9 time points, too few"):
        read_transient(path)


def test_transient_time_must_rise(tmp_path):
    time, vectors = made_up()
    time = time.copy()
    time[[100, 101]] = time[[101, 100]]
    path = write_wrdata(tmp_path / "transient.txt", time, vectors)
    with pytest.raises(ThoramError, match="time does not rise"):
        read_transient(path)


# post script

def levels_environment(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    for rail, level in zip(colswitch.RAILS, LEVELS):
        environment[f"SIGNOFF_{rail}"] = f"{level:g}"
    return environment


def post(environment):
    return subprocess.run([sys.executable, "benches/switch.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.fixture
def run_folder(tmp_path):
    """The recorded operating points and end values with a made-up transient between the
    recorded levels of V1 and V4."""
    folder = tmp_path / "run"
    shutil.copytree(RECORDED, folder)
    low, high = (read_point(RECORDED / f"dc{index}.txt").vddc for index in (1, 4))
    write_wrdata(folder / "transient.txt", *made_up(low=low, high=high))
    return folder


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}


def test_post_prints_the_figures(run_folder):
    result = post(levels_environment(run_folder))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    low, high = (read_point(RECORDED / f"dc{index}.txt").vddc for index in (1, 4))
    assert found["level_error_mv"] == 0.108
    assert found["rail_leak_pa"] == 1.803
    assert found["settle_ns"] == pytest.approx(hand_settle(TAU_DOWN, high - low) * 1e9, rel=0.01)
    assert found["step_mv"] == pytest.approx((high - low) * 1000, abs=1e-3)


def test_post_without_run_folder_exits_2():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = post(environment)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_post_without_v1_is_an_error(run_folder):
    environment = levels_environment(run_folder)
    del environment["SIGNOFF_V1"]
    result = post(environment)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_V1 is not set" in result.stderr


@pytest.mark.parametrize("text", ["1.656 V", "", "nan", "inf"])
def test_post_with_garbled_v1_is_an_error(text, run_folder):
    environment = levels_environment(run_folder)
    environment["SIGNOFF_V1"] = text
    result = post(environment)
    assert result.returncode == 1, result.stdout
    assert result.stdout == ""
    assert "SIGNOFF_V1" in result.stderr


def drop_last_token(text):
    return " ".join(text.split()[:-1]) + "\n"


def put_nan(text):
    return " ".join(text.split()[:-1] + ["nan"]) + "\n"


DAMAGE = {
    "missing": (None, "dc2.txt not found"),
    "truncated": (lambda text: text.rstrip("\n"), "truncated"),
    "nan": (put_nan, "nan in the data"),
    "row_short": (drop_last_token, "wrdata writes x y pairs"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_post_with_damaged_operating_point_is_an_error(damage, run_folder):
    change, message = DAMAGE[damage]
    path = run_folder / "dc2.txt"
    if change is None:
        path.unlink()
    else:
        text = path.read_text()
        assert change(text) != text
        path.write_text(change(text))
    result = post(levels_environment(run_folder))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_post_with_an_undecided_cell_is_an_error(run_folder):
    storage = [(UNDECIDED, UNDECIDED) if row == 13 else pair
               for row, pair in enumerate(held(SAGGED))]
    write_point(run_folder / "dc3.txt", SAGGED, (1e-13, 1e-13, -3e-10, -1e-12), storage)
    result = post(levels_environment(run_folder))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "V3 selected: cell 13 does not hold its 0" in result.stderr


@pytest.mark.parametrize("damage", ["few_points", "time_falls", "end_differs"])
def test_post_with_damaged_transient_is_an_error(damage, run_folder):
    if damage == "end_differs":
        text = (run_folder / "end.txt").read_text()
        tokens = text.split()
        tokens[-1] = f"{float(tokens[-1]) + 1e-3:.10e}"
        (run_folder / "end.txt").write_text(text + " ".join(tokens) + "\n")
        message = "differ from row to row"
    else:
        time, vectors = made_up()
        if damage == "few_points":
            time, vectors = time[:9], [vector[:9] for vector in vectors]
            message = "too few"
        else:
            time = time[::-1].copy()
            message = "does not rise"
        write_wrdata(run_folder / "transient.txt", time, vectors)
    result = post(levels_environment(run_folder))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


# ngspice

def tt_params():
    limits = tomllib.loads((ROOT / "signoff" / "colswitch.limits.toml").read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    return {"vdd": corner["vdd"], **corner["params"]}


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    """The committed deck, and its operating points without the .nodeset lines, at tt on the
    committed schematic netlists, two ngspice runs at a time."""
    folder = tmp_path_factory.mktemp("switch")
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "netlist" / f"{name}.spice").read_text()
                             for name in ("thoram_bitcell", colswitch.CELL, colswitch.COLUMN)))
    text = DECK.read_text()
    points_only = text[:text.index("alterparam sel = 1\nreset\ntran")] + ".endc\n.end\n"
    bare = folder / "bare.sp"
    bare.write_text("".join(line + "\n" for line in points_only.splitlines()
                            if not line.startswith(".nodeset")))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, deck, cells, "tt", tt_params(), runs=folder)
                   for name, deck in (("bench", DECK), ("bare", bare))}
        return {name: future.result() for name, future in futures.items()}


def test_bench_run_passes_the_post(tt_runs):
    params = tt_params()
    environment = dict(os.environ, SIGNOFF_DIR=str(tt_runs["bench"]))
    environment.update({f"SIGNOFF_{rail}": str(params[rail.lower()]) for rail in colswitch.RAILS})
    result = post(environment)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    print(result.stdout)
    assert found["level_error_mv"] < 1.0
    assert found["step_mv"] == pytest.approx((params["v4"] - params["v1"]) * 1000, abs=1.0)
    assert 0 < found["settle_ns"] < switchbench.PERIOD_NS


def test_without_nodesets_the_cells_settle_undecided(tt_runs):
    point = read_point(tt_runs["bare"] / "dc1.txt")
    q, qb = point.storage[0]
    print(f"VDDC {point.vddc:.3f} V, cell 0 Q {q:.3f} V, QB {qb:.3f} V")
    with pytest.raises(ThoramError, match="V1 selected: cell 0 does not hold its 1"):
        require_held(point.storage, point.vddc, "V1 selected")
