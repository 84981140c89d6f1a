import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thoram import ThoramError, models, sizes
from thoram.study import population

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "study"
NETLIST = ROOT / "netlist" / "thoram_bitcell.spice"


# the VDDC grid

@pytest.mark.parametrize("vddc", [1.6, 1.656, 1.728, 1.8, 1.944, 2.0])
def test_levels_and_ends_are_grid_points(vddc):
    assert population.grid()[population.grid_index(vddc)] == pytest.approx(vddc, abs=1e-9)


@pytest.mark.parametrize("vddc", [2.004, 1.596, 1.657, float("nan")],
                         ids=["past_the_end", "under_the_start", "between_points", "nan"])
def test_supply_off_the_grid_is_refused(vddc):
    with pytest.raises(ThoramError, match="never extrapolates"):
        population.grid_index(vddc)


# the weaker state and the seed guard

def state_run(state, reference, current, trip, snm=None, split=None):
    return population.StateRun(state, np.array(reference, float), np.array(current, float),
                               np.array(trip, float), None if snm is None else np.array(snm, float),
                               split=None if split is None else np.array(split, float))


def test_weaker_state_is_kept_in_both_orders():
    first = state_run("q0", [50.0, 60.0, 70.0], [[100.0, 80.0], [90.0, np.nan], [99.0, 99.0]],
                      [[700.0], [650.0], [640.0]], [[200.0], [210.0], [220.0]],
                      split=[[50.0, 52.0], [55.0, np.nan], [51.0, 51.0]])
    second = state_run("q1", [50.0, 60.0, 70.0], [[95.0, 85.0], [91.0, 92.0], [98.0, 98.0]],
                       [[690.0], [660.0], [645.0]], split=[[51.0, 51.5], [54.0, 56.0], [52.0, 50.0]])
    for runs in ([first, second], [second, first]):
        deck = population.combine(0, 7, runs)
        assert deck.current.tolist()[0] == [95.0, 80.0]
        assert deck.split.tolist()[0] == [51.0, 52.0] and deck.split.tolist()[2] == [52.0, 51.0]
        # a cell that flipped in one state's sweep at one point has no read current anywhere
        assert np.all(np.isnan(deck.current[1])) and np.all(np.isnan(deck.split[1]))
        assert deck.trip.tolist() == [[690.0], [650.0], [640.0]]
        assert deck.snm.tolist() == [[200.0], [210.0], [220.0]]


def test_reference_that_moves_between_state_runs_stops():
    first = state_run("q0", [50.0, 60.0], [[1.0], [1.0]], [[700.0], [700.0]], [[1.0], [1.0]])
    second = state_run("q1", [50.0, 60.01], [[1.0], [1.0]], [[700.0], [700.0]])
    with pytest.raises(ThoramError, match="instance 1 .* did not draw the same instances"):
        population.combine(3, 10, [first, second])


def test_missing_state_run_stops():
    first = state_run("q0", [50.0], [[1.0]], [[700.0]], [[1.0]])
    with pytest.raises(ThoramError, match="both of q0, q1"):
        population.combine(0, 1, [first])


def deck(number, reference):
    count = len(reference)
    return population.Deck(number, 100 + number, np.array(reference, float), np.ones((count, 3)),
                           np.ones((count, 5)), np.ones((count, 5)), np.ones((count, 6)))


def test_deck_whose_reference_repeats_another_stops():
    decks = [deck(0, [50.0, 52.0]), deck(1, [51.0, 49.0]), deck(2, [50.0, 52.0000001])]
    with pytest.raises(ThoramError, match="decks 0 .* and 2 .* drew the same instances"):
        population.check_distinct(decks)
    population.check_distinct(decks[:2])


# files

def test_raw_file_is_read():
    names, table = population.read_raw(CASES / "two_points.raw")
    assert names == ["v(v-sweep)", "i(vb0)", "i(vb1)"]
    assert table.tolist() == [[1.6, 1.0e-4, 1.1e-4], [1.604, 1.01e-4, 1.12e-4]]


