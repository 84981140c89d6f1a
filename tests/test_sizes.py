import tomllib
from pathlib import Path

import pytest

from thoram import ThoramError, sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("case, words", [
    ("missing_key", "[pg] has no key 'w'"),
    ("narrow_width", "[pd] w = 0.4 um is under 0.42 um"),
    ("off_grid", "[pu] w = 0.452 um is off the 5 nm grid"),
    ("garbled", "not a readable TOML file"),
])
def test_bad_sizes_file_is_refused(case, words):
    path = CASES / f"{case}.toml"
    with pytest.raises(ThoramError) as raised:
        sizes.load(path)
    message = str(raised.value)
    assert words in message
    assert str(path) in message


def test_unknown_kit_is_refused():
    with pytest.raises(ThoramError, match="kit 'nokit' not found"):
        sizes.load(CASES / "nokit.toml")


def test_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(ThoramError, match="not found"):
        sizes.load(tmp_path / "absent.toml")


def test_committed_design_loads():
    path = ROOT / "design" / "thoram_bitcell.toml"
    raw = tomllib.loads(path.read_text())
    cell = sizes.load(path)

    assert cell.kit == raw["kit"]
    for name in sizes.DEVICES:
        device = getattr(cell, name)
        assert device.w == pytest.approx(raw[name]["w"])
        assert device.l == pytest.approx(raw[name]["l"])
        assert device.w >= sizes.MIN_W
