import math
import tomllib
from pathlib import Path

import pytest

from thoram import ThoramError, switchcheck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "switch"
RECORD = ROOT / "doc" / "switch_settle.toml"


# the hand calculation

def test_estimate_by_hand():
    # 10 kOhm and 28.8 fC over 288 mV is 100 fF, one ns; 5 mV of 288 is ln(57.6) time constants
    assert switchcheck.estimate_ns(10e3, 28.8, 288.0, 5.0) == pytest.approx(math.log(57.6), rel=1e-9)


def test_estimate_doubles_with_either_factor():
    base = switchcheck.estimate_ns(10e3, 28.8, 288.0)
    assert switchcheck.estimate_ns(20e3, 28.8, 288.0) == pytest.approx(2 * base)
    assert switchcheck.estimate_ns(10e3, 57.6, 288.0) == pytest.approx(2 * base)


@pytest.mark.parametrize("ohms, charge, step", [(0, 28.8, 288), (10e3, -1, 288), (10e3, 28.8, 4)])
def test_estimate_refuses_a_meaningless_input(ohms, charge, step):
    with pytest.raises(ThoramError):
        switchcheck.estimate_ns(ohms, charge, step)


@pytest.mark.parametrize("ratio, agrees", [(1.249, True), (1.251, False), (1 / 1.249, True),
                                           (1 / 1.251, False), (2.0, False), (0.5, False)])
def test_tolerance_just_inside_and_past(ratio, agrees):
    assert switchcheck.within(5.0 * ratio, 5.0) is agrees


# the bench output

def test_post_of_the_signoff_run_reads():
    figures = switchcheck.read_post(CASES / "post_tt.txt")
    assert figures["step_mv"] == 288.0
    assert figures["settle_down_ns"] > figures["settle_up_ns"]


@pytest.mark.parametrize("text, message", [
    ("settle_up_ns = 4.6\n", "no settle_down_ns"),
    ("settle_up_ns = four\n", "not a number"),
    ("settle_up_ns = nan\n", "is nan"),
    ("settle_up_ns 4.6\n", "not a 'name = value' line"),
])
def test_garbled_post_fails(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(ThoramError, match=message):
        switchcheck.read_post(path)


def test_missing_post_fails(tmp_path):
    with pytest.raises(ThoramError, match="not found"):
        switchcheck.read_post(tmp_path / "post.log")


def test_edges_pair_each_step_with_its_own_selector_and_charge():
    figures = switchcheck.read_post(CASES / "post_tt.txt")
    up, down = switchcheck.edges(figures, {"V1": 1.0, "V4": 4.0})
    assert (up.rail, up.ohms, up.charge_fc, up.simulated_ns) == \
        ("V4", 4.0, figures["step_charge_fc"], figures["settle_up_ns"])
    assert (down.rail, down.ohms, down.charge_fc, down.simulated_ns) == \
        ("V1", 1.0, figures["step_back_charge_fc"], figures["settle_down_ns"])


# one point simulated again: the on resistance at tt and the committed record

@pytest.fixture(scope="module")
def record():
    return tomllib.loads(RECORD.read_text())


def test_record_agrees_with_its_bench_figures(record):
    for edge in record["edge"]:
        estimate = switchcheck.estimate_ns(edge["on_ohm"], edge["charge_fc"], record["step_mv"])
        assert estimate == pytest.approx(edge["estimate_ns"], abs=2e-3)
        assert switchcheck.within(estimate, edge["simulated_ns"])
        assert not switchcheck.within(2 * estimate, edge["simulated_ns"])


def test_on_resistance_simulated_again(record, tmp_path):
    ohms = switchcheck.on_resistance("V1", ROOT / "netlist" / "thoram_colswitch.spice",
                                     runs=tmp_path)
    recorded = next(edge for edge in record["edge"] if edge["rail"] == "V1")
    assert ohms == pytest.approx(recorded["on_ohm"], rel=0.01)
    # a body at its own source instead of V4 would be the V4 selector's 7.7 kOhm
    assert ohms > 9e3