@pytest.mark.parametrize("name, message", [("cut_short.raw", "cut short"),
                                           ("no_binary.raw", "no 'Binary:'"),
                                           ("absent.raw", "not found")])
def test_bad_raw_file_stops(name, message):
    with pytest.raises(ThoramError, match=message):
        population.read_raw(CASES / name)


def test_population_file_is_read():
    loaded = population.load(CASES / "population.csv")
    assert loaded.deck.tolist() == [0, 0, 1] and loaded.seed.tolist() == [20261224] * 2 + [20261225]
    # 1.8 V is grid point 50, 0.1 uA a point over each instance's base
    assert loaded.current_at(1.8).tolist() == pytest.approx([105.0, 95.0, 115.0])
    assert loaded.snm[:, loaded.level(1.656)].tolist() == [200.0, -5.0, 260.0]
    assert loaded.trip[:, loaded.level(1.944)].tolist() == [680.0, 580.0, 640.0]
    assert loaded.split[:, 3].tolist() == [55.0, 62.0, 52.0]
    assert (loaded.capacitance_ff, loaded.split_mv) == (28.0, 100.0)
    with pytest.raises(ThoramError, match="never extrapolates"):
        loaded.current_at(2.004)
    with pytest.raises(ThoramError, match="not one of the supplies where the margins"):
        loaded.level(1.7)


def test_margins_between_measured_supplies_are_the_lesser_and_past_them_an_error():
    loaded = population.load(CASES / "population.csv")
    snm, trip = loaded.margins(1.7)
    # 1.7 V lies between 1.656 and 1.728 V
    assert snm.tolist() == [200.0, -5.0, 260.0] and trip.tolist() == [770.0, 670.0, 730.0]
    snm, trip = loaded.margins(1.62)
    assert snm.tolist() == [170.0, -40.0, 230.0] and trip.tolist() == [800.0, 700.0, 760.0]
    assert loaded.margins(1.944)[1].tolist() == [680.0, 580.0, 640.0]
    with pytest.raises(ThoramError, match="outside 1.6 to 1.944 V"):
        loaded.margins(1.948)


def test_time_to_split_by_hand():
    loaded = population.load(CASES / "population.csv")
    # at a measured supply the time is the file's own: instance 0 at 1.8 V has 105 uA and
    # 55 ps, so t0 = 55 - 100 mV x 28 fF / 105 uA = 28.3333 ps
    assert loaded.t0(1.8)[0] == pytest.approx(55 - 2800 / 105, abs=1e-9)
    assert loaded.time_to_split(1.8).tolist() == pytest.approx([55.0, 62.0, 52.0], abs=1e-9)
    # 1.7 V, between 1.656 V (101.4 uA, 60 ps, t0 32.3866) and 1.728 V (103.2 uA, 57 ps,
    # t0 29.8682), weight 0.044 / 0.072: t0 30.8476 ps, and 2800 / 102.5 = 27.3171 ps more
    assert loaded.t0(1.7)[0] == pytest.approx(30.8476, abs=1e-4)
    assert loaded.time_to_split(1.7)[0] == pytest.approx(58.1647, abs=1e-4)
    # development at 58.1647 ps is 100 mV, and nothing before t0
    assert loaded.development_mv(1.7, 58.1647)[0] == pytest.approx(100.0, abs=1e-3)
    assert loaded.development_mv(1.7, 30.0)[0] == 0.0
    with pytest.raises(ThoramError, match="never extrapolates"):
        loaded.time_to_split(2.004)


def test_least_supply_at_a_fixed_time():
    loaded = population.load(CASES / "population.csv")
    assert loaded.least_supply(100.0).tolist() == [1.6, 1.6, 1.6]
    # every instance needs more than 2.0 V for 100 mV in 40 ps
    assert np.all(np.isnan(loaded.least_supply(40.0)))
    least = loaded.least_supply(56.5)
    # instance 1 needs 57 ps even at 2.0 V
    assert math.isnan(least[1])
    for index in (0, 2):
        assert loaded.time_to_split(least[index])[index] <= 56.5
        assert loaded.time_to_split(round(least[index] - 0.004, 3))[index] > 56.5
    # instance 0: 57 ps at 1.728 V and 55 ps at 1.8 V; instance 2: 58 ps at 1.6, 56 at 1.656 V
    assert 1.728 < least[0] < 1.8 and 1.6 < least[2] < 1.656


