import re
from pathlib import Path

import pytest

from thoram import ThoramError, models, sizes, trial
from thoram.netlist import bitcell
from thoram.kit import NFET, PFET

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "size"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_extract_holds_the_two_devices_only():
    text = models.extract_text("sky130A", "sf")
    subcircuits = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    assert subcircuits == [NFET, PFET]
    assert ".param MC_MM_SWITCH=0" in text
    assert "parameters_fet_sf" not in text and ".include" not in text
    # the sf corner's own Vt shift of the nfet is among the parameters kept
    assert re.search(r"(?im)^(\.param|\+)\s*sw_vth0_sky130_fd_pr__nfet_01v8\s*=", text)
    assert len(text.splitlines()) < 12000


def test_parameters_are_kept_only_when_a_device_needs_them():
    cards = models._statements([".option scale=1.0u",
                                ".param a = {b*2}",
                                ".param b = 3 unused = 4",
                                ".param other = 5",
                                "+ more = {other}"])
    kept = models._needed(cards, [".subckt dev d g s b", "M1 d g s b m1 delvto={a}", ".ends"])
    assert kept == [".option scale=1.0u", ".param a = {b*2}", ".param b = 3 unused = 4"]


@pytest.mark.parametrize("kit, process, res, cap, message", [
    ("nokit", "tt", "typ", "typ", "nokit"),
    ("sky130A", "xx", "typ", "typ", "not one of"),
    ("sky130A", "tt", "high", "typ", "both as typ"),
])
def test_bad_requests_stop(kit, process, res, cap, message):
    with pytest.raises(ThoramError, match=message):
        models.extract_text(kit, process, res, cap)


def test_extract_is_written_once_and_named_by_its_content(tmp_path):
    first = models.extract("sky130A", "tt", cache=tmp_path)
    stamp = first.stat().st_mtime_ns
    models._made.clear()
    again = models.extract("sky130A", "tt", cache=tmp_path)
    assert again == first and again.stat().st_mtime_ns == stamp
    assert list(tmp_path.iterdir()) == [first]


def test_passive_corners_swap_the_nominal_files():
    cards = models.section("sky130A", "tt", "high", "high")
    assert any("parameters_res_high" in card for card in cards)
    assert not any("res_nom" in card for card in cards)


# The extract against the kit's whole section at three sizes that fall in different model
# bins: the least of the range, the committed cell and the greatest of the range
CELLS = {
    "least": sizes.load(CASE / "small_fails.toml"),
    "committed": sizes.load(ROOT / "design" / "thoram_bitcell.toml"),
    "greatest": sizes.load(CASE / "range_greatest.toml"),
}
RUNS = ("read sf vddc=1.656", "write fs vddc=1.944", "hold sf vddc=1", "leakage fs")


@pytest.mark.parametrize("name", CELLS)
def test_extract_gives_the_figures_of_the_whole_library(name, tmp_path):
    plan = trial.load_plan(ROOT / "signoff" / "bitcell.toml")
    cell = CELLS[name]
    netlist = tmp_path / "cell.spice"
    netlist.write_text(bitcell(cell))
    for key in RUNS:
        run = next(run for run in plan.runs if run.key == key)
        figures = {source: trial.run_one(plan, run, netlist, tmp_path / source / run.folder,
                                         source, cell.kit)
                   for source in ("extract", "section")}
        assert figures["extract"] == figures["section"], key
