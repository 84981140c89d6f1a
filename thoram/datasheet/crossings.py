"""The temperature crossings section, from the table that `thoram crossings` writes."""

from pathlib import Path

from thoram import ThoramError, crossings
from thoram.datasheet.markdown import MAIN, _spoken, _table, _temperature, _with_unit
from thoram.limits import _number

LEAKAGE = "leakage.cell_pa"
HOT = 125.0


def _crossing_cells(crossing):
    point = crossing.point
    return [point.corner, _temperature(point.temp), f"{_number(point.vddc)} V", MAIN[point.figure],
            _with_unit(crossing.value, crossing.unit),
            f"{point.row.limit} (`{point.row.name}`)",
            _with_unit(round(crossing.margin, 6), crossing.unit)]


def _crossings(crossed, values, limits, path):
    absent = sorted({crossing.point.figure for crossing in crossed} - set(MAIN))
    if absent:
        raise ThoramError(f"{path}: figures {', '.join(absent)} have no name in the datasheet")

    # the worst of each figure, then every crossing with those in bold
    worst = crossings.worst_by_bench(crossed)
    summary = []
    for crossing in worst.values():
        row = crossing.point.row
        status = "met" if not crossing.broken else "missed"
        if row.stretch:
            status += " (stretch, not gated)"
        summary.append(_crossing_cells(crossing) + [status])
    rows = []
    for crossing in crossed:
        cells = _crossing_cells(crossing)
        if crossing in worst.values():
            cells = [f"**{cell}**" for cell in cells]
        rows.append(cells)
    header = ["Corner", "Temperature", "VDDC", "Figure", "Value", "Limit (row)", "Margin"]

    temperatures = {}
    for crossing in crossed:
        names = temperatures.setdefault(crossing.point.temp, [])
        if crossing.point.corner not in names:
            names.append(crossing.point.corner)
    points = _spoken(f"{_spoken(names)} at {_temperature(temp)}"
                     for temp, names in temperatures.items())

    # hot leakage beside the worst of the sign-off run
    hot_leakages = [crossing for crossing in crossed
                    if crossing.point.figure == LEAKAGE and crossing.point.temp == HOT]
    room_leakages = [value for value in values
                     if limits.rows[value.row].figure == LEAKAGE and not value.sample]
    if not hot_leakages:
        raise ThoramError(f"{path}: no {LEAKAGE} at {_temperature(HOT)}")
    if not room_leakages:
        raise ThoramError(f"values.csv has no {LEAKAGE}")
    hot = crossings.worst(hot_leakages)
    room = min(room_leakages, key=lambda value: limits.rows[value.row].margin(value.value))
    leakage_row = hot.point.row
    corner_temps = _spoken(_temperature(temp)
                           for temp in sorted({corner.temp for corner in limits.corners.values()}))
    return {"crossing_points": points, "corner_temps": corner_temps,
            "crossings_command": crossings.COMMAND,
            "crossings_csv": Path(path).name,
            "crossings_worst": _table(header + ["Status"], summary),
            "crossings": _table(header, rows),
            "hot_leakage": _with_unit(hot.value, hot.unit), "hot_corner": hot.point.corner,
            "hot_temp": _temperature(HOT),
            "room_leakage": _with_unit(room.value, room.unit), "room_corner": room.corner,
            "room_temp": _temperature(limits.corners[room.corner].temp),
            "leakage_row": leakage_row.name, "leakage_limit": leakage_row.limit,
            "leakage_gate": "a stretch row" if leakage_row.stretch else "a binding row"}
