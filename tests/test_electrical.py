import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from thoram import ThoramError, electrical
from thoram.measure import read_wrdata
from thoram.ngspice import run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RESULT = ROOT / electrical.OUT
# runs of benches/hold.sp at fs on the extracted cell, recorded by `make electrical` at
# 1 mV under, at and 1 mV over the retention voltage of fs in doc/electrical.csv
RECORDED = {level: CASES / "electrical" / f"hold_fs_{level}mV" for level in (363, 364, 365)}


def threshold(least):
    return lambda level: 0.01 if level >= least else -0.01


# bisection

@pytest.mark.parametrize("least", [electrical.LOW + 1, 110, 217, electrical.HIGH])
def test_bisection_finds_the_least_level(least):
    found, trail = electrical.bisect(threshold(least))
    assert found == least
    tried = dict(trail)
    assert tried[least - 1] <= 0 < tried[least] and tried[least + 1] > 0
    assert len(trail) <= 2 + electrical.STEPS + 1
    assert len(tried) == len(trail)


def test_bisection_runs_a_fixed_count():
    counts = set()
    for least in range(electrical.LOW + 1, electrical.HIGH + 1):
        calls = []
        found, _ = electrical.bisect(lambda level: calls.append(level) or threshold(least)(level))
        assert found == least
        counts.add(len(calls))
    assert max(counts) <= 2 + electrical.STEPS + 1


def test_zero_is_not_above_zero():
    found, trail = electrical.bisect(lambda level: 0.0 if level < 150 else 1e-6)
    assert found == 150 and dict(trail)[149] == 0.0


@pytest.mark.parametrize("snm_at, message", [
    (threshold(electrical.LOW), "below the search range"),
    (threshold(electrical.HIGH + 1), "above the search range"),
    # 101 mV is the one level that the halvings toward 100 mV never try
    (lambda level: 0.01 if level >= 100 and level != 101 else -0.01, "not at 101 mV"),
    (lambda level: math.nan, "is nan"),
], ids=["below", "above", "not-monotonic", "nan"])
def test_bisection_refuses_an_open_bracket(snm_at, message):
    with pytest.raises(ThoramError, match=message):
        electrical.bisect(snm_at)


def test_bisection_refuses_a_bracket_it_cannot_close():
    with pytest.raises(ThoramError, match="does not close"):
        electrical.bisect(threshold(150), low=50, high=500, steps=9)


def test_retention_figures_need_both_neighbours():
    figures = electrical.retention_figures(150, ((149, -0.002), (150, 1e-4), (151, 2e-4)))
    assert figures == {"retention": 150, "hold_snm_under": -2.0, "hold_snm_at": 0.1,
                       "hold_snm_over": 0.2}
    with pytest.raises(ThoramError, match="never ran 151 mV"):
        electrical.retention_figures(150, ((149, -0.002), (150, 1e-4)))


# recorded hold runs

def test_recorded_runs_turn_positive_at_the_retention_voltage():
    least = electrical.load(RESULT).figures["fs", "retention"]
    assert sorted(RECORDED) == [least - 1, least, least + 1]
    snm = {level: electrical.hold_snm(folder) for level, folder in RECORDED.items()}
    assert snm[least - 1] <= 0 < snm[least] and snm[least + 1] > 0


def test_garbled_hold_run_is_refused(tmp_path):
    for name in ("forced_q.txt", "forced_qb.txt"):
        (tmp_path / name).write_text((RECORDED[364] / name).read_text())
    lines = (tmp_path / "forced_qb.txt").read_text().splitlines(keepends=True)
    (tmp_path / "forced_qb.txt").write_text("".join(lines[:-1]) + lines[-1][:20])
    with pytest.raises(ThoramError, match="truncated"):
        electrical.hold_snm(tmp_path)
    (tmp_path / "forced_qb.txt").unlink()
    with pytest.raises(ThoramError, match="not found"):
        electrical.hold_snm(tmp_path)


# capacitance

def ramp_data(path, capacitance, swing=electrical.STEP, stop=4e-9, vectors=4):
    """wrdata file of a column run whose BL has the given capacitance."""
    time = np.linspace(0, stop, 401)
    voltage = 1.8 + swing * (np.clip((time - 1e-9) / 1e-9, 0, 1) - 0.5)
    charge = capacitance * (voltage - voltage[0])
    written = [charge, np.zeros_like(time), voltage, np.full_like(time, 1.8)][:vectors]
    np.savetxt(path, np.column_stack([values for vector in written for values in (time, vector)]),
               fmt="%.9e")
    return path


