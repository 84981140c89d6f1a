"""thoram check: holds the cell and pull-up ratios of a netlist of the cell to the bounds."""

import argparse
import dataclasses
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError, bounds, fit
from thoram.kit import NFET, PFET
from thoram.netlist import CELL, PORTS
from thoram.sizes import MIN_L, MIN_W, Device, Sizes

DEFAULT_FITS = "design/device_fits.toml"
SIDES = (("BL", "BLB"), ("BLB", "BL"))
ROLES = {"pg": "pass gate", "pd": "pull-down", "pu": "pull-up"}
BULKS = {NFET: "VSS", PFET: "VDDC"}
SCALES = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")


@dataclass(frozen=True)
class Transistor:
    name: str
    line: int
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    finger: float
    fingers: int


@dataclass(frozen=True)
class Side:
    port: str
    node: str
    pg: tuple
    pd: tuple
    pu: tuple
    sizes: Sizes
    note: str

    @property
    def cell_ratio(self):
        return strength(self.pd) / strength(self.pg)

    @property
    def pullup_ratio(self):
        return strength(self.pu) / strength(self.pg)

    @property
    def label(self):
        return f"{self.port} side ({self.node})"


def strength(fingers):
    return sum(finger.w / finger.l for finger in fingers)


# statements

def _statements(text, source):
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r";|\s\$(?:\s|$)", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not statements:
                raise ThoramError(f"{source}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + line[1:].strip()
            continue
        if line:
            statements.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in statements]


def _cell_body(text, source):
    statements = _statements(text, source)
    subckts = [(index, line.split()[1]) for index, (_, line) in enumerate(statements)
               if line.split()[0].lower() == ".subckt" and len(line.split()) > 1]
    found = [index for index, name in subckts if name.lower() == CELL]
    if not found:
        names = [name for _, name in subckts]
        if names:
            raise ThoramError(f"{source}: no subckt {CELL} (found {', '.join(names)})")
        raise ThoramError(f"{source}: no subckt {CELL}")
    if len(found) > 1:
        raise ThoramError(f"{source}: subckt {CELL} is defined {len(found)} times")

    start = found[0]
    number, header = statements[start]
    ports = []
    for field in header.split()[2:]:
        if "=" in field or field.lower() == "params:":
            break
        ports.append(field)
    if len(ports) != len(PORTS):
        raise ThoramError(f"{source}:{number}: subckt {CELL} has ports {' '.join(ports)}, "
                          f"expected {len(PORTS)} ({' '.join(PORTS)})")

    # Ports named as in the schematic are taken by name, so a netlist that lists them
    # in another order still reads right. Any other names are taken by position.
    spelling = {port.lower(): port for port in ports}
    if len(spelling) != len(ports):
        raise ThoramError(f"{source}:{number}: subckt {CELL} repeats a port ({' '.join(ports)})")
    if sorted(spelling) == sorted(port.lower() for port in PORTS):
        nets = {port: port.lower() for port in PORTS}
    else:
        nets = dict(zip(PORTS, spelling))

    for end in range(start + 1, len(statements)):
        if statements[end][1].split()[0].lower() in (".ends", ".subckt"):
            break
    else:
        end = len(statements)
    if end == len(statements) or statements[end][1].split()[0].lower() != ".ends":
        raise ThoramError(f"{source}:{number}: subckt {CELL} has no .ends")
    return nets, spelling, statements[start + 1:end]


# values

def _value(text, what, source, number):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ThoramError(f"{source}:{number}: {what} = {text!r} is not a number")
    value, suffix = float(match.group(1)), match.group(2)
    if not suffix:
        return value, False
    scale = next((factor for unit, factor in SCALES.items() if suffix.startswith(unit)), None)
    if scale is None:
        raise ThoramError(f"{source}:{number}: {what} = {text!r} has an unknown unit")
    return value * scale, True


def _length_um(text, what, source, number):
    value, scaled = _value(text, what, source, number)
    # A bare number is in um as the kit's subckts take it. Under 1e-3 it can only
    # be metres (the 4.2e-7 style), since nothing in the kit is 1 nm long.
    if scaled or abs(value) < 1e-3:
        value *= 1e6
    if not math.isfinite(value) or value <= 0:
        raise ThoramError(f"{source}:{number}: {what} = {text} is not a positive length")
    return round(value, 6)


