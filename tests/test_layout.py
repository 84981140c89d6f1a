import klayout.db as db
import pytest

from thoram import sizes
from thoram.layout import bitcell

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
