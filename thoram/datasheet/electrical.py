"""Sections of the read timing, the write pulse and the electrical figures."""

import math
import re
from pathlib import Path

from thoram import ThoramError, electrical
from thoram.datasheet.inputs import _sha256
from thoram.datasheet.markdown import _spoken, _table, _temperature, _with_unit
from thoram.limits import _number, _text
from thoram.netlist import CELL
from thoram.pulse import load as load_write_pulse

SPLIT = "column.split_mv"
# figures of the column bench's post script shown per corner, in this order
TIMING = {"read_ua": ("Read current", "µA"), "t_split_ps": ("Time to 100 mV split", "ps"),
          "split_mv": ("Split at 2 ns", "mV")}
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


# read timing

def read_post(path):
    """{name: value} of a post script's output, every line NAME = NUMBER."""
    text = _text(path, "post script output")
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        value = None
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                pass
        if value is None or not math.isfinite(value) or match.group(1) in found:
            raise ThoramError(f"{path}:{number}: cannot read {line.strip()!r} as one NAME = NUMBER")
        found[match.group(1)] = value
    return found


def _read_timing(report_dir, limits, values, parts):
    """Read current and time to split of the column runs, at each corner's own VDDC."""
    rows = [row for row in limits.rows.values() if row.figure == SPLIT and not row.at and not row.samples]
    if not rows:
        return {"read_timing": ""}
    row = rows[0]
    splits = {value.corner: value for value in values if value.row == row.name}
    table, found = [], []
    for corner in row.corners:
        path = Path(report_dir) / "spec" / "column" / corner / "post.log"
        figures = read_post(path)
        missing = [name for name in TIMING if name not in figures]
        if missing:
            raise ThoramError(f"{path}: no {', '.join(missing)}")
        if abs(figures["split_mv"] - splits[corner].value) > 0.005 + 1e-9:
            raise ThoramError(f"{path}: split_mv = {figures['split_mv']}, but values.csv gives "
                              f"{splits[corner].value} for {row.name} at {corner}, so they are not of one run")
        found.append((corner, figures))
        table.append([corner] + [_number(figures[name]) for name in TIMING])

    least = min(found, key=lambda item: item[1]["read_ua"])
    slowest = max(found, key=lambda item: item[1]["t_split_ps"])
    header = ["Corner"] + [f"{label} ({unit})" for label, unit in TIMING.values()]
    vddcs = {_number(limits.corners[corner].params.get("vddc", limits.corners[corner].vdd))
             for corner in row.corners}
    text = parts["timing"].substitute(
        timing_vddc=_spoken(sorted(vddcs)), split_row=row.name,
        least_current=_with_unit(least[1]["read_ua"], "µA"), least_current_corner=least[0],
        slowest=_with_unit(slowest[1]["t_split_ps"], "ps"), slowest_corner=slowest[0],
        timing_table=_table(header, table))
    return {"read_timing": text + "\n\n"}


# write pulse

def _write_pulse(path):
    figure = load_write_pulse(path)
    # the worst condition, the first of those that reach the figure
    rows = [[side.about, f"{side.least_ps} ps", f"{_number(side.write_time_ps)} ps"]
            for side in figure.reached()[0].sides]
    header = ["Write", "Least pulse", f"Write time, {figure.write_time_width_ps} ps pulse"]
    levels = list(dict.fromkeys(condition.vddc for condition in figure.conditions))
    grid = []
    for corner in dict.fromkeys(condition.corner for condition in figure.conditions):
        least = {condition.vddc: condition.least_ps for condition in figure.conditions
                 if condition.corner == corner}
        grid.append([corner] + [f"{least[level]} ps" for level in levels])
    reached = _spoken(f"{condition.corner} with VDDC {_number(condition.vddc)} V"
                      for condition in figure.reached())
    return {"least_pulse": f"{figure.least_ps} ps", "pulse_reached": reached,
            "pulse_corner": figure.corner, "pulse_vddc": _number(figure.vddc),
            "pulse_vdd": _number(figure.vdd), "pulse_temp": _temperature(figure.temp),
            "pulse_edge": f"{figure.edge_ps} ps", "pulse_conditions": len(figure.conditions),
            "write_pulse_toml": Path(path).name, "write_pulses": _table(header, rows),
            "pulse_grid": _table(["Corner"] + [f"VDDC {_number(level)} V" for level in levels], grid)}


# electrical figures

def _electrical_value(value, unit):
    return str(value) if unit == "mV" else f"{value:.4f}"


def _electrical_run(found, report_dir, path):
    """Stop unless the figures were measured on the netlists that the run extracted."""
    for role, cell in (("cell", CELL), ("column", electrical.COLUMN)):
        extracted = Path(report_dir) / "netlists" / f"{cell}.spice"
        if not extracted.is_file():
            raise ThoramError(f"the run has no extracted netlist {extracted} to tie {path} to")
        if _sha256(extracted) != found.netlists[role].sha256:
            raise ThoramError(f"{path} was measured on another {cell} than the run extracted "
                              f"({extracted}), run `{electrical.COMMAND}` again")


def _electrical(path, report_dir):
    found = electrical.load(path)
    _electrical_run(found, report_dir, path)
    shown = [name for name, figure in electrical.FIGURES.items() if figure.shown]
    header = ["Corner"] + [f"{electrical.FIGURES[name].label} ({electrical.FIGURES[name].unit})"
                           for name in shown]
    rows = [[corner] + [_electrical_value(found.figures[corner, name], electrical.FIGURES[name].unit)
                        for name in shown]
            for corner in found.corners]

    # the worst as printed, with every corner that prints the same
    worst = []
    for name in shown:
        unit = electrical.FIGURES[name].unit
        _, value = found.worst(name)
        text = _electrical_value(value, unit)
        tied = [corner for corner, other in found.values(name)
                if _electrical_value(other, unit) == text]
        where = "every corner" if len(tied) == len(found.corners) else _spoken(tied)
        worst.append(f"**{text}** ({where})")
    rows.append(["worst"] + worst)

    # a longer column at the typical corner, as the supply study takes it
    cells = 2 * electrical.CELLS
    per_cell = found.figures["tt", "bl_cell"]
    periphery = found.figures["tt", "bl_periphery"]
    example = (f"{cells} × {per_cell:.4f} fF + {periphery:.4f} fF = "
               f"{cells * per_cell + periphery:.2f} fF")
    return {"electrical_csv": Path(path).name, "electrical_table": _table(header, rows),
            "electrical_vdd": _number(electrical.VDD), "electrical_temp": _temperature(electrical.TEMP),
            "electrical_cells": electrical.CELLS, "electrical_step": f"{electrical.STEP * 1e3:g} mV",
            "electrical_long": cells, "electrical_example": example,
            "retention_low": f"{electrical.LOW} mV", "retention_high": f"{electrical.HIGH} mV",
            "cell_sha256": found.netlists["cell"].sha256[:12],
            "column_sha256": found.netlists["column"].sha256[:12]}
