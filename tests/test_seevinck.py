from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from thoram import ThoramError
from thoram.kit import NFET, PFET
from thoram.measure import lobes_from_files, read_wrdata
from thoram.netlist import bitcell
from thoram.ngspice import run
from thoram.sizes import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
TOLERANCE = 0.005

# condition: wordline and cell supply
CONDITIONS = {"read": (VDD, 1.8), "hold": (0.0, 1.0)}

# Loops of the Seevinck deck in the order it writes them: start state, noise direction on q
LOOPS = [("low", "up"), ("low", "down"), ("high", "up"), ("high", "down")]


def halfcell(sizes):
    return "\n".join([
        ".subckt thoram_halfcell IN OUT BL WL VDDC VSS",
        f"XPD OUT IN VSS VSS {NFET} W={sizes.pd.w:g} L={sizes.pd.l:g}",
        f"XPU OUT IN VDDC VDDC {PFET} W={sizes.pu.w:g} L={sizes.pu.l:g}",
        f"XPG BL WL OUT VSS {NFET} W={sizes.pg.w:g} L={sizes.pg.l:g}",
        ".ends",
        ""])


def noise_at_loss(folder):
    """Noise voltage at the last point where each loop still held its start state."""
    table = read_wrdata(folder / "seevinck.txt")
    noise = table[:, 0]
    result = {}
    for index, (state, direction) in enumerate(LOOPS):
        q, qb = table[:, 4 * index + 1], table[:, 4 * index + 3]
        held = q < qb if state == "low" else q > qb
        assert held[0], f"loop {state}/{direction} did not start in its state"
        lost = np.nonzero(~held)[0]
        result[state, direction] = float(noise[lost[0] - 1]) if len(lost) else None
    return result


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    sizes = load(ROOT / "design" / "thoram_bitcell.toml")
    folder = tmp_path_factory.mktemp("netlists")
    cell = folder / "thoram_bitcell.spice"
    cell.write_text(bitcell(sizes))
    half = folder / "thoram_halfcell.spice"
    half.write_text(halfcell(sizes))

    jobs = {}
    for condition, (wordline, supply) in CONDITIONS.items():
        params = {"vdd": VDD, "vddc": supply}
        jobs["butterfly", condition] = (ROOT / "benches" / f"{condition}.sp", cell, params)
        jobs["seevinck", condition] = (CASES / "seevinck.sp", half, {**params, "wl": wordline})

    # three ngspice processes at a time, each on one thread
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {key: pool.submit(run, deck, netlist, "tt", params)
                   for key, (deck, netlist, params) in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("condition", CONDITIONS)
def test_seevinck_matches_butterfly(runs, condition):
    folder = runs["butterfly", condition]
    butterfly = lobes_from_files(folder / "forced_q.txt", folder / "forced_qb.txt")
    seevinck = noise_at_loss(runs["seevinck", condition])

    # Noise that pushes q towards the stored value never flips the cell
    assert seevinck["low", "down"] is None
    assert seevinck["high", "up"] is None

    assert seevinck["low", "up"] is not None and seevinck["high", "down"] is not None
    assert abs(seevinck["low", "up"] - butterfly.q_low) <= TOLERANCE
    assert abs(seevinck["high", "down"] - butterfly.q_high) <= TOLERANCE
    assert abs(min(seevinck["low", "up"], seevinck["high", "down"]) - min(butterfly)) <= TOLERANCE


def test_runner_reports_ngspice_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken bench\nXdut a b c nosuchcell\n.op\n.end\n")
    with pytest.raises(ThoramError, match="ngspice failed") as error:
        run(deck, ROOT / "netlist" / "thoram_bitcell.spice", "tt", {"vdd": VDD},
            runs=tmp_path / "runs")
    assert "nosuchcell" in str(error.value)


def test_runner_rejects_deck_models(tmp_path):
    deck = tmp_path / "own_models.sp"
    deck.write_text("* own models\n.include models.spice\n.op\n.end\n")
    with pytest.raises(ThoramError, match="models and cells"):
        run(deck, ROOT / "netlist" / "thoram_bitcell.spice", "tt", {"vdd": VDD},
            runs=tmp_path / "runs")


def test_runner_unknown_kit(tmp_path):
    with pytest.raises(ThoramError, match="nokit"):
        run(ROOT / "benches" / "read.sp", ROOT / "netlist" / "thoram_bitcell.spice", "tt",
            {"vdd": VDD, "vddc": 1.8}, kit="nokit", runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_runner_reports_singular_matrix(tmp_path):
    deck = tmp_path / "floating.sp"
    deck.write_text("* a node with no path to ground\nVa a 0 1\nC1 a b 1p\nC2 b c 1p\n.op\n.end\n")
    with pytest.raises(ThoramError, match="ngspice failed"):
        run(deck, ROOT / "netlist" / "thoram_bitcell.spice", "tt", {"vdd": VDD},
            runs=tmp_path / "runs")