def test_flipped_instance_has_no_current_and_no_split():
    loaded = population.load(CASES / "flipped.csv")
    assert np.isnan(loaded.current_at(1.8)[1]) and np.isnan(loaded.time_to_split(1.8)[1])
    assert math.isnan(loaded.least_supply(100.0)[1])
    assert loaded.snm[1, 0] == -40.0


@pytest.mark.parametrize("name, message", [("truncated.csv", "cut short or garbled"),
                                           ("garbled.csv", "not a number"),
                                           ("wrong_header.csv", "header"),
                                           ("no_development.csv", "no single '# development:'"),
                                           ("bad_development.csv", "must be positive"),
                                           ("current_at_some_points.csv", "at some supplies"),
                                           ("split_without_current.csv", "at some supplies"),
                                           ("two_cells.csv", "more than one '# cell:'"),
                                           ("empty_cell.csv", "names no sizes"),
                                           ("absent.csv", "not found")])
def test_bad_population_file_stops(name, message):
    with pytest.raises(ThoramError, match=message):
        population.load(CASES / name)


# decks

@pytest.mark.parametrize("state, side, swept", [("q0", "blbsrc", "Vblb"), ("q1", "blsrc", "Vbl")])
def test_deck_sets_the_state_and_ramps_the_side_that_holds_one(tmp_path, state, side, swept):
    text = population.deck_text(tmp_path / "models.spice", NETLIST, 3, 41, state)
    assert ".option seed=41" in text
    high = state == "q1"
    assert f"v(x2.q)={1.8 if high else 0} v(x2.qb)={0 if high else 1.8}" in text
    ramp = [line for line in text.splitlines() if "pwl(" in line]
    # fast to 1.2 V in 10 ns, then 1 mV a ns to 0
    assert len(ramp) == 1 and ramp[0].startswith(f"{swept} {side} 0 dc 1.8 pwl(0 1.8 10n 1.2 1210n 0)")
    assert text.count("\ntran 1n 1210n 0 1n\n") == 5
    # the butterfly runs once a deck, in the q0 run, at 1.6 V and the four levels
    assert text.count("dc vfq 0 ") == (0 if high else 5)
    assert text.count("dc vwl 0 1.8 0.01\n") == 6


@pytest.mark.parametrize("trip, refused", [(1149.9, False), (1150.1, True)])
def test_trip_near_the_fast_part_of_the_ramp_is_refused(trip, refused):
    if refused:
        with pytest.raises(ThoramError, match="fast part of the ramp"):
            population.slow_part(trip, "case")
    else:
        assert population.slow_part(trip, "case") == trip


def test_deck_of_an_unknown_state_stops(tmp_path):
    with pytest.raises(ThoramError, match="state 'q2'"):
        population.deck_text(tmp_path / "m.spice", NETLIST, 1, 1, "q2")


# runs

