"""Limits of the specification, and the values of its rows from a signoff run."""

import csv
import dataclasses
import io
import itertools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError

HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff's statistics of a sampled row, with the words for their two sides
STATISTICS = {"3sigma": ("mean less 3 sigma", "mean plus 3 sigma")}
ROW_KEYS = {"name", "figure", "min", "max", "unit", "about", "at", "cell", "stretch", "statistic",
            "samples", "corners", "reason"}
DRAWN = ("area_um2", "width_um", "height_um")
UNITS = {"um2": "µm²", "um": "µm"}


def _number(value):
    return format(value, ".10g")


def _unit(unit):
    return UNITS.get(unit, unit)


def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"{what} {path} not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ThoramError(f"{what} {path} cannot be read ({error})") from None


# limits

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    at: dict
    cell: str | None
    stretch: bool
    samples: int
    corners: tuple
    statistic: str | None = None
    own: bool = False           # a row of the configuration, not of the locked limits

    @property
    def drawn(self):
        return self.figure.rsplit(".", 1)[-1] in DRAWN

    @property
    def limit(self):
        unit = _unit(self.unit)
        if self.low is not None and self.high is not None:
            return f"{_number(self.low)} to {_number(self.high)} {unit}".rstrip()
        if self.low is not None:
            return f"at least {_number(self.low)} {unit}".rstrip()
        return f"at most {_number(self.high)} {unit}".rstrip()

    def margin(self, value):
        gaps = []
        if self.low is not None:
            gaps.append(value - self.low)
        if self.high is not None:
            gaps.append(self.high - value)
        return min(gaps)


@dataclass(frozen=True)
class Limits:
    corners: dict
    rows: dict


