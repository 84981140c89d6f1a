import re
import subprocess
from itertools import combinations
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SWITCH = ROOT / "verilog" / "thoram_colswitch.v"
BITCELL = ROOT / "verilog" / "thoram_bitcell.v"
BENCHES = Path(__file__).parent / "cases" / "verilog"
PORTS_BENCH = BENCHES / "colswitch_tb.v"
BITCELL_BENCH = BENCHES / "colswitch_bitcell_tb.v"
POWER = pytest.mark.parametrize("power", [False, True], ids=["supplies", "power_pins"])

CASE_LINE = re.compile(r"([a-z][a-z0-9_]*) ([01xz](?: [01xz]| -?[0-9]+)*)")


def simulate(folder, models, bench, power):
    """stdout of the bench run in Icarus, with USE_POWER_PINS defined when power is set."""
    compiled = folder / f"{Path(bench).stem}.vvp"
    defines = ["-DUSE_POWER_PINS"] if power else []
    build = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(compiled),
                            *map(str, models), str(bench)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def cases(output, bench):
    """Case lines of a bench run, which must end at the bench's $finish."""
    lines = output.splitlines()
    finish = re.compile(re.escape(str(bench)) + r":\d+: \$finish called at \d+ \(1ps\)")
    assert lines and finish.fullmatch(lines[-1]), "the bench did not reach its $finish"
    found = {}
    for line in lines[:-1]:
        match = CASE_LINE.fullmatch(line)
        assert match, f"garbled line {line!r}"
        name, value = match.groups()
        assert name not in found, f"{name} printed twice"
        found[name] = value
    return found


RAILS = [1, 2, 3, 4]

# port cases of tests/cases/verilog/colswitch_tb.v
PORT_CASES = {
    **{f"select_{rail}_rail_high": "1" for rail in RAILS},
    **{f"select_{rail}_rail_low": "0" for rail in RAILS},
    **{f"select_{rail}_other_rails_x": "1" for rail in RAILS},
    "none_low": "x",
    **{f"pair_{first}_{second}_low": "x" for first, second in combinations(RAILS, 2)},
    **{f"only_{rail}_high": "x" for rail in RAILS},
    "all_low": "x",
    **{f"select_{rail}_{level}_{where}": "x"
       for rail in RAILS for level in ("x", "z") for where in ("alone", "beside_low")},
    **{f"rail_{rail}_{level}": "x" for rail in RAILS for level in ("x", "z")},
    # VDDC, then the model's 1 ps delay and a single VDDC edge
    "change_1_to_4": "1 1 1", "change_4_to_1": "0 1 1",
}
POWER_CASES = {"vss_x": "x", "vss_z": "x", "vss_restored": "1"}

# a bit cell on the switch's VDDC, from tests/cases/verilog/colswitch_bitcell_tb.v
BITCELL_CASES = {
    **{case: value for rail in RAILS for case, value in [
        (f"write_zero_rail_{rail}", "0"), (f"read_zero_rail_{rail}", "0"),
        (f"write_one_rail_{rail}", "1"), (f"read_one_rail_{rail}", "1"),
        (f"weak_read_rail_{rail}", "0 1")]},
    "none_low": "x", "two_low": "x", "all_low": "x", "select_x": "x", "select_z": "x",
    "selected_rail_x": "x", "selected_rail_low": "x", "other_rail_x": "1",
    "written_after_upset": "0",
    "change_in_one_step": "1", "change_make_before_break": "x",
}


@pytest.fixture(scope="module")
def port_results(tmp_path_factory):
    results = {}
    for power in (False, True):
        folder = tmp_path_factory.mktemp("power_pins" if power else "supplies")
        results[power] = cases(simulate(folder, [SWITCH], PORTS_BENCH, power), PORTS_BENCH)
    return results


@pytest.fixture(scope="module")
def bitcell_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bitcell")
    output = simulate(folder, [BITCELL, SWITCH], BITCELL_BENCH, power=True)
    return cases(output, BITCELL_BENCH)


@POWER
def test_bench_prints_every_case_once(port_results, power):
    expected = PORT_CASES | (POWER_CASES if power else {})
    assert sorted(port_results[power]) == sorted(expected)