def _population(tmp_path, name, seed, instances=4, per_deck=2):
    out = tmp_path / name
    done = subprocess.run([sys.executable, "-m", "thoram.cli", "study", "population",
                           "--instances", str(instances), "--per-deck", str(per_deck),
                           "--seed", str(seed), "--jobs", "2", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "population.csv"


def _table(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("#")]


def test_same_seed_gives_the_same_table_and_another_seed_another(tmp_path):
    first = _population(tmp_path, "first", 5)
    assert _table(_population(tmp_path, "again", 5)) == _table(first)
    other = _population(tmp_path, "other", 6)
    assert _table(other) != _table(first)
    # deck 1 of seed 5 and deck 0 of seed 6 use the same seed, so they hold the same instances
    assert _table(first)[3].split(",")[1:] == _table(other)[1].split(",")[1:]
    loaded = population.load(first)
    assert loaded.seed.tolist() == [5, 5, 6, 6]
    assert len(set(loaded.reference.round(4))) == 4


def _one_instance(folder, model_path):
    runs = []
    for state in population.STATES:
        run = folder / state
        run.mkdir(parents=True)
        (run / "run.sp").write_text(population.deck_text(model_path, NETLIST, 1, 1, state))
        (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout[-2000:]
        runs.append(population.read_state(run, 1, state))
    return population.combine(0, 1, runs)


def test_kept_bins_give_the_figures_of_the_whole_extract(tmp_path):
    whole = models.extract("sky130A", "tt")
    pruned = tmp_path / "pruned.spice"
    pruned.write_text(population.keep_bins(whole.read_text(), sizes.load(), str(whole)))
    assert pruned.read_text().count(".model") < whole.read_text().count(".model") / 10
    first, second = _one_instance(tmp_path / "whole", whole), _one_instance(tmp_path / "pruned", pruned)
    for name in ("reference", "current", "snm", "trip"):
        assert getattr(second, name) == pytest.approx(getattr(first, name), rel=1e-9, abs=1e-9), name


def test_size_that_no_bin_holds_stops():
    whole = models.extract("sky130A", "tt").read_text()
    long = sizes.Sizes("sky130A", sizes.Device(0.5, 30.0), sizes.Device(0.42, 0.15),
                       sizes.Device(0.42, 0.15))
    with pytest.raises(ThoramError, match="no nmos model bin holds W/L 0.5/30"):
        population.keep_bins(whole, long)


def test_nominal_instance_matches_the_benches(tmp_path):
    # with the kit's mismatch off, one instance must give the read bench's SNM and the write
    # bench's trip at tt, 1.8 V; the ramped write lags the DC sweep by about a mV
    nominal = models.extract("sky130A", "tt")
    runs = {}
    for state in population.STATES:
        folder = tmp_path / state
        folder.mkdir()
        (folder / "run.sp").write_text(population.deck_text(nominal, NETLIST, 1, 1, state))
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True)
        assert done.returncode == 0, done.stdout[-2000:]
        runs[state] = population.read_state(folder, 1, state)
    combined = population.combine(0, 1, list(runs.values()))
    level = population.MARGIN_SUPPLIES.index(1.8)

    bench = subprocess.run(["signoff", "sim", "signoff/bitcell.toml", "read", "write",
                            "--schematic", "--corner", "tt", "--samples", "0",
                            "--out", str(tmp_path / "bench")], cwd=ROOT, capture_output=True,
                           text=True)
    assert bench.returncode == 0, bench.stdout[-2000:] + bench.stderr[-2000:]
    read = (tmp_path / "bench" / "spec" / "read" / "tt" / "post.log").read_text()
    write = (tmp_path / "bench" / "spec" / "write" / "tt" / "post.log").read_text()
    snm = float(read.split("snm_mv =")[1].split()[0])
    trip = float(write.split("trip_mv =")[1].split()[0])
    assert combined.snm[0, level] == pytest.approx(snm, abs=0.1)
    assert trip - 2.0 <= combined.trip[0, level] <= trip + 0.1


# development on a 32-cell column

from thoram.study import development  # noqa: E402


def test_column_capacitance_is_read_from_the_datasheet_source():
    found = development.column_capacitance()
    figures = __import__("thoram.electrical", fromlist=["load"]).load().figures
    bl = 32 * figures["tt", "bl_cell"] + figures["tt", "bl_periphery"]
    blb = 32 * figures["tt", "blb_cell"] + figures["tt", "blb_periphery"]
    assert found.total_ff == pytest.approx(max(bl, blb), rel=1e-12)
    assert found.side == ("bl" if bl >= blb else "blb")


@pytest.mark.parametrize("order", [1, -1], ids=["bl-first", "blb-first"])
def test_larger_side_is_taken_in_both_orders(tmp_path, order, monkeypatch):
    sides = [("bl", 0.9, 0.02), ("blb", 0.7, 0.04)][::order]
    figures = {("tt", f"{side}_cell"): cell for side, cell, _ in sides}
    figures.update({("tt", f"{side}_periphery"): periphery for side, _, periphery in sides})
    monkeypatch.setattr(development.electrical, "load",
                        lambda path: type("Loaded", (), {"figures": figures})())
    found = development.column_capacitance(tmp_path / "e.csv")
    assert (found.side, found.total_ff) == ("bl", pytest.approx(32 * 0.9 + 0.02))


def test_development_by_hand():
    # 100 uA for 50 ps after t0 on 28 fF: 100e-6 * 50e-12 / 28e-15 = 0.17857 V
    assert development.development_mv(100.0, 62.0, 12.0, 28.0) == pytest.approx(178.5714, rel=1e-6)
    assert development.development_mv(100.0, 10.0, 12.0, 28.0) == 0.0
    assert development.time_to_mv(100.0, 100.0, 12.0, 28.0) == pytest.approx(40.0)
    with pytest.raises(ThoramError, match="never develops"):
        development.time_to_mv([100.0, 0.0], 100.0, 12.0, 28.0)


def test_missing_capacitance_file_stops(tmp_path):
    with pytest.raises(ThoramError, match="not found"):
        development.column_capacitance(tmp_path / "absent.csv")


# the report

from thoram.study import report  # noqa: E402


def test_report_of_a_made_up_population(tmp_path):
    assert report.run(type("Args", (), {"population": str(CASES / "population.csv"),
                                        "check": str(CASES / "check_rows.csv"),
                                        "timing": str(tmp_path / "absent.toml"),
                                        "energy": str(CASES / "energy_record.txt"),
                                        "out": str(tmp_path)})()) == 0
    text = (tmp_path / "study.md").read_text()
    assert "3 mismatched instances" in text and "seeds 20261224 to 20261225" in text
    # SNM at 1.656 V: 200, -5 and 260 mV, so one instance has no read SNM there
    assert "| 1.656 V | 1 | 0 |" in text
    assert "    E_measured 4.5438 fJ" in text and "## Supply assignment and bitline energy" in text
    assert "| read SNM | 1.656 V | 151.67 mV |" in text
    assert (tmp_path / "study_population.png").read_bytes()[:4] == b"\x89PNG"


def test_report_of_a_file_that_names_no_command_stops(tmp_path):
    lines = (CASES / "population.csv").read_text().splitlines()
    path = tmp_path / "population.csv"
    path.write_text("\n".join(["# population without its command"] + lines[1:]) + "\n")
    with pytest.raises(ThoramError, match="does not name the command"):
        report.run(type("Args", (), {"population": str(path), "check": "", "timing": "",
                                     "energy": "", "out": str(tmp_path)})())


def test_run_that_needed_gmin_stepping_stops(tmp_path, monkeypatch):
    # a stand-in for ngspice that prints the note of a convergence aid and exits cleanly
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Note: Starting dynamic gmin stepping'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{__import__('os').environ['PATH']}")
    with pytest.raises(ThoramError, match="gmin stepping"):
        population._run_state(tmp_path / "m.spice", NETLIST, 1, 1, "q0", tmp_path / "run")


def test_ci_population_equals_the_committed_one(tmp_path):
    # the study chain of CI: 500 instances in 100 decks from the default seed, equal to the
    # table committed from the same command
    made = _population(tmp_path, "ci", population.SEED, instances=500, per_deck=population.PER_DECK)
    committed = CASES / "ci_population.csv"
    assert "--instances 500 --seed 20261224" in committed.read_text().splitlines()[0]
    # of the committed cell, named in both files
    cell = population.cell_text(sizes.load(ROOT / "design" / "thoram_bitcell.toml"))
    assert f"{population.CELL} {cell}" in committed.read_text().splitlines()
    assert f"{population.CELL} {cell}" in made.read_text().splitlines()
    assert _table(made) == _table(committed)
    # and the assignment that follows it in the chain, held to the committed figures
    figures = tmp_path / "figures.txt"
    done = subprocess.run([sys.executable, "-m", "thoram.cli", "study", "assign", "--population",
                           str(made), "--out", str(tmp_path / "report"), "--figures", str(figures)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    body = [line for line in figures.read_text().splitlines() if not line.startswith("#")]
    assert body == [line for line in (CASES / "ci_assign.txt").read_text().splitlines()
                    if not line.startswith("#")]


# the development check

from thoram.study import check  # noqa: E402


def test_t0_by_hand():
    # 57.32 ps to 100 mV with 112.34 uA on 28.079 fF: 100 * 28.079 / 112.34 = 24.9947 ps of
    # full current, so the edge takes 32.3253 ps
    assert check.fit_t0(57.32, 112.34, 28.079) == pytest.approx(32.3253, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1], ids=["high-first", "low-first"])
def test_worst_disagreement_in_both_orders(order):
    found = check.Agreement(1.8, 32.0, np.array([105.0, 90.0])[::order], np.array([100.0, 100.0]))
    index, worst = found.worst
    assert worst == pytest.approx(-0.10) and found.predicted[index] == 90.0


def test_crossing_is_interpolated_and_a_missing_one_is_none():
    time = np.array([0.0, 1.0, 2.0])
    crossing = development.crossing
    assert crossing(time, np.array([1.8, 1.75, 1.65]), 1.7, falling=True) == pytest.approx(1.5)
    assert crossing(time, np.array([0.0, 0.6, 1.2]), 0.9, falling=False) == pytest.approx(1.5)
    assert crossing(time, np.array([1.8, 1.79, 1.78]), 1.7, falling=True) is None


def test_check_deck_draws_the_population_instances(tmp_path):
    # the cells come first in both decks and both load the same bins, so one seed gives the
    # same instances; the reference current tells
    import concurrent.futures
    cell = sizes.load()
    models_path = population.mismatch_models(cell)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(population._run_state, models_path, NETLIST, 3, 11, state,
                            tmp_path / state) for state in population.STATES]
        deck = population.combine(0, 11, [run.result() for run in runs])
        reference, times = check.slower(models_path, NETLIST, 3, 11, 1.8, 28.0, tmp_path / "check",
                                        pool)
    assert reference == pytest.approx(deck.reference, rel=1e-4)
    assert np.all((times > 30) & (times < 100))


def test_development_check_on_a_few_instances_at_one_supply(tmp_path):
    done = subprocess.run([sys.executable, "-m", "thoram.cli", "study", "check",
                           "--population", str(CASES / "ci_population.csv"), "--instances", "5",
                           "--supplies", "1.8", "--out", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_edge_time_by_hand():
    # a wordline that steps to VDD at 10 ps and a cell that gives 100 uA at VDD and nothing
    # below half of it: 28 fF x 100 mV = 2800 aC takes 28 ps of 100 uA after the step
    time = np.linspace(0, 100, 1001)
    waveform = np.where(time < 10, 0.0, 1.8)
    wordline = np.array([0.0, 0.89, 0.9, 1.8])
    current = np.array([0.0, 0.0, 100.0, 100.0])
    assert development.edge_time(wordline, current, time, waveform, 28.0) == pytest.approx(28.0, abs=0.15)
    with pytest.raises(ThoramError, match="never delivers"):
        development.edge_time(wordline, current / 100, time, waveform, 28.0)
    # the offset fitted on the nominal instance is added at its own supply, and a supply
    # without one is an error
    edge = development.Edge(time, waveform, 28.0, {1.8: 3.0, 1.944: -1.0})
    assert edge.time_to_split(1.8, wordline, current) == pytest.approx(31.0, abs=0.15)
    assert edge.time_to_split(1.944, wordline, current) == pytest.approx(27.0, abs=0.15)
    with pytest.raises(ThoramError, match="no edge offset"):
        edge.time_to_split(1.7, wordline, current)


# the report's check and timing sections

def test_check_rows_are_summarised_with_the_worst_of_either_sign():
    rows = report.check_summary(CASES / "check_rows.csv")
    # 1.8 V: errors +1 % and -4 %, one t0 -5 % and +11 %; 1.944 V: +5.2 % (outside) and -0.5 %
    assert rows[0] == (1.8, 2, pytest.approx(-0.04), 0, pytest.approx(0.11), 1)
    assert rows[1] == (1.944, 2, pytest.approx(0.052), 1, pytest.approx(-0.05455), 1)


@pytest.mark.parametrize("name, message", [("check_garbled.csv", "not a row of the check"),
                                           ("population.csv", "not that of `thoram study check`")])
def test_bad_check_file_stops(name, message):
    with pytest.raises(ThoramError, match=message):
        report.check_summary(CASES / name)


def test_report_without_check_or_timing_says_so(tmp_path):
    loaded = population.load(CASES / "population.csv")
    capacitance = development.column_capacitance()
    made = report.text(loaded, "p.csv", capacitance, "thoram study population", "p.png")
    assert "has not been run for this report" in made and "has not been measured" in made
    assert "differs, so the population must be run again" in made
    made = report.text(loaded, "p.csv", capacitance, "c", "p.png",
                       report.check_summary(CASES / "check_rows.csv"),
                       report.timing_record(CASES / "timing.toml"))
    assert "| 1.944 V | 2 | +5.20% | 1 | -5.46% | 1 |" in made
    assert "4500 CPU seconds, 150 times as long" in made and "20.0 for the batched sweeps, 1.50 times" in made


def test_bad_timing_record_stops():
    with pytest.raises(ThoramError, match="must be a positive number"):
        report.timing_record(CASES / "timing_zero.toml")
    with pytest.raises(ThoramError, match="not a timing record"):
        report.timing_record(CASES / "population.csv")
    assert report.timing_record(CASES / "absent.toml") is None


def test_sense_time_is_the_slowest_instance_at_the_top_level():
    loaded = population.load(CASES / "population.csv")
    # 51, 58 and 49 ps at 1.944 V
    assert loaded.sense_time() == pytest.approx(58.0)
    assert population.load(CASES / "flipped.csv").sense_time() == pytest.approx(51.0)
    least, bands = report.least_supplies(loaded, 58.0)
    assert [band[2] for band in bands] == [1, 0, 1, 0, 1, 0]


# the timing commands

@pytest.mark.parametrize("arguments, code", [(["batched", "--instances", "2", "--per-deck", "1"], 0),
                                             (["transient", "--instances", "2", "--supplies", "1.8"], 0),
                                             (["batched", "--instances", "0"], 2),
                                             (["transient", "--instances", "2", "--supplies", "1.7x"], 2),
                                             (["transient", "--instances", "2", "--supplies", "2.004"], 2)])
def test_timing_commands(tmp_path, arguments, code):
    done = subprocess.run([sys.executable, "-m", "thoram.study.timing", *arguments, "--out",
                           str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == code, done.stdout + done.stderr


def test_energy_record_is_read_and_a_bad_one_stops():
    header, figures = report.energy_record(CASES / "energy_record.txt")
    assert header.startswith("written by `python3 -m thoram.study.energy")
    assert figures[-1].startswith("E_measured 4.5438 fJ")
    assert report.energy_record(CASES / "absent.txt") is None
    with pytest.raises(ThoramError, match="not a record of the energy check"):
        report.energy_record(CASES / "energy_not_a_record.txt")
    with pytest.raises(ThoramError, match="no E_measured line"):
        report.energy_record(CASES / "energy_no_figure.txt")


def test_population_file_names_its_cell_and_the_report_says_so(tmp_path):
    named = population.load(CASES / "named_cell.csv")
    assert named.cell == "PD 0.515/0.15, PG 0.42/0.175, PU 0.42/0.175 um"
    assert population.load(CASES / "population.csv").cell is None
    cell = sizes.Sizes("sky130A", pd=sizes.Device(0.515, 0.15), pg=sizes.Device(0.42, 0.175),
                       pu=sizes.Device(0.42, 0.175))
    assert population.cell_text(cell) == named.cell
    for name, words in (("named_cell.csv", "thoram_bitcell (PD 0.515/0.15, PG 0.42/0.175, PU "
                                          "0.42/0.175 um) at tt"),
                        ("population.csv", "the population file does not name the cell's sizes")):
        done = subprocess.run([sys.executable, "-m", "thoram.cli", "study", "assign",
                               "--population", str(CASES / name), "--out", str(tmp_path / name)],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        assert words in (tmp_path / name / "study.md").read_text()
