import dataclasses
import math
from pathlib import Path

import pytest

from thoram import ThoramError, bands, sizes, trial

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "bands"


@pytest.fixture(scope="module")
def plan():
    return trial.load_plan(ROOT / "signoff" / "bitcell.toml")


@pytest.fixture(scope="module")
def runs(plan):
    return {run.key: run for run in plan.runs}


@pytest.fixture(scope="module")
def sampled():
    return {"read": bands.collect(CASE / "spec", "read")}


def row(plan, name, *keys):
    constraint = next(item for item in plan.constraints if item.name == name)
    return dataclasses.replace(constraint, runs=keys) if keys else constraint


def test_run_folders_are_read_with_their_condition_and_sample(sampled):
    table = sampled["read"]
    assert table[("sf", (), 0)] == {"snm_mv": 278.7}
    assert table[("sf", (), 3)] == {"snm_mv": 240.0}
    assert table[("sf", (("vddc", 1.656),), 4)] == {"snm_mv": 210.0}
    assert len(table) == 10


@pytest.mark.parametrize("name, message", [("garbled", "not a run folder"),
                                           ("nolog", "post.log not found")])
def test_unreadable_run_folders_stop(name, message):
    with pytest.raises(ThoramError, match=message):
        bands.collect(CASE / name, "read")


def test_missing_bench_stops():
    with pytest.raises(ThoramError, match="no runs of bench write"):
        bands.collect(CASE / "spec", "write")


def test_mismatch_part_by_hand(plan, runs, sampled):
    # samples 250, 260, 240 and 270 mV: mean 255, sigma sqrt(500/3) = 12.9099 mV, so the mean
    # less three sigma is 216.2702 mV, 62.4298 mV under the nominal 278.70 mV
    part, where = bands.mismatch_part(row(plan, "read_snm", "read sf"), runs, sampled, count=4)
    assert part == pytest.approx(278.70 - (255 - 3 * math.sqrt(500 / 3)), abs=1e-9)
    assert where.startswith("read sf, mean 255.00, sigma 12.91")


def test_mismatch_part_takes_the_worse_run_in_both_orders(plan, runs, sampled):
    # at 1.656 V the samples are 200, 190, 180 and 210 mV: 216.61 - (195 - 38.7298) = 60.34 mV,
    # less than the 62.43 mV at 1.8 V
    for order in (("read sf", "read sf vddc=1.656"), ("read sf vddc=1.656", "read sf")):
        part, where = bands.mismatch_part(row(plan, "read_snm", *order), runs, sampled, count=4)
        assert part == pytest.approx(62.4298, abs=1e-4) and where.startswith("read sf,")


def test_missing_samples_stop(plan, runs, sampled):
    with pytest.raises(ThoramError, match="4 of 40 samples"):
        bands.mismatch_part(row(plan, "read_snm", "read sf"), runs, sampled)


def test_extraction_part_counts_only_a_loss(plan, runs):
    key = ("sf", (), 0)
    lower = {"read": {key: {"snm_mv": 270.0}}}
    higher = {"read": {key: {"snm_mv": 280.0}}}
    constraint = row(plan, "read_snm", "read sf")
    assert bands.extraction_part(constraint, runs, higher, lower) == (10.0, "read sf")
    assert bands.extraction_part(constraint, runs, lower, higher) == (0.0, "none")


def test_extraction_part_without_both_figures_stops(plan, runs):
    with pytest.raises(ThoramError, match="no figure of read sf on both netlists"):
        bands.extraction_part(row(plan, "read_snm", "read sf"), runs,
                              {"read": {("sf", (), 0): {"snm_mv": 1.0}}}, {"read": {}})


def test_loss_of_a_max_row_is_upwards(plan):
    area = next(item for item in plan.constraints if item.name == "area")
    assert bands._shift(area, 10.0, 10.5) == 0.5
    assert bands._shift(row(plan, "read_snm"), 10.0, 10.5) == -0.5


def test_band_rounds_up_to_a_tenth():
    assert bands.Part("r", 0.0, "", 77.01, "").band == 77.1
    assert bands.Part("r", 0.0, "", 77.0, "").band == 77.0
    assert bands.Part("r", 0.04, "", 10.0, "").band == 10.1


def test_band_file_reads_back(tmp_path):
    parts = [bands.Part("read_snm", 0.0, "none", 62.43, "read sf"),
             bands.Part("write_trip", 1.0, "write fs", 100.0, "write fs"),
             bands.Part("read_snm_levels", 0.26, "read sf vddc=1.656", 90.0, "read fs", banded=False)]
    cell = sizes.load(ROOT / "design" / "thoram_bitcell.toml")
    path = tmp_path / "bands.toml"
    spread = [("read_snm_levels", ("read sf vddc=1.656", 250.0, 240.0, 20.0, 190.0, 70.0))]
    path.write_text(bands.text(parts, cell, "design/thoram_bitcell.toml", "thoram bands", spread))
    # the spread at the levels stays out of the band and is kept on record
    assert trial.read_bands(path) == {"read_snm": 62.5, "write_trip": 101.0,
                                      "read_snm_levels": 0.3}
    assert bands.read_parts(path) == {"read_snm": 0.0, "write_trip": 1.0, "read_snm_levels": 0.26}
    written = path.read_text()
    assert 'mismatch_rows = ["read_snm", "write_trip"]' in written
    assert "spread = 90.00" in written and "mean_less_3_sigma = 180.00" in written