def test_capacitance_is_charge_over_voltage(tmp_path):
    path = ramp_data(tmp_path / "capacitance.txt", 14e-15)
    line = electrical.COLUMN_LINES["bl"]
    assert electrical.capacitance(path, line, electrical.STEP, 8) == pytest.approx(14e-15, rel=1e-9)


@pytest.mark.parametrize("make, message", [
    (lambda path: ramp_data(path, 14e-15, stop=2.5e-9), "not 1e-09 s to 3e-09 s"),
    (lambda path: ramp_data(path, 14e-15, swing=0.05), "moves 50.000 mV"),
    (lambda path: ramp_data(path, 14e-15, vectors=3), "3 vectors"),
    (lambda path: path.write_text("0 1e-15 0 x\n"), "not a number"),
    (lambda path: None, "not found"),
], ids=["short", "ramp", "vectors", "garbled", "missing"])
def test_bad_capacitance_run_is_refused(tmp_path, make, message):
    path = tmp_path / "capacitance.txt"
    make(path)
    with pytest.raises(ThoramError, match=message):
        electrical.capacitance(path, electrical.COLUMN_LINES["bl"], electrical.STEP, 8)


def test_split_gives_the_line_through_cell_and_column():
    per_cell, periphery = electrical.split(14.0e-15, 0.89e-15)
    assert per_cell == pytest.approx((14.0e-15 - 0.89e-15) / 15)
    assert 16 * per_cell + periphery == pytest.approx(14.0e-15)
    assert 1 * per_cell + periphery == pytest.approx(0.89e-15)
    with pytest.raises(ThoramError, match="no slope"):
        electrical.split(1e-15, 1e-15, cells=1)


# worst corner

@pytest.mark.parametrize("order", [1, -1], ids=["low-first", "high-first"])
def test_worst_is_the_largest(order):
    capacitances = [("sf", 0.8368), ("fs", 0.9100)][::order]
    assert electrical.worst(capacitances) == ("fs", 0.9100)
    levels = [("ff", 91), ("fs", 217)][::order]
    assert electrical.worst(levels) == ("fs", 217)


def test_worst_takes_the_first_on_a_tie():
    assert electrical.worst([("tt", 0.5), ("ss", 0.5)]) == ("tt", 0.5)
    with pytest.raises(ThoramError, match="no corners"):
        electrical.worst([])


# result file

def made_up(tmp_path):
    """Figures of unequal corners and netlists to name, for a file of dumps."""
    figures = {}
    for index, corner in enumerate(electrical.CORNERS):
        figures |= {(corner, "bl_cell"): 0.85 + 0.01 * index, (corner, "blb_cell"): 0.65,
                    (corner, "bl_periphery"): 0.0158, (corner, "blb_periphery"): 0.0405,
                    (corner, "wl_cell"): 2.29, (corner, "retention"): 100 + 20 * index,
                    (corner, "hold_snm_under"): -3.5, (corner, "hold_snm_at"): 0.04,
                    (corner, "hold_snm_over"): 0.2}
    netlists = {}
    for role in electrical.NETLISTS:
        netlists[role] = tmp_path / f"{role}.spice"
        netlists[role].write_text(f"* {role}, extracted by Magic\n")
    return figures, netlists


def test_committed_result_loads():
    found = electrical.load(RESULT)
    assert RESULT.read_text().startswith(electrical.TITLE)
    assert found.corners == electrical.CORNERS
    assert set(found.netlists) == {"cell", "column"}
    for corner in found.corners:
        assert 0.5 < found.figures[corner, "bl_cell"] < 1.5
        assert 50 < found.figures[corner, "retention"] < 400


def test_result_round_trip(tmp_path):
    figures, netlists = made_up(tmp_path)
    path = tmp_path / "electrical.csv"
    path.write_text(electrical.dumps(figures, netlists))
    found = electrical.load(path)
    assert found.figures == pytest.approx(figures)
    assert found.worst("bl_cell") == ("fs", pytest.approx(0.89))
    assert found.worst("retention") == ("fs", 180)
    assert found.netlists["cell"].sha256 == electrical.digest(netlists["cell"])