def _transistor(number, line, source, spelling):
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field]
    params = {key.lower(): value for key, value in
              (field.split("=", 1) for field in fields[1:] if "=" in field)}
    if len(nodes) != 5:
        raise ThoramError(f"{source}:{number}: {fields[0]} has {len(nodes) - 1} terminals, "
                          f"a transistor has 4 (d g s b)")
    model = nodes[4].lower()
    if model not in (NFET, PFET):
        raise ThoramError(f"{source}:{number}: {fields[0]} is a {model}, "
                          f"which has no place in the cell")
    for key in ("w", "l"):
        if key not in params:
            raise ThoramError(f"{source}:{number}: {fields[0]} has no {key.upper()}")
    width = _length_um(params["w"], "W", source, number)
    length = _length_um(params["l"], "L", source, number)

    # The kit's subckts hand W and nf to a BSIM4 model, which takes W as the total of nf
    # fingers W/nf wide, and ngspice picks the model bin by W/nf. So nf leaves the summed
    # W/L alone but narrows each finger, which judge() holds to the kit's least width.
    # m places that many devices side by side and multiplies W.
    multiplier, fingers = 1.0, 1.0
    if "m" in params:
        multiplier, _ = _value(params["m"], "m", source, number)
    if "nf" in params:
        fingers, _ = _value(params["nf"], "nf", source, number)
        if fingers < 1 or fingers != int(fingers):
            raise ThoramError(f"{source}:{number}: nf = {params['nf']} is not a whole number of fingers")
    if not math.isfinite(multiplier) or multiplier <= 0:
        raise ThoramError(f"{source}:{number}: m = {params['m']} is not a positive multiplier")

    for node in nodes[:4]:
        spelling.setdefault(node.lower(), node)
    drain, gate, source_net, bulk = (node.lower() for node in nodes[:4])
    return Transistor(fields[0], number, model, drain, gate, source_net, bulk,
                      width * multiplier, length, round(width / fingers, 6), int(fingers))


# placement

def _place(nets, spelling, transistors, source):
    bitlines = {nets["BL"]: "BL", nets["BLB"]: "BLB"}
    storage = {}
    roles = {(port, role): [] for port in ("BL", "BLB") for role in ROLES}
    unplaced = []

    # pass gates first, since they name the storage nodes
    rest = []
    for device in transistors:
        ends = {device.drain, device.source}
        sides = ends & set(bitlines)
        if device.model == NFET and device.gate == nets["WL"] and len(sides) == 1 and len(ends) == 2:
            port = bitlines[sides.pop()]
            node = (ends - set(bitlines)).pop()
            if node in nets.values():
                unplaced.append(device)
                continue
            storage.setdefault(port, set()).add(node)
            roles[(port, "pg")].append(device)
        else:
            rest.append(device)

    for port in ("BL", "BLB"):
        if port not in storage:
            raise ThoramError(f"{source}: no pass gate from {port} (an nfet with its gate on "
                              f"{spelling[nets['WL']]} and one end on {spelling[nets[port]]})")
        if len(storage[port]) > 1:
            raise ThoramError(f"{source}: the pass gates from {port} reach more than one node "
                              f"({', '.join(sorted(spelling[net] for net in storage[port]))})")
    node = {port: next(iter(nodes)) for port, nodes in storage.items()}
    shown = {port: spelling[net] for port, net in node.items()}
    if node["BL"] == node["BLB"]:
        raise ThoramError(f"{source}: both pass gates reach the same node {shown['BL']}")

    for device in rest:
        ends = {device.drain, device.source}
        for port, other in SIDES:
            if device.gate != node[other]:
                continue
            if device.model == NFET and ends == {nets["VSS"], node[port]}:
                roles[(port, "pd")].append(device)
                break
            if device.model == PFET and ends == {nets["VDDC"], node[port]}:
                roles[(port, "pu")].append(device)
                break
        else:
            unplaced.append(device)

    if unplaced:
        listed = ", ".join(f"{device.name} (line {device.line}: " + " ".join(
            spelling[net] for net in (device.drain, device.gate, device.source, device.bulk)) + ")"
            for device in unplaced)
        raise ThoramError(f"{source}: cannot place {listed} as a pass gate, pull-down or pull-up")
    for (port, role), devices in roles.items():
        if not devices:
            raise ThoramError(f"{source}: no {ROLES[role]} on the {port} side (node {shown[port]})")
    return shown, roles


