from pathlib import Path

from thoram.kit import NFET, PFET
from thoram.layout import junctions as layout_junctions

CELL = "thoram_bitcell"
PORTS = ("BL", "BLB", "WL", "VDDC", "VSS")


def _size(device):
    return f"W={device.w:g} L={device.l:g}"


def _number(value):
    return f"{round(value, 7):.8g}"


def _junctions(junction):
    drain, source = junction.drain, junction.source
    return (f" AD={_number(drain.area)} AS={_number(source.area)}"
            f" PD={_number(drain.perimeter)} PS={_number(source.perimeter)}")


def bitcell(sizes, source="design/thoram_bitcell.toml", junctions=True):
    """Schematic netlist of the cell; inner nets q and qb.

    The junctions are those of the drawn cell, so the sizes must lie inside the layout's
    range unless junctions is False. We leave them out only when asked, never for sizes the
    layout refuses, so that a drawn cell can't lose its junctions unnoticed."""
    size = {"PD": _size(sizes.pd), "PG": _size(sizes.pg), "PU": _size(sizes.pu)}
    drawn = layout_junctions.of(sizes) if junctions else {}
    devices = [
        ("XPG1", "BL WL q VSS", NFET),
        ("XPD1", "q qb VSS VSS", NFET),
        ("XPU1", "q qb VDDC VDDC", PFET),
        ("XPG2", "BLB WL qb VSS", NFET),
        ("XPD2", "qb q VSS VSS", NFET),
        ("XPU2", "qb q VDDC VDDC", PFET),
    ]
    lines = [
        f"* {CELL} schematic, written by `thoram netlist` from {source}; do not edit",
        f".subckt {CELL} {' '.join(PORTS)}",
    ]
    for name, terminals, model in devices:
        extra = _junctions(drawn[name[1:]]) if junctions else ""
        lines.append(f"{name} {terminals} {model} {size[name[1:3]]}{extra}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def tile_ports(columns, rows):
    """Bitlines and supply of each column (no index for a single column), then the wordlines."""
    def column_name(port, column):
        return port if columns == 1 else f"{port}{column}"
    ports = [column_name(port, column) for column in range(columns) for port in ("BL", "BLB", "VDDC")]
    return ports + [f"WL{row}" for row in range(rows)] + ["VSS"]


def tile(columns, rows, name=None):
    """Netlist of a tile of cells; thoram_bitcell itself comes from its own file."""
    name = name or f"thoram_tile{columns}x{rows}"
    ports = tile_ports(columns, rows)
    lines = [
        f"* {name} schematic, written by `thoram netlist`; do not edit",
        f".subckt {name} {' '.join(ports)}",
    ]
    for row in range(rows):
        for column in range(columns):
            bl, blb, vddc = ports[3 * column:3 * column + 3]
            lines.append(f"Xr{row}c{column} {bl} {blb} WL{row} {vddc} VSS {CELL}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(sizes, path, source="design/thoram_bitcell.toml"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bitcell(sizes, source))
    return path


def views(sizes, folder, source="design/thoram_bitcell.toml"):
    """Netlists of the cell, the tile and the column, keyed by their paths in folder."""
    folder = Path(folder)
    return {
        folder / f"{CELL}.spice": bitcell(sizes, source),
        folder / "thoram_tile3x3.spice": tile(3, 3),
        folder / "thoram_column16.spice": tile(1, 16, "thoram_column16"),
    }


def switch_views(switch, folder, source="design/thoram_colswitch.toml"):
    """Netlists of the column switch and of a column with its switch, keyed by their paths."""
    from thoram import colswitch
    from thoram.layout import colswitch as switch_layout
    folder = Path(folder)
    return {
        folder / f"{colswitch.CELL}.spice": colswitch.netlist(switch, switch_layout.junctions(switch),
                                                              source),
        folder / f"{colswitch.COLUMN}.spice": colswitch.column_netlist(),
    }


def array_views(folder):
    """Netlists of the arrays with a switch on each column, keyed by their paths in folder."""
    from thoram import colswitch
    folder = Path(folder)
    return {folder / f"{colswitch.array_name(columns)}.spice": colswitch.array_netlist(columns)
            for columns in colswitch.ARRAY_COLUMNS}
