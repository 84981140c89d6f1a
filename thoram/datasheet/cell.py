"""Sections of the cell itself: intro, pins, devices, footprint, specification and corners."""

from thoram import ThoramError, sizes
from thoram.datasheet.inputs import _tracks
from thoram.datasheet.markdown import MAIN, _spoken, _table, _with_unit
from thoram.kit import NFET, PFET
from thoram.limits import STATISTICS, _number, _unit, worst
from thoram.netlist import PORTS

READ = "read.snm_mv"

MODELS = {"pd": NFET, "pg": NFET, "pu": PFET}
INSTANCES = {"pd": "PD1, PD2", "pg": "PG1, PG2", "pu": "PU1, PU2"}
FUNCTIONS = {
    "BL": "true bitline, shared by the column",
    "BLB": "complement bitline, shared by the column",
    "WL": "wordline, shared by the row",
    "VDDC": "column supply of the pull-ups and the n-well",
    "VSS": "ground of the pull-downs and the p-taps",
}


def _where_shown(value, limits):
    if value.corner is None:
        return value.where
    corner = limits.corners[value.corner]
    parts = [value.corner]
    for key, item in value.conditions:
        if corner.params.get(key) != item:
            parts.append(_condition(key, item))
    if value.sample:
        parts.append(f"sample {value.sample}")
    if value.statistic:
        parts.append(STATISTICS[limits.rows[value.row].statistic][value.statistic == "high"])
    return ", ".join(parts)


def _condition(key, value):
    if key.startswith("vdd") and isinstance(value, float):
        return f"{key.upper()} {_number(value)} V"
    if key == "temp" and isinstance(value, float):
        return f"{_number(value)} C"
    return f"{key} = {value}"


def _conditions(row, limits):
    if row.drawn:
        return "as drawn"
    parts = []
    corners = [limits.corners[name] for name in row.corners]
    params = sorted({key for corner in corners for key in corner.params} | set(row.at))
    for key in params:
        if key in row.at:
            levels = list(row.at[key])
            if all(isinstance(item, float) for item in levels) and key.startswith("vdd"):
                parts.append(f"{key.upper()} {_spoken(_number(item) for item in levels)} V")
            else:
                parts.append(_spoken(_condition(key, item) for item in levels))
            continue
        levels = {corner.params.get(key) for corner in corners}
        if len(levels) == 1:
            parts.append(_condition(key, levels.pop()))
        else:
            parts.append(f"{key.upper()} of each corner")
    if row.statistic:
        parts.append(f"{STATISTICS[row.statistic][0]} of {row.samples} mismatch samples at "
                     f"{_spoken(row.corners)}")
    elif row.samples:
        parts.append(f"{row.samples} mismatch samples at {_spoken(row.corners)}")
    elif list(row.corners) != list(limits.corners):
        parts.append(f"at {_spoken(row.corners)}")
    if row.cell:
        parts.append(f"on {row.cell}")
    return ", ".join(parts)


def _vddc(value, limits):
    conditions = dict(value.conditions)
    supply = conditions.get("vddc", limits.corners[value.corner].params.get("vddc"))
    if not isinstance(supply, float):
        raise ThoramError(f"row {value.row} at {value.where!r} has no VDDC in volts, "
                          f"neither in its conditions nor in its corner")
    return supply


def _read_values(values, limits):
    rows = {name for name, row in limits.rows.items() if row.figure == READ and not row.samples}
    return [value for value in values if value.row in rows]


def butterfly_runs(values, limits):
    """The read at the tt corner's VDDC, then the read with the least SNM."""
    reads = _read_values(values, limits)
    if not reads:
        raise ThoramError(f"no row of the limits file measures {READ}")
    typical = [name for name, corner in limits.corners.items() if corner.process == "tt"]
    nominal = [value for value in reads if value.corner in typical[:1] and not value.conditions]
    if not nominal:
        raise ThoramError(f"values.csv has no {READ} at a tt corner without other conditions")
    least = min(reads, key=lambda value: value.value)
    return nominal[0], least


def _supplies(limits):
    return _spoken(sorted({_number(corner.vdd) for corner in limits.corners.values()}))


# sections

def _open(report, parts):
    if report.verdict != "OPEN":
        return ""
    rows = [[check_name, item or "", status, text]
            for check_name, item, status, text in report.failing()]
    table = _table(["Check", "Item", "Status", "Text"], rows)
    return parts["open"].substitute(failing=table) + "\n\n"


def _intro(cell_sizes, abstract, values, limits, parts):
    levels = sorted({_vddc(value, limits) for value in _read_values(values, limits)})
    fields = {"kit": cell_sizes.kit, "nfet": NFET, "pfet": PFET, "vddc_low": _number(levels[0]),
              "vddc_high": _number(levels[-1]), "supplies": _supplies(limits), "well": ""}
    well = [rect for rect in abstract.pins["VDDC"].rects if rect[0] == "nwell"]
    if well:
        left = min(rect[1] for rect in well)
        right = abstract.width - max(rect[3] for rect in well)
        inset = _number(round(min(left, right), 3))
        fields["well"] = " " + parts["well"].substitute(well_inset=inset)
    return fields


def _pins(abstract):
    rows = []
    for name in PORTS:
        pin = abstract.pins[name]
        rows.append([name, pin.direction, pin.use, ", ".join(pin.layers),
                     "<br>".join(_tracks(pin, abstract)) or "inside the cell", FUNCTIONS[name]])
    table = _table(["Pin", "Direction", "Use", "Layers", "Track across the cell (µm)", "Function"],
                   rows)
    return {"pins": table}


