import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thoram import ThoramError, column
from thoram.study import energy

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "energy"
READ = CASES / "read.txt"
OVER = CASES / "read_over.txt"
UNDER = CASES / "read_under.txt"
RAMP = CASES / "capacitance.txt"
EXTRACTED = ROOT / "build" / "extracted"


# a made-up read

def test_read_case_by_hand():
    read = energy.read_figures(READ)
    assert read.vbl == pytest.approx(0.100, abs=1e-9)
    assert read.blb == pytest.approx(0.0005, abs=1e-9)
    assert read.wordline_ps == pytest.approx(85.0, abs=1e-6)
    assert (read.low_v, read.high_v) == pytest.approx((1.759, 1.86), abs=1e-9)
    assert read.leakage == pytest.approx(0.3e-18, rel=1e-6)
    assert read.dummy_charge == pytest.approx(1.2e-15 + 0.3e-18, rel=1e-9)
    assert read.charge == pytest.approx(1.8e-15, rel=1e-9)
    assert read.whole == pytest.approx(1.8e-15, rel=1e-9)


def test_charge_of_a_triangle_and_a_rectangle():
    time = np.array([0.0, 1e-9, 1.5e-9, 3e-9])
    triangle = np.array([0.0, -4e-6, 0.0, 0.0])
    assert energy.charge(time, triangle, 0.0, 3e-9) == pytest.approx(3e-15, rel=1e-12)
    rectangle = np.full(4, 2e-6)
    assert energy.charge(time, rectangle, 0.5e-9, 2.5e-9) == pytest.approx(-4e-15, rel=1e-12)


def test_charge_window_ends_are_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, -2e-6, 0.0])
    assert energy.charge(time, current, 0.5e-9, 1e-9) == pytest.approx(0.75e-15, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(2e-9, 1e-9), (-1e-9, 1e-9), (0.0, 4e-9)])
def test_charge_window_outside_or_empty_is_an_error(start, stop):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(ThoramError):
        energy.charge(time, np.zeros(4), start, stop)


def test_ramp_case_by_hand():
    assert energy.capacitance(RAMP, 1.74, 1.868) == pytest.approx(18e-15, rel=1e-9)
    assert energy.capacitance(RAMP, 1.45, 1.55) == pytest.approx(16e-15, rel=1e-9)


def test_range_outside_the_ramp_is_an_error():
    with pytest.raises(ThoramError, match="does not hold"):
        energy.capacitance(RAMP, 1.8, 2.0)


# damaged files

def _copy(tmp_path, source):
    path = tmp_path / source.name
    shutil.copy(source, path)
    return path


def _rows(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("#")]


@pytest.mark.parametrize("measure, source", [
    (lambda path: energy.read_figures(path), READ),
    (lambda path: energy.capacitance(path, 1.74, 1.868), RAMP)])
def test_missing_garbled_and_cut_files_are_errors(tmp_path, measure, source):
    with pytest.raises(ThoramError, match="not found"):
        measure(tmp_path / "none.txt")

    garbled = _copy(tmp_path, source)
    text = garbled.read_text()
    row = _rows(garbled)[5]
    garbled.write_text(text.replace(row, row.replace("e", "x", 1)))
    with pytest.raises(ThoramError, match="not a number"):
        measure(garbled)

    cut = _copy(tmp_path, source)
    cut.write_text(cut.read_text()[:-20])
    with pytest.raises(ThoramError, match="truncated"):
        measure(cut)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ThoramError, match="empty"):
        measure(empty)


def test_read_that_ends_early_is_an_error(tmp_path):
    short = _copy(tmp_path, READ)
    lines = short.read_text().splitlines()
    short.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(ThoramError, match="outside the data"):
        energy.read_figures(short)


def test_read_with_a_vector_missing_is_an_error(tmp_path):
    path = tmp_path / "read.txt"
    rows = [line.split()[:6] for line in _rows(READ)]
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    with pytest.raises(ThoramError, match="3 vectors"):
        energy.read_figures(path)


def _edited(tmp_path, vector, change):
    """The read case with one vector changed by change(time, values)."""
    table = np.loadtxt(READ, comments="#")
    index = 2 * energy.READ_VECTORS.index(vector) + 1
    table[:, index] = change(table[:, 0], table[:, index])
    path = tmp_path / "read.txt"
    np.savetxt(path, table, fmt="%.9e")
    return path


def test_bitline_that_does_not_fall_is_an_error(tmp_path):
    path = _edited(tmp_path, "bl", lambda time, bl: np.where(
        (time > 11.3e-9) & (time < 12.2e-9), 1.86, bl))
    with pytest.raises(ThoramError, match="does not fall"):
        energy.read_figures(path)


def test_wordline_still_up_at_the_precharge_is_an_error(tmp_path):
    path = _edited(tmp_path, "wl15", lambda time, wl: np.where(time == 12e-9, 0.1, wl))
    with pytest.raises(ThoramError, match="still at"):
        energy.read_figures(path)


