import dataclasses
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thoram import ThoramError, bounds, calibrate, cli, fit, sizes
from thoram.sizes import Device, Sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FITS = ROOT / "design" / "device_fits.toml"
TARGETS = ROOT / "design" / "bound_targets.toml"
DESIGN = ROOT / "design" / "thoram_bitcell.toml"
READ_LIMIT = 120.0
WRITE_LIMIT = 300.0


def bound(corner, vddc, cell_ratio, pullup_ratio):
    return bounds.Bound(corner, vddc, 0.7, 0.6, 0.8, cell_ratio, pullup_ratio)


# worst over rows

def test_worst_ignores_row_order():
    read_limited = bound("ss", 1.656, 0.45, 1.30)
    write_limited = bound("fs", 1.944, 0.20, 0.65)
    for rows in ([read_limited, write_limited], [write_limited, read_limited]):
        worst = bounds.worst(rows)
        assert worst.cell_ratio_min == 0.45 and worst.cell_ratio_at == read_limited
        assert worst.pullup_ratio_max == 0.65 and worst.pullup_ratio_at == write_limited


def test_worst_breaks_ties_by_name():
    first, second = bound("tt", 1.8, 0.4, 1.0), bound("ff", 1.8, 0.4, 1.0)
    assert bounds.worst([first, second]) == bounds.worst([second, first])


def test_worst_of_nothing_is_refused():
    with pytest.raises(ThoramError, match="no bounds"):
        bounds.worst([])


def test_fits_of_another_kit_are_refused():
    fits = fit.load(FITS)
    other = Sizes("nokit", Device(0.55, 0.15), Device(0.42, 0.15), Device(0.42, 0.15))
    with pytest.raises(ThoramError, match="kit 'sky130A' and the sizes of 'nokit'"):
        bounds.table(fits, other)


# hand calculation at tt, VDDC 1.8 V

# The committed fit table and targets at the time of writing. A new table must be worked
# through again.
PD_VT, PD_KLIN = 0.775237, 0.000128707
PG_VT, PG_KSAT, PG_ALPHA = 0.753937, 0.000132514, 1.22662
READ_NODE = 0.711


def test_hand_calculation_of_least_cell_ratio():
    committed = tomllib.loads(FITS.read_text())["tt"]
    assert (committed["pd"]["vt"], committed["pd"]["klin"]) == (PD_VT, PD_KLIN), \
        "device_fits.toml has changed, work the hand calculation through again"
    assert (committed["pg"]["vt"], committed["pg"]["ksat"], committed["pg"]["alpha"]) == \
        (PG_VT, PG_KSAT, PG_ALPHA), "device_fits.toml has changed, work the hand calculation through again"
    assert bounds.load_targets(TARGETS).read_node == READ_NODE, \
        "bound_targets.toml has changed, work the hand calculation through again"

    # (2) at equality with the "0" node at 0.711 Vt of the pull-down:
    #   node: 0.711 * 0.775237 = 0.551194 V
    #   Klin_pd CR (VDDC - Vt_pd - node/2) node = (Ksat_pg/2)(Vwl - node - Vt_pg)^alpha_pg
    #   pull-down per square: 0.000128707 * (1.8 - 0.775237 - 0.275597) * 0.551194 = 5.31477e-5 A
    #   pass gate per square: 0.000132514 / 2 * (1.8 - 0.551194 - 0.753937) ** 1.22662
    #     = 6.6257e-5 * 0.494869 ** 1.22662 = 6.6257e-5 * 0.421945 = 2.79568e-5 A
    #   least CR = 2.79568e-5 / 5.31477e-5 = 0.526021
    node = 0.711 * 0.775237
    pull_down = 0.000128707 * (1.8 - 0.775237 - node / 2) * node
    pass_gate = 0.000132514 / 2 * (1.8 - node - 0.753937) ** 1.22662
    assert node == pytest.approx(0.551194, rel=1e-5)
    assert pull_down == pytest.approx(5.31477e-5, rel=1e-5)
    assert pass_gate == pytest.approx(2.79568e-5, rel=1e-5)
    assert pass_gate / pull_down == pytest.approx(0.526021, rel=1e-5)
    hand = pass_gate / pull_down

    rows = bounds.table(fit.load(FITS), sizes.load(DESIGN), bounds.load_targets(TARGETS))
    (row,) = [row for row in rows if row.corner == "tt" and row.vddc == 1.8]
    assert row.cell_ratio_min == pytest.approx(hand, rel=1e-6)


def test_printed_targets_are_the_paper_form():
    fits, cell = fit.load(FITS), sizes.load(DESIGN)
    pd, pg, pu = fits["tt", "pd"], fits["tt", "pg"], fits["tt", "pu"]
    node = pd.vt
    assert bounds.PRINTED == bounds.Targets(1.0, 0.0)
    # the read target at Vt lies above the narrowed linear fit, so the printed form can
    # only be evaluated on a fit of the old range
    wide = dataclasses.replace(pd, vds_low=0.0, vds_high=1.0)
    expected = pg.ksat / 2 * (1.8 - node - pg.vt) ** pg.alpha / (pd.klin * (1.8 - pd.vt - node / 2) * node)
    assert bounds.cell_ratio_min(wide, pg, 1.8) == pytest.approx(expected, rel=1e-12)
    switching = bounds.switching_point(pd, pu, cell, 1.8)
    pass_gate = pg.klin * (1.5 - pg.vt - (switching - 0.3) / 2) * (switching - 0.3)
    expected = pass_gate / (pu.ksat / 2 * (1.8 - pu.vt) ** pu.alpha)
    assert bounds.pullup_ratio_max(pg, pu, switching, 1.8) == pytest.approx(expected, rel=1e-12)


