import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from thoram import ThoramError, cli, colswitch, sizes
from thoram.layout import array, bitcell, rules
from thoram.layout import colswitch as switch_layout

ROOT = Path(__file__).resolve().parents[1]
SWAPPED = Path(__file__).resolve().parent / "cases" / "switch" / "swapped.toml"
CELL_SIZES = ROOT / "design" / "thoram_bitcell.toml"
ROWS = colswitch.ARRAY_ROWS


def nm(value):
    return round(value * 1000)


def subckt(text, name):
    lines = [line.split() for line in text.splitlines()
             if line.strip() and not line.startswith("*")]
    header, *body = lines
    assert header[:2] == [".subckt", name]
    assert body[-1] == [".ends"]
    return header[2:], body[:-1]


class Drawn:
    """An array read back from its GDS, with the footprints it was drawn from."""

    def __init__(self, path, columns, cell_sizes, switch):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(colswitch.array_name(columns))
        self.columns = columns
        self.cell = bitcell.plan(cell_sizes)
        self.switch = switch_layout.plan(switch, cell_sizes)
        self.width, self.edge = nm(self.cell.width), nm(ROWS * self.cell.height)

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.find_layer(*bitcell.LAYERS[layer])))

    def labels(self, layer):
        """Label name -> every place it is put in the top cell."""
        found = {}
        for shape in self.top.shapes(self.layout.find_layer(*bitcell.LAYERS[f"{layer}_label"])).each():
            found.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
        return found

    def x(self, column, x):
        """x of a point of the column's own cell or switch; odd columns are mirrored."""
        if column % 2:
            return (column + 1) * self.width - nm(x)
        return column * self.width + nm(x)


def draw(tmp_path, columns, design=ROOT / colswitch.DEFAULT):
    cell_sizes = sizes.load(CELL_SIZES)
    switch = colswitch.load(design)
    path = array.draw(switch, cell_sizes, tmp_path / f"{colswitch.array_name(columns)}.gds", columns)
    return Drawn(path, columns, cell_sizes, switch)


@pytest.fixture(scope="module")
def trimmed(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("trimmed"), 4)


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("full"), 16)


# ports

def test_port_order():
    assert colswitch.array_ports(4) == (
        "BL0 BLB0 VDDC0 BL1 BLB1 VDDC1 BL2 BLB2 VDDC2 BL3 BLB3 VDDC3 "
        "WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS V1 V2 V3 V4 "
        "S1B0 S2B0 S3B0 S4B0 S1B1 S2B1 S3B1 S4B1 S1B2 S2B2 S3B2 S4B2 S1B3 S2B3 S3B3 S4B3").split()
    wide = colswitch.array_ports(16)
    assert len(wide) == 16 * 3 + ROWS + 1 + 4 + 16 * 4
    assert wide[45:48] == ["BL15", "BLB15", "VDDC15"]
    assert wide[-4:] == ["S1B15", "S2B15", "S3B15", "S4B15"]


def test_signoff_config_lists_the_ports():
    config = tomllib.loads((ROOT / "signoff" / "array.toml").read_text())
    cells = {cell["name"]: cell["ports"].split() for cell in config["cell"]}
    assert cells == {colswitch.array_name(columns): colswitch.array_ports(columns)
                     for columns in colswitch.ARRAY_COLUMNS}


@pytest.mark.parametrize("which", ["trimmed", "full"])
def test_every_port_is_labelled_once_on_its_pin(which, request):
    drawn = request.getfixturevalue(which)
    found = {}
    for layer in ("met1", "met2"):
        pins = drawn.top.shapes(drawn.layout.find_layer(*bitcell.LAYERS[f"{layer}_pin"]))
        boxes = [shape.bbox() for shape in pins.each()]
        for text, points in drawn.labels(layer).items():
            assert text not in found, text
            assert len(points) == 1, text
            on_pin = [box for box in boxes if box.contains(points[0])]
            assert len(on_pin) == 1, text
            found[text] = on_pin[0]
    assert sorted(found) == sorted(colswitch.array_ports(drawn.columns))

    # bitlines leave at the lower edge, wordlines at the left, selects at the top
    top = drawn.top.bbox().top
    for text, box in found.items():
        if text.startswith("BL"):
            assert box.bottom == 0, text
        elif text.startswith("WL"):
            assert box.left == 0, text
        elif text[:3] in colswitch.SELECTS:
            assert box.top == top, text


# layout

@pytest.mark.parametrize("which, columns", [("trimmed", 4), ("full", 16)])
def test_footprint(which, columns, request):
    drawn = request.getfixturevalue(which)
    boundary = drawn.region("boundary").bbox()
    height = nm(ROWS * drawn.cell.height) + nm(drawn.switch.height)
    assert boundary == db.Box(0, 0, columns * nm(drawn.cell.width), height)
    assert drawn.top.bbox() == boundary


