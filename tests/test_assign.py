import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thoram import ThoramError
from thoram.study import assign, population

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "study"
A, B, C, D = range(4)


@pytest.fixture(scope="module")
def loaded():
    return population.load(CASES / "assign.csv")


@pytest.fixture(scope="module")
def found(loaded):
    return assign.cells(loaded, assign.sense_time(loaded))


def column_of(*instances):
    return np.array([instances])


# the sense time

def test_sense_time_is_the_slowest_instance_at_the_top_level(loaded):
    # B takes 70 ps at 1.944 V, the others 45 to 50 ps
    assert assign.sense_time(loaded) == pytest.approx(70.0)


@pytest.mark.parametrize("order", [1, -1], ids=["slow-first", "slow-last"])
def test_sense_time_in_both_orders(loaded, order):
    rows = np.arange(len(loaded.instance))[::order]
    shuffled = population.Population(
        loaded.deck[rows], loaded.seed[rows], loaded.instance[rows], loaded.reference[rows],
        loaded.current[rows], loaded.split[rows], loaded.snm[rows], loaded.trip[rows],
        loaded.capacitance_ff, loaded.split_mv, loaded.offsets_ps)
    assert assign.sense_time(shuffled) == pytest.approx(70.0)


def test_weakest_instance_just_passes_the_top_level_and_nothing_under_it(found):
    levels = assign.level_columns(found)
    development = found.passes["development"]
    assert development[B, levels[-1]] and not development[B, levels[-1] - 1]
    assert found.development[B, levels[-1]] == pytest.approx(100.0, abs=1e-9)


# the algorithms on groups of two

def test_group_that_passes_at_the_highest_level_only(found):
    passes = assign.group_passes(found, column_of(A, B), 2)
    levels = assign.level_columns(found)
    top = levels[-1]
    assert assign.paper(passes, levels).tolist() == [top]
    assert assign.lowest(passes, levels).tolist() == [top]
    assert assign.unbounded(passes).tolist() == [top]


def test_group_that_fails_a_write_at_the_top_passes_lower_in_the_variant_only(found):
    passes = assign.group_passes(found, column_of(C, A), 2)
    levels = assign.level_columns(found)
    # the paper's algorithm marks it failed at 1.944 V; the variant puts it at 1.656 V
    assert assign.paper(passes, levels).tolist() == [-1]
    assert assign.lowest(passes, levels).tolist() == [levels[0]]
    assert assign.fixed(passes, levels).tolist() == [-1]
    # and the unbounded case at the grid's floor
    assert assign.unbounded(passes).tolist() == [0]


def test_group_that_fails_everywhere(found):
    passes = assign.group_passes(found, column_of(D, A), 2)
    levels = assign.level_columns(found)
    for chosen in (assign.paper(passes, levels), assign.lowest(passes, levels),
                   assign.unbounded(passes), assign.fixed(passes, levels)):
        assert chosen.tolist() == [-1]


@pytest.mark.parametrize("cells", [(A, B), (B, A)], ids=["weak-last", "weak-first"])
def test_weakest_cell_of_a_group_decides_in_both_orders(found, cells):
    passes = assign.group_passes(found, column_of(*cells), 2)
    assert passes[0].tolist() == found.passing()[B].tolist()


def test_groups_are_consecutive_cells_of_a_column(found):
    passes = assign.group_passes(found, column_of(A, A, A, B), 2)
    levels = assign.level_columns(found)
    assert assign.paper(passes, levels).tolist() == [levels[0], levels[-1]]
    with pytest.raises(ThoramError, match="does not split into groups of 3"):
        assign.group_passes(found, column_of(A, A, A, B), 3)


def test_failures_are_counted_by_kind(found):
    table = assign.failures(found, column_of(A, B, C, A, D, A, A, A), 2)
    assert [table[1.944, kind] for kind in (*assign.KINDS, "any")] == [0, 1, 1, 2]
    assert [table[1.656, kind] for kind in (*assign.KINDS, "any")] == [1, 1, 0, 2]


# the energy

