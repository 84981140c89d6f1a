import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from thoram import cli, sizes
from thoram.kit import NFET, PFET

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "design" / "thoram_bitcell.toml"
COMMITTED = ROOT / "netlist" / "thoram_bitcell.spice"

# drain gate source bulk, and model, of every device
DEVICES = {
    "XPG1": ("BL WL q VSS", NFET, "pg"),
    "XPD1": ("q qb VSS VSS", NFET, "pd"),
    "XPU1": ("q qb VDDC VDDC", PFET, "pu"),
    "XPG2": ("BLB WL qb VSS", NFET, "pg"),
    "XPD2": ("qb q VSS VSS", NFET, "pd"),
    "XPU2": ("qb q VDDC VDDC", PFET, "pu"),
}


def read_subckt(text):
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    header, *body = lines
    assert header[:2] == [".subckt", "thoram_bitcell"]
    assert body[-1] == [".ends"]
    devices = {}
    for fields in body[:-1]:
        params = dict(field.split("=", 1) for field in fields[6:])
        devices[fields[0]] = (" ".join(fields[1:5]), fields[5], float(params["W"]), float(params["L"]))
    return header[2:], devices


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_check_passes_on_committed_netlist():
    run = subprocess.run([sys.executable, "-m", "thoram.cli", "netlist", "--check"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_check_fails_on_changed_copy(in_root, tmp_path, capsys):
    shutil.copytree(COMMITTED.parent, tmp_path, dirs_exist_ok=True)
    copy = tmp_path / "thoram_bitcell.spice"
    changed = COMMITTED.read_text().replace("XPD1 q qb VSS VSS", "XPD1 q qb VSS VDDC")
    assert changed != COMMITTED.read_text()
    copy.write_text(changed)

    assert cli.main(["netlist", "--check", "--dir", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "out of date" in error
    assert "-XPD1 q qb VSS VDDC" in error
    assert "+XPD1 q qb VSS VSS" in error
    assert copy.read_text() == changed


def test_check_fails_on_missing_file(in_root, tmp_path, capsys):
    missing = tmp_path / "thoram_bitcell.spice"
    assert cli.main(["netlist", "--check", "--dir", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not missing.exists()


def test_bad_sizes_exit_2(in_root, tmp_path, capsys):
    out = tmp_path / "thoram_bitcell.spice"
    assert cli.main(["netlist", "--sizes", str(CASES / "nokit.toml"), "--dir", str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("thoram: ")
    assert not out.exists()


@pytest.mark.parametrize("sizes_file", [DESIGN, CASES / "wide.toml"], ids=["design", "wide"])
def test_ports_and_devices(in_root, tmp_path, sizes_file):
    out = tmp_path / "thoram_bitcell.spice"
    assert cli.main(["netlist", "--sizes", str(sizes_file), "--dir", str(tmp_path)]) == 0
    cell = sizes.load(sizes_file)
    ports, devices = read_subckt(out.read_text())

    assert ports == ["BL", "BLB", "WL", "VDDC", "VSS"]
    assert set(devices) == set(DEVICES)
    for name, (pins, model, kind) in DEVICES.items():
        device = getattr(cell, kind)
        assert devices[name] == (pins, model, pytest.approx(device.w), pytest.approx(device.l)), name


def test_committed_netlist_has_design_sizes():
    cell = sizes.load(DESIGN)
    ports, devices = read_subckt(COMMITTED.read_text())

    assert ports == ["BL", "BLB", "WL", "VDDC", "VSS"]
    assert len(devices) == 6
    for name, (pins, model, kind) in DEVICES.items():
        device = getattr(cell, kind)
        assert devices[name] == (pins, model, pytest.approx(device.w), pytest.approx(device.l)), name


def test_tile_netlist_places_every_cell_once():
    text = (ROOT / "netlist" / "thoram_tile3x3.spice").read_text()
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "thoram_tile3x3"]
    instances = [fields for fields in lines[1:-1]]
    assert len(instances) == 9
    assert {(fields[1], fields[3]) for fields in instances} == {
        (f"BL{column}", f"WL{row}") for column in range(3) for row in range(3)}
    assert all(fields[-1] == "thoram_bitcell" and fields[5] == "VSS" for fields in instances)
