"""thoram switch-check: the switch bench's settle time against a hand calculation.

VDDC settles as one RC: R is the selected selector's on resistance at its own bias (VDDC
1 mV under its rail, body at V4), taken from a one-point ngspice run, and C is the charge the
column drew over the step divided by the step, from the bench itself. The extracted
capacitors on VDDC alone would miss by 3x, because every stored 1 follows VDDC.
"""
import math
from datetime import date
import re
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError, ngspice
from thoram.colswitch import RAILS

DECK = Path("benches/selector.sp")
POST = Path("build/signoff/colswitch/spec/switch/tt/post.log")
NETLIST = Path("build/extracted/thoram_colswitch.spice")
OUT = Path("doc/switch_settle.toml")
CORNER = "tt"
BAND_MV = 5.0
# the estimate must lie within this factor of the bench, so a factor of 2 shows
TOLERANCE = 1.25
LEVELS = {"v1": 1.656, "v2": 1.728, "v3": 1.8, "v4": 1.944, "vdd": 1.8}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NEEDED = ("settle_up_ns", "settle_down_ns", "step_mv", "step_charge_fc", "step_back_charge_fc")


def read_post(path):
    """The figures of one switch bench run's post output."""
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"switch bench output {path} not found (run signoff on "
                          f"signoff/colswitch.toml first)")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            raise ThoramError(f"{path}:{number}: {line!r} is not a 'name = value' line")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ThoramError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise ThoramError(f"{path}:{number}: {match.group(1)} is {value}")
        figures[match.group(1)] = value
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise ThoramError(f"{path}: no {', '.join(missing)}")
    return figures


def on_resistance(rail, netlist, corner=CORNER, runs=ngspice.RUNS):
    """Ohms of the selector of rail (V1 to V4) with VDDC held 1 mV under the rail."""
    params = dict(LEVELS, sel=RAILS.index(rail) + 1)
    folder = ngspice.run(DECK, netlist, corner, params, runs=runs)
    found = [line for line in (folder / "run.log").read_text().splitlines()
             if line.startswith("on_ohm = ")]
    if len(found) != 1:
        raise ThoramError(f"{folder}/run.log: {len(found)} on_ohm lines, expected one")
    value = float(found[0].split("=", 1)[1])
    if not value > 0:
        raise ThoramError(f"{folder}/run.log: on resistance {value} ohm is not positive")
    return value


def estimate_ns(ohms, charge_fc, step_mv, band_mv=BAND_MV):
    """Time for one RC to come within band of the new level after a step."""
    if not (ohms > 0 and charge_fc > 0 and step_mv > band_mv > 0):
        raise ThoramError(f"no settle estimate from R {ohms} ohm, charge {charge_fc} fC, "
                          f"step {step_mv} mV and band {band_mv} mV")
    capacitance = charge_fc * 1e-15 / (step_mv * 1e-3)
    return ohms * capacitance * math.log(step_mv / band_mv) * 1e9


def within(estimate, simulated, tolerance=TOLERANCE):
    return simulated > 0 and 1 / tolerance <= estimate / simulated <= tolerance


@dataclass(frozen=True)
class Edge:
    name: str          # which way the step goes
    rail: str          # the rail selected after the step
    ohms: float
    charge_fc: float
    simulated_ns: float

    def estimate(self, step_mv):
        return estimate_ns(self.ohms, self.charge_fc, step_mv)


def edges(figures, ohms):
    return [Edge("V1 to V4", "V4", ohms["V4"], figures["step_charge_fc"], figures["settle_up_ns"]),
            Edge("V4 to V1", "V1", ohms["V1"], figures["step_back_charge_fc"],
                 figures["settle_down_ns"])]


def record_text(figures, found, source, netlist):
    step = figures["step_mv"]
    lines = [f"# Written by `thoram switch-check` (`make switch-check`) on {date.today()}; do not edit.",
             f"# Bench figures from {source}, the switch bench at {CORNER} in the last sign-off run;",
             f"# on resistances from {DECK} at {CORNER} on {netlist}.",
             f'corner = "{CORNER}"',
             f"step_mv = {step:.3f}",
             f"band_mv = {BAND_MV:g}",
             f"tolerance = {TOLERANCE:g}"]
    for edge in found:
        estimate = edge.estimate(step)
        lines += ["", "[[edge]]", f'name = "{edge.name}"', f'rail = "{edge.rail}"',
                  f"on_ohm = {edge.ohms:.1f}",
                  f"charge_fc = {edge.charge_fc:.3f}",
                  f"capacitance_ff = {edge.charge_fc / step * 1000:.2f}",
                  f"estimate_ns = {estimate:.3f}",
                  f"simulated_ns = {edge.simulated_ns:.3f}",
                  f"ratio = {estimate / edge.simulated_ns:.3f}"]
    return "\n".join(lines) + "\n"


def check(post=POST, netlist=NETLIST, out=OUT):
    figures = read_post(post)
    if not Path(netlist).is_file():
        raise ThoramError(f"netlist {netlist} not found (signoff extract signoff/colswitch.toml "
                          f"thoram_colswitch writes it)")
    ohms = {rail: on_resistance(rail, netlist) for rail in ("V1", "V4")}
    found = edges(figures, ohms)
    Path(out).write_text(record_text(figures, found, post, netlist))
    failed = []
    for edge in found:
        estimate = edge.estimate(figures["step_mv"])
        word = "agrees" if within(estimate, edge.simulated_ns) else "DIFFERS"
        print(f"{edge.name}: R {edge.ohms / 1000:.2f} kOhm, C {edge.charge_fc / figures['step_mv'] * 1000:.1f} fF, "
              f"estimate {estimate:.2f} ns, bench {edge.simulated_ns:.2f} ns: {word}")
        if word != "agrees":
            failed.append(edge.name)
    if failed:
        raise ThoramError(f"the settle time of {', '.join(failed)} is not within a factor of "
                          f"{TOLERANCE:g} of the hand calculation")
    print(f"wrote {out}")
    return 0


def run(args):
    return check(args.post, args.netlist, args.out)


def register(commands):
    command = commands.add_parser("switch-check",
                                  help="the switch's settle time against a hand calculation")
    command.add_argument("--post", default=str(POST), help=f"bench output (default {POST})")
    command.add_argument("--netlist", default=str(NETLIST),
                         help=f"netlist of the switch (default {NETLIST})")
    command.add_argument("--out", default=str(OUT), help=f"record to write (default {OUT})")
    command.set_defaults(run=run)
    return command