def _condition_value(value, source, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ThoramError(f"{source}: {what} = {value!r} is neither a number nor a string")
    if isinstance(value, str):
        try:
            return float(value)
        except ValueError:
            return value
    return float(value)


def _row(table, corners, source):
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise ThoramError(f"{source}: a [[spec]] row has no name")
    where = f"{source}: row {name}"
    unknown = set(table) - ROW_KEYS
    if unknown:
        raise ThoramError(f"{where} has keys the datasheet cannot show ({', '.join(sorted(unknown))})")
    figure = table.get("figure")
    if not isinstance(figure, str) or "." not in figure:
        raise ThoramError(f"{where} has no figure of the form BENCH.NAME")

    bounds = {}
    for key in ("min", "max"):
        if key in table:
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ThoramError(f"{where}: {key} = {value!r} is not a number")
            bounds[key] = float(value)
    if not bounds:
        raise ThoramError(f"{where} has neither min nor max")

    at = {}
    for key, value in table.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        if not values:
            raise ThoramError(f"{where}: at.{key} is an empty list")
        at[key] = tuple(_condition_value(item, source, f"{name} at.{key}") for item in values)

    row_corners = tuple(table.get("corners", corners))
    stray = [corner for corner in row_corners if corner not in corners]
    if stray:
        raise ThoramError(f"{where} names corners {', '.join(stray)} that the file does not define")
    samples = table.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise ThoramError(f"{where}: samples = {samples!r} is not a count")
    statistic = table.get("statistic")
    if statistic is not None and (statistic not in STATISTICS or samples < 2):
        raise ThoramError(f"{where}: statistic = {statistic!r} needs one of "
                          f"{', '.join(STATISTICS)} and at least 2 samples")

    return Row(name=name, figure=figure, low=bounds.get("min"), high=bounds.get("max"),
               unit=str(table.get("unit", "")), about=str(table.get("about", "")), at=at,
               cell=table.get("cell"), stretch=bool(table.get("stretch", False)),
               samples=samples, corners=row_corners, statistic=statistic)


def read_limits(path, config=None):
    """Corners and rows of the limits file, and the rows that config adds to them."""
    text = _text(path, "limits file")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ThoramError(f"{path}: not a readable TOML file ({error})") from None

    corners = {}
    for table in data.get("corner", []):
        try:
            params = {key: _condition_value(value, path, f"params.{key}")
                      for key, value in table.get("params", {}).items()}
            corner = Corner(table["name"], table["process"], float(table["vdd"]),
                            float(table["temp"]), params)
        except (KeyError, TypeError, ValueError) as error:
            raise ThoramError(f"{path}: a [[corner]] cannot be read ({error!r})") from None
        corners[corner.name] = corner
    if not corners:
        raise ThoramError(f"{path}: no [[corner]]")

    rows = {}
    for table in data.get("spec", []):
        row = _row(table, tuple(corners), path)
        if row.name in rows:
            raise ThoramError(f"{path}: row {row.name} is defined twice")
        rows[row.name] = row
    if not rows:
        raise ThoramError(f"{path}: no [[spec]] row")

    if config is not None:
        try:
            own = tomllib.loads(_text(config, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise ThoramError(f"{config}: not a readable TOML file ({error})") from None
        for table in own.get("spec", []):
            row = dataclasses.replace(_row(table, tuple(corners), config), own=True)
            if row.name in rows:
                raise ThoramError(f"{config}: row {row.name} is also a row of {path}")
            rows[row.name] = row
    return Limits(corners, rows)


# values

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str | None
    conditions: tuple
    sample: int | None
    value: float
    unit: str
    line: int
    statistic: str | None = None   # "low" or "high" side of a statistic row, after pairing

    @property
    def folder(self):
        """The run folder of this value under spec/BENCH/."""
        return self.where.replace(" ", "_").replace("=", "_")


def _where(text, corners, source):
    """(corner, conditions, sample, samples of a statistic) of a values.csv place."""
    counted = None
    if "," in text:
        text, _, tail = text.partition(",")
        found = re.fullmatch(r"\s*(\S+) of (\d+) samples", tail)
        if not found or found.group(1) not in STATISTICS:
            raise ThoramError(f"{source}: cannot read {tail.strip()!r} in {text + ',' + tail!r}")
        counted = int(found.group(2))
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        if counted is not None:
            raise ThoramError(f"{source}: a statistic at {text!r}, which names no corner")
        return None, (), None, None
    conditions, sample = {}, None
    rest = iter(tokens[1:])
    for token in rest:
        if token == "sample":
            count = next(rest, "")
            if not count.isdigit() or sample is not None:
                raise ThoramError(f"{source}: cannot read the sample in {text!r}")
            sample = int(count)
        elif "=" in token:
            key, value = token.split("=", 1)
            if not key or not value or key in conditions:
                raise ThoramError(f"{source}: cannot read {token!r} in {text!r}")
            conditions[key] = _condition_value(value, source, key)
        else:
            raise ThoramError(f"{source}: cannot read {token!r} in {text!r}")
    if counted is not None and sample is not None:
        raise ThoramError(f"{source}: a statistic of one sample in {text!r}")
    return tokens[0], tuple(sorted(conditions.items())), sample, counted


def read_values(path, limits):
    """Every value of values.csv, checked against the rows and corners of the limits."""
    text = _text(path, "values file")
    lines = list(csv.reader(io.StringIO(text, newline="")))
    if not lines:
        raise ThoramError(f"{path} is empty")
    if lines[0] != HEADER:
        raise ThoramError(f"{path}:1: header {','.join(lines[0])!r}, expected {','.join(HEADER)!r}")

    values = []
    for number, fields in enumerate(lines[1:], 2):
        source = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise ThoramError(f"{source}: {len(fields)} fields where the header has {len(HEADER)} "
                              f"({','.join(fields)!r})")
        name, where, text_value, unit, netlist = fields
        row = limits.rows.get(name)
        if row is None:
            raise ThoramError(f"{source}: row {name!r} is not in the limits file")
        try:
            value = float(text_value)
        except ValueError:
            raise ThoramError(f"{source}: value {text_value!r} of row {name} is not a number") from None
        if not math.isfinite(value):
            raise ThoramError(f"{source}: value {text_value!r} of row {name} is not finite")
        if unit != row.unit:
            raise ThoramError(f"{source}: row {name} is in {unit!r}, the limits file says {row.unit!r}")
        # a schematic figure would read as if it had been measured on the layout
        if netlist != "layout":
            raise ThoramError(f"{source}: row {name} was measured on the {netlist!r} netlist, "
                              f"the datasheet takes only figures from the extracted layout")
        corner, conditions, sample, counted = _where(where, limits.corners, source)
        if corner is None and not row.drawn:
            raise ThoramError(f"{source}: {where!r} names no corner of the limits file")
        if (counted is not None) != (row.statistic is not None) or \
                (counted is not None and counted != row.samples):
            raise ThoramError(f"{source}: {where!r} does not fit row {name}, which takes "
                              + (f"the {row.statistic} of {row.samples} samples" if row.statistic
                                 else "single values"))
        values.append(Value(name, where, corner, conditions, sample, value, unit, number,
                            "pending" if counted is not None else None))

    values = _pair_statistics(values, path)
    _complete(values, limits, path)
    return values


def _pair_statistics(values, path):
    """A statistic row gives the mean less and the mean plus its spread at each place; mark
    the lower of each pair "low" and the other "high"."""
    pairs = {}
    for value in values:
        if value.statistic:
            pairs.setdefault((value.row, value.corner, value.conditions), []).append(value)
    marked = {}
    for key, pair in pairs.items():
        if len(pair) != 2:
            raise ThoramError(f"{path}:{pair[0].line}: row {key[0]} at {pair[0].where!r} has "
                              f"{len(pair)} values, a statistic has two")
        low, high = sorted(pair, key=lambda value: (value.value, value.line))
        marked[low.line] = dataclasses.replace(low, statistic="low")
        marked[high.line] = dataclasses.replace(high, statistic="high")
    return [marked.get(value.line, value) for value in values]


def _expected(row):
    keys = sorted(row.at)
    samples = range(1, row.samples + 1) if row.samples and not row.statistic else [None]
    for corner in row.corners:
        for combination in itertools.product(*(row.at[key] for key in keys)):
            for sample in samples:
                yield corner, tuple(zip(keys, combination)), sample


def _complete(values, limits, path):
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)

    for name, row in limits.rows.items():
        found = by_row.get(name, [])
        if not found:
            raise ThoramError(f"{path}: no value of row {name}, so the run did not measure it")
        if row.drawn:
            if len(found) != 1:
                raise ThoramError(f"{path}: row {name} has {len(found)} values, a drawn figure has one")
            continue

        seen = {}
        for value in found:
            if value.statistic == "high":
                continue
            key = (value.corner, value.conditions, value.sample)
            if key in seen:
                raise ThoramError(f"{path}:{value.line}: row {name} at {value.where!r} repeats "
                                  f"line {seen[key].line}")
            seen[key] = value
        expected = set(_expected(row))
        missing = expected - set(seen)
        if missing:
            corner, conditions, sample = sorted(missing, key=str)[0]
            shown = " ".join([corner] + [f"{key}={item}" for key, item in conditions]
                             + ([f"sample {sample}"] if sample else []))
            raise ThoramError(f"{path}: row {name} has no value at {shown} "
                              f"({len(missing)} of {len(expected)} missing)")
        stray = [value for key, value in seen.items() if key not in expected]
        if stray:
            raise ThoramError(f"{path}:{stray[0].line}: row {name} at {stray[0].where!r} is a "
                              f"condition the limits file does not ask for")


def worst(row, values):
    """The value with the least margin to the row's limit, the first one on a tie."""
    if not values:
        raise ThoramError(f"row {row.name} has no values")
    return min(values, key=lambda value: row.margin(value.value))