def test_column_energy_by_hand(found):
    # A at 1.656 V: 101.4 uA, t0 = 49 - 2800 / 101.4 = 21.3866 ps, so at 70 ps it develops
    # 101.4 x 48.6134 / 28 = 176.05 mV, and C Vbl Vdd = 28 fF x 0.17605 V x 1.8 V = 8.872 fJ
    level = assign.level_columns(found)[0]
    energy = assign.column_energy_fj(found, column_of(A, A), 2, np.array([level]), 28.0)
    assert energy.tolist() == pytest.approx([8.872], abs=1e-3)
    # a failed group is counted at the top level
    top = assign.level_columns(found)[-1]
    failed = assign.column_energy_fj(found, column_of(A, A), 2, np.array([-1]), 28.0)
    at_top = assign.column_energy_fj(found, column_of(A, A), 2, np.array([top]), 28.0)
    assert failed.tolist() == at_top.tolist() and at_top[0] > energy[0]


def test_column_energy_is_the_mean_of_its_groups(found):
    levels = assign.level_columns(found)
    split = assign.column_energy_fj(found, column_of(A, B), 1, np.array([levels[0], levels[-1]]), 28.0)
    each = [assign.column_energy_fj(found, column_of(cell, cell), 2, np.array([level]), 28.0)[0]
            for cell, level in ((A, levels[0]), (B, levels[-1]))]
    assert split[0] == pytest.approx(np.mean(each))


@pytest.mark.parametrize("config, fixed_fj, over, under", [(1480, 1758, 0.18784, 0.15813),
                                                            (1758, 1480, -0.15813, -0.18784)])
def test_savings_on_both_bases(config, fixed_fj, over, under):
    assert assign.savings(config, fixed_fj) == pytest.approx((over, under), abs=1e-5)


def test_savings_of_no_energy_stop():
    with pytest.raises(ThoramError, match="must be positive"):
        assign.savings(0.0, 1758)


# the command

def test_assign_of_a_garbled_population_stops(tmp_path):
    done = subprocess.run([sys.executable, "-m", "thoram.cli", "study", "assign", "--population",
                           str(CASES / "garbled.csv"), "--out", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "not a number" in done.stderr


def test_ci_assignment_equals_the_committed_figures(tmp_path):
    # the CI population is held to its committed table in test_population.py; here the chain
    # that follows it is held to the committed figures of the same seed
    figures = tmp_path / "figures.txt"
    done = subprocess.run([sys.executable, "-m", "thoram.cli", "study", "assign", "--population",
                           str(CASES / "ci_population.csv"), "--out", str(tmp_path),
                           "--figures", str(figures)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    body = [line for line in figures.read_text().splitlines() if not line.startswith("#")]
    committed = [line for line in (CASES / "ci_assign.txt").read_text().splitlines()
                 if not line.startswith("#")]
    assert body == committed
    assert "## Supply assignment and bitline energy" in (tmp_path / "study.md").read_text()


def test_scaled_split_by_hand():
    # 57.32 ps on 28.079 fF scaled to 14.05 fF: 57.32 x 14.05 / 28.079 = 28.681 ps
    assert assign.scaled_split_ps(57.32, 28.079, 14.05) == pytest.approx(28.681, abs=1e-3)
    with pytest.raises(ThoramError, match="must be positive"):
        assign.scaled_split_ps(57.32, 0.0, 14.05)


def test_column_time_to_split_matches_the_scaled_nominal_time(tmp_path):
    # the nominal instance's transient time to 100 mV on the 32-cell bitline, scaled by the
    # 16-cell and 32-cell capacitances of the datasheet, against the column bench at tt
    import concurrent.futures
    from thoram import sizes
    from thoram.study import check, development
    cell = sizes.load()
    netlist = ROOT / "netlist" / "thoram_bitcell.spice"
    big = development.column_capacitance()
    small = development.column_capacitance(cells=16)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        _, nominal_ps, _ = check.nominal_t0(netlist, cell, big.total_ff, tmp_path / "nominal", pool)
    bench = subprocess.run(["signoff", "sim", "signoff/bitcell.toml", "column", "--corner", "tt",
                            "--samples", "0", "--out", str(tmp_path / "bench")], cwd=ROOT,
                           capture_output=True, text=True)
    assert bench.returncode == 0, bench.stdout[-2000:] + bench.stderr[-2000:]
    log = (tmp_path / "bench" / "spec" / "column" / "tt" / "post.log").read_text()
    column_ps = float(log.split("t_split_ps =")[1].split()[0])
    scaled = assign.scaled_split_ps(nominal_ps, big.total_ff, small.total_ff)
    print(f"nominal {nominal_ps:.2f} ps on {big.total_ff:.3f} fF, scaled to {small.total_ff:.3f} fF "
          f"{scaled:.2f} ps, column bench {column_ps:.1f} ps")
    assert abs(scaled / column_ps - 1) <= check.TOLERANCE
