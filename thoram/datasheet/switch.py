"""The column power switch section: ports, selectors, figures per corner, area and the
settle time's hand check."""
import re
import tomllib
from pathlib import Path

from thoram import ThoramError, colswitch
from thoram.crossings import SWITCH, read_table
from thoram.datasheet.inputs import _tied, read_lef, read_report
from thoram.datasheet.markdown import _table
from thoram.limits import _number, _text, _unit, read_limits, read_values, worst

REPORT = "build/signoff/colswitch"
LIMITS = "signoff/colswitch.limits.toml"
CONFIG = "signoff/colswitch.toml"
LEF = "lef/thoram_colswitch.lef"
GDS = "build/gds/thoram_colswitch.gds"
SETTLE = "doc/switch_settle.toml"
VERILOG = "doc/colswitch_verilog.md"
CROSSINGS = "doc/switch_crossings.csv"
# the overhead that Section III.C of the paper estimates for its switch
PAPER_OVERHEAD = 15
USES = {"V1": "level rail, 1.656 V", "V2": "level rail, 1.728 V", "V3": "level rail, 1.800 V",
        "V4": "level rail, 1.944 V, and the n-well", "S1B": "select of V1, active low",
        "S2B": "select of V2, active low", "S3B": "select of V3, active low",
        "S4B": "select of V4, active low", "VDDC": "the column supply, onto the cell's VDDC track",
        "VSS": "ground, p-substrate taps"}
SETTLE_KEYS = {"name", "rail", "on_ohm", "charge_fc", "capacitance_ff", "estimate_ns",
               "simulated_ns", "ratio"}


def read_settle(path):
    text = _text(path, "settle check")
    try:
        record = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ThoramError(f"{path}: not a readable TOML file ({error})") from None
    edges = record.get("edge")
    if not isinstance(edges, list) or len(edges) != 2:
        raise ThoramError(f"{path}: expected two [[edge]] tables, the step up and the step down")
    for edge in edges:
        if set(edge) != SETTLE_KEYS:
            raise ThoramError(f"{path}: an [[edge]] has keys {sorted(edge)}, expected "
                              f"{sorted(SETTLE_KEYS)}")
    for key in ("corner", "step_mv", "tolerance"):
        if key not in record:
            raise ThoramError(f"{path}: no key '{key}'")
    dates = re.findall(r"\) on (\d{4}-\d\d-\d\d);", text.splitlines()[0])
    if not dates:
        raise ThoramError(f"{path}: its first line gives no date of the run")
    return record, dates[0]


def _per_corner(limits, values):
    rows = [row for row in limits.rows.values() if not row.figure.startswith(colswitch.CELL)]
    header = ["corner"] + [f"{row.name} ({row.unit})" for row in rows]
    table = []
    for corner in limits.corners:
        cells = [corner]
        for row in rows:
            found = [value for value in values if value.row == row.name and value.corner == corner]
            if len(found) != 1:
                raise ThoramError(f"the switch run has {len(found)} values of {row.name} at {corner}")
            cells.append(_number(found[0].value))
        table.append(cells)
    return _table(header, table)


def _specification(limits, values):
    table = []
    for row in limits.rows.values():
        found = [value for value in values if value.row == row.name]
        least = worst(row, found)
        limit = f"at most {_number(row.high)}" if row.high is not None else f"at least {_number(row.low)}"
        margin = row.margin(least.value)
        unit = _unit(row.unit)
        table.append([row.name, f"{limit} {unit}", f"{_number(least.value)} {unit}",
                      least.where, f"{margin:+.3g} {unit}", "met" if margin >= 0 else "missed"])
    return _table(["row", "limit", "worst", "where", "margin", "status"], table)


