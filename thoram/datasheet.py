"""thoram datasheet: the cell's datasheet from the figures of a signoff run."""

import argparse
import csv
import dataclasses
import difflib
import hashlib
import io
import itertools
import json
import math
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from thoram import ThoramError, check, crossings, electrical, sizes
from thoram.kit import NFET, PFET, kit_dir
from thoram.measure import lobes, read_curve
from thoram.netlist import CELL, PORTS
from thoram.pulse import load as load_write_pulse

DEFAULT_REPORT = "build/signoff/bitcell"
DEFAULT_LIMITS = "signoff/bitcell.limits.toml"
DEFAULT_CONFIG = "signoff/bitcell.toml"
DEFAULT_SIZES = "design/thoram_bitcell.toml"
DEFAULT_LEF = "lef/thoram_bitcell.lef"
DEFAULT_GDS = "build/gds/thoram_bitcell.gds"
DEFAULT_OUT = "doc/datasheet.md"
DEFAULT_CROSSINGS = "doc/crossings.csv"
DEFAULT_WRITE_PULSE = "doc/write_pulse.toml"
DEFAULT_ELECTRICAL = "doc/electrical.csv"
DEFAULT_BANDS = "design/guard_bands.toml"
TEMPLATE = "datasheet_template.md"
PART = re.compile(r"^<!-- part (\w+) -->\n", re.MULTILINE)

HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff's statistics of a sampled row, with the words for their two sides
STATISTICS = {"3sigma": ("mean less 3 sigma", "mean plus 3 sigma")}
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
PASSING = ("pass", "n/a")
ROW_KEYS = {"name", "figure", "min", "max", "unit", "about", "at", "cell", "stretch", "statistic",
            "samples", "corners", "reason"}
DRAWN = ("area_um2", "width_um", "height_um")
UNITS = {"um2": "µm²", "um": "µm"}
DIFF_LINES = 40

# per-corner table, in this order
MAIN = {"read.snm_mv": "Read SNM", "write.trip_mv": "Write trip", "hold.snm_mv": "Hold SNM",
        "leakage.cell_pa": "Leakage"}
READ = "read.snm_mv"
LEAKAGE = "leakage.cell_pa"
HOT = 125.0

MODELS = {"pd": NFET, "pg": NFET, "pu": PFET}
INSTANCES = {"pd": "PD1, PD2", "pg": "PG1, PG2", "pu": "PU1, PU2"}
FUNCTIONS = {
    "BL": "true bitline, shared by the column",
    "BLB": "complement bitline, shared by the column",
    "WL": "wordline, shared by the row",
    "VDDC": "column supply of the pull-ups and the n-well",
    "VSS": "ground of the pull-downs and the p-taps",
}


def _number(value):
    return format(value, ".10g")


def _unit(unit):
    return UNITS.get(unit, unit)


def _with_unit(value, unit):
    return f"{_number(value)} {_unit(unit)}".rstrip()


def _spoken(items):
    items = list(items)
    if len(items) < 3:
        return " and ".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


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


# report

@dataclass(frozen=True)
class Report:
    name: str
    version: str
    verdict: str
    figures: dict
    checks: dict
    inputs: dict

    @property
    def command(self):
        return f"signoff run signoff/{self.name}.toml"

    def failing(self):
        """(check, item name or None, status, text) of everything that did not pass."""
        found = []
        for check_name, body in self.checks.items():
            items = [item for item in body["items"] if item["status"] not in PASSING]
            found += [(check_name, item["name"], item["status"], item["text"]) for item in items]
            if body["status"] not in PASSING and not items:
                found.append((check_name, None, body["status"], "; ".join(body["notes"])))
        return found


