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
             bands.Part("write_trip", 1.0, "write fs", 100.0, "write fs")]
    cell = sizes.load(ROOT / "design" / "thoram_bitcell.toml")
    path = tmp_path / "bands.toml"
    path.write_text(bands.text(parts, cell, "design/thoram_bitcell.toml", "thoram bands"))
    assert trial.read_bands(path) == {"read_snm": 62.5, "write_trip": 101.0}
