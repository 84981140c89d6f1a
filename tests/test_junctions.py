import dataclasses
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thoram import ThoramError, netlist, sizes
from thoram.layout import bitcell, junctions

ROOT = Path(__file__).resolve().parents[1]
SIZES = Path(__file__).resolve().parent / "cases" / "sizes"
COMMITTED = ROOT / "netlist" / "thoram_bitcell.spice"
KEYS = ("ad", "as", "pd", "ps")
# PD narrower than PG, every W and L at the least, and at the greatest of the size range
MAGIC_CASES = ("committed", "draw0", "minimum", "maximum")


def devices(text, source):
    """{(model, gate, {drain, source}, W, L): (drain, source, parameters)} of a cell netlist."""
    found = {}
    for line in text.splitlines():
        if not line[:1].upper() == "X":
            continue
        fields = line.split()
        try:
            parameters = {key.lower(): float(value) for key, value in
                          (field.split("=", 1) for field in fields[6:])}
        except ValueError:
            raise AssertionError(f"{source}: garbled parameters in {line!r}") from None
        missing = [key for key in KEYS + ("w", "l") if key not in parameters]
        assert not missing, f"{source}: {fields[0]} has no {', '.join(missing)}"
        drain, gate, source_net = (net.lower() for net in fields[1:4])
        key = (fields[5], gate, frozenset((drain, source_net)), parameters["w"], parameters["l"])
        assert key not in found, f"{source}: two devices alike, {line!r}"
        found[key] = (drain, source_net, parameters)
    assert len(found) == 6, f"{source}: {len(found)} devices"
    return found


def junction_of(device, net):
    """Area and perimeter of the device's end on net, whichever end Magic calls the drain."""
    drain, _, parameters = device
    if net == drain:
        return parameters["ad"], parameters["pd"]
    return parameters["as"], parameters["ps"]


def mismatches(schematic, extracted, tolerance=0.01):
    """Ends whose area or perimeter differ by more than tolerance between the two netlists."""
    assert set(schematic) == set(extracted)
    found = []
    for key, (drain, source, _) in schematic.items():
        for net in (drain, source):
            ours, theirs = junction_of(schematic[key], net), junction_of(extracted[key], net)
            if any(abs(mine - magic) > tolerance * magic for mine, magic in zip(ours, theirs)):
                found.append(f"{key[0]} gate {key[1]}, end {net}: {ours} against {theirs}")
    return found


# Magic's extraction of the drawn cell

def extract(name, folder):
    cell = sizes.load(ROOT / "design" / "thoram_bitcell.toml") if name == "committed" \
        else sizes.load(SIZES / f"{name}.toml")
    bitcell.draw(cell, folder / "gds" / f"{bitcell.CELL}.gds")
    schematic = netlist.write(cell, folder / "netlist" / f"{bitcell.CELL}.spice")
    done = subprocess.run(
        ["signoff", "extract", "signoff/bitcell.toml", bitcell.CELL,
         "-D", f"case=-junctions_{name}", "-D", f"gds={folder}/gds", "-D", f"netlists={folder}/netlist",
         "--out", str(folder / "signoff"), "--to", str(folder / "extracted")],
        cwd=ROOT, capture_output=True, text=True)
    extracted = folder / "extracted" / f"{bitcell.CELL}.spice"
    assert done.returncode == 0 and extracted.is_file(), (
        f"signoff extract of {name} failed:\n" + done.stdout + done.stderr)
    return schematic, extracted


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(extract, name, tmp_path_factory.mktemp(name))
                   for name in MAGIC_CASES}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("name", MAGIC_CASES)
def test_junctions_match_magic(extracted, name):
    schematic, layout = extracted[name]
    drawn = devices(schematic.read_text(), schematic)
    magic = devices(layout.read_text(), layout)
    assert mismatches(drawn, magic) == [], name