def _report_shape(report, path):
    if not isinstance(report, dict):
        raise ThoramError(f"{path}: not a JSON object")
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict),
                      ("inputs", dict), ("not_run", list)):
        if not isinstance(report.get(key), kind):
            raise ThoramError(f"{path}: {key!r} is missing or not a {kind.__name__}")
    for name, value in report["figures"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ThoramError(f"{path}: figure {name} = {value!r} is not a number")
    for name, body in report["checks"].items():
        if not (isinstance(body, dict) and isinstance(body.get("status"), str)
                and isinstance(body.get("items"), list)):
            raise ThoramError(f"{path}: check {name} has no status or items")
        body.setdefault("notes", [])
        for item in body["items"]:
            if not (isinstance(item, dict) and all(isinstance(item.get(key), str)
                                                   for key in ("name", "status", "text"))):
                raise ThoramError(f"{path}: an item of check {name} has no name, status or text")


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ThoramError(f"{path} not found, so there is no signoff run to take the figures from")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ThoramError(f"{path} cannot be read ({error})") from None
    _report_shape(report, path)

    verdict = report["verdict"]
    if verdict not in VERDICTS:
        raise ThoramError(f"{path}: verdict {verdict!r} is none of {', '.join(VERDICTS)}")
    result = Report(report["name"], str(report.get("version", "")), verdict, report["figures"],
                    report["checks"], report["inputs"])

    if verdict in ("FAIL", "ERROR"):
        failing = [f"{check_name}:{item}" if item else check_name
                   for check_name, item, _, _ in result.failing()]
        listed = f" (not passed: {', '.join(failing)})" if failing else ""
        raise ThoramError(f"{path}: the run's verdict is {verdict}{listed}, and a datasheet is "
                          f"written only from a run that passed or is open")
    if verdict == "PARTIAL":
        raise ThoramError(f"{path}: the run's verdict is PARTIAL, it left checks out, "
                          f"and a datasheet needs a whole run")
    if report["not_run"]:
        raise ThoramError(f"{path}: checks were not run ({', '.join(map(str, report['not_run']))})")

    failing = result.failing()
    if verdict == "PASS" and failing:
        raise ThoramError(f"{path}: the verdict is PASS, but {failing[0][0]} did not pass, "
                          f"so the report contradicts itself")
    if verdict == "OPEN" and not failing:
        raise ThoramError(f"{path}: the verdict is OPEN, but every check passed, "
                          f"so the report contradicts itself")
    return result


# LEF

@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    layers: tuple = ()
    rects: tuple = ()


@dataclass
class Abstract:
    macro: str
    width: float
    height: float
    pins: dict


def _lef_numbers(fields, count, source):
    try:
        numbers = [float(field) for field in fields[1:1 + count]]
    except ValueError:
        numbers = []
    if len(numbers) != count or not all(map(math.isfinite, numbers)):
        raise ThoramError(f"{source}: cannot read {' '.join(fields)!r}")
    return numbers


def read_lef(path):
    text = _text(path, "LEF")
    macros, pins, size = [], {}, None
    pin, block, layer = None, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        source = f"{path}:{number}"
        fields = raw.split("#", 1)[0].replace(";", " ").split()
        if not fields:
            continue
        word = fields[0]
        if word == "MACRO":
            macros.append(fields[1])
        elif word == "SIZE" and macros:
            if len(fields) != 4 or fields[2] != "BY":
                raise ThoramError(f"{source}: cannot read {raw.strip()!r}")
            size = _lef_numbers([word, fields[1], fields[3]], 2, source)
        elif word == "PIN":
            pin = pins[fields[1]] = Pin(fields[1])
            block, layer = "pin", None
        elif word == "OBS":
            block, pin, layer = "obs", None, None
        elif word == "END" and len(fields) == 1 and block == "obs":
            block = None
        elif word == "END" and pin is not None and fields[1:] == [pin.name]:
            pin, block = None, None
        elif pin is not None and word == "DIRECTION":
            pin.direction = fields[1].lower()
        elif pin is not None and word == "USE":
            pin.use = fields[1].lower()
        elif pin is not None and word == "LAYER":
            layer = fields[1]
            if layer not in pin.layers:
                pin.layers += (layer,)
        elif pin is not None and word == "RECT":
            if layer is None:
                raise ThoramError(f"{source}: RECT before any LAYER in pin {pin.name}")
            pin.rects += ((layer, *_lef_numbers(fields, 4, source)),)

    if len(macros) != 1:
        raise ThoramError(f"{path}: {len(macros)} macros, the cell's LEF has one")
    if size is None:
        raise ThoramError(f"{path}: macro {macros[0]} has no SIZE")
    if sorted(pins) != sorted(PORTS):
        raise ThoramError(f"{path}: pins {' '.join(pins)} differ from the cell's ports {' '.join(PORTS)}")
    for pin in pins.values():
        if not (pin.direction and pin.use and pin.rects):
            raise ThoramError(f"{path}: pin {pin.name} lacks a DIRECTION, USE or shape")
    return Abstract(macros[0], size[0], size[1], pins)


def _routing(layer):
    return layer.startswith("met") or layer == "li1"


def _tracks(pin, abstract):
    """Shapes of a pin that cross the whole cell, which is where neighbours connect."""
    tracks, edge = [], 1e-6
    for layer, x0, y0, x1, y1 in pin.rects:
        if not _routing(layer):
            continue
        if y0 <= edge and y1 >= abstract.height - edge:
            tracks.append(f"{layer}, x {x0:.3f} to {x1:.3f}")
        elif x0 <= edge and x1 >= abstract.width - edge:
            tracks.append(f"{layer}, y {y0:.3f} to {y1:.3f}")
    return tracks


def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _tied(path, report, what):
    """Stop unless the file is, byte for byte, one that the run took as an input."""
    path = Path(path)
    named = {digest for name, digest in report.inputs.items() if Path(name).name == path.name}
    if not named:
        raise ThoramError(f"report.json names no input called {path.name}, so {what} {path} "
                          f"cannot be tied to the run")
    if _sha256(path) not in named:
        raise ThoramError(f"{what} {path} differs from the {path.name} that the run took, "
                          f"so its figures would not match the run")


# sizes

def _check_sizes(cell_sizes, netlist, sizes_path):
    for side in check.read(netlist):
        for role in sizes.DEVICES:
            drawn, wanted = getattr(side.sizes, role), getattr(cell_sizes, role)
            if abs(drawn.w - wanted.w) > 5e-4 or abs(drawn.l - wanted.l) > 5e-4:
                raise ThoramError(f"{netlist}: the {sizes.NAMES[role]} on the {side.port} side is "
                                  f"{drawn.w:g}/{drawn.l:g} um, {sizes_path} gives "
                                  f"{wanted.w:g}/{wanted.l:g} um, so the run is of other sizes")


# document

@dataclass
class Sheet:
    text: str
    report: Report
    limits: Limits
    values: list
    abstract: Abstract
    kit: str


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


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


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


def _template():
    """The sheet and its optional parts, each a string.Template."""
    text = resources.files("thoram").joinpath(TEMPLATE).read_text(encoding="utf-8")
    pieces = PART.split(text)
    bodies = {"sheet": pieces[0]} | dict(zip(pieces[1::2], pieces[2::2]))
    return {name: Template(body.strip("\n")) for name, body in bodies.items()}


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


def _temperature(value):
    return f"{_number(value)} C"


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


SPLIT = "column.split_mv"
# figures of the column bench's post script shown per corner, in this order
TIMING = {"read_ua": ("Read current", "µA"), "t_split_ps": ("Time to 100 mV split", "ps"),
          "split_mv": ("Split at 2 ns", "mV")}
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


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


def _write_pulse(path):
    figure = load_write_pulse(path)
    rows = [[side.about, f"{side.least_ps} ps", f"{_number(side.write_time_ps)} ps"]
            for side in figure.sides]
    header = ["Write", "Least pulse", f"Write time, {figure.write_time_width_ps} ps pulse"]
    return {"least_pulse": f"{figure.least_ps} ps", "pulse_corner": figure.corner,
            "pulse_vdd": _number(figure.vdd), "pulse_vddc": _number(figure.vddc),
            "pulse_temp": _temperature(figure.temp), "pulse_edge": f"{figure.edge_ps} ps",
            "write_pulse_toml": Path(path).name, "write_pulses": _table(header, rows)}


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


def build(report_dir, limits_path, sizes_path, lef_path, out, crossings_path=DEFAULT_CROSSINGS,
          write_pulse_path=DEFAULT_WRITE_PULSE, config_path=None,
          electrical_path=DEFAULT_ELECTRICAL, bands_path=DEFAULT_BANDS):
    report_dir, out = Path(report_dir), Path(out)
    report = read_report(report_dir)
    limits = read_limits(limits_path, config_path)
    values = read_values(report_dir / "spec" / "values.csv", limits)
    crossed = crossings.read_table(crossings_path, limits)
    cell_sizes = sizes.load(sizes_path, check_kit=False)
    abstract = read_lef(lef_path)
    if abstract.macro != CELL:
        raise ThoramError(f"{lef_path}: macro {abstract.macro}, expected {CELL}")
    _tied(lef_path, report, "LEF")
    netlist = report_dir / "netlists" / f"{CELL}.spice"
    _check_sizes(cell_sizes, netlist, sizes_path)

    parts = _template()
    butterfly_png, layout_png = figure_paths(out)
    fields = {"command": report.command, "macro": abstract.macro, "netlist": netlist.name,
              "layout_png": layout_png.name, "butterfly_png": butterfly_png.name,
              "open": _open(report, parts)}
    for section in (_intro(cell_sizes, abstract, values, limits, parts), _pins(abstract),
                    _devices(cell_sizes), _footprint(abstract, report),
                    _specification(limits, values, report), _mismatch(limits, values, parts),
                    _per_corner(limits, values, parts),
                    _read_timing(report_dir, limits, values, parts),
                    _run(report, parts), _crossings(crossed, values, limits, crossings_path)):
        fields |= section
    fields |= _write_pulse(write_pulse_path)
    fields |= _electrical(electrical_path, report_dir)
    fields |= _levels_spread(bands_path, cell_sizes, limits)
    text = parts["sheet"].substitute(fields) + "\n"
    return Sheet(text, report, limits, values, abstract, cell_sizes.kit)


def figure_paths(out):
    out = Path(out)
    return (out.with_name(f"{out.stem}_butterfly.png"), out.with_name(f"{out.stem}_layout.png"))


# butterfly plot

@dataclass(frozen=True)
class Square:
    x: float
    y: float
    side: float


@dataclass(frozen=True)
class Butterfly:
    label: str
    snm_mv: float
    q_forced: np.ndarray
    qb_response: np.ndarray
    qb_forced: np.ndarray
    q_response: np.ndarray
    squares: tuple


def squares(q_forced, qb_response, qb_forced, q_response):
    """The largest square of each lobe (Q low, then Q high), None for a lobe that is missing.

    We repeat the rotation of thoram.measure.lobes to find where each lobe's gap peaks, and
    hold the side of each square to the margin that lobes() gives.
    """
    margins = lobes(q_forced, qb_response, qb_forced, q_response)
    root = math.sqrt(2)

    def rotated(x, y):
        u, v = (x - y) / root, (x + y) / root
        order = np.argsort(u)
        return u[order], v[order]

    u_a, v_a = rotated(np.asarray(q_forced, float), np.asarray(qb_response, float))
    u_b, v_b = rotated(np.asarray(q_response, float), np.asarray(qb_forced, float))
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    edges = [low, high, 0.0] if low < 0 < high else [low, high]
    u = np.union1d(u_a, u_b)
    u = np.union1d(u[(u > low) & (u < high)], edges)
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    falls = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if len(falls):
        spans = (np.arange(len(u)) <= falls[0], np.arange(len(u)) > falls[-1])
    else:
        spans = (u <= 0, u >= 0)

    found = []
    for sign, span, margin in zip((1, -1), spans, margins):
        index = np.nonzero(span)[0][np.argmax(sign * gap[span])]
        side = sign * gap[index] / root
        if abs(side - margin) > 1e-9:
            raise ThoramError(f"the square of a lobe ({side * 1e3:.3f} mV) differs from the margin "
                              f"of thoram.measure ({margin * 1e3:.3f} mV)")
        if margin <= 0:
            found.append(None)
            continue
        v_top = np.interp(u[index], u_a, v_a)
        v_bottom = np.interp(u[index], u_b, v_b)
        corners = [((v + u[index]) / root, (v - u[index]) / root) for v in (v_top, v_bottom)]
        found.append(Square(min(x for x, _ in corners), min(y for _, y in corners), margin))
    return tuple(found)


def butterfly(report_dir, value, limits):
    row = limits.rows[value.row]
    folder = Path(report_dir) / "spec" / row.figure.split(".")[0] / value.folder
    q_forced, qb_response = read_curve(folder / "forced_q.txt")
    qb_forced, q_response = read_curve(folder / "forced_qb.txt")
    found = squares(q_forced, qb_response, qb_forced, q_response)

    # the curves must give the figure that values.csv holds, to the 0.01 mV it is printed to
    snm_mv = min(lobes(q_forced, qb_response, qb_forced, q_response)) * 1e3
    if abs(round(snm_mv, 2) - value.value) > 0.0051:
        raise ThoramError(f"the curves in {folder} give a read SNM of {snm_mv:.2f} mV, values.csv "
                          f"gives {_number(value.value)} mV for {value.where}")
    label = f"{value.corner}, VDDC {_number(_vddc(value, limits))} V"
    return Butterfly(label, value.value, q_forced, qb_response, qb_forced, q_response, found)


def plot_butterflies(curves, path, supply_label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(1, len(curves), figsize=(6 * len(curves), 6.4), squeeze=False)
    for axis, curve in zip(axes[0], curves):
        axis.plot(curve.q_forced, curve.qb_response, color="tab:blue", linewidth=2,
                  label="QB with Q forced")
        axis.plot(curve.q_response, curve.qb_forced, color="tab:red", linewidth=2,
                  label="Q with QB forced")
        for square, lobe, colour in zip(curve.squares, ("Q low", "Q high"), ("tab:green", "tab:purple")):
            if square is None:
                axis.plot([], [], " ", label=f"{lobe} lobe: none")
                continue
            axis.add_patch(Rectangle((square.x, square.y), square.side, square.side, fill=False,
                                     edgecolor=colour, linewidth=2, linestyle="--",
                                     label=f"{lobe} lobe: {square.side * 1e3:.2f} mV"))
        top = max(curve.q_forced.max(), curve.qb_forced.max())
        axis.set_xlim(0, top)
        axis.set_ylim(0, top)
        axis.set_aspect("equal")
        axis.grid(True, color="0.85")
        axis.set_xlabel("Q (V)")
        axis.set_ylabel("QB (V)")
        axis.set_title(f"{curve.label}\nread SNM {_number(curve.snm_mv)} mV")
        axis.legend(loc="upper right", fontsize=9)
    figure.suptitle(f"{CELL} read butterfly after extraction, {supply_label}")
    figure.tight_layout()
    figure.savefig(path, dpi=100, facecolor="white")
    plt.close(figure)


# layout plot

def _layer_legend(properties, layout):
    """(name, colour) of every layer that has shapes, in the order of the layer properties."""
    present = set()
    for index in layout.layer_indexes():
        if not layout.top_cell().bbox_per_layer(index).empty():
            info = layout.get_info(index)
            present.add(f"{info.layer}/{info.datatype}")
    entries = []
    root = ElementTree.parse(properties).getroot()
    for entry in root.iter("properties"):
        source = (entry.findtext("source") or "").split("@")[0]
        if source in present and entry.findtext("visible") != "false":
            name = (entry.findtext("name") or source).split(" - ")[0]
            entries.append((f"{name} ({source})", entry.findtext("fill-color") or "#000000"))
            present.discard(source)
    return entries


def plot_layout(gds, properties, abstract, path, width_px=1200):
    import klayout.db as db
    import klayout.lay as lay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.cellview(0).layout()
    if layout.top_cell() is None or layout.top_cell().name != abstract.macro:
        raise ThoramError(f"{gds}: top cell is not {abstract.macro}")
    box = db.DBox(0, 0, abstract.width, abstract.height)
    raster = Path(path).with_suffix(".raster.png")
    scale = 2 * width_px / abstract.width
    view.save_image_with_options(str(raster), 2 * width_px, round(abstract.height * scale),
                                 0, 0, 0, box, False)
    image = plt.imread(raster)
    raster.unlink()

    legend = _layer_legend(properties, layout)
    rows = math.ceil(len(legend) / 4)
    figure, axis = plt.subplots(figsize=(width_px / 100, width_px / 100 * abstract.height
                                         / abstract.width + 1.2 + 0.25 * rows),
                                layout="constrained")
    axis.imshow(image, extent=(0, abstract.width, 0, abstract.height), interpolation="lanczos")
    axis.set_xlabel("x (µm)")
    axis.set_ylabel("y (µm)")
    axis.set_title(f"{abstract.macro} as drawn, {_number(abstract.width)} µm by "
                   f"{_number(abstract.height)} µm, in the kit's layer colours", pad=24)

    # pin names at the ends of the tracks that cross the cell
    for pin in abstract.pins.values():
        for layer, x0, y0, x1, y1 in pin.rects:
            if not _routing(layer):
                continue
            if y0 <= 1e-6 and y1 >= abstract.height - 1e-6:
                axis.annotate(pin.name, ((x0 + x1) / 2, abstract.height), xytext=(0, 4),
                              textcoords="offset points", ha="center", va="bottom",
                              fontsize=11, fontweight="bold")
            elif x0 <= 1e-6 and x1 >= abstract.width - 1e-6:
                axis.annotate(pin.name, (abstract.width, (y0 + y1) / 2), xytext=(4, 0),
                              textcoords="offset points", ha="left", va="center",
                              fontsize=11, fontweight="bold")
    axis.set_xlim(0, abstract.width)
    axis.set_ylim(0, abstract.height)
    figure.legend(handles=[Patch(facecolor=colour, edgecolor="black", label=name)
                           for name, colour in legend],
                  loc="outside lower center", ncol=4, fontsize=9, frameon=False)
    figure.savefig(path, dpi=100, facecolor="white")
    plt.close(figure)

    # the rendered layers dither into many colours; a palette keeps the committed PNG small
    from PIL import Image
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)


# command

def _compare(path, text):
    path = Path(path)
    if not path.is_file():
        print(f"thoram: {path} is missing, run `thoram datasheet` to write it", file=sys.stderr)
        return 1
    committed = path.read_text()
    if committed == text:
        print(f"{path} matches the run")
        return 0
    diff = list(difflib.unified_diff(committed.splitlines(), text.splitlines(),
                                     f"{path} (on disk)", f"{path} (from the run)", lineterm=""))
    print(f"thoram: {path} differs from a datasheet of the run", file=sys.stderr)
    for line in diff[:DIFF_LINES]:
        print(line, file=sys.stderr)
    if len(diff) > DIFF_LINES:
        print(f"... {len(diff) - DIFF_LINES} more diff lines", file=sys.stderr)
    return 1


def run(args):
    sheet = build(args.report, args.limits, args.sizes, args.lef, args.out, args.crossings,
                  write_pulse_path=args.write_pulse, config_path=args.config,
                  electrical_path=args.electrical, bands_path=args.bands)
    if args.check:
        return _compare(args.out, sheet.text)

    # everything is read and checked before the first file is written
    nominal, least = butterfly_runs(sheet.values, sheet.limits)
    curves = [butterfly(args.report, value, sheet.limits)
              for value in ([nominal] if nominal == least else [nominal, least])]
    _tied(args.gds, sheet.report, "GDS")
    properties = kit_dir(sheet.kit) / "libs.tech" / "klayout" / "tech" / f"{sheet.kit}.lyp"
    if not properties.is_file():
        raise ThoramError(f"kit {sheet.kit} has no KLayout layer properties at {properties}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    butterfly_png, layout_png = figure_paths(out)
    plot_butterflies(curves, butterfly_png, f"WL, BL and BLB at {_supplies(sheet.limits)} V")
    plot_layout(args.gds, properties, sheet.abstract, layout_png)
    out.write_text(sheet.text)
    for path in (out, butterfly_png, layout_png):
        print(f"wrote {path}")
    return 0


def _arguments(parser):
    parser.add_argument("--report", default=DEFAULT_REPORT,
                        help=f"signoff's result folder (default {DEFAULT_REPORT})")
    parser.add_argument("--config", default=DEFAULT_CONFIG,
                        help=f"sign-off configuration whose own rows join the limits (default {DEFAULT_CONFIG})")
    parser.add_argument("--limits", default=DEFAULT_LIMITS,
                        help=f"limits file of the specification (default {DEFAULT_LIMITS})")
    parser.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    parser.add_argument("--lef", default=DEFAULT_LEF, help=f"LEF of the cell (default {DEFAULT_LEF})")
    parser.add_argument("--gds", default=DEFAULT_GDS,
                        help=f"GDS of the cell for the layout plot (default {DEFAULT_GDS})")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"datasheet to write (default {DEFAULT_OUT})")
    parser.add_argument("--crossings", default=DEFAULT_CROSSINGS,
                        help=f"table of `thoram crossings` (default {DEFAULT_CROSSINGS})")
    parser.add_argument("--write-pulse", default=DEFAULT_WRITE_PULSE,
                        help=f"least write pulse of `thoram pulse` (default {DEFAULT_WRITE_PULSE})")
    parser.add_argument("--electrical", default=DEFAULT_ELECTRICAL,
                        help=f"figures of `thoram electrical` (default {DEFAULT_ELECTRICAL})")
    parser.add_argument("--bands", default=DEFAULT_BANDS,
                        help=f"band file of `thoram bands` with the spread at the supply levels "
                             f"(default {DEFAULT_BANDS})")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; exit 1 with a diff if the datasheet differs from the run")


def register(commands):
    command = commands.add_parser("datasheet", help="write the cell's datasheet from a signoff run")
    _arguments(command)
    command.set_defaults(run=run)
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thoram datasheet",
                                     description="Write the cell's datasheet from a signoff run.")
    _arguments(parser)
    args = parser.parse_args(argv)
    try:
        return run(args)
    except ThoramError as error:
        print(f"thoram: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