def _devices(cell_sizes):
    rows = []
    for role in ("pd", "pg", "pu"):
        device = getattr(cell_sizes, role)
        rows.append([INSTANCES[role], sizes.NAMES[role], MODELS[role], _number(device.w),
                     _number(device.l), f"{device.w / device.l:.3f}"])
    return {"devices": _table(["Devices", "Role", "Model", "W (µm)", "L (µm)", "W/L"], rows),
            "cell_ratio": f"{cell_sizes.cell_ratio:.3f}",
            "pullup_ratio": f"{cell_sizes.pullup_ratio:.3f}"}


def _footprint(abstract, report):
    figure = f"{abstract.macro}.area_um2"
    if figure not in report.figures:
        raise ThoramError(f"report.json has no figure {figure}")
    area = report.figures[figure]
    if abs(abstract.width * abstract.height - area) > 5e-4 + 1e-9:
        raise ThoramError(f"the LEF's SIZE gives {abstract.width * abstract.height:.4f} um2 but the "
                          f"run measured {figure} = {area}, so the LEF is not of the run's layout")
    table = _table(["Width (µm)", "Height (µm)", "Area (µm²)"],
                   [[_number(abstract.width), _number(abstract.height), _number(area)]])
    return {"footprint": table, "area_figure": figure}


def _specification(limits, values, report):
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    items = {item["name"]: item for item in report.checks.get("spec", {}).get("items", [])}

    rows = []
    for name, row in limits.rows.items():
        found = by_row[name]
        if row.statistic:
            side = "low" if row.low is not None else "high"
            found = [value for value in found if value.statistic == side]
        least = worst(row, found)
        missed = [value for value in found if row.margin(value.value) < 0]

        # signoff judged the same values, so any disagreement means the files are not of one run
        figure = report.figures.get(f"spec.{name}")
        if figure is None:
            raise ThoramError(f"report.json has no figure spec.{name}")
        if abs(figure - least.value) > 1e-9 * max(1.0, abs(figure)):
            raise ThoramError(f"report.json gives spec.{name} = {figure}, values.csv gives "
                              f"{least.value} as the worst, so they are not of one run")
        if not row.stretch:
            item = items.get(name)
            if item is None:
                raise ThoramError(f"report.json has no spec item for row {name}")
            if (item["status"] == "pass") != (not missed):
                raise ThoramError(f"report.json says row {name} is {item['status']}, but its values "
                                  f"{'miss' if missed else 'meet'} the limit")

        low = min(value.value for value in found)
        high = max(value.value for value in found)
        spread = _number(low) if low == high else f"{_number(low)} to {_number(high)}"
        status = f"missed at {len(missed)} of {len(found)}" if missed else "met"
        label = f"`{name}`"
        if row.own:
            label += " (own)"
        if row.stretch:
            label += " (stretch)"
            status += " (stretch)"
        rows.append([label, row.about, _conditions(row, limits), row.limit,
                     _with_unit(least.value, row.unit), _where_shown(least, limits),
                     f"{spread} ({len(found)} {'value' if len(found) == 1 else 'values'})", status])

    groups = {}
    for corner in limits.corners.values():
        groups.setdefault((corner.vdd, corner.temp), []).append(corner.name)
    corners = _spoken(f"{_spoken(names)} at VDD {_number(vdd)} V and {_number(temp)} C"
                      for (vdd, temp), names in groups.items())
    table = _table(["Row", "What", "Condition", "Limit", "Worst", "At", "Range", "Status"], rows)
    return {"corners": corners, "specification": table}


def _per_corner(limits, values, parts):
    figures = {row.figure for row in limits.rows.values()}
    absent = [figure for figure in MAIN if figure not in figures]
    if absent:
        raise ThoramError(f"no row of the limits file measures {', '.join(absent)}")

    # one column for each figure and VDDC, taken from every row of that figure
    cells, units = {}, {}
    for value in values:
        row = limits.rows[value.row]
        if row.figure not in MAIN or value.sample or value.statistic or value.corner is None:
            continue
        key = (row.figure, _vddc(value, limits), value.corner)
        if key in cells and cells[key].value != value.value:
            raise ThoramError(f"rows {cells[key].row} and {value.row} give {row.figure} at "
                              f"{value.where} as {cells[key].value} and {value.value}")
        cells[key] = value
        units[row.figure] = value.unit
    columns = sorted({(figure, vddc) for figure, vddc, _ in cells},
                     key=lambda column: (list(MAIN).index(column[0]), column[1]))

    header = ["Corner"] + [f"{MAIN[figure]}, VDDC {_number(vddc)} V ({_unit(units[figure])})"
                           for figure, vddc in columns]
    rows, gaps = [], False
    for corner in limits.corners:
        row = [corner]
        for figure, vddc in columns:
            value = cells.get((figure, vddc, corner))
            gaps |= value is None
            row.append(_number(value.value) if value else "-")
        rows.append(row)

    nominal, least = butterfly_runs(values, limits)
    return {"per_corner": _table(header, rows),
            "gaps": parts["gaps"].substitute() + "\n\n" if gaps else "",
            "nominal_corner": nominal.corner, "nominal_vddc": _number(_vddc(nominal, limits)),
            "least_corner": least.corner, "least_vddc": _number(_vddc(least, limits)),
            "least_snm": _with_unit(least.value, least.unit)}


def _run(report, parts):
    rows = []
    for name, body in report.checks.items():
        passed = sum(item["status"] == "pass" for item in body["items"])
        if body["items"]:
            detail = f"{passed} of {len(body['items'])}"
        else:
            detail = "; ".join(body["notes"]) or "no items"
        rows.append([name, body["status"], detail])
    version = " " + parts["version"].substitute(version=report.version) if report.version else ""
    return {"checks": _table(["Check", "Status", "Items passed"], rows), "version": version,
            "verdict": report.verdict}
