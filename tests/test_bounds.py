import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thoram import ThoramError, bounds, cli, fit, sizes
from thoram.measure import read_wrdata, trip
from thoram.netlist import bitcell
from thoram.ngspice import run
from thoram.sizes import Device, Sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FITS = ROOT / "design" / "device_fits.toml"
DESIGN = ROOT / "design" / "thoram_bitcell.toml"
VDD = 1.8
READ_TOLERANCE = 0.25
WRITE_BITLINE = 0.3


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

# The committed fit table at the time of writing. A new table must be worked through again.
PD_VT, PD_KLIN = 0.769871, 0.000152362
PG_KSAT, PG_ALPHA = 0.000129667, 1.10398


def test_hand_calculation_of_least_cell_ratio():
    committed = tomllib.loads(FITS.read_text())["tt"]
    assert (committed["pd"]["vt"], committed["pd"]["klin"]) == (PD_VT, PD_KLIN), \
        "device_fits.toml has changed, work the hand calculation through again"
    assert (committed["pg"]["ksat"], committed["pg"]["alpha"]) == (PG_KSAT, PG_ALPHA), \
        "device_fits.toml has changed, work the hand calculation through again"

    # (2) at equality with the "0" node at Vt:
    #   Klin_pd CR (VDDC - Vt - Vt/2) Vt = (Ksat_pg/2)(Vwl - Vt - Vt)^alpha_pg
    #   pull-down per square: 0.000152362 * (1.8 - 0.769871 - 0.3849355) * 0.769871 = 7.56806e-5 A
    #   pass gate per square: 0.000129667 / 2 * (1.8 - 2 * 0.769871) ** 1.10398 = 1.46696e-5 A
    #   least CR = 1.46696e-5 / 7.56806e-5 = 0.193835
    pull_down = 0.000152362 * (1.8 - 0.769871 - 0.769871 / 2) * 0.769871
    pass_gate = 0.000129667 / 2 * (1.8 - 0.769871 - 0.769871) ** 1.10398
    assert pull_down == pytest.approx(7.56806e-5, rel=1e-5)
    assert pass_gate == pytest.approx(1.46696e-5, rel=1e-5)
    assert pass_gate / pull_down == pytest.approx(0.193835, rel=1e-5)
    hand = pass_gate / pull_down

    rows = bounds.table(fit.load(FITS), sizes.load(DESIGN))
    (row,) = [row for row in rows if row.corner == "tt" and row.vddc == 1.8]
    assert row.cell_ratio_min == pytest.approx(hand, rel=1e-6)


def test_bounds_command_prints_the_worst(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["bounds"]) == 0
    output = capsys.readouterr().out
    assert re.search(r"^worst least CR \d+\.\d+ at \w+, VDDC [\d.]+ V$", output, re.MULTILINE)
    assert re.search(r"^worst greatest PR \d+\.\d+ at \w+, VDDC [\d.]+ V$", output, re.MULTILINE)
    assert len(re.findall(r"^(tt|ss|ff|sf|fs) ", output, re.MULTILINE)) == 15


# second simulation at tt, VDDC 1.8 V

def on_grid(value):
    return round(round(value / sizes.GRID_NM * 1000) * sizes.GRID_NM / 1000, 3)


def at_cell_ratio(committed, ratio):
    """One of PD and PG stays at the least width and the other is sized for the ratio."""
    pd_l, pg_l = committed.pd.l, committed.pg.l
    pd_w = on_grid(ratio * sizes.MIN_W / pg_l * pd_l)
    if pd_w >= sizes.MIN_W:
        cell = Sizes(committed.kit, Device(pd_w, pd_l), Device(sizes.MIN_W, pg_l), committed.pu)
        assert cell.cell_ratio == pytest.approx(ratio, rel=0.02)
        return cell
    pg_w = on_grid(sizes.MIN_W / pd_l / ratio * pg_l)
    cell = Sizes(committed.kit, Device(sizes.MIN_W, pd_l), Device(pg_w, pg_l), committed.pu)
    assert cell.cell_ratio == pytest.approx(ratio, rel=0.02)
    return cell


def at_pullup_ratio(committed, ratio):
    """PU sized for the ratio against a PG at the least width, lengthened when too narrow."""
    pass_gate = Device(sizes.MIN_W, committed.pg.l)
    pu_w = on_grid(ratio * sizes.MIN_W / committed.pg.l * committed.pu.l)
    if pu_w >= sizes.MIN_W:
        pull_up = Device(pu_w, committed.pu.l)
    else:
        pull_up = Device(sizes.MIN_W, on_grid(committed.pg.l / ratio))
    cell = Sizes(committed.kit, committed.pd, pass_gate, pull_up)
    assert cell.pullup_ratio == pytest.approx(ratio, rel=0.02)
    return cell


def simulate(deck, cell, folder):
    netlist = folder / "thoram_bitcell.spice"
    netlist.write_text(bitcell(cell))
    return run(CASES / deck, netlist, "tt", {"vdd": VDD, "vddc": VDD}, runs=folder / "runs")


def read_node(folder):
    log = (folder / "run.log").read_text()
    values = {}
    for name in ("q", "qb"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        assert len(found) == 1, f"{folder}/run.log: no single line '{name} = ...'"
        values[name] = float(found[0])
    return values["q"], values["qb"]


def write_trip(folder):
    table = read_wrdata(folder / "write.txt")
    return trip(table[:, 0], table[:, 1], table[:, 3], VDD, str(folder / "write.txt"))


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    rows = bounds.table(fit.load(FITS), sizes.load(DESIGN))
    (row,) = [row for row in rows if row.corner == "tt" and row.vddc == 1.8]
    committed = sizes.load(DESIGN)
    cells = {
        "least CR": ("read_disturb.sp", at_cell_ratio(committed, row.cell_ratio_min)),
        "half least CR": ("read_disturb.sp", at_cell_ratio(committed, row.cell_ratio_min / 2)),
        "greatest PR": ("write_sweep.sp", at_pullup_ratio(committed, row.pullup_ratio_max)),
        "twice greatest PR": ("write_sweep.sp", at_pullup_ratio(committed, 2 * row.pullup_ratio_max)),
    }

    # three ngspice processes at a time, each on one thread
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(simulate, deck, cell, tmp_path_factory.mktemp(name.replace(" ", "_")))
                   for name, (deck, cell) in cells.items()}
        folders = {name: future.result() for name, future in futures.items()}
    return row, folders


def test_least_cell_ratio_reads_at_target(tt):
    row, folders = tt
    q, qb = read_node(folders["least CR"])
    assert q < qb, f"the cell at the least CR flipped (Q {q:.3f} V, QB {qb:.3f} V)"
    assert abs(q - row.vt_n) <= READ_TOLERANCE * row.vt_n, \
        f"read disturb {q:.3f} V against a target of {row.vt_n:.3f} V"


def test_half_least_cell_ratio_is_caught(tt):
    row, folders = tt
    q, qb = read_node(folders["half least CR"])
    assert q >= qb or abs(q - row.vt_n) > READ_TOLERANCE * row.vt_n, \
        f"half the least CR still reads within 25 percent of the target ({q:.3f} V)"


def test_greatest_pullup_ratio_writes(tt):
    _, folders = tt
    assert write_trip(folders["greatest PR"]) >= WRITE_BITLINE


def test_twice_greatest_pullup_ratio_is_caught(tt):
    _, folders = tt
    tripped = write_trip(folders["twice greatest PR"])
    assert tripped < WRITE_BITLINE, \
        f"twice the greatest PR still writes, with a trip of {tripped * 1000:.0f} mV"
