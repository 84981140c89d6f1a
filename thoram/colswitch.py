"""The column power switch: its design file and its schematic netlist."""
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError
from thoram.kit import PFET, kit_dir

CELL = "thoram_colswitch"
COLUMN = "thoram_switched_column32"
COLUMN_ROWS = 32
ARRAY_ROWS = 16
ARRAY_COLUMNS = (16, 4)
DEFAULT = Path("design/thoram_colswitch.toml")
RAILS = ("V1", "V2", "V3", "V4")
SELECTS = ("S1B", "S2B", "S3B", "S4B")
PORTS = RAILS + SELECTS + ("VDDC", "VSS")
# the n-well and every selector's body sit on the highest rail
WELL = "V4"
MIN_W = 0.42
MIN_L = 0.15
GREATEST = {"w": 1.5, "l": 1.0}
GRID_NM = 5


@dataclass(frozen=True)
class Switch:
    kit: str
    w: float
    l: float
    gates: dict        # rail -> select


def _size(source, key, table, least):
    if key not in table:
        raise ThoramError(f"{source}: [selector] has no key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ThoramError(f"{source}: [selector] {key} = {value!r} is not a size in um")
    if value < least - 1e-9:
        raise ThoramError(f"{source}: [selector] {key} = {value:g} um is under {least:g} um, "
                          f"the least the kit's models cover")
    if value > GREATEST[key] + 1e-9:
        raise ThoramError(f"{source}: [selector] {key} = {value:g} um is over {GREATEST[key]:g} um, "
                          f"the greatest the layout generator draws")
    nm = value * 1000
    if abs(nm - round(nm / GRID_NM) * GRID_NM) > 1e-6:
        raise ThoramError(f"{source}: [selector] {key} = {value:g} um is off the {GRID_NM} nm grid")
    return round(float(value), 3)


def parse(text, source="switch design", check_kit=True):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ThoramError(f"{source}: not a readable TOML file ({error})") from None
    unknown = set(data) - {"kit", "selector", "gates"}
    if unknown:
        raise ThoramError(f"{source}: unknown keys {sorted(unknown)}")
    if "kit" not in data:
        raise ThoramError(f"{source}: no key 'kit'")
    if check_kit:
        kit_dir(data["kit"])
    selector = data.get("selector")
    if not isinstance(selector, dict):
        raise ThoramError(f"{source}: no table [selector] with the selectors' w and l")
    extra = set(selector) - {"w", "l"}
    if extra:
        raise ThoramError(f"{source}: [selector] has unknown keys {sorted(extra)}")
    w, l = _size(source, "w", selector, MIN_W), _size(source, "l", selector, MIN_L)

    gates = data.get("gates")
    if not isinstance(gates, dict):
        raise ThoramError(f"{source}: no table [gates] naming the select of each rail")
    if sorted(gates) != list(RAILS):
        raise ThoramError(f"{source}: [gates] must name exactly the rails {', '.join(RAILS)}, "
                          f"not {', '.join(sorted(gates)) or 'none'}")
    for rail, select in gates.items():
        if select not in SELECTS:
            raise ThoramError(f"{source}: [gates] {rail} = {select!r} is none of the selects "
                              f"{', '.join(SELECTS)}")
    if len(set(gates.values())) != len(gates):
        raise ThoramError(f"{source}: [gates] gives one select to two rails, so another select "
                          f"drives no selector")
    return Switch(kit=data["kit"], w=w, l=l, gates={rail: gates[rail] for rail in RAILS})


def load(path=DEFAULT, check_kit=True):
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"switch design file {path} not found")
    return parse(path.read_text(), str(path), check_kit)


def _number(value):
    return f"{round(value, 7):.8g}"


def netlist(switch, junctions, source=str(DEFAULT)):
    """Schematic of the switch; junctions maps each rail to its selector's (drain, source)
    junctions as drawn, each an (area, perimeter) pair."""
    lines = [f"* {CELL} schematic, written by `thoram netlist` from {source}; do not edit",
             f".subckt {CELL} {' '.join(PORTS)}"]
    for rail in RAILS:
        (drain_area, drain_perimeter), (source_area, source_perimeter) = junctions[rail]
        lines.append(f"XS{rail} VDDC {switch.gates[rail]} {rail} {WELL} {PFET} "
                     f"W={switch.w:g} L={switch.l:g} AD={_number(drain_area)} "
                     f"AS={_number(source_area)} PD={_number(drain_perimeter)} "
                     f"PS={_number(source_perimeter)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def column_ports(rows=COLUMN_ROWS):
    return ["BL", "BLB", "VDDC"] + [f"WL{row}" for row in range(rows)] + ["VSS", *RAILS, *SELECTS]


def column_netlist(rows=COLUMN_ROWS, name=COLUMN):
    """A column of cells with its switch on top, as drawn; the cells come from their own file."""
    lines = [f"* {name} schematic, written by `thoram netlist`; do not edit",
             f".subckt {name} {' '.join(column_ports(rows))}"]
    for row in range(rows):
        lines.append(f"Xr{row}c0 BL BLB WL{row} VDDC VSS thoram_bitcell")
    lines.append(f"Xswitch {' '.join(RAILS)} {' '.join(SELECTS)} VDDC VSS {CELL}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def array_name(columns, rows=ARRAY_ROWS):
    return f"thoram_array{rows}x{columns}"


def array_ports(columns, rows=ARRAY_ROWS):
    ports = [f"{port}{column}" for column in range(columns) for port in ("BL", "BLB", "VDDC")]
    ports += [f"WL{row}" for row in range(rows)] + ["VSS", *RAILS]
    return ports + [f"{select}{column}" for column in range(columns) for select in SELECTS]


def array_netlist(columns, rows=ARRAY_ROWS):
    """Cells as in the tile, and on each column a switch with the column's selects and VDDC."""
    name = array_name(columns, rows)
    lines = [f"* {name} schematic, written by `thoram netlist`; do not edit",
             f".subckt {name} {' '.join(array_ports(columns, rows))}"]
    for row in range(rows):
        for column in range(columns):
            lines.append(f"Xr{row}c{column} BL{column} BLB{column} WL{row} VDDC{column} VSS "
                         f"thoram_bitcell")
    for column in range(columns):
        selects = " ".join(f"{select}{column}" for select in SELECTS)
        lines.append(f"Xs{column} {' '.join(RAILS)} {selects} VDDC{column} VSS {CELL}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
