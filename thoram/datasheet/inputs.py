"""The signoff run's report and the cell's LEF, and the checks that tie files to the run."""

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError, check, sizes
from thoram.limits import _text
from thoram.netlist import PORTS

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
PASSING = ("pass", "n/a")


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


def read_lef(path, ports=PORTS):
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
    if sorted(pins) != sorted(ports):
        raise ThoramError(f"{path}: pins {' '.join(pins)} differ from the cell's ports {' '.join(ports)}")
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


# files of the run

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


def _check_sizes(cell_sizes, netlist, sizes_path):
    for side in check.read(netlist):
        for role in sizes.DEVICES:
            drawn, wanted = getattr(side.sizes, role), getattr(cell_sizes, role)
            if abs(drawn.w - wanted.w) > 5e-4 or abs(drawn.l - wanted.l) > 5e-4:
                raise ThoramError(f"{netlist}: the {sizes.NAMES[role]} on the {side.port} side is "
                                  f"{drawn.w:g}/{drawn.l:g} um, {sizes_path} gives "
                                  f"{wanted.w:g}/{wanted.l:g} um, so the run is of other sizes")