def test_target_outside_the_linear_fit_is_refused():
    fits = fit.load(FITS)
    with pytest.raises(ThoramError, match="outside the linear fit"):
        bounds.cell_ratio_min(fits["tt", "pd"], fits["tt", "pg"], 1.8, bounds.PRINTED)


def test_bounds_command_prints_the_worst(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["bounds"]) == 0
    output = capsys.readouterr().out
    assert re.search(r"^worst least CR \d+\.\d+ at \w+, VDDC [\d.]+ V$", output, re.MULTILINE)
    assert re.search(r"^worst greatest PR \d+\.\d+ at \w+, VDDC [\d.]+ V$", output, re.MULTILINE)
    assert len(re.findall(r"^(tt|ss|ff|sf|fs) ", output, re.MULTILINE)) == 15


# cells at the bounds, simulated with the read and write benches at the corner and level
# each bound names

@pytest.fixture(scope="module")
def at_bounds(tmp_path_factory):
    fits, cell = fit.load(FITS), sizes.load(DESIGN)
    worst = bounds.worst(bounds.table(fits, cell, bounds.load_targets(TARGETS)))
    read, write = worst.cell_ratio_at, worst.pullup_ratio_at
    cells = {
        "least CR": (calibrate.read_snm, calibrate.cell_at_cell_ratio(cell, worst.cell_ratio_min), read),
        "half least CR": (calibrate.read_snm, calibrate.cell_at_cell_ratio(cell, worst.cell_ratio_min / 2), read),
        "greatest PR": (calibrate.write_trip, calibrate.cell_at_pullup_ratio(cell, worst.pullup_ratio_max), write),
        "twice greatest PR": (calibrate.write_trip,
                              calibrate.cell_at_pullup_ratio(cell, 2 * worst.pullup_ratio_max), write),
    }

    # three ngspice processes at a time, each on one thread
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(simulate, built, at.corner, at.vddc,
                                     tmp_path_factory.mktemp(name.replace(" ", "_")))
                   for name, (simulate, built, at) in cells.items()}
        figures = {name: future.result() for name, future in futures.items()}
    return worst, {name: built for name, (_, built, _) in cells.items()}, figures


def test_least_cell_ratio_reads_inside_its_window(at_bounds):
    worst, cells, figures = at_bounds
    assert cells["least CR"].pg == sizes.load(DESIGN).pg
    assert cells["least CR"].cell_ratio == pytest.approx(worst.cell_ratio_min, rel=0.03)
    assert calibrate.READ_WINDOW == (90.0, 150.0)
    assert 90.0 <= figures["least CR"] <= 150.0, \
        f"the cell at the least CR reads with {figures['least CR']:.2f} mV at {worst.cell_ratio_at.corner}"


def test_half_least_cell_ratio_fails_the_read(at_bounds):
    _, _, figures = at_bounds
    assert figures["half least CR"] < READ_LIMIT, \
        f"half the least CR still reads with {figures['half least CR']:.2f} mV"


def test_greatest_pullup_ratio_writes_inside_its_window(at_bounds):
    worst, cells, figures = at_bounds
    assert cells["greatest PR"].pg == sizes.load(DESIGN).pg
    assert cells["greatest PR"].pullup_ratio == pytest.approx(worst.pullup_ratio_max, rel=0.03)
    assert calibrate.WRITE_WINDOW == (225.0, 375.0)
    assert 225.0 <= figures["greatest PR"] <= 375.0, \
        f"the cell at the greatest PR trips at {figures['greatest PR']:.2f} mV"


def test_twice_greatest_pullup_ratio_is_caught(at_bounds):
    _, _, figures = at_bounds
    tripped = figures["twice greatest PR"]
    assert tripped < WRITE_LIMIT, f"twice the greatest PR still writes, with a trip of {tripped:.0f} mV"


def test_targets_file_holds_this_run(at_bounds):
    worst, cells, figures = at_bounds
    record = tomllib.loads(TARGETS.read_text())
    assert record["read"]["snm_mv"] == pytest.approx(figures["least CR"], abs=0.01)
    assert record["write"]["trip_mv"] == pytest.approx(figures["greatest PR"], abs=0.01)
    assert (record["read"]["corner"], record["read"]["vddc"]) == (worst.cell_ratio_at.corner,
                                                                  worst.cell_ratio_at.vddc)
    assert record["read"]["half_ratio_snm_mv"] == pytest.approx(figures["half least CR"], abs=0.01)
    assert record["write"]["twice_ratio_trip_mv"] == pytest.approx(figures["twice greatest PR"], abs=0.01)
    assert record["read"]["pd"] == [cells["least CR"].pd.w, cells["least CR"].pd.l]
    assert record["write"]["pu"] == [cells["greatest PR"].pu.w, cells["greatest PR"].pu.l]
