from pathlib import Path

import klayout.db as db
import pytest

from thoram import ThoramError, sizes
from thoram.layout import bitcell

RANGE_CASES = sorted((Path(__file__).resolve().parent / "cases" / "sizes").glob("*.toml"))

OTHERS = [
    sizes.Sizes("sky130A", sizes.Device(0.42, 0.15), sizes.Device(0.42, 0.15), sizes.Device(0.42, 0.15)),
    sizes.Sizes("sky130A", sizes.Device(0.8, 0.18), sizes.Device(0.6, 0.2), sizes.Device(0.55, 0.3)),
]


def _drawn(cell_sizes, tmp_path):
    path = bitcell.draw(cell_sizes, tmp_path / "cell.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "thoram_bitcell"
    boundary = db.Region(top.begin_shapes_rec(layout.find_layer(235, 4)))
    assert boundary.count() == 1
    return layout, top, boundary.bbox().to_dtype(layout.dbu)


@pytest.mark.parametrize("cell_sizes", [sizes.load()] + OTHERS, ids=["committed", "minimum", "long"])
def test_footprint_is_drawn_boundary(cell_sizes, tmp_path):
    layout, top, boundary = _drawn(cell_sizes, tmp_path)
    width, height = bitcell.footprint(cell_sizes)
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.width() == pytest.approx(width, abs=1e-6)
    assert boundary.height() == pytest.approx(height, abs=1e-6)
    # nothing is drawn outside the boundary, so the cell's area is the footprint
    assert top.dbbox() == boundary


@pytest.mark.parametrize("path", RANGE_CASES, ids=[path.stem for path in RANGE_CASES])
def test_range_case_footprint_is_drawn_boundary(path, tmp_path):
    cell_sizes = sizes.load(path)
    _, top, boundary = _drawn(cell_sizes, tmp_path)
    width, height = bitcell.footprint(cell_sizes)
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert (boundary.width(), boundary.height()) == (pytest.approx(width, abs=1e-6),
                                                     pytest.approx(height, abs=1e-6))
    assert top.dbbox() == boundary


def drawn_gates(layout, top):
    """(W, L) in nm of every gate, nfets and pfets apart; L runs along the diffusion."""
    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.find_layer(*bitcell.LAYERS[layer])))
    poly, diff, well = region("poly"), region("diff"), region("nwell")
    channel = diff - poly
    gates = {"n": [], "p": []}
    for gate in (poly & diff).each():
        assert gate.is_box(), f"gate {gate} is not a rectangle"
        box = gate.bbox()
        below = db.Region(db.Box(box.left, box.bottom - 1, box.right, box.bottom))
        above = db.Region(db.Box(box.left, box.top, box.right, box.top + 1))
        vertical = not (channel & below).is_empty() and not (channel & above).is_empty()
        size = (box.width(), box.height()) if vertical else (box.height(), box.width())
        kind = "p" if not (well & db.Region(box)).is_empty() else "n"
        gates[kind].append(size)
    return {kind: sorted(sizes_nm) for kind, sizes_nm in gates.items()}


@pytest.mark.parametrize("path", RANGE_CASES, ids=[path.stem for path in RANGE_CASES])
def test_range_case_draws_its_sizes(path, tmp_path):
    cell_sizes = sizes.load(path)
    layout, top, _ = _drawn(cell_sizes, tmp_path)

    def nm(device):
        return (round(device.w * 1000), round(device.l * 1000))
    expected = {"n": sorted([nm(cell_sizes.pd)] * 2 + [nm(cell_sizes.pg)] * 2),
                "p": [nm(cell_sizes.pu)] * 2}
    assert drawn_gates(layout, top) == expected