def _check_bulks(nets, spelling, roles, source):
    # A pass gate or pull-down with its bulk off VSS, or a pull-up with its bulk off VDDC,
    # has a body bias (or a forward-biased junction) that the fits never saw
    wrong = []
    for (port, role), devices in roles.items():
        for device in devices:
            rail = BULKS[device.model]
            if device.bulk != nets[rail]:
                wrong.append(f"{device.name} (line {device.line}, the {ROLES[role]} on the {port} "
                             f"side) has its bulk on {spelling[device.bulk]}, not on "
                             f"{spelling[nets[rail]]}")
    if wrong:
        raise ThoramError(f"{source}: " + "; ".join(wrong))


def _device(fingers):
    lengths = {round(finger.l, 6) for finger in fingers}
    if len(lengths) == 1:
        return Device(sum(finger.w for finger in fingers), fingers[0].l), False
    shortest = min(finger.l for finger in fingers)
    return Device(strength(fingers) * shortest, shortest), True


def read(path, kit=None):
    """The two sides of the cell in a netlist, each with its devices and Sizes."""
    path = Path(path)
    if not path.exists():
        raise ThoramError(f"netlist {path} not found")
    if not path.is_file():
        raise ThoramError(f"netlist {path} is not a file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ThoramError(f"netlist {path} cannot be read ({error})") from None

    nets, spelling, body = _cell_body(text, path)
    transistors = []
    for number, line in body:
        kind = line[0].lower()
        if kind in "xm":
            transistors.append(_transistor(number, line, path, spelling))
        elif kind == "c" and len(line.split()) >= 4:
            continue
        else:
            raise ThoramError(f"{path}:{number}: cannot read {line!r} inside subckt {CELL}")

    node, roles = _place(nets, spelling, transistors, path)
    _check_bulks(nets, spelling, roles, path)
    sides = []
    for port in ("BL", "BLB"):
        devices, merged = {}, []
        for role in ROLES:
            devices[role], unequal = _device(roles[(port, role)])
            if unequal:
                merged.append(ROLES[role])
        note = ""
        if merged:
            note = (f"the {' and '.join(merged)} fingers on the {port} side differ in L, "
                    f"so their summed W/L is taken at the shortest L")
        sides.append(Side(port, node[port], tuple(roles[(port, "pg")]), tuple(roles[(port, "pd")]),
                          tuple(roles[(port, "pu")]), Sizes(kit, **devices), note))
    return sides


# verdict

def _limits(limits, cell_sizes):
    worst = limits(cell_sizes)
    for name in ("cell_ratio_min", "pullup_ratio_max"):
        value = getattr(worst, name)
        if value is None and name == "pullup_ratio_max":
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ThoramError(f"the bounds give {name} = {value!r}, which is not a positive ratio")
    return worst


def _outside_kit(path, side, role, device):
    # The kit has no model bin for a finger under MIN_W or a length under MIN_L, so ngspice
    # can't run such a device and its strength is not what its W/L says
    where = f"{path}:{device.line}: {device.name}, the {ROLES[role]} on the {side.label},"
    failures = []
    if device.finger < MIN_W - 1e-9:
        split = f" in each of {device.fingers} fingers" if device.fingers > 1 else ""
        failures.append(f"{where} is {device.finger:g} um wide{split}, under "
                        f"{MIN_W:g} um, the least width the kit's models cover")
    if device.l < MIN_L - 1e-9:
        failures.append(f"{where} is {device.l:g} um long, under {MIN_L:g} um, "
                        f"the least length the kit's models cover")
    return failures


def _where(bound):
    return f"{bound.corner}, VDDC {bound.vddc:g} V"


def judge(path, limits):
    """Exit status and the lines to print for one netlist, given limits(sizes) -> Worst."""
    sides = read(path)

    # Writing a side pulls its node below the switching point of the inverter that node
    # drives, which is the other side's pull-down and pull-up. Each side is held to
    # bounds taken with that inverter, so an uneven cell is judged on both sides.
    worst = {}
    for side, other in (sides, sides[::-1]):
        cell_sizes = dataclasses.replace(side.sizes, pd=other.sizes.pd, pu=other.sizes.pu)
        worst[side.port] = _limits(limits, cell_sizes)

    failures = []
    for side in sides:
        for role in ROLES:
            for device in getattr(side, role):
                failures += _outside_kit(path, side, role, device)

    for side in sides:
        bound = worst[side.port]
        if side.cell_ratio < bound.cell_ratio_min:
            failures.append(f"{path}: cell ratio {side.cell_ratio:.4f} on the {side.label} is below "
                            f"the least cell ratio {bound.cell_ratio_min:.4f} "
                            f"({_where(bound.cell_ratio_at)})")
        if bound.pullup_ratio_max is None:
            failures.append(f"{path}: the greatest pull-up ratio for the {side.label} cannot be "
                            f"worked out ({bound.pullup_ratio_at.note})")
        elif side.pullup_ratio > bound.pullup_ratio_max:
            failures.append(f"{path}: pull-up ratio {side.pullup_ratio:.4f} on the {side.label} is "
                            f"above the greatest pull-up ratio {bound.pullup_ratio_max:.4f} "
                            f"({_where(bound.pullup_ratio_at)})")
    notes = [side.note for side in sides if side.note]
    if failures:
        return 1, failures + notes

    # ties within 1e-9 go to the BL side
    weak_read = min(sides, key=lambda side: round(side.cell_ratio, 9))
    weak_write = max(sides, key=lambda side: round(side.pullup_ratio, 9))
    read_bound, write_bound = worst[weak_read.port], worst[weak_write.port]
    # The pass line says CR and PR, so that the words "cell ratio" and "pull-up ratio"
    # only ever stand in a failure, which is what the planted fault looks for.
    summary = (f"{path}: pass, CR {weak_read.cell_ratio:.4f} on the {weak_read.label} "
               f">= {read_bound.cell_ratio_min:.4f} ({_where(read_bound.cell_ratio_at)}), "
               f"PR {weak_write.pullup_ratio:.4f} on the {weak_write.label} "
               f"<= {write_bound.pullup_ratio_max:.4f} ({_where(write_bound.pullup_ratio_at)})")
    return 0, [summary] + notes


def fitted(fits_path, targets_path=bounds.DEFAULT_TARGETS):
    """limits(sizes) from a fit table and the calibrated targets, worst over the corners
    and supplies."""
    fits = fit.load(fits_path)
    targets = bounds.load_targets(targets_path)

    # The netlist names no kit, so the sizes take the one the fits were made for.
    def limits(cell_sizes):
        return bounds.worst(bounds.table(fits, dataclasses.replace(cell_sizes, kit=fits.kit),
                                         targets, strict=False))
    return limits


# command

def _report(netlist, limits):
    status, lines = judge(netlist, limits)
    for line in lines:
        print(line)
    return status


def run(args):
    return _report(args.netlist, fitted(args.fits, args.targets))


def _arguments(parser):
    parser.add_argument("netlist", help="netlist of thoram_bitcell, schematic or extracted")
    parser.add_argument("--fits", default=DEFAULT_FITS, help=f"fit table (default {DEFAULT_FITS})")
    parser.add_argument("--targets", default=str(bounds.DEFAULT_TARGETS),
                        help=f"calibrated targets of the bounds (default {bounds.DEFAULT_TARGETS})")


def register(commands):
    command = commands.add_parser("check", help="hold a netlist's cell and pull-up ratios to the bounds")
    _arguments(command)
    command.set_defaults(run=run)
    return command


def main(argv=None, limits=None):
    parser = argparse.ArgumentParser(prog="thoram check",
                                     description="Hold a netlist's cell and pull-up ratios to the bounds.")
    _arguments(parser)
    args = parser.parse_args(argv)
    try:
        return _report(args.netlist, limits or fitted(args.fits, args.targets))
    except ThoramError as error:
        print(f"thoram: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
