from pathlib import Path

import klayout.db as db
import pytest

from thoram import ThoramError, cli, colswitch, sizes
from thoram.kit import PFET
from thoram.layout import bitcell
from thoram.layout import colswitch as switch_layout

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "switch"
WIDER = Path(__file__).resolve().parent / "cases" / "sizes" / "maximum.toml"
COMMITTED = ROOT / "netlist" / f"{colswitch.CELL}.spice"
COLUMN = ROOT / "netlist" / f"{colswitch.COLUMN}.spice"
CELL_NETLIST = ROOT / "netlist" / "thoram_bitcell.spice"
CELL_SIZES = ROOT / "design" / "thoram_bitcell.toml"


def subckt(text, name):
    """Ports and instance lines of one subcircuit of a netlist."""
    lines = [line.split() for line in text.splitlines()
             if line.strip() and not line.startswith("*")]
    header, *body = lines
    assert header[:2] == [".subckt", name]
    assert body[-1] == [".ends"]
    return header[2:], body[:-1]


def selectors_of(text):
    """drain, gate, source, body, model, W and L of each selector, by instance name."""
    ports, body = subckt(text, colswitch.CELL)
    devices = {}
    for fields in body:
        params = dict(field.split("=", 1) for field in fields[6:])
        devices[fields[0]] = (*fields[1:6], float(params["W"]), float(params["L"]))
    return ports, devices


# design file

def test_committed_design_file():
    switch = colswitch.load(ROOT / colswitch.DEFAULT)
    assert (switch.kit, switch.w, switch.l) == ("sky130A", 0.84, 0.35)
    assert switch.gates == {"V1": "S1B", "V2": "S2B", "V3": "S3B", "V4": "S4B"}


BAD_FILES = [
    ("not_toml", "not a readable TOML file"),
    ("unknown_key", r"unknown keys \['rails'\]"),
    ("unknown_selector_key", r"\[selector\] has unknown keys \['nf'\]"),
    ("no_selector", r"no table \[selector\]"),
    ("no_gates", r"no table \[gates\]"),
    ("off_grid", r"w = 0.842 um is off the 5 nm grid"),
    ("narrow", r"w = 0.415 um is under 0.42 um"),
    ("too_long", r"l = 1.005 um is over 1 um"),
    ("wrong_select", r"V3 = 'S5B' is none of the selects"),
    ("shared_select", "gives one select to two rails"),
    ("missing_rail", r"must name exactly the rails V1, V2, V3, V4, not V1, V2, V3$"),
    ("nokit", "kit 'nokit' not found"),
]
# the kit check is shared with the cell's sizes file and names the kit, not the file
NAMES_KIT_ONLY = {"nokit"}


@pytest.mark.parametrize("name, message", BAD_FILES, ids=[name for name, _ in BAD_FILES])
def test_bad_design_file_is_an_error(name, message):
    path = CASES / f"{name}.toml"
    with pytest.raises(ThoramError, match=message) as error:
        colswitch.load(path)
    if name not in NAMES_KIT_ONLY:
        assert str(path) in str(error.value)


def test_missing_design_file_is_an_error(tmp_path):
    with pytest.raises(ThoramError, match=f"{tmp_path / 'none.toml'} not found"):
        colswitch.load(tmp_path / "none.toml")


def test_sizes_at_the_limits_are_taken():
    text = (ROOT / colswitch.DEFAULT).read_text()
    least = colswitch.parse(text.replace("w = 0.84", "w = 0.42").replace("l = 0.35", "l = 0.15"))
    greatest = colswitch.parse(text.replace("w = 0.84", "w = 1.5").replace("l = 0.35", "l = 1.0"))
    assert (least.w, least.l) == (0.42, 0.15)
    assert (greatest.w, greatest.l) == (1.5, 1.0)


# netlists

def test_committed_netlists_are_what_thoram_netlist_writes(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert cli.main(["netlist", "--dir", str(tmp_path)]) == 0
    for committed in (COMMITTED, COLUMN):
        assert (tmp_path / committed.name).read_text() == committed.read_text(), committed.name


def test_one_selector_per_rail_as_the_design_file_names():
    switch = colswitch.load(ROOT / colswitch.DEFAULT)
    ports, devices = selectors_of(COMMITTED.read_text())
    assert ports == list(colswitch.PORTS)
    assert len(devices) == 4
    by_rail = {fields[2]: fields for fields in devices.values()}
    assert sorted(by_rail) == ["V1", "V2", "V3", "V4"]
    for rail, (drain, gate, source, body, model, w, l) in by_rail.items():
        assert (drain, gate, source, body, model) == ("VDDC", switch.gates[rail], rail, "V4", PFET)
        assert (w, l) == (switch.w, switch.l)


def test_swapped_gates_reach_the_netlist():
    switch = colswitch.parse((CASES / "swapped.toml").read_text())
    _, devices = selectors_of(colswitch.netlist(switch, switch_layout.junctions(switch)))
    gates = {source: gate for _, gate, source, *_ in devices.values()}
    assert gates == {"V1": "S2B", "V2": "S1B", "V3": "S3B", "V4": "S4B"}


def test_column_hangs_every_cell_on_the_switched_supply():
    ports, instances = subckt(COLUMN.read_text(), colswitch.COLUMN)
    assert ports == colswitch.column_ports()
    cell_ports, _ = subckt(CELL_NETLIST.read_text(), "thoram_bitcell")
    switch_ports, _ = subckt(COMMITTED.read_text(), colswitch.CELL)
    cells = [fields for fields in instances if fields[-1] == "thoram_bitcell"]
    switches = [fields for fields in instances if fields[-1] == colswitch.CELL]
    assert len(cells) == colswitch.COLUMN_ROWS and len(switches) == 1
    for row, fields in enumerate(cells):
        nets = dict(zip(cell_ports, fields[1:-1]))
        assert nets == {"BL": "BL", "BLB": "BLB", "WL": f"WL{row}", "VDDC": "VDDC", "VSS": "VSS"}
    assert dict(zip(switch_ports, switches[0][1:-1])) == {port: port for port in colswitch.PORTS}


# layout

def drawn(switch, cell_sizes, tmp_path):
    path = switch_layout.draw(switch, cell_sizes, tmp_path / f"{colswitch.CELL}.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == colswitch.CELL
    return layout, top


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.find_layer(*bitcell.LAYERS[layer])))


