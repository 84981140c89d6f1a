import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from thoram import ThoramError, column
from thoram.measure import read_wrdata
from thoram.ngspice import run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
GRID = 50e-12


# ideal column data

def ideal_data(path, splits=(0.6, 0.6), wrong=None, undecided=None, cut=None):
    """wrdata file of a column that reads every value as written.

    The split reads develop their bitline difference linearly from the 50% point of
    WL15, so that each reaches its entry of splits exactly SPLIT_DELAY later. wrong and
    undecided are cycles whose sense outputs give the other value or stay high, and cut
    is a time after which the data ends.
    """
    schedule = column.operations()
    time = np.arange(0, column.stop_time(schedule) * 1e-12 + GRID / 2, GRID)
    corners = np.array(column.waveforms(schedule)["wl15"], dtype=float)
    wl15 = VDD * np.interp(time, corners[:, 0] * 1e-12, corners[:, 1])
    bl, blb = np.full_like(time, VDD), np.full_like(time, VDD)
    sense_p, sense_n = np.full_like(time, VDD), np.full_like(time, VDD)

    split_values = iter(splits)
    for read in column.reads(schedule):
        start = column.cycle_start(read.cycle) * 1e-12
        if read.kind == "split":
            rise = start + (column.WORDLINE_ON + column.EDGE / 2) * 1e-12
            rate = next(split_values) / (column.SPLIT_DELAY * 1e-12)
            inside = (time >= rise) & (time < start + column.PRECHARGE_ON * 1e-12)
            falling = blb if read.value else bl
            falling[inside] = VDD - rate * (time[inside] - rise)

        sensed = 1 - read.value if read.cycle == wrong else read.value
        inside = ((time >= start + (column.SENSE_ON + column.EDGE) * 1e-12)
                  & (time < start + column.SENSE_OFF * 1e-12))
        if read.cycle != undecided:
            (sense_n if sensed else sense_p)[inside] = 0.0

    vectors = [bl, blb, sense_p, sense_n, wl15, np.full_like(time, VDD)]
    table = np.column_stack([values for vector in vectors for values in (time, vector)])
    if cut is not None:
        table = table[time < cut]
    np.savetxt(path, table, fmt="%.9e")
    return path


def pattern_cycles():
    return [read.cycle for read in column.reads(column.operations()) if read.kind == "read"]


def test_ideal_column_reads_clean(tmp_path):
    result = column.figures(ideal_data(tmp_path / "column.txt"))
    assert result.errors == 0
    assert result.checks == 32
    assert result.split == pytest.approx(0.6, abs=1e-6)


def test_schedule_reads_every_cell_with_both_values():
    reads = [(read.cell, read.value) for read in column.reads(column.operations())
             if read.kind == "read"]
    assert sorted(reads) == sorted((cell, value) for cell in range(16) for value in (0, 1))


def test_split_reads_hold_the_other_value_in_every_other_cell():
    stored = {}
    for operation in column.operations():
        if operation.kind == "write":
            stored[operation.cell] = operation.value
        elif operation.kind == "split":
            assert operation.cell == 15
            assert stored[15] == operation.value
            assert all(stored[cell] == 1 - operation.value for cell in range(15))


@pytest.mark.parametrize("index", [0, 15, 31])
def test_one_wrong_read_counts_once(tmp_path, index):
    path = ideal_data(tmp_path / "column.txt", wrong=pattern_cycles()[index])
    result = column.figures(path)
    assert result.errors == 1
    assert result.checks == 32


def test_read_cut_from_the_data_is_an_error(tmp_path):
    last = column.reads(column.operations())[-2]
    cut = (last.sample - 500) * 1e-12
    path = ideal_data(tmp_path / "column.txt", cut=cut)
    with pytest.raises(ThoramError, match="outside the data"):
        column.figures(path)


def test_undecided_sense_output_is_a_wrong_read(tmp_path):
    path = ideal_data(tmp_path / "column.txt", undecided=pattern_cycles()[5])
    result = column.figures(path)
    assert (result.errors, result.checks) == (1, 32)


def test_garbled_and_missing_files_are_errors(tmp_path):
    path = ideal_data(tmp_path / "column.txt")
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ThoramError, match="not a number"):
        column.figures(path)
    with pytest.raises(ThoramError, match="not found"):
        column.figures(tmp_path / "none.txt")


def test_wrong_vector_count_is_an_error(tmp_path):
    path = tmp_path / "column.txt"
    table = read_wrdata(ideal_data(path))
    np.savetxt(path, table[:, :10], fmt="%.9e")
    with pytest.raises(ThoramError, match="vectors"):
        column.figures(path)


