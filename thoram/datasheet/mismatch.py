"""Mismatch sections: the spread of the sampled rows, and the spread at the supply levels."""

import math
import tomllib
from pathlib import Path

from thoram import ThoramError
from thoram.datasheet.markdown import MAIN, _spoken, _table, _with_unit
from thoram.limits import _number


def spread(samples):
    """(count, mean, sample standard deviation) of a list of figures."""
    samples = [float(value) for value in samples]
    if len(samples) < 2:
        raise ThoramError(f"a spread needs at least 2 samples, got {len(samples)}")
    if not all(math.isfinite(value) for value in samples):
        raise ThoramError("a sample is not a finite number")
    mean = math.fsum(samples) / len(samples)
    variance = math.fsum((value - mean) ** 2 for value in samples) / (len(samples) - 1)
    return len(samples), mean, math.sqrt(variance)


def _mismatch(limits, values, parts):
    sampled = [row for row in limits.rows.values() if row.samples and not row.statistic]
    if not sampled:
        raise ThoramError("no sampled row in the limits, so the datasheet has no mismatch figures")
    rows = []
    for row in sampled:
        for corner in row.corners:
            found = [value for value in values if value.row == row.name and value.corner == corner]
            count, mean, sigma = spread(value.value for value in found)
            least = min(found, key=lambda value: (value.value, value.sample))
            rows.append([f"`{row.name}`", MAIN.get(row.figure, row.figure), corner, count,
                         _with_unit(round(mean, 2), row.unit), _with_unit(round(sigma, 2), row.unit),
                         f"{_with_unit(least.value, row.unit)} (sample {least.sample})",
                         _with_unit(round(mean - 3 * sigma, 2), row.unit), row.limit])
    table = _table(["Row", "Figure", "Corner", "Samples", "Mean", "Sigma", "Least", "Mean - 3 sigma",
                    "Limit"], rows)
    own = any(row.own for row in limits.rows.values())
    return {"mismatch": table, "own_rows": parts["own"].substitute() + "\n\n" if own else ""}


def _levels_spread(path, cell_sizes, limits):
    """The mismatch spread at the supply levels, which no guard band holds, from the
    [[spread]] tables of the band file of this cell."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ThoramError(f"band file {path} cannot be read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ThoramError(f"{path}: not a readable TOML file ({error})") from None
    run = data.get("run", {})
    shown = (f"PD {cell_sizes.pd.w:g}/{cell_sizes.pd.l:g}, PG {cell_sizes.pg.w:g}/"
             f"{cell_sizes.pg.l:g}, PU {cell_sizes.pu.w:g}/{cell_sizes.pu.l:g}")
    if run.get("sizes") != shown:
        raise ThoramError(f"{path} is of the cell {run.get('sizes')!r}, not of {shown}; "
                          f"run `make bands` on this cell")
    spreads = data.get("spread")
    if not isinstance(spreads, list) or not spreads:
        raise ThoramError(f"{path} has no [[spread]] of the rows at the supply levels")
    keys = ("row", "run", "nominal", "mean", "sigma", "least", "mean_less_3_sigma")
    rows, levels = [], set()
    for entry in spreads:
        missing = [key for key in keys if key not in entry]
        if missing:
            raise ThoramError(f"{path}: a [[spread]] lacks {', '.join(missing)}")
        row = limits.rows.get(entry["row"])
        if row is None:
            raise ThoramError(f"{path}: [[spread]] of row {entry['row']}, which the limits "
                              f"do not define")
        words = entry["run"].split()
        vddc = next((word.split("=", 1)[1] for word in words if word.startswith("vddc=")), None)
        if len(words) < 2 or vddc is None:
            raise ThoramError(f"{path}: [[spread]] run {entry['run']!r} names no corner and VDDC")
        numbers = [entry[key] for key in keys[2:]]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in numbers):
            raise ThoramError(f"{path}: [[spread]] of {entry['run']} holds a value that is not "
                              f"a number")
        levels.add(float(vddc))
        rows.append([f"`{row.name}`", MAIN.get(row.figure, row.figure), words[1], f"{vddc} V",
                     *[_with_unit(round(value, 2), row.unit) for value in numbers],
                     row.limit])
    table = _table(["Row", "Figure", "Corner", "VDDC", "Nominal", "Mean", "Sigma", "Least",
                    "Mean - 3 sigma", "Limit"], rows)
    corners = run.get("spread_corners", [])
    return {"levels_spread": table,
            "spread_levels": " and ".join(f"{_number(level)} V" for level in sorted(levels)),
            "spread_command": run.get("command", "?"), "spread_date": run.get("date", "?"),
            "spread_samples": run.get("samples", "?"),
            "spread_corners": _spoken(corners) if corners else "?",
            "bands_file": Path(path).name}