def pieces(region, column, drawn, bottom, top):
    """Boxes of region across the column's width between bottom and top, left to right."""
    band = db.Region(db.Box(column * drawn.width, bottom, (column + 1) * drawn.width, top))
    boxes = [polygon.bbox() for polygon in (region & band).merged().each()]
    return sorted((box.left, box.right) for box in boxes)


@pytest.mark.parametrize("column", [0, 1, 2, 3])
def test_switch_lands_on_the_column_tracks(trimmed, column):
    met2 = trimmed.region("met2")
    edge = trimmed.edge
    below = pieces(met2, column, trimmed, edge - 10, edge)
    above = pieces(met2, column, trimmed, edge, edge + 10)

    # the switch's VDDC and VSS, and nothing else, reach down onto the top cell's tracks
    vddc = trimmed.x(column, trimmed.cell.centre)
    vss = trimmed.x(column, trimmed.cell.vss_track)
    half = nm(rules.MET2_HALF)
    assert len(above) == 2
    for track in (vddc, vss):
        assert (track - half, track + half) in above
        assert (track - half, track + half) in below

    # one piece of metal from the switch's pin down to the column's lowest cell
    merged = met2.merged()
    label = trimmed.labels("met2")[f"VDDC{column}"][0]
    assert label.y > edge
    joined = [polygon for polygon in merged.each() if polygon.inside(label)]
    assert len(joined) == 1
    assert joined[0].bbox().bottom == 0 and joined[0].inside(db.Point(vddc, edge - 10))


def test_vss_track_is_off_centre():
    cell = bitcell.plan(sizes.load(CELL_SIZES))
    assert nm(cell.vss_track) != nm(cell.width - cell.vss_track)


@pytest.mark.parametrize("design", [ROOT / colswitch.DEFAULT, SWAPPED], ids=["committed", "swapped"])
def test_select_labels_sit_on_the_named_gates(design, tmp_path):
    drawn = draw(tmp_path, 4, design)
    switch = colswitch.load(design)
    places = switch_layout.selectors(switch, drawn.switch)
    found = drawn.labels("met2")
    poly = drawn.region("poly").merged()
    middle = drawn.edge + nm((drawn.switch.diff_bottom + drawn.switch.diff_top) / 2)
    for column in range(drawn.columns):
        for rail, (gate, _, _) in places.items():
            label = found[f"{switch.gates[rail]}{column}"][0]
            assert label.x == drawn.x(column, gate), (column, rail)
            gates = [polygon for polygon in poly.each()
                     if polygon.inside(db.Point(label.x, middle))]
            assert len(gates) == 1, (column, rail)
            assert gates[0].bbox().width() == nm(switch.l)
    if design == SWAPPED:
        assert found["S2B1"][0].x == drawn.x(1, places["V1"][0])


def test_odd_rows_are_refused(tmp_path):
    with pytest.raises(ThoramError, match="top row unmirrored"):
        array.draw(colswitch.load(ROOT / colswitch.DEFAULT), sizes.load(CELL_SIZES),
                   tmp_path / "odd.gds", 4, rows=15)


# netlists

def test_committed_netlists_are_what_thoram_netlist_writes(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert cli.main(["netlist", "--dir", str(tmp_path)]) == 0
    for columns in colswitch.ARRAY_COLUMNS:
        name = f"{colswitch.array_name(columns)}.spice"
        committed = (ROOT / "netlist" / name).read_text()
        assert (tmp_path / name).read_text() == committed, name
        assert committed.startswith("* ") and "written by `thoram netlist`" in committed.splitlines()[0]


@pytest.mark.parametrize("columns", colswitch.ARRAY_COLUMNS)
def test_netlist_places_each_cell_and_switch_once(columns):
    name = colswitch.array_name(columns)
    text = (ROOT / "netlist" / f"{name}.spice").read_text()
    ports, instances = subckt(text, name)
    assert ports == colswitch.array_ports(columns)
    assert "m=" not in text.lower()
    cell_ports = ["BL", "BLB", "WL", "VDDC", "VSS"]
    cells = {fields[0]: dict(zip(cell_ports, fields[1:-1]))
             for fields in instances if fields[-1] == "thoram_bitcell"}
    switches = {fields[0]: dict(zip(colswitch.PORTS, fields[1:-1]))
                for fields in instances if fields[-1] == colswitch.CELL}
    assert len(cells) + len(switches) == len(instances)
    assert len(cells) == ROWS * columns and len(switches) == columns
    for row in range(ROWS):
        for column in range(columns):
            assert cells[f"Xr{row}c{column}"] == {"BL": f"BL{column}", "BLB": f"BLB{column}",
                                                  "WL": f"WL{row}", "VDDC": f"VDDC{column}",
                                                  "VSS": "VSS"}
    for column in range(columns):
        nets = switches[f"Xs{column}"]
        assert nets == {**{rail: rail for rail in colswitch.RAILS},
                        **{select: f"{select}{column}" for select in colswitch.SELECTS},
                        "VDDC": f"VDDC{column}", "VSS": "VSS"}