def test_committed_netlist_holds_the_drawn_junctions():
    cell = sizes.load(ROOT / "design" / "thoram_bitcell.toml")
    assert COMMITTED.read_text() == netlist.bitcell(cell)
    assert "AD=" in COMMITTED.read_text()


# split of a shared diffusion and the butted tap

def test_shared_node_is_split_equally():
    cell = sizes.load(ROOT / "design" / "thoram_bitcell.toml")
    found = junctions.of(cell)
    p = bitcell.plan(cell)
    assert cell.pd.w > cell.pg.w
    assert found["PD1"].drain == found["PG1"].source
    # the node between the gates is an L, a PD-wide part up to the step and a PG-wide part
    lower = p.step - p.pull_down_gate - cell.pd.l
    upper = p.pass_gate - p.step
    area = cell.pd.w * lower + cell.pg.w * upper
    perimeter = 2 * cell.pd.w + 2 * (lower + upper)
    assert found["PD1"].drain.area == pytest.approx(area / 2, abs=1e-9)
    assert found["PD1"].drain.perimeter == pytest.approx(perimeter / 2, abs=1e-9)


def test_butted_tap_lengthens_only_the_right_pull_down_source():
    cell = sizes.load(ROOT / "design" / "thoram_bitcell.toml")
    found = junctions.of(cell)
    p = bitcell.plan(cell)
    extra = p.ptap_bottom - p.diff_top
    assert extra > 0
    assert found["PD2"].source.area - found["PD1"].source.area == pytest.approx(cell.pd.w * extra, abs=1e-9)
    assert found["PD2"].source.perimeter - found["PD1"].source.perimeter == pytest.approx(2 * extra, abs=1e-9)
    for device in ("PG", "PU"):
        assert found[f"{device}1"] == found[f"{device}2"]


# limits and bad sizes

def replaced(role, width, length):
    cell = sizes.load(ROOT / "design" / "thoram_bitcell.toml")
    return dataclasses.replace(cell, **{role: sizes.Device(width, length)})


@pytest.mark.parametrize("role", sizes.DEVICES)
def test_greatest_width_has_junctions_and_one_grid_step_more_is_refused(role):
    greatest = sizes.RANGE[role]["w"][1]
    length = sizes.RANGE[role]["l"][0]
    text = netlist.bitcell(replaced(role, greatest, length))
    assert text.count(" AD=") == 6
    with pytest.raises(ThoramError, match="greatest of the size range"):
        netlist.bitcell(replaced(role, round(greatest + 0.005, 3), length))


def test_cell_outside_the_range_is_written_without_junctions():
    # a pull-up at the greatest pull-up ratio, as calibrate builds it
    cell = replaced("pu", 1.23, 0.25)
    with pytest.raises(ThoramError, match="size range"):
        netlist.bitcell(cell)
    text = netlist.bitcell(cell, junctions=False)
    assert "XPU1 q qb VDDC VDDC sky130_fd_pr__pfet_01v8 W=1.23 L=0.25\n" in text
    for key in ("AD=", "AS=", "PD=", "PS="):
        assert key not in text


@pytest.mark.parametrize("width", [0.4213, float("nan")], ids=["off_grid", "nan"])
def test_garbled_width_is_refused(width):
    with pytest.raises((ThoramError, ValueError)):
        junctions.of(replaced("pd", width, 0.15))


def test_comparison_catches_two_percent_and_a_garbled_netlist():
    text = COMMITTED.read_text()
    drawn = devices(text, "committed")
    assert mismatches(drawn, drawn) == []
    off = devices(text.replace("AS=0.1372", "AS=0.1400"), "two percent")
    assert len(mismatches(drawn, off)) == 1
    with pytest.raises(AssertionError, match="garbled"):
        devices(text.replace("AS=0.1372", "AS=0.13x72"), "garbled")
    with pytest.raises(AssertionError, match="has no as"):
        devices(text.replace(" AS=0.1372", ""), "short")
