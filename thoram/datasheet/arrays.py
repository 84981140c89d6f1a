"""The arrays section: the write-and-read pattern of the 16x16 and the trimmed 16x4 array."""
from pathlib import Path

from thoram import ThoramError
from thoram.crossings import ARRAY, read_table
from thoram.array import ARRAYS, split_agrees, SPLIT_TOLERANCE
from thoram.datasheet.inputs import read_report
from thoram.datasheet.markdown import _table
from thoram.limits import _number, _unit, read_limits, read_values, worst

REPORT = "build/signoff/array"
LIMITS = "signoff/array.limits.toml"
CONFIG = "signoff/array.toml"
# the column bench's row that takes the split at the same time, in the bit cell's run
COLUMN_SPLIT = "bitline_split"
CELL_VALUES = "build/signoff/bitcell/spec/values.csv"
CELL_LIMITS = "signoff/bitcell.limits.toml"
CELL_CONFIG = "signoff/bitcell.toml"
CROSSINGS = "doc/array_crossings.csv"


def _specification(limits, values):
    table = []
    for row in limits.rows.values():
        found = [value for value in values if value.row == row.name]
        least = worst(row, found)
        limit = f"at most {_number(row.high)}" if row.high is not None else f"at least {_number(row.low)}"
        unit = _unit(row.unit)
        margin = row.margin(least.value)
        table.append([row.name, f"{limit} {unit}".rstrip(), f"{_number(least.value)} {unit}".rstrip(),
                      least.where, "met" if margin >= 0 else "missed"])
    return _table(["row", "limit", "worst", "where", "status"], table)


def _one(values, row, corner):
    found = [value for value in values if value.row == row and value.corner == corner]
    if len(found) != 1:
        raise ThoramError(f"the array run has {len(found)} values of {row} at {corner}")
    return found[0].value


def section(report_dir=REPORT, limits_path=LIMITS, config_path=CONFIG,
            cell_values_path=CELL_VALUES, cell_limits_path=CELL_LIMITS,
            cell_config_path=CELL_CONFIG, crossings_path=CROSSINGS):
    """Fields of the arrays section; the bit cell's run gives the column bench's split."""
    cell_values = read_values(cell_values_path, read_limits(cell_limits_path, cell_config_path))
    report_dir = Path(report_dir)
    report = read_report(report_dir)
    limits = read_limits(limits_path, config_path)
    values = read_values(report_dir / "spec" / "values.csv", limits)

    corners = []
    for corner in limits.corners:
        corners.append([corner, *(_number(_one(values, f"trimmed_{name}", corner))
                                  for name in ("pattern_errors", "pattern_checks", "least_split"))])
    full = [_number(_one(values, name, "tt")) for name in ("pattern_errors", "pattern_checks",
                                                            "least_split")]
    column = [value.value for value in cell_values if value.row == COLUMN_SPLIT and value.corner == "tt"]
    if len(column) != 1:
        raise ThoramError(f"the bit cell's run has {len(column)} values of {COLUMN_SPLIT} at tt")
    array_split = _one(values, "least_split", "tt")
    if not split_agrees(array_split, column[0]):
        raise ThoramError(f"the 16x16 array's least split at tt, {array_split} mV, is not within "
                          f"{SPLIT_TOLERANCE:.0%} of the column bench's {column[0]} mV")
    crossed = {}
    for crossing in read_table(crossings_path, limits, ARRAY):
        point = crossing.point
        crossed.setdefault((point.corner, point.temp), {})[point.row.name] = crossing.value
    names = ("trimmed_pattern_errors", "trimmed_pattern_checks", "trimmed_least_split")
    crossing_rows = []
    for (corner, temp), found in crossed.items():
        if sorted(found) != sorted(names):
            raise ThoramError(f"{crossings_path}: {corner} at {_number(temp)} C has rows "
                              f"{sorted(found)}, expected {sorted(names)}")
        crossing_rows.append([corner, f"{_number(temp)} C", *(_number(found[name]) for name in names)])
    areas = []
    for cell, columns in ARRAYS.values():
        figure = f"{cell}.area_um2"
        if figure not in report.figures:
            raise ThoramError(f"the array run gives no {figure}")
        areas.append([cell, f"16 by {columns}", f"{report.figures[figure]:.2f} µm²"])
    return {
        "array_command": report.command, "array_version": report.version,
        "array_verdict": report.verdict, "array_specification": _specification(limits, values),
        "array_full": _table(["array", "corner", "pattern_errors", "pattern_checks",
                              "least split (mV)"], [["thoram_array16x16", "tt", *full]]),
        "array_trimmed": _table(["corner", "pattern_errors", "pattern_checks", "least split (mV)"],
                                corners),
        "array_areas": _table(["array", "rows by columns", "area"], areas),
        "array_split": _number(array_split), "column_split": _number(column[0]),
        "split_tolerance": f"{SPLIT_TOLERANCE:.0%}",
        "coupling_drop": f"{column[0] - array_split:.0f}",
        "array_crossings": _table(["corner", "temperature", "pattern_errors", "pattern_checks",
                                   "least split (mV)"], crossing_rows),
        "array_crossings_csv": Path(crossings_path).name,
    }