def section(report_dir=REPORT, limits_path=LIMITS, config_path=CONFIG, lef_path=LEF,
            design_path=colswitch.DEFAULT, settle_path=SETTLE, verilog_path=VERILOG,
            crossings_path=CROSSINGS, cell_area=None):
    """Fields of the switch section and the switch's abstract. cell_area is the bit cell's
    area from its own run."""
    report_dir = Path(report_dir)
    report = read_report(report_dir)
    limits = read_limits(limits_path, config_path)
    values = read_values(report_dir / "spec" / "values.csv", limits)
    abstract = read_lef(lef_path, colswitch.PORTS)
    if abstract.macro != colswitch.CELL:
        raise ThoramError(f"{lef_path}: macro {abstract.macro}, expected {colswitch.CELL}")
    _tied(lef_path, report, "LEF")
    switch = colswitch.load(design_path, check_kit=False)
    area_figure = f"{colswitch.CELL}.area_um2"
    if area_figure not in report.figures:
        raise ThoramError(f"the switch run gives no {area_figure}")
    area = report.figures[area_figure]
    if not cell_area or cell_area <= 0:
        raise ThoramError("the bit cell's area is needed for the switch's overhead")
    record, settle_date = read_settle(settle_path)
    typical = [value.value for value in values if value.row == "settle" and value.corner == record["corner"]]
    slower = max(edge["simulated_ns"] for edge in record["edge"])
    if len(typical) != 1 or abs(typical[0] - slower) > 1e-3:
        raise ThoramError(f"{settle_path} gives a settle time of {slower} ns at {record['corner']}, "
                          f"the run {typical}, so the hand check is of another run "
                          f"(run `make switch-check` after the sign-off)")
    verilog = _text(verilog_path, "Verilog model note").strip()
    crossed = read_table(crossings_path, limits, SWITCH)
    crossing_rows = {}
    for crossing in crossed:
        point = crossing.point
        key = (point.corner, point.temp)
        crossing_rows.setdefault(key, {})[point.row.name] = crossing
    crossing_table = []
    names = [row.name for row in limits.rows.values() if not row.figure.startswith(colswitch.CELL)]
    for (corner, temp), found in crossing_rows.items():
        if sorted(found) != sorted(names):
            raise ThoramError(f"{crossings_path}: {corner} at {_number(temp)} C has rows "
                              f"{sorted(found)}, expected {sorted(names)}")
        crossing_table.append([corner, f"{_number(temp)} C"] + [
            f"{_number(found[name].value)} ({found[name].margin:+.3g})" for name in names])

    pins = _table(["port", "direction", "use"],
                  [[name, pin.direction, USES[name]] for name, pin in abstract.pins.items()])
    gates = ", ".join(f"{rail} by {select}" for rail, select in switch.gates.items())
    overhead = _table(["column", "cells' area", "switch over cells"],
                      [[f"{cells} cells", f"{cells * cell_area:.1f} µm²",
                        f"{100 * area / (cells * cell_area):.1f} %"] for cells in (16, 32)]
                      + [["the paper's estimate (Section III.C)", "", f"{PAPER_OVERHEAD} %"]])
    settle_rows = []
    for edge in record["edge"]:
        settle_rows.append([edge["name"], f"{edge['on_ohm'] / 1000:.2f} kΩ",
                            f"{edge['charge_fc']:.1f} fC", f"{edge['capacitance_ff']:.1f} fF",
                            f"{edge['estimate_ns']:.2f} ns", f"{edge['simulated_ns']:.2f} ns",
                            f"{edge['ratio']:.3f}"])
    settle_row = limits.rows["settle"]
    slow = [value for value in values if value.row == "settle" and value.corner in ("ss", "sf")]
    margins = _number(min(settle_row.margin(value.value) for value in slow))
    fields = {
        "switch_pins": pins, "switch_w": _number(switch.w), "switch_l": _number(switch.l),
        "switch_gates": gates, "switch_width": f"{abstract.width:.3f}",
        "switch_height": f"{abstract.height:.3f}", "switch_area": _number(area),
        "switch_overhead": overhead, "switch_specification": _specification(limits, values),
        "switch_corners": _per_corner(limits, values), "switch_command": report.command,
        "switch_verdict": report.verdict, "switch_version": report.version,
        "switch_settle": _table(["step", "R of the selector", "charge", "C", "estimate",
                                 "bench", "estimate over bench"], settle_rows),
        "switch_settle_date": settle_date, "switch_settle_toml": Path(settle_path).name,
        "switch_tolerance": _number(record["tolerance"]), "switch_step": _number(record["step_mv"]),
        "switch_slow_margin": margins, "switch_verilog": verilog,
        "switch_crossings": _table(["corner", "temperature"] + [
            f"{limits.rows[name].name} ({_unit(limits.rows[name].unit)}, margin)" for name in names],
            crossing_table),
        "switch_crossings_csv": Path(crossings_path).name,
    }
    return fields, abstract


def figure_path(out):
    return Path(out).with_name(f"{Path(out).stem}_switch.png")