@POWER
@pytest.mark.parametrize("case", list(PORT_CASES))
def test_port_case(port_results, power, case):
    assert port_results[power].get(case) == PORT_CASES[case]


@pytest.mark.parametrize("case", list(POWER_CASES))
def test_power_pin_case(port_results, case):
    assert port_results[True].get(case) == POWER_CASES[case]


def test_bitcell_bench_prints_every_case_once(bitcell_results):
    assert sorted(bitcell_results) == sorted(BITCELL_CASES)


@pytest.mark.parametrize("case", list(BITCELL_CASES))
def test_bitcell_on_switch(bitcell_results, case):
    assert bitcell_results.get(case) == BITCELL_CASES[case]


FINISH = f"{PORTS_BENCH}:1: $finish called at 10 (1ps)"


def test_well_formed_output_is_read():
    assert cases(f"none_low x\nchange_1_to_4 1 1 1\n{FINISH}\n", PORTS_BENCH) == {
        "none_low": "x", "change_1_to_4": "1 1 1"}


@pytest.mark.parametrize("output", [
    "",
    "none_low x\n",
    f"none_low\n{FINISH}\n",
    f"none_low x\nnone_low x\n{FINISH}\n",
    f"none_low x\n\n{FINISH}\n",
    f"none_low X\n{FINISH}\n",
    f"none_low x\n{FINISH}\nall_low x\n",
    f"none_low x\nVCD warning\n{FINISH}\n",
], ids=["empty", "no_finish", "no_value", "twice", "blank_line", "bad_level", "after_finish",
        "stray_line"])
def test_garbled_output_fails(output):
    with pytest.raises(AssertionError):
        cases(output, PORTS_BENCH)


def test_swapped_rails_are_seen(tmp_path):
    text = SWITCH.read_text()
    assert text.count("? V1") == 1 and text.count("? V3") == 1
    swapped = tmp_path / "thoram_colswitch.v"
    swapped.write_text(text.replace("? V1", "? V9").replace("? V3", "? V1").replace("? V9", "? V3"))
    found = cases(simulate(tmp_path, [swapped], PORTS_BENCH, power=False), PORTS_BENCH)
    wrong = sorted(case for case, value in PORT_CASES.items() if found.get(case) != value)
    assert wrong == sorted(f"{prefix}_{rail}_{suffix}" for rail in (1, 3) for prefix, suffix in [
        ("select", "rail_high"), ("select", "rail_low"), ("select", "other_rails_x"),
        ("rail", "x"), ("rail", "z")])


def test_without_the_delay_a_change_clears_the_cell(tmp_path):
    # the reason for the model's 1 ps delay, seen in the cell and at the port
    text = SWITCH.read_text()
    assert text.count("assign #1 VDDC") == 1
    undelayed = tmp_path / "thoram_colswitch.v"
    undelayed.write_text(text.replace("assign #1 VDDC", "assign VDDC"))
    found = cases(simulate(tmp_path, [BITCELL, undelayed], BITCELL_BENCH, power=True),
                  BITCELL_BENCH)
    assert found["change_in_one_step"] == "x"
    found = cases(simulate(tmp_path, [undelayed], PORTS_BENCH, power=False), PORTS_BENCH)
    assert found["change_1_to_4"] != PORT_CASES["change_1_to_4"]


def test_ports_in_order_with_vss_only_under_use_power_pins():
    text = SWITCH.read_text()
    header = text[text.index("module thoram_colswitch"):text.index(");")]
    ports = re.findall(r"(input|output|inout) wire (\w+)", header)
    assert ports == [("inout", "V1"), ("inout", "V2"), ("inout", "V3"), ("inout", "V4"),
                     ("input", "S1B"), ("input", "S2B"), ("input", "S3B"), ("input", "S4B"),
                     ("output", "VDDC"), ("inout", "VSS")]
    guarded = header[header.index("`ifdef USE_POWER_PINS"):header.index("`endif")]
    assert re.findall(r"wire (\w+)", guarded) == ["VSS"]
    fallback = text[text.index("`ifndef USE_POWER_PINS"):]
    fallback = fallback[:fallback.index("`endif")]
    assert "supply0 VSS;" in fallback
