import subprocess
from pathlib import Path

import pytest

from thoram import ThoramError, check, faults, sizes

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "thoram_bitcell.toml"


def test_committed_patches_are_those_of_the_committed_sizes():
    cell = sizes.load(DESIGN)
    for name, (edits, about) in faults.faults(cell).items():
        text = faults.patch(DESIGN.read_text(), edits, about)
        assert (ROOT / "tests" / "faults" / name).read_text() == text, \
            f"tests/faults/{name} is out of date: run `thoram faults`"


@pytest.mark.parametrize("name", ["widened_pass_gate.patch", "shrunk_pull_down.patch"])
def test_patches_apply_to_a_copy(name, tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "thoram_bitcell.toml").write_text(DESIGN.read_text())
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / name)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = sizes.load(tmp_path / "design" / "thoram_bitcell.toml")
    assert patched != sizes.load(DESIGN)


def test_shrunk_pull_down_is_under_the_calibrated_bound():
    limits = check.fitted(ROOT / "design" / "device_fits.toml", ROOT / "design" / "bound_targets.toml")
    cell = sizes.load(DESIGN)
    (edits, _), = [value for name, value in faults.faults(cell).items() if name.startswith("shrunk")]
    shrunk = sizes.Sizes(cell.kit, sizes.Device(edits[0][2], edits[1][2]), cell.pg, cell.pu)
    assert shrunk.cell_ratio < limits(shrunk).cell_ratio_min


def test_missing_line_stops():
    with pytest.raises(ThoramError, match="no w in \\[pg\\]"):
        faults.patch('kit = "sky130A"\n[pg]\nl = 0.15\n', [("pg", "w", 0.8)], "about")
