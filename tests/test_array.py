import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thoram import ThoramError, array
from thoram import column as bench

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
# print step of the bench in ps
GRID = 100
COLUMNS = 4
SPLIT = 0.5
SCHEDULE = array.operations(COLUMNS)
READS = array.reads(SCHEDULE)

# the read the clean run builds with the least split
LEAST = (41, 2)
LEAST_SPLIT = 0.42


# synthetic runs

def read_cycles(row, inverse):
    return [cycle for cycle, operation in enumerate(SCHEDULE)
            if operation.kind == "read" and operation.row == row and cycle // 32 == inverse]


def ramp(time, corners):
    """Piecewise linear curve through (ps, V) corners, level before the first and after the last."""
    times, levels = zip(*corners)
    return np.interp(time, times, levels)


def synthetic(splits=None, flipped=(), undecided=(), swapped=(), silent=()):
    """Time in s and the 33 vectors of a clean 4-column run, in wrdata order.

    Every read splits its bitlines linearly from the wordline's 50% point by SPLIT, or its
    entry of splits (keyed by cycle and column), SPLIT_DELAY later. flipped, undecided and
    swapped hold (cycle, column) reads whose sense outputs give the other value, whose sense
    outputs both sit at half the supply, or whose bitlines split the wrong way. silent holds
    read cycles whose wordline stays low.
    """
    splits = {LEAST: LEAST_SPLIT} if splits is None else splits
    time = np.arange(0, array.stop_time(SCHEDULE) + GRID, GRID)
    wordlines = {row: np.zeros(len(time)) for row in range(array.ROWS)}
    lines = {name: np.full(len(time), VDD) for column in range(COLUMNS)
             for name in (f"bl{column}", f"blb{column}", f"sense_p{column}", f"sense_n{column}")}

    for cycle, operation in enumerate(SCHEDULE):
        start = array.cycle_start(cycle)
        inside = (time >= start) & (time < start + bench.PERIOD)
        stretch = time[inside]
        off = bench.WRITE_WORDLINE_OFF if operation.kind == "write" else bench.READ_WORDLINE_OFF
        if cycle not in silent:
            wordlines[operation.row][inside] = ramp(stretch - start, [
                (bench.WORDLINE_ON, 0), (bench.WORDLINE_ON + bench.EDGE, VDD),
                (off, VDD), (off + bench.EDGE, 0)])

        for column, bit in enumerate(operation.values):
            # a write pulls the bitline of its value low until the precharge returns
            if operation.kind == "write":
                low = lines[f"bl{column}" if bit == 0 else f"blb{column}"]
                low[inside] = ramp(stretch - start, [
                    (bench.WRITE_ON, VDD), (bench.WRITE_ON + bench.EDGE, 0),
                    (bench.PRECHARGE_ON, 0), (bench.PRECHARGE_ON + bench.EDGE, VDD)])
                continue

            # read bitlines, the 0 side falling from the wordline's 50% point
            rise = bench.WORDLINE_ON + bench.EDGE / 2
            split = splits.get((cycle, column), SPLIT)
            end = VDD - split * (bench.SENSE_ON - rise) / bench.SPLIT_DELAY
            falling = "blb" if bit else "bl"
            if (cycle, column) in swapped:
                falling = "bl" if bit else "blb"
            lines[f"{falling}{column}"][inside] = ramp(stretch - start, [
                (rise, VDD), (bench.SENSE_ON, end),
                (bench.PRECHARGE_ON, end), (bench.PRECHARGE_ON + bench.EDGE, VDD)])

            # sense outputs, both high until enabled, the 0 side low around the sample
            sensed = 1 - bit if (cycle, column) in flipped else bit
            level = 0.0
            names = ["sense_n" if sensed else "sense_p"]
            if (cycle, column) in undecided:
                level, names = VDD / 2, ["sense_p", "sense_n"]
            for name in names:
                lines[f"{name}{column}"][inside] = ramp(stretch - start, [
                    (bench.SENSE_ON, VDD), (bench.SENSE_ON + bench.EDGE, level),
                    (bench.SENSE_OFF, level), (bench.SENSE_OFF + bench.EDGE, VDD)])

    vectors = [*wordlines.values()]
    for column in range(COLUMNS):
        vectors += [lines[f"{name}{column}"] for name in ("bl", "blb", "sense_p", "sense_n")]
    vectors.append(np.full(len(time), VDD))
    return time * 1e-12, vectors


def wrdata(time, vectors):
    """Text as ngspice's wrdata writes it: the time before every vector, a row a line."""
    table = np.column_stack([values for vector in vectors for values in (time, vector)])
    rows = [" ".join(f"{value:.9e}" for value in row) for row in table.tolist()]
    return "\n".join(rows) + "\n"


def write(path, *args, **kwargs):
    path.write_text(wrdata(*synthetic(*args, **kwargs)))
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return write(tmp_path_factory.mktemp("clean") / array.DATA)


def where(cycle, column):
    return f"row {SCHEDULE[cycle].row}, column {column}, cycle {cycle}"


# clean run

def test_clean_run_reads_every_value(clean):
    result = array.figures(clean, COLUMNS)
    assert result.errors == 0
    assert result.checks == COLUMNS * array.ROWS * 2 == 128
    assert result.least_split == pytest.approx(LEAST_SPLIT, abs=1e-6)
    assert result.where == where(*LEAST)
    assert [read for read, _, _ in result.results] == READS
    assert all(sensed == read.value for read, sensed, _ in result.results)


def test_synthetic_file_has_the_size_of_a_real_run(clean):
    time, vectors = array.read_data(clean, COLUMNS)
    # the print step of the deck
    assert GRID == int(array.STEP.rstrip('p'))
    assert len(time) == array.stop_time(array.operations(COLUMNS)) // GRID + 1
    assert len(vectors) == array.ROWS + 4 * COLUMNS + 1


@pytest.mark.parametrize("columns", [4, 16])
def test_vectors_are_read_in_the_order_the_deck_writes_them(tmp_path, columns):
    probes = array.probes(columns)
    time = np.array([0.0, 50e-12, 100e-12])
    path = tmp_path / array.DATA
    path.write_text(wrdata(time, [np.full(3, float(index)) for index in range(len(probes))]))
    _, vectors = array.read_data(path, columns)
    assert [probe[2:-1] for probe in probes] == list(vectors)
    assert [vector[0] for vector in vectors.values()] == list(range(len(probes)))


# wrong reads

@pytest.mark.parametrize("row", [0, array.ROWS - 1])
@pytest.mark.parametrize("inverse", [0, 1])
def test_a_wrong_bit_is_one_error(tmp_path, row, inverse):
    cycle, = read_cycles(row, inverse)
    result = array.figures(write(tmp_path / array.DATA, flipped={(cycle, 3)}), COLUMNS)
    assert result.errors == 1
    wrong = [read for read, sensed, _ in result.results if sensed != read.value]
    assert [(read.cycle, read.row, read.column) for read in wrong] == [(cycle, row, 3)]


def test_an_undecided_sense_amplifier_is_an_error(tmp_path):
    cycle, = read_cycles(6, 1)
    result = array.figures(write(tmp_path / array.DATA, undecided={(cycle, 1)}), COLUMNS)
    assert result.errors == 1
    assert [sensed for read, sensed, _ in result.results
            if (read.cycle, read.column) == (cycle, 1)] == [None]


# least split

@pytest.mark.parametrize("order", [(0.30, 0.32), (0.32, 0.30)], ids=["least-first", "least-last"])
def test_least_split_is_the_smaller_read(tmp_path, order):
    first, last = (READS[0].cycle, 0), (READS[-1].cycle, 3)
    splits = dict(zip([first, last], order))
    result = array.figures(write(tmp_path / array.DATA, splits=splits), COLUMNS)
    assert result.least_split == pytest.approx(0.30, abs=1e-6)
    assert result.where == where(*(first if order[0] < order[1] else last))


def test_a_split_the_wrong_way_is_negative(tmp_path):
    cycle, = read_cycles(9, 0)
    result = array.figures(write(tmp_path / array.DATA, swapped={(cycle, 2)}), COLUMNS)
    assert result.least_split == pytest.approx(-SPLIT, abs=1e-6)
    assert result.where == where(cycle, 2)


# reads never sampled

@pytest.mark.parametrize("end, reason", [
    (READS[-1].sample - GRID, "before the last read.s sample"),
    (array.cycle_start(READS[-1].cycle) - GRID, "before the last read"),
], ids=["before-the-sample", "before-the-cycle"])
def test_data_ending_before_the_last_read_is_refused(tmp_path, end, reason):
    time, vectors = synthetic()
    kept = time <= end * 1e-12
    path = tmp_path / array.DATA
    path.write_text(wrdata(time[kept], [vector[kept] for vector in vectors]))
    with pytest.raises(ThoramError, match=reason):
        array.figures(path, COLUMNS)


def test_a_wordline_that_never_rises_is_refused(tmp_path):
    cycle, = read_cycles(7, 0)
    with pytest.raises(ThoramError, match="rises through half the supply 0 times"):
        array.figures(write(tmp_path / array.DATA, silent={cycle}), COLUMNS)


# broken files

def damaged(text, damage):
    lines = text.split("\n")
    if damage == "garbled":
        tokens = lines[200].split()
        tokens[7] = "1.8e+0x"
        lines[200] = " ".join(tokens)
        return "\n".join(lines)
    if damage == "truncated":
        return text[:len(text) - len(lines[-2]) // 2 - 1]
    if damage == "vector-missing":
        return "\n".join(" ".join(line.split()[:-2]) for line in lines[:-1]) + "\n"
    if damage == "time-falls":
        lines[300], lines[301] = lines[301], lines[300]
        return "\n".join(lines)
    raise ValueError(damage)


@pytest.mark.parametrize("damage, reason", [
    ("garbled", "is not a number"),
    ("truncated", "no newline after the last row"),
    ("vector-missing", "32 vectors"),
    ("time-falls", "time does not rise"),
])
def test_a_broken_file_is_refused(tmp_path, clean, damage, reason):
    path = tmp_path / array.DATA
    path.write_text(damaged(clean.read_text(), damage))
    with pytest.raises(ThoramError, match=reason):
        array.figures(path, COLUMNS)


# post script

def post(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/array.py", *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_the_figures(clean):
    result = post(clean.parent, "4")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["pattern_errors = 0", "pattern_checks = 128",
                                          "least_split_mv = 420.00"]


@pytest.mark.parametrize("args", [["5"], [], ["four"], ["4", "16"]], ids=["5", "none", "word", "two"])
def test_post_refuses_a_wrong_column_count(clean, args):
    result = post(clean.parent, *args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "column count" in result.stderr


def test_post_refuses_a_garbled_file(tmp_path, clean):
    (tmp_path / array.DATA).write_text(damaged(clean.read_text(), "garbled"))
    result = post(tmp_path, "4")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "is not a number" in result.stderr


# schedule

@pytest.mark.parametrize("columns", [4, 16])
def test_schedule_writes_and_reads_both_checkerboards(columns):
    schedule = array.operations(columns)
    assert len(schedule) == 64
    assert [operation.kind for operation in schedule] == ["write", "read"] * 32
    for write_operation, read_operation in zip(schedule[::2], schedule[1::2]):
        assert write_operation.row == read_operation.row
        assert write_operation.values == read_operation.values

    boards = []
    for half in (schedule[:32], schedule[32:]):
        board = {operation.row: operation.values for operation in half if operation.kind == "write"}
        grid = np.array([board[row] for row in range(array.ROWS)])
        assert grid.shape == (array.ROWS, columns)
        assert np.all(grid[:, 1:] != grid[:, :-1])
        assert np.all(grid[1:, :] != grid[:-1, :])
        boards.append(grid)
    assert np.all(boards[0] != boards[1])

    reads = array.reads(schedule)
    assert len(reads) == 2 * array.ROWS * columns
    assert {(read.row, read.column, read.value) for read in reads} == {
        (row, column, bit) for row in range(array.ROWS) for column in range(columns) for bit in (0, 1)}
    assert all(read.sample == array.cycle_start(read.cycle) + bench.SAMPLE for read in reads)


def test_columns_take_their_rails_in_turn():
    assert [array.level_of(column) for column in range(16)] == [f"V{1 + column % 4}"
                                                               for column in range(16)]


# decks

def test_committed_decks_are_up_to_date():
    result = subprocess.run([sys.executable, "-m", "thoram.array", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_check_fails_on_a_changed_deck(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    monkeypatch.setattr(array, "deck_path", lambda name: tmp_path / "benches" / f"{name}.sp")
    assert array.main(["--check"]) == 0

    deck = tmp_path / "benches" / "trimmed.sp"
    deck.write_text(deck.read_text().replace("Vvdd vdd 0 {vdd}", "Vvdd vdd 0 1.8", 1))
    assert array.main(["--check"]) == 1
    assert "trimmed.sp is out of date" in capsys.readouterr().err


# the least split against the column bench's

@pytest.mark.parametrize("ratio, agrees", [(0.751, True), (0.749, False), (1.249, True),
                                           (1.251, False), (-1.0, False), (0.5, False)])
def test_split_agrees_just_inside_and_past(ratio, agrees):
    assert array.split_agrees(1887.84 * ratio, 1887.84) is agrees


def test_split_agreement_needs_a_column_split():
    with pytest.raises(ThoramError, match="not positive"):
        array.split_agrees(1600.0, 0.0)


@pytest.mark.parametrize("name", sorted(array.ARRAYS))
def test_no_node_of_the_array_is_named_like_a_corner_parameter(name):
    # ngspice took such a node for the parameter in the long instance line (review case A-1)
    parameters = {"vdd", "v1", "v2", "v3", "v4"}
    line = next(line for line in array.deck(name).splitlines() if line.startswith("Xarray "))
    assert not parameters & set(line.split()[1:-1])