def test_layout_refuses_sizes_outside_the_range(tmp_path):
    wide = sizes.Sizes("sky130A", sizes.Device(1.205, 0.15), sizes.Device(0.42, 0.15), sizes.Device(0.42, 0.15))
    with pytest.raises(ThoramError, match=r"\[pd\] w = 1.205 um is over 1.2 um"):
        bitcell.footprint(wide)
    with pytest.raises(ThoramError):
        bitcell.draw(wide, tmp_path / "cell.gds")
    assert not (tmp_path / "cell.gds").exists()


def test_ports_and_nodes_are_labelled(tmp_path):
    layout, top, _ = _drawn(sizes.load(), tmp_path)
    found = {}
    for layer, datatype in ((67, 5), (68, 5), (69, 5)):
        index = layout.find_layer(layer, datatype)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = layer
    assert found == {"BL": 69, "BLB": 69, "VDDC": 69, "WL": 68, "VSS": 68, "Q": 67, "QB": 67}


def test_nwell_clears_side_edges(tmp_path):
    layout, top, boundary = _drawn(sizes.load(), tmp_path)
    well = db.Region(top.begin_shapes_rec(layout.find_layer(64, 20))).bbox().to_dtype(layout.dbu)
    assert well.left >= 0.635 - 1e-9
    assert boundary.right - well.right >= 0.635 - 1e-9


def test_footprint_grows_with_pull_down():
    narrow, _ = bitcell.footprint(OTHERS[0])
    wide, _ = bitcell.footprint(sizes.Sizes("sky130A", sizes.Device(0.8, 0.15),
                                            sizes.Device(0.42, 0.15), sizes.Device(0.42, 0.15)))
    assert wide == pytest.approx(narrow + 2 * (0.8 - 0.42), abs=1e-6)


@pytest.mark.parametrize("cell_sizes", [sizes.load()] + OTHERS, ids=["committed", "minimum", "long"])
def test_breakdown_sums_to_footprint_and_matches_drawn_diffusion(cell_sizes, tmp_path):
    widths, heights, areas = bitcell.breakdown(cell_sizes)
    width, height = bitcell.footprint(cell_sizes)
    assert sum(value for _, value in widths) == pytest.approx(width, abs=1e-6)
    assert sum(value for _, value in heights) == pytest.approx(height, abs=1e-6)
    assert sum(value for _, value in areas) == pytest.approx(width * height, abs=1e-6)
    assert all(value > 0 for _, value in widths + heights + areas)
    # the parts against the drawn cell: the left n-diffusion strip, the p-diffusion of PU1 to
    # its right, and the lower and upper edges of the strip
    layout, top, _ = _drawn(cell_sizes, tmp_path)
    dbu = layout.dbu
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*bitcell.LAYERS["diff"]))).merged()
    well = db.Region(top.begin_shapes_rec(layout.find_layer(*bitcell.LAYERS["nwell"])))
    middle = width / 2 / dbu
    left = [poly.bbox() for poly in diff.each() if poly.bbox().right <= middle]
    strip = [box for box in left if (well & db.Region(box)).is_empty()]
    pullup = [box for box in left if not (well & db.Region(box)).is_empty()]
    assert len(strip) == 1 and len(pullup) == 1
    strip, pullup = strip[0], pullup[0]
    named = dict(widths)
    isolation = next(value for name, value in widths if name.startswith("n-well isolation"))
    strips = next(value for name, value in widths if name.startswith("n-diffusion strips"))
    assert (pullup.left - strip.right) * dbu == pytest.approx(isolation / 2, abs=1e-6)
    assert strip.width() * dbu == pytest.approx(strips / 2, abs=1e-6)
    assert pullup.width() * dbu == pytest.approx(named["pull-ups, both"] / 2, abs=1e-6)
    assert strip.left * dbu == pytest.approx(widths[0][1] / 2, abs=1e-6)
    lower, rows = heights[0][1], heights[1][1]
    assert strip.bottom * dbu == pytest.approx(lower, abs=1e-6)
    assert strip.top * dbu == pytest.approx(lower + rows, abs=1e-6)