def made_up_file(tmp_path, change=lambda text: text):
    figures, netlists = made_up(tmp_path)
    path = tmp_path / "electrical.csv"
    path.write_text(change(electrical.dumps(figures, netlists)))
    return path


def replaced(old, new):
    def change(text):
        assert old in text
        return text.replace(old, new, 1)
    return change


def without(start):
    def change(text):
        lines = text.splitlines(keepends=True)
        kept = [line for line in lines if not line.startswith(start)]
        assert len(kept) == len(lines) - 1
        return "".join(kept)
    return change


# the made-up fs has its retention voltage at 180 mV
@pytest.mark.parametrize("change, message", [
    (replaced("# Written", "# Copied"), "not the title"),
    (replaced("# generator: thoram electrical", "# generator: thoram other"),
     "expected '# generator"),
    (replaced("# sha256 column", "# sha256 columns"), "cannot read"),
    (replaced("tt,bl_cell,0.85,", "tt,bl_cell,0.8x5,"), "is not a number"),
    (replaced("tt,bl_cell,0.85,", "tt,bl_cell,nan,0.85,"), "5 fields where the header has 4"),
    (replaced("tt,wl_cell,2.29,", "tt,wl_cell,inf,"), "is not finite"),
    (replaced("\ntt,wl_cell,", "\ntt,wire_cell,"), "figure 'wire_cell'"),
    (replaced("\nfs,retention,", "\nss,retention,"), "repeats retention at ss"),
    (replaced("\nsf,bl_cell,", "\nlh,bl_cell,"), "corner 'lh'"),
    (replaced(",fF\n", ",pF\n"), "bl_cell is in 'pF'"),
    (replaced("fs,retention,180,", "fs,retention,40,"), "not a whole mV above 50"),
    (replaced("fs,retention,180,", "fs,retention,180.5,"), "not a whole mV"),
    (replaced("fs,hold_snm_at,0.04,", "fs,hold_snm_at,0,"), "not where it turns positive"),
    (replaced("fs,hold_snm_under,-3.5,", "fs,hold_snm_under,0.01,"), "not where it turns positive"),
    (without("ff,wl_cell,"), "no line for wl_cell at ff"),
    (without("# sha256 cell"), "not tied to the cell netlist"),
], ids=["title", "generator", "netlist", "garbled", "fields", "infinite", "figure", "repeat",
        "corner", "unit", "outside", "half-mV", "snm-at", "snm-under", "missing-line",
        "missing-netlist"])
def test_bad_result_is_refused(tmp_path, change, message):
    with pytest.raises(ThoramError, match=message):
        electrical.load(made_up_file(tmp_path, change))


def test_missing_result_is_refused(tmp_path):
    with pytest.raises(ThoramError, match="not found, `make electrical` writes them"):
        electrical.load(tmp_path / "electrical.csv")


def test_schematic_netlist_is_refused(tmp_path):
    with pytest.raises(ThoramError, match="not begin as an extracted netlist"):
        electrical.measure(ROOT / "netlist" / "thoram_bitcell.spice",
                           ROOT / "netlist" / "thoram_column16.spice", tmp_path / "runs")


# hand calculation

def junction(coefficient, size, built_in, grading, reverse=1.8):
    return coefficient * size * (1 + reverse / built_in) ** -grading