def labels(layout, top, layer):
    found = {}
    for shape in top.shapes(layout.find_layer(*bitcell.LAYERS[f"{layer}_label"])).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.x, shape.text.y)
    return found


def nm(value):
    return round(value * 1000)


CELLS = [pytest.param(CELL_SIZES, id="committed"),
         pytest.param(WIDER, id="wider")]


@pytest.mark.parametrize("sizes_file", CELLS)
def test_switch_is_as_wide_as_the_cell(sizes_file, tmp_path):
    cell_sizes = sizes.load(sizes_file)
    layout, top = drawn(colswitch.load(ROOT / colswitch.DEFAULT), cell_sizes, tmp_path)
    boundary = region(layout, top, "boundary").bbox()
    cell_width, _ = bitcell.footprint(cell_sizes)
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.width() == nm(cell_width)
    assert top.bbox() == boundary


@pytest.mark.parametrize("sizes_file", CELLS)
def test_nwell_clears_the_lower_edge(sizes_file, tmp_path):
    layout, top = drawn(colswitch.load(ROOT / colswitch.DEFAULT), sizes.load(sizes_file), tmp_path)
    assert region(layout, top, "nwell").bbox().bottom >= 1270


@pytest.mark.parametrize("sizes_file", CELLS)
def test_vddc_pin_lands_on_the_cell_track(sizes_file, tmp_path):
    cell_sizes = sizes.load(sizes_file)
    cell_path = bitcell.draw(cell_sizes, tmp_path / "cell.gds")
    cell_layout = db.Layout()
    cell_layout.read(str(cell_path))
    track, _ = labels(cell_layout, cell_layout.top_cell(), "met2")["VDDC"]
    cell_width, _ = bitcell.footprint(cell_sizes)
    assert track == nm(cell_width / 2)

    layout, top = drawn(colswitch.load(ROOT / colswitch.DEFAULT), cell_sizes, tmp_path)
    x, y = labels(layout, top, "met2")["VDDC"]
    assert x == track
    pins = [pin for pin in region(layout, top, "met2_pin").each()
            if pin.bbox().contains(db.Point(x, y))]
    assert len(pins) == 1
    pin = pins[0].bbox()
    assert (pin.center().x, pin.bottom) == (track, 0)
    metal = [shape for shape in region(layout, top, "met2").each() if shape.inside(db.Point(x, y))]
    assert len(metal) == 1 and metal[0].bbox().bottom == 0


@pytest.mark.parametrize("design", ["committed", "swapped"])
def test_select_pins_sit_on_their_rails_gates(design, tmp_path):
    path = ROOT / colswitch.DEFAULT if design == "committed" else CASES / "swapped.toml"
    switch = colswitch.load(path)
    cell_sizes = sizes.load(CELL_SIZES)
    layout, top = drawn(switch, cell_sizes, tmp_path)
    places = switch_layout.selectors(switch, switch_layout.plan(switch, cell_sizes))
    found = labels(layout, top, "met2")
    for rail, (gate, _, _) in places.items():
        assert found[switch.gates[rail]][0] == nm(gate), rail
    if design == "swapped":
        assert found["S2B"][0] == nm(places["V1"][0])


def test_selectors_too_long_for_the_cell_are_an_error(tmp_path):
    switch = colswitch.load(CASES / "long_selectors.toml")
    message = r"selectors of L 1 um need a width of 6.890 um, more than the cell's 4.44 um"
    with pytest.raises(ThoramError, match=message):
        switch_layout.draw(switch, sizes.load(CELL_SIZES), tmp_path / "switch.gds")
    assert not (tmp_path / "switch.gds").exists()


def test_vddc_joins_the_column_track(tmp_path):
    cell_sizes = sizes.load(CELL_SIZES)
    switch = colswitch.load(ROOT / colswitch.DEFAULT)
    path = switch_layout.draw_column(switch, cell_sizes, tmp_path / "column.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(colswitch.COLUMN)
    x, y = labels(layout, top, "met2")["VDDC"]
    _, cell_height = bitcell.footprint(cell_sizes)
    edge = nm(colswitch.COLUMN_ROWS * cell_height)
    assert y > edge

    # the merged met2 under the switch's label must run down into the top cell
    metal = [shape for shape in region(layout, top, "met2").merged().each()
             if shape.inside(db.Point(x, y))]
    assert len(metal) == 1
    assert metal[0].bbox().bottom < edge
