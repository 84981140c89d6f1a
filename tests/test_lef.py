from pathlib import Path

import klayout.db as db
import pytest

from thoram import ThoramError, sizes
from thoram.datasheet.inputs import read_lef
from thoram.layout import abstract, bitcell

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lef" / "thoram_bitcell.lef"
CASES = Path(__file__).resolve().parent / "cases" / "lef"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return bitcell.draw(sizes.load(ROOT / "design" / "thoram_bitcell.toml"),
                        tmp_path_factory.mktemp("gds") / "thoram_bitcell.gds")


def region(boxes):
    return db.Region([db.Box(*box) for box in boxes])


# the committed abstract

def test_every_li1_and_met1_shape_is_under_a_pin_or_obs(drawn):
    _, macro = abstract.cell(LEF)
    assert abstract.uncovered(drawn, macro) == {"li1": [], "met1": []}


def test_obs_fills_the_cell_around_the_pins():
    _, macro = abstract.cell(LEF)
    outline = region([(0, 0, *macro.size)])
    for layer, clearance in abstract.CLEARANCE.items():
        obs = region([box for on, box in macro.obstructions if on == layer])
        pins = region([box for shapes in macro.pins.values() for on, box in shapes if on == layer])
        assert not obs.is_empty(), f"no OBS on {layer}"
        assert (outline - obs - pins.sized(clearance)).is_empty(), f"{layer} is open to a router"
        assert (obs & pins.sized(clearance)).is_empty(), f"an OBS on {layer} is too close to a pin"


def test_symmetry_and_site():
    library, macro = abstract.cell(LEF)
    assert macro.kind == "BLOCK"
    assert macro.symmetry == ("X", "Y")
    assert macro.site == "thoram_bitcell_site"
    site = library.sites[macro.site]
    assert (site.kind, site.symmetry, site.size) == ("CORE", ("X", "Y"), macro.size)
    assert macro.size == tuple(round(value * 1000) for value in bitcell.footprint(sizes.load(
        ROOT / "design" / "thoram_bitcell.toml")))


def test_header_names_the_generator():
    assert LEF.read_text().splitlines()[0] == abstract.HEADER


def test_datasheet_reads_the_abstract():
    _, macro = abstract.cell(LEF)
    sheet = read_lef(LEF)
    assert (round(sheet.width * 1000), round(sheet.height * 1000)) == macro.size
    for name, pin in sheet.pins.items():
        assert len(pin.rects) == len(macro.pins[name]), f"an OBS shape was read into {name}"
    assert sheet.pins["VSS"].layers == ("pwell", "li1", "met1", "met2")


# uncovered metal, 5 nm of it

@pytest.mark.parametrize("case, layer, piece", [
    ("met1_uncovered", "met1", (1000, 145, 1005, 465)),
    ("li1_uncovered", "li1", (4155, 695, 4160, 865)),
])
def test_uncovered_metal_is_found(drawn, case, layer, piece):
    _, macro = abstract.cell(CASES / f"{case}.lef")
    found = abstract.uncovered(drawn, macro)
    assert found[layer] == [piece]
    assert not any(pieces for on, pieces in found.items() if on != layer)


def test_uncovered_needs_the_cell_and_its_metal(tmp_path):
    _, macro = abstract.cell(LEF)
    with pytest.raises(ThoramError, match="not found|cannot be read"):
        abstract.uncovered(tmp_path / "none.gds", macro)
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(ThoramError, match="has no cell thoram_bitcell"):
        abstract.uncovered(tmp_path / "other.gds", macro)
    layout.create_cell("thoram_bitcell")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ThoramError, match="has no li1 in thoram_bitcell"):
        abstract.uncovered(tmp_path / "empty.gds", macro)


# broken files

@pytest.mark.parametrize("case, message", [
    ("garbled", r"garbled.lef:54: expected 4 numbers"),
    ("cut_off", r"is never closed, so the file is cut off"),
])
def test_broken_lef_fails(case, message):
    with pytest.raises(ThoramError, match=message):
        abstract.read(CASES / f"{case}.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ThoramError, match="not found"):
        abstract.read(tmp_path / "none.lef")


def test_lef_without_end_library_fails(tmp_path):
    path = tmp_path / "short.lef"
    path.write_text(LEF.read_text().replace("END LIBRARY", ""))
    with pytest.raises(ThoramError, match="no END LIBRARY"):
        abstract.read(path)


# the abstract from Magic's LEF

def test_abstract_adds_site_and_obstructions(tmp_path):
    path = tmp_path / "small.lef"
    path.write_text(abstract.abstract(CASES / "magic_small.lef"))
    lines = path.read_text().splitlines()
    assert lines[0] == abstract.HEADER
    start = lines.index("SITE small_site")
    assert lines[start:start + 5] == ["SITE small_site", "  CLASS CORE ;", "  SYMMETRY X Y ;",
                                      "  SIZE 1.000 BY 1.000 ;", "END small_site"]
    assert lines.index("MACRO thoram_bitcell") == start + 5

    library, macro = abstract.cell(path)
    assert [pin for pin in macro.pins] == ["A", "B"]
    assert macro.obstructions == [
        ("met2", (100, 100, 200, 900)),
        ("li1", (0, 770, 1000, 1000)), ("li1", (0, 350, 230, 770)), ("li1", (770, 230, 1000, 770)),
        ("li1", (0, 300, 300, 350)), ("li1", (0, 230, 230, 300)), ("li1", (0, 0, 1000, 230)),
        ("met1", (0, 600 + 140, 1000, 1000)), ("met1", (0, 0, 1000, 400 - 140)),
    ]


def test_abstract_needs_site_and_symmetry_from_magic():
    with pytest.raises(ThoramError, match="no SYMMETRY, or no SITE"):
        abstract.abstract(CASES / "magic_no_site.lef")


def test_abstract_of_a_cell_without_site_refuses_one():
    with pytest.raises(ThoramError, match="a SITE it should not have"):
        abstract.abstract(CASES / "magic_small.lef", with_site=False)


def test_switch_abstract_has_no_site():
    library, macro = abstract.cell(ROOT / "lef" / "thoram_colswitch.lef", "thoram_colswitch")
    assert not library.sites and not macro.site
    assert macro.symmetry == ("Y",)
    assert list(macro.pins) == ["V1", "V2", "V3", "V4", "S1B", "S2B", "S3B", "S4B", "VDDC", "VSS"]


def test_abstract_is_not_run_twice():
    with pytest.raises(ThoramError, match="already defines SITE thoram_bitcell_site"):
        abstract.abstract(LEF)


def test_command_fails_on_a_broken_lef(tmp_path, capsys):
    out = tmp_path / "out.lef"
    assert abstract.main([str(CASES / "garbled.lef"), str(out)]) == 2
    assert capsys.readouterr().err.startswith("thoram: ")
    assert not out.exists()