def test_precharge_that_returns_charge_is_an_error(tmp_path):
    path = _edited(tmp_path, "vpre", lambda time, current: -current)
    with pytest.raises(ThoramError, match="does not refill"):
        energy.read_figures(path)


def test_bitline_not_restored_is_an_error(tmp_path):
    path = _edited(tmp_path, "bl", lambda time, bl: np.where(time == 15e-9, 1.79, bl))
    with pytest.raises(ThoramError, match="not restored"):
        energy.read_figures(path)


# wordline widths

def wordline_case(path, lost=20, least=85):
    """Wordline run whose pulses come out lost ps narrower than their inputs, and stay under
    half the supply below least ps, each edge 20 ps at the wordline."""
    time, wordline = [0.0], [0.0]
    for start, width in zip(energy.wordline_starts(), energy.STIMULUS_WIDTHS):
        top = energy.VDD if width >= least else 0.4 * energy.VDD
        out = max(width - lost, 1)
        rise = start + 100
        time += [rise - 10, rise + 10, rise + out - 10, rise + out + 10]
        wordline += [0.0, top, top, 0.0]
    time.append(energy.WORDLINE_STOP)
    wordline.append(0.0)
    table = np.column_stack([np.array(time) * 1e-12, wordline])
    np.savetxt(path, table, fmt="%.9e")
    return path


def test_input_width_for_a_sense_time(tmp_path):
    widths = energy.wordline_widths(wordline_case(tmp_path / "wordline.txt"))
    assert widths[0][0] == 85
    assert np.allclose(widths[:, 1], widths[:, 0] - 20)
    assert energy.input_width(widths, 72.5) == pytest.approx(92.5, abs=1e-9)


def test_sense_time_outside_the_wordline_run_is_an_error(tmp_path):
    widths = energy.wordline_widths(wordline_case(tmp_path / "wordline.txt"))
    with pytest.raises(ThoramError, match="outside"):
        energy.input_width(widths, 40)


def test_wordline_lost_after_a_wider_pulse_is_an_error(tmp_path):
    path = wordline_case(tmp_path / "wordline.txt")
    table = np.loadtxt(path)
    start = energy.wordline_starts()[10] * 1e-12
    inside = (table[:, 0] > start) & (table[:, 0] < start + energy.WORDLINE_PERIOD * 1e-12)
    table[inside, 1] *= 0.4
    np.savetxt(path, table, fmt="%.9e")
    with pytest.raises(ThoramError, match="stays under half"):
        energy.wordline_widths(path)


# the result

def test_energies_of_the_hand_case():
    result = energy.figures(READ, RAMP, 85)
    assert result.capacitance_ff == pytest.approx(18.0, rel=1e-9)
    assert result.swing_capacitance_ff == pytest.approx(18.0, rel=1e-9)
    assert result.vbl_mv == pytest.approx(100.0, rel=1e-9)
    assert result.charge_fc == pytest.approx(1.8, rel=1e-9)
    assert result.measured_fj == pytest.approx(3.24, rel=1e-9)
    assert result.formula_fj == pytest.approx(3.24, rel=1e-9)
    assert result.error == pytest.approx(0.0, abs=1e-9)
    assert result.passed


@pytest.mark.parametrize("path, error", [(OVER, 0.151), (UNDER, -0.151)])
def test_hand_cases_just_past_the_tolerance_fail(path, error):
    result = energy.figures(path, RAMP, 85)
    assert result.error == pytest.approx(error, abs=1e-6)
    assert not result.passed


def test_read_whose_wordline_misses_the_sense_time_is_an_error():
    with pytest.raises(ThoramError, match="85.0 ps wide"):
        energy.figures(READ, RAMP, 80)


def check_result(charge_fc):
    return energy.EnergyCheck(sense_ps=65, wordline_ps=65, vbl_mv=100, blb_mv=0,
                              charge_fc=charge_fc, dummy_fc=0, cycle_fc=charge_fc, leakage_fc=0,
                              capacitance_ff=16, swing_capacitance_ff=16)


def test_energies_by_hand():
    result = check_result(1.8)
    assert result.measured_fj == pytest.approx(3.24)
    assert result.formula_fj == pytest.approx(2.88)
    assert result.error == pytest.approx(0.125)
    assert result.passed


@pytest.mark.parametrize("charge_fc, passed", [(1.6 * 1.149, True), (1.6 * 1.151, False),
                                               (1.6 * 0.851, True), (1.6 * 0.849, False),
                                               (3.2, False), (-1.6, False)])
def test_agreement_is_within_the_tolerance(charge_fc, passed):
    assert check_result(charge_fc).passed is passed


@pytest.mark.parametrize("sense", [0, 39, 301, float("nan"), "65", True])
def test_sense_time_outside_the_cycle_is_an_error(tmp_path, sense):
    with pytest.raises(ThoramError, match="sense time"):
        energy.check(tmp_path / "column.spice", sense, tmp_path)


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(ThoramError, match="not found"):
        energy.check(tmp_path / "column.spice", 65, tmp_path)