def test_garbled_extraction_part_stops(tmp_path):
    path = tmp_path / "bands.toml"
    path.write_text('[band]\nread_snm = 10.0\n\n[run.read_snm]\nextraction = "none"\n')
    with pytest.raises(ThoramError, match="extraction = 'none' is not a number"):
        bands.read_parts(path)


# which rows keep a mismatch part, and from which samples

def test_only_the_sampled_rows_at_the_specification_supply_keep_a_mismatch_part(plan):
    # the rows at 1.656 and 1.944 V and the hold row keep extraction alone
    assert bands.mismatch_rows(plan) == ("read_snm", "write_trip")
    assert bands.spread_rows(plan) == ("read_snm_levels", "write_trip_levels")


def test_band_corners_are_the_mismatch_rows_and_the_finalists(plan):
    assert bands.band_corners(plan, "read_snm") == ("tt", "sf")
    assert bands.band_corners(plan, "write_trip") == ("tt", "sf", "fs")


def test_spread_of_a_max_row_is_upwards(plan):
    area = next(item for item in plan.constraints if item.name == "area")
    loss, mean, sigma = bands.spread(area, 10.0, [10.0, 12.0])
    assert (mean, sigma) == (11.0, pytest.approx(math.sqrt(2)))
    assert loss == pytest.approx(11.0 + 3 * math.sqrt(2) - 10.0)
    with pytest.raises(ThoramError, match="1 samples give no spread"):
        bands.spread(area, 10.0, [10.0])


def test_derive_bands_the_sampled_rows_and_keeps_the_levels_on_record(plan, sampled):
    # read_snm: samples at sf only in the case, so its band corners are narrowed to sf
    small = dataclasses.replace(plan, constraints=tuple(
        dataclasses.replace(item, runs=("read sf",)) if item.name == "read_snm" else
        dataclasses.replace(item, runs=("read sf vddc=1.656",)) if item.name == "read_snm_levels"
        else item for item in plan.constraints if item.name in ("read_snm", "read_snm_levels")))
    table = {"read": {key: value for key, value in sampled["read"].items()}}
    nominal = {"read": {("sf", (), 0): {"snm_mv": 278.7},
                        ("sf", (("vddc", 1.656),), 0): {"snm_mv": 216.61}}}
    parts = bands.derive(dataclasses.replace(small, sampled=plan.sampled), nominal, nominal,
                         table, table, count=4)
    by_row = {part.row: part for part in parts}
    assert by_row["read_snm"].banded and by_row["read_snm"].band == 62.5
    assert not by_row["read_snm_levels"].banded and by_row["read_snm_levels"].band == 0.0
    assert by_row["read_snm_levels"].mismatch == pytest.approx(60.34, abs=0.01)


# the band iteration

def _model(margins, own, start, rounds=bands.ROUNDS, searched=None):
    """A made-up cell model: the pick is the least size whose margin holds the band, and each
    size has an own band."""
    searched = [] if searched is None else searched

    def search(used):
        searched.append(used["read_snm"])
        return next((size for size in sorted(margins) if margins[size] >= used["read_snm"]), None)

    done = bands.iterate({"read_snm": start, "hold_snm": 5.0}, ("read_snm",), search,
                         lambda size: {"read_snm": own[size]}, rounds)
    return done, searched


def test_band_that_grows_moves_the_pick_up_until_they_agree():
    # size 1 searched with 20 has an own band of 30, which size 2 holds and has as its own
    done, searched = _model({1: 20.0, 2: 40.0, 3: 60.0}, {1: 30.0, 2: 29.96, 3: 20.0}, 20.0)
    assert searched == [20.0, 30.0]
    assert [item.pick for item in done] == [1, 2]
    assert done[-1].agrees and done[-1].own == {"read_snm": 30.0}
    assert done[-1].used == {"read_snm": 30.0, "hold_snm": 5.0}


def test_band_that_shrinks_moves_the_pick_down_until_they_agree():
    done, searched = _model({1: 20.0, 2: 40.0, 3: 60.0, 5: 100.0},
                            {1: 70.0, 2: 30.0, 3: 30.0, 5: 30.0}, 100.0)
    assert searched == [100.0, 30.0]
    assert [item.pick for item in done] == [5, 2] and done[-1].agrees


def test_round_limit_names_the_band_searched_with_and_the_picks_own():
    # the picks go 1, 4, 2, 3 and never settle
    margins = {1: 20.0, 2: 40.0, 3: 60.0, 4: 80.0}
    own = {1: 70.0, 2: 50.0, 3: 40.0, 4: 35.0}
    searched = []
    with pytest.raises(ThoramError, match=r"band and pick do not agree after 4 rounds "
                                          r"\(read_snm searched with a band of 50.0, the pick's "
                                          r"own is 40.0\)"):
        _model(margins, own, 20.0, searched=searched)
    assert searched == [20.0, 70.0, 35.0, 50.0]


def test_rounds_end_without_a_pick_and_zero_rounds_stop():
    done, _ = _model({1: 20.0}, {1: 50.0}, 20.0)
    assert [item.pick for item in done] == [1, None] and not done[-1].agrees
    with pytest.raises(ThoramError, match="--rounds 0"):
        _model({1: 20.0}, {1: 20.0}, 20.0, rounds=0)
