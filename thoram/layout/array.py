"""Arrays of thoram_bitcell as in the tile, with a thoram_colswitch on top of each column."""
from pathlib import Path

import klayout.db as db

from thoram import ThoramError
from thoram.colswitch import ARRAY_COLUMNS, ARRAY_ROWS, CELL as SWITCH, RAILS, array_name
from thoram.layout import bitcell, tile
from thoram.layout import colswitch as switch_layout


def switch_placement(column, rows, width, height):
    """On the top cell's edge, mirrored in x with its column so that the VSS tracks meet."""
    y = rows * height
    if column % 2 == 1:
        return db.DCplxTrans(1, 180, True, (column + 1) * width, y)
    return db.DCplxTrans(1, 0, False, column * width, y)


def draw(switch, cell_sizes, gds_path, columns, rows=ARRAY_ROWS):
    # The switch is drawn for the cell's y = 0 edge, which is the top edge of a mirrored row.
    if rows % 2:
        raise ThoramError(f"array: {rows} rows leave the top row unmirrored, and the switch "
                          f"only fits on a mirrored one")
    cell_plan, cell_shapes = bitcell.shapes_of(cell_sizes)
    switch_plan, switch_shapes = switch_layout.shapes_of(switch, cell_sizes)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = bitcell.build(layout, cell_shapes)
    switch_cell = bitcell.build(layout, switch_shapes, SWITCH)
    top = layout.create_cell(array_name(columns, rows))
    width, height = cell_plan.width, cell_plan.height
    for column in range(columns):
        for row in range(rows):
            top.insert(db.DCellInstArray(cell.cell_index(),
                                         tile.placement(column, row, width, height)))
        top.insert(db.DCellInstArray(switch_cell.cell_index(),
                                     switch_placement(column, rows, width, height)))

    # bitlines at the lower edge, supply and selects on each column's switch
    cell_labels = {text: (layer, x, y) for layer, text, x, y in cell_shapes.texts}
    for column in range(columns):
        bottom = tile.placement(column, 0, width, height)
        for port in ("BL", "BLB"):
            layer, x, y = cell_labels[port]
            tile._label(layout, top, cell_shapes, layer, f"{port}{column}", bottom, x, y)
        on_top = switch_placement(column, rows, width, height)
        for layer, text, x, y in switch_shapes.texts:
            if text in RAILS:
                if column == 0:
                    tile._label(layout, top, switch_shapes, layer, text, on_top, x, y)
            elif text != "VSS":
                tile._label(layout, top, switch_shapes, layer, f"{text}{column}", on_top, x, y)

    # wordlines at the left edge, ground once
    for row in range(rows):
        layer, x, y = cell_labels["WL"]
        tile._label(layout, top, cell_shapes, layer, f"WL{row}",
                    tile.placement(0, row, width, height), x, y)
    layer, x, y = cell_labels["VSS"]
    tile._label(layout, top, cell_shapes, layer, "VSS", tile.placement(0, 0, width, height), x, y)
    top.shapes(layout.layer(*bitcell.LAYERS["boundary"])).insert(
        db.DBox(0, 0, columns * width, rows * height + switch_plan.height))

    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    return gds_path


def draw_views(switch, cell_sizes, folder):
    """GDS of every array in folder."""
    folder = Path(folder)
    return [draw(switch, cell_sizes, folder / f"{array_name(columns)}.gds", columns)
            for columns in ARRAY_COLUMNS]