def test_run_past_its_time_out_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(energy, "TIMEOUT", 0.01)
    netlist = tmp_path / "column.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(ThoramError, match="time-out"):
        energy.check(netlist, 65, tmp_path)


# decks

def test_committed_decks_match_the_generator():
    for deck, text in energy.DECKS.items():
        assert deck.read_text() == text(), deck


def test_check_fails_on_a_stale_deck(tmp_path, monkeypatch):
    stale = tmp_path / "energy.sp"
    stale.write_text(energy.read_deck().replace("W=2 L=0.15", "W=1 L=0.15", 1))
    monkeypatch.setitem(energy.DECKS, stale, energy.read_deck)
    netlist = tmp_path / "column.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(ThoramError, match="out of date"):
        energy.check(netlist, 65, tmp_path)
    result = subprocess.run([sys.executable, "-m", "thoram.study.energy", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("deck", list(energy.DECKS))
def test_deck_rules(deck):
    text = deck.read_text()
    assert text.startswith("* thoram_column16")
    assert "xcol." not in text.lower()
    assert not re.search(r"^\s*\.(lib|include|inc|subckt)\b", text, re.IGNORECASE | re.MULTILINE)
    assert "set num_threads=1" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    for fields in devices:
        assert not any(field.lower().startswith("m=") for field in fields), fields
        assert fields[0] == "Xcol" or fields[5] in ("sky130_fd_pr__nfet_01v8",
                                                     "sky130_fd_pr__pfet_01v8"), fields


def test_read_deck_feeds_only_the_precharge_from_vpre():
    lines = energy.read_deck().splitlines()
    fed = [line.split() for line in lines if " vpre " in f" {line} "]
    assert [fields[0] for fields in fed] == ["Vvpre", "XPBL", "XPBLB"]
    assert all(fields[3:5] == ["vpre", "vdd"] for fields in fed[1:])
    bench = (column.PERIPHERY.replace("XPBL bl precharge_n vdd vdd", "XPBL bl precharge_n vpre vdd")
             .replace("XPBLB blb precharge_n vdd vdd", "XPBLB blb precharge_n vpre vdd"))
    assert bench != column.PERIPHERY
    assert bench in energy.read_deck()
    assert bench in energy.capacitance_deck()


def test_read_deck_drives_the_wordlines_as_the_column_bench():
    text = energy.read_deck()
    assert "\n".join(column.drivers()) in text
    sources = [line.split() for line in text.splitlines() if line.startswith("V")]
    driven = {fields[1] for fields in sources}
    assert driven == {"vdd", "vddc", "vss", "vpre", "precharge_n_in", "write_zero", "write_one",
                      "sense_enable", *(f"wl{cell}_in" for cell in range(16))}
    assert "sense_ps" in text and "skew_ps" in text


# the extracted column

@pytest.fixture(scope="module")
def extracted():
    """The column extracted afresh by `signoff extract` from the GDS that `make views` drew."""
    path = EXTRACTED / "thoram_column16.spice"
    path.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", "signoff/bitcell.toml", "thoram_column16"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and path.is_file(), (
        "signoff extract failed (run `make views` first):\n" + done.stdout + done.stderr)
    return path


def study_sense_ps():
    """The sense time of the CI population's assignment, from its committed figures."""
    path = Path(__file__).resolve().parent / "cases" / "study" / "ci_assign.txt"
    found = [line.split("=")[1] for line in path.read_text().splitlines()
             if line.startswith("sense_ps =")]
    assert len(found) == 1, f"{path}: no single sense_ps line"
    return float(found[0])


def test_read_energy_matches_the_formula(extracted, tmp_path):
    sense = study_sense_ps()
    result = energy.check(extracted, sense, tmp_path)
    print("\n".join(result.lines()))
    assert abs(result.wordline_ps - sense) <= energy.WORDLINE_MATCH
    assert 0 < result.vbl_mv < 600
    assert result.charge_fc > 0 and result.capacitance_ff > 0
    # the window less the dummy cycle and the whole cycle less the dummy cycle are the same
    # refill, counted two ways
    assert result.cycle_fc == pytest.approx(result.charge_fc, rel=0.01)
    assert abs(result.leakage_fc) < 0.01 * result.charge_fc
    assert result.passed, f"E_measured / E_formula - 1 = {result.error:+.2%}"

    # C summed from the extracted capacitors on BL misses the junctions, so it must fail
    extracted_ff = sum(float(fields[3]) for fields in (
        line.split() for line in extracted.read_text().splitlines())
        if fields and fields[0][0] in "Cc" and "bl" in (fields[1].lower(), fields[2].lower()))
    print(f"C from the extracted capacitors on BL {extracted_ff * 1e15:.3f} fF")
    assert not dataclasses.replace(result, capacitance_ff=extracted_ff * 1e15).passed