@pytest.mark.parametrize("splits", [(0.42, 0.17), (0.17, 0.42)])
def test_split_is_the_smaller_read_in_both_orders(tmp_path, splits):
    result = column.figures(ideal_data(tmp_path / "column.txt", splits=splits))
    assert result.split == pytest.approx(0.17, abs=1e-6)


def test_split_against_the_value_read_is_negative(tmp_path):
    result = column.figures(ideal_data(tmp_path / "column.txt", splits=(0.3, -0.2)))
    assert result.split == pytest.approx(-0.2, abs=1e-6)


# post script

def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/column.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    ideal_data(tmp_path / "column.txt", splits=(0.25, 0.5), wrong=pattern_cycles()[3])
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["split_mv = 250.00", "pattern_errors = 1",
                                          "pattern_checks = 32"]


@pytest.mark.parametrize("damage", ["cut", "missing"])
def test_post_fails_without_figures(tmp_path, damage):
    if damage == "cut":
        ideal_data(tmp_path / "column.txt", cut=100e-9)
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "column.py:" in result.stderr


# deck

def test_committed_deck_matches_the_schedule():
    assert (ROOT / "benches" / "column.sp").read_text() == column.deck()


def test_check_fails_on_a_changed_deck(tmp_path):
    copy = tmp_path / "column.sp"
    copy.write_text(column.deck().replace("W=2 L=0.15", "W=1 L=0.15", 1))
    result = subprocess.run([sys.executable, "-m", "thoram.column", "--check", "--deck", str(copy)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "out of date" in result.stderr


def test_deck_rules():
    text = column.deck()
    assert text.startswith("* thoram_column16")
    assert "xcol." not in text.lower()
    assert not re.search(r"^\s*\.(lib|include|inc|subckt)\b", text, re.IGNORECASE | re.MULTILINE)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    for fields in devices:
        assert not any(field.lower().startswith("m=") for field in fields), fields
    periphery = [fields for fields in devices if fields[0] != "Xcol"]
    assert len(periphery) == 16
    for fields in periphery:
        widths = [float(field[2:]) for field in fields if field.startswith("W=")]
        assert len(widths) == 1 and widths[0] >= 0.42, fields


# hand calculation

DELAY = column.SPLIT_DELAY * 1e-12
TOLERANCE = 0.20
EXTRACTED = ROOT / "build" / "extracted" / "thoram_column16.spice"


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """Bench, read current and bitline capacitance at tt, three ngspice runs at a time.

    The column is extracted afresh by `signoff extract` from the GDS that `make views`
    drew, so neither a stale extraction nor the schematic stands in for it. The read
    current comes from the schematic cell, because extraction adds only capacitors.
    """
    cell = ROOT / "netlist" / "thoram_bitcell.spice"
    EXTRACTED.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", "signoff/bitcell.toml", "thoram_column16"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and EXTRACTED.is_file(), (
        "signoff extract of thoram_column16 failed (run `make views` first):\n"
        + done.stdout + done.stderr)
    netlist, source = EXTRACTED, "extracted"

    params = {"vdd": VDD, "vddc": 1.8}
    jobs = {"bench": (ROOT / "benches" / "column.sp", netlist),
            "current": (CASES / "column_read_current.sp", cell),
            "capacitance": (CASES / "column_capacitance.sp", netlist)}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(run, deck, path, "tt", params)
                   for name, (deck, path) in jobs.items()}
        folders = {name: future.result() for name, future in futures.items()}

    split = column.figures(folders["bench"] / column.DATA).split

    current, lead = read_wrdata(folders["current"] / "read_current.txt")[0, 1::2]
    assert lead > 0.9, f"the read-current cell does not hold 0 on Q (QB - Q = {lead:.3f} V)"

    table = read_wrdata(folders["capacitance"] / "capacitance.txt")
    time, charge, bitline = table[:, 0], table[:, 1], table[:, 3]
    low, high = np.interp([1e-9, 3e-9], time, charge), np.interp([1e-9, 3e-9], time, bitline)
    capacitance = (low[1] - low[0]) / (high[1] - high[0])
    return source, split, current, capacitance


def test_split_matches_hand_calculation(hand):
    source, split, current, capacitance = hand
    estimate = current * DELAY / capacitance
    print(f"{source} column: split {split * 1e3:.1f} mV, I {current * 1e6:.2f} uA, "
          f"C {capacitance * 1e15:.3f} fF, I t / C {estimate * 1e3:.1f} mV")
    assert split == pytest.approx(estimate, rel=TOLERANCE), (
        f"{source} column: split {split * 1e3:.1f} mV against I t / C = "
        f"{current * 1e6:.2f} uA x {DELAY * 1e9:g} ns / {capacitance * 1e15:.3f} fF "
        f"= {estimate * 1e3:.1f} mV")