def test_bitline_capacitance_matches_the_kit():
    # A bitline carries the wire and, for each cell, the drain of a pass gate that is off
    # (WL 0 V) with the drain at 1.8 V over the p-well at 0 V.
    #
    # Pass gate X0 of the extracted cell: W 0.42 um, L 0.15 um, drain on BL with AD 0.1113 um2
    # and PD 1.37 um. The tt values of bin nshort_model.48 of sky130_fd_pr__nfet_01v8 (W 0.42
    # to 0.55 um, L 0.15 to 0.18 um), in libs.tech/combined/continuous/models_fet.spice and
    # parameters_fet_tt.spice, with the drain taking the source values:
    #   bottom     cjs    1.35e-3 F/m2  pbs    0.729 V  mjs    0.44
    #   sidewall   cjsws  3.674e-11 F/m pbsws  0.2 V    mjsws  9e-4
    #   gate edge  cjswgs 2.382e-10 F/m pbswgs 0.956 V  mjswgs 0.8
    #   overlap    cgdo   2.449e-10 F/m, cf 1.41e-12 F/m, cgdl 0
    # permod 1 counts the gate edge in PD, so the sidewall runs PD - W = 0.95 um.
    #   bottom     1.35e-3 x 0.1113e-12 x (1 + 1.8 / 0.729) ^ -0.44   = 0.0869 fF
    #   sidewall   3.674e-11 x 0.95e-6 x (1 + 1.8 / 0.2) ^ -9e-4       = 0.0348 fF
    #   gate edge  2.382e-10 x 0.42e-6 x (1 + 1.8 / 0.956) ^ -0.8      = 0.0429 fF
    #   overlap    (2.449e-10 + 1.41e-12) x 0.42e-6                     = 0.1035 fF
    #   pass gate  0.2681 fF
    # Wire, from the capacitors on each bitline in the extracted netlists: 9.7202 fF on BL
    # and 6.6295 fF on BLB of thoram_column16 (0.6075 and 0.4143 fF a cell), and 0.6223 fF
    # on BL and 0.4523 fF on BLB of the single cell.
    #   BL per cell   0.6075 + 0.2681 = 0.8756 fF
    #   BLB per cell  0.4143 + 0.2681 = 0.6824 fF
    # The periphery is what the single cell's wire has over a cell of the column, its ends:
    #   BL  0.6223 - 0.6075 = 0.0148 fF, BLB  0.4523 - 0.4143 = 0.0380 fF
    # The wire alone would be 30 percent short, which 5 percent tells apart.
    pass_gate = (junction(1.35e-3, 0.1113e-12, 0.729, 0.44)
                 + junction(3.674e-11, (1.37 - 0.42) * 1e-6, 0.2, 9e-4)
                 + junction(2.382e-10, 0.42e-6, 0.956, 0.8)
                 + (2.449e-10 + 1.41e-12) * 0.42e-6) * 1e15
    assert pass_gate == pytest.approx(0.2681, abs=1e-4)

    found = electrical.load(RESULT).figures
    column = {"bl": 9.72021 / 16, "blb": 6.6295 / 16}
    cell = {"bl": 0.62234, "blb": 0.45226}
    for line in ("bl", "blb"):
        assert found["tt", f"{line}_cell"] == pytest.approx(column[line] + pass_gate, rel=0.05)
        assert found["tt", f"{line}_periphery"] == pytest.approx(cell[line] - column[line],
                                                                  abs=0.005)


# second simulation

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(["signoff", "extract", "signoff/bitcell.toml", "thoram_bitcell",
                           electrical.COLUMN, "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlists = {"cell": folder / "thoram_bitcell.spice",
                "column": folder / f"{electrical.COLUMN}.spice"}
    assert all(path.is_file() for path in netlists.values())
    return netlists


def test_result_is_of_the_current_layout(extracted):
    found = electrical.load(RESULT)
    for role, path in extracted.items():
        assert found.netlists[role].sha256 == electrical.digest(path), role


def test_retention_voltage_matches_the_hold_bench(extracted, tmp_path):
    # The hold bench at the worst corner: a few mV over the retention voltage the SNM is
    # above zero and still small, and below it the cell holds no value.
    found = electrical.load(RESULT)
    corner, least = found.worst("retention")
    over = electrical.hold_snm(electrical.simulate_hold(least + 3, extracted["cell"], corner, tmp_path))
    under = electrical.hold_snm(electrical.simulate_hold(least - 3, extracted["cell"], corner,
                                                         tmp_path))
    assert 0 < over < 0.005, over
    assert under <= 0, under


def test_column_capacitance_matches_the_column_deck(extracted, tmp_path):
    # tests/cases/column_capacitance_bare.sp ramps BL of the bare column by its own deck; its
    # charge over voltage is the 16 cells and the periphery of doc/electrical.csv together
    folder = run(CASES / "column_capacitance_bare.sp", extracted["column"], "tt",
                 {"vdd": 1.8, "vddc": 1.8}, runs=tmp_path)
    table = read_wrdata(folder / "capacitance.txt")
    time, charge, bitline = table[:, 0], table[:, 1], table[:, 3]
    low, high = np.interp([1e-9, 3e-9], time, charge), np.interp([1e-9, 3e-9], time, bitline)
    measured = (low[1] - low[0]) / (high[1] - high[0]) * 1e15
    figures = electrical.load(RESULT).figures
    total = electrical.CELLS * figures["tt", "bl_cell"] + figures["tt", "bl_periphery"]
    assert total == pytest.approx(measured, rel=0.01)
