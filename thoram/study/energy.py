"""Check of the study's read energy C Vbl Vdd against a read and precharge of the extracted
column in ngspice."""
import argparse
import datetime
import concurrent.futures
import difflib
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thoram import ThoramError, column, electrical
from thoram.measure import read_wrdata
from thoram.ngspice import run

ROOT = Path(__file__).resolve().parents[2]
READ_DECK = ROOT / "benches" / "energy.sp"
CAPACITANCE_DECK = ROOT / "benches" / "energy_capacitance.sp"
WORDLINE_DECK = ROOT / "benches" / "energy_wordline.sp"
READ_DATA = "energy.txt"
CAPACITANCE_DATA = "energy_capacitance.txt"
WORDLINE_DATA = "energy_wordline.txt"
EXTRACTED = Path("build/extracted/thoram_column16.spice")
RUNS = Path("build/energy")

TOLERANCE = 0.15
VDD = 1.8
VDDC = 1.8
CORNER = "tt"
TEMP = 27
# Until `thoram study` picks its sense time, the check runs at this one, where the 16-cell
# column develops a little over 100 mV.
# a hung run fails the check, in s
TIMEOUT = 300
CELLS = column.CELLS
FAR = column.FAR

# times in integer picoseconds
EDGE = column.EDGE
READ_EDGE = 20
START = 1000

# write of a 0 into the far cell, from its start
WRITE_START = START
WRITE_ON = 100
WRITE_WORDLINE_ON = 300
WRITE_WORDLINE_OFF = 1000
WRITE_OFF = 1200
WRITE_PRECHARGE_ON = 1300
WRITE_PERIOD = 2000

# Read cycle, from its start. The dummy cycle has the same precharge edges and no wordline.
# The quiet cycle before it keeps the precharge on throughout and gives the leakage over
# the same window.
READ_PERIOD = 4000
WORDLINE_ON = 300
PRECHARGE_ON = 1000
QUIET_START = WRITE_START + WRITE_PERIOD
DUMMY_START = QUIET_START + READ_PERIOD
READ_START = DUMMY_START + READ_PERIOD
STOP = READ_START + READ_PERIOD
STEP = "2p"

# Widths in ps of the driver input pulses that the wordline run tries, finer where the
# wordline barely reaches half the supply. The sense time is held inside what they give.
STIMULUS_WIDTHS = (*range(80, 150, 5), *range(150, 341, 10))
WORDLINE_PERIOD = 700
WORDLINE_STOP = START + len(STIMULUS_WIDTHS) * WORDLINE_PERIOD
WORDLINE_STEP = "1p"
SENSE_LEAST = 40
SENSE_MOST = 300
# the read's wordline must match the sense time this closely, in ps
WORDLINE_MATCH = 2.0

# the wordline counts as down under this fraction of the supply
WORDLINE_DOWN = 0.02
# BL counts as restored within this fraction of its development
RESTORED = 0.01

# C is charge over voltage on a step of electrical.STEP centred on the supply, as the
# datasheet takes it, so it does not follow this read's own swing
CAPACITANCE_STEP = electrical.STEP

# Capacitance ramp of BL, in V about the supply, and its times in ps. It reaches well over
# the supply, because the precharge's turn-off lifts both bitlines some 70 mV and the C over
# the read's own swing is reported beside the datasheet's.
RAMP_LOW = -0.4
RAMP_HIGH = 0.15
RAMP_FROM = 1000
RAMP_TO = 2000
RAMP_STOP = 3000
RAMP_STEP = "5p"

READ_VECTORS = ("bl", "blb", "wl15", "vpre")
READ_PROBES = {"bl": "v(bl)", "blb": "v(blb)", "wl15": "v(wl15)", "vpre": "i(vvpre)"}
CAPACITANCE_VECTORS = ("bl", "source")
CAPACITANCE_PROBES = {"bl": "v(bl)", "source": "i(vbl)"}
WORDLINE_VECTORS = ("wl15",)
WORDLINE_PROBES = {"wl15": "v(wl15)"}


# decks

def _seconds(picoseconds):
    return f"{picoseconds / 1000:g}n"


def _level(level):
    return "{vdd}" if level else "0"


def _source(name, node, points):
    lines = [f"{name} {node} 0 PWL("]
    for first in range(0, len(points), column.CORNERS_PER_LINE):
        lines.append("+ " + " ".join(points[first:first + column.CORNERS_PER_LINE]))
    lines[-1] += ")"
    return lines


def _pulses(pulses):
    """PWL points of pulses (on, off) in ps with the column bench's edge, from 0 ps."""
    points = ["0n 0"]
    for on, off in pulses:
        points += [f"{_seconds(time)} {_level(level)}"
                   for time, level in ((on, 0), (on + EDGE, 1), (off, 1), (off + EDGE, 0))]
    return points


def periphery():
    """The column bench's periphery with the two precharge pmos sourced from vpre."""
    fed = []
    for line in column.PERIPHERY.splitlines():
        fields = line.split()
        if fields[:1] in (["XPBL"], ["XPBLB"]):
            if fields[3] != "vdd":
                raise ThoramError(f"{fields[0]} of the column bench has its source on "
                                  f"{fields[3]}, not vdd")
            fields[3] = "vpre"
            line = " ".join(fields)
        fed.append(line)
    if sum(line.split()[:1] in (["XPBL"], ["XPBLB"]) for line in fed) != 2:
        raise ThoramError("the column bench's periphery does not hold XPBL and XPBLB once each")
    return fed


def _read_points():
    """The far cell's read. The driver input crosses half the supply going up half an edge
    after WORDLINE_ON and comes down sense_ps + skew_ps later, where skew_ps is what the
    driver takes off the pulse, from the wordline run."""
    rise = READ_START + WORDLINE_ON
    return [f"{_seconds(rise)} 0", f"{_seconds(rise + READ_EDGE)} {{vdd}}",
            f"{{({rise} + sense_ps + skew_ps) * 1e-12}} {{vdd}}",
            f"{{({rise + READ_EDGE} + sense_ps + skew_ps) * 1e-12}} 0"]


def read_deck():
    wordlines = " ".join(f"wl{cell}" for cell in range(CELLS))
    write = WRITE_START
    stimulus = {
        "precharge_n_in": _pulses([(write, write + WRITE_PRECHARGE_ON),
                                   (DUMMY_START, DUMMY_START + PRECHARGE_ON),
                                   (READ_START, READ_START + PRECHARGE_ON)]),
        "write_zero": _pulses([(write + WRITE_ON, write + WRITE_OFF)]),
        f"wl{FAR}_in": _pulses([(write + WRITE_WORDLINE_ON, write + WRITE_WORDLINE_OFF)])
                       + _read_points(),
    }
    lines = [
        "* thoram_column16 read energy: the far cell read for sense_ps, and the precharge after it",
        "* written by `python3 -m thoram.study.energy` from thoram/study/energy.py; do not edit",
        f"Xcol bl blb vddc {wordlines} vss thoram_column16",
        "",
        "Vvdd vdd 0 {vdd}",
        "Vvddc vddc 0 {vddc}",
        "Vvss vss 0 0",
        "* precharge supply, on the two precharge sources only",
        "Vvpre vpre 0 {vdd}",
        "",
        "* periphery at the WL0 end of the column, the precharge n-well on vdd",
        *periphery(),
        "",
        *column.drivers(),
        "",
        f"* stimulus: a 0 written into cell {FAR}, a cycle with the precharge on, one without "
        f"a read and the read",
    ]
    for node, points in stimulus.items():
        lines += _source(f"V{node}", node, points)
    lines += [f"Vwl{cell}_in wl{cell}_in 0 0" for cell in range(CELLS) if cell != FAR]
    lines += [
        "Vwrite_one write_one 0 0",
        "Vsense_enable sense_enable 0 0",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {_seconds(STOP)}",
        f"wrdata {READ_DATA} {' '.join(READ_PROBES[vector] for vector in READ_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _bench_supplies(bitlines):
    return ["Vvdd vdd 0 {vdd}", "Vvddc vddc 0 {vddc}", "Vvss vss 0 0", "Vvpre vpre 0 {vdd}",
            "Vblb blb 0 {vdd}", f"Vbl bl 0 {bitlines}"]


def capacitance_deck():
    grounded = " ".join("0" for _ in range(CELLS))
    low, high = f"{{vdd - {-RAMP_LOW:g}}}", f"{{vdd + {RAMP_HIGH:g}}}"
    ramp = (f"PWL(0 {low} {_seconds(RAMP_FROM)} {low} {_seconds(RAMP_TO)} {high} "
            f"{_seconds(RAMP_STOP)} {high})")
    lines = [
        "* thoram_column16 BL capacitance for the read energy check, every wordline low",
        "* written by `python3 -m thoram.study.energy` from thoram/study/energy.py; do not edit",
        f"Xcol bl blb vddc {grounded} vss thoram_column16",
        "",
        *_bench_supplies(ramp),
        "",
        "* periphery of benches/energy.sp as it stands in a read",
        "Vprecharge_n precharge_n 0 {vdd}",
        "Vwrite_zero write_zero 0 0",
        "Vwrite_one write_one 0 0",
        "Vsense_enable sense_enable 0 0",
        *periphery(),
        "",
        ".control",
        "set num_threads=1",
        f"tran {RAMP_STEP} {_seconds(RAMP_STOP)}",
        f"wrdata {CAPACITANCE_DATA} "
        f"{' '.join(CAPACITANCE_PROBES[vector] for vector in CAPACITANCE_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wordline_starts():
    return [START + index * WORDLINE_PERIOD for index in range(len(STIMULUS_WIDTHS))]


def wordline_deck():
    points = ["0n 0"]
    for start, width in zip(wordline_starts(), STIMULUS_WIDTHS):
        points += [f"{_seconds(start)} 0", f"{_seconds(start + READ_EDGE)} {{vdd}}",
                   f"{_seconds(start + width)} {{vdd}}",
                   f"{_seconds(start + width + READ_EDGE)} 0"]
    lines = [
        f"* thoram_column16 energy check: WL{FAR} pulses through the column bench's driver, one "
        f"for each input width of the read",
        "* written by `python3 -m thoram.study.energy` from thoram/study/energy.py; do not edit",
        "",
        "* The column's own cell is lumped with the other 31 of the row, which takes this run",
        "* from 24 s to 8 s. The read holds the width it gives on the drawn column.",
        "Vvdd vdd 0 {vdd}",
        *column._driver(f"wl{FAR}", column.WORDLINE_DRIVER),
        f"CWL{FAR} wl{FAR} 0 {column.ROW * column.WORDLINE_CELL_FF:g}f",
        "",
        f"* input widths {', '.join(str(width) for width in STIMULUS_WIDTHS)} ps",
        *_source(f"Vwl{FAR}_in", f"wl{FAR}_in", points),
        "",
        ".control",
        "set num_threads=1",
        f"tran {WORDLINE_STEP} {_seconds(WORDLINE_STOP)}",
        f"wrdata {WORDLINE_DATA} "
        f"{' '.join(WORDLINE_PROBES[vector] for vector in WORDLINE_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


DECKS = {READ_DECK: read_deck, CAPACITANCE_DECK: capacitance_deck,
         WORDLINE_DECK: wordline_deck}


# measures

def read_vectors(path, names):
    """(time, vectors by name) of a wrdata file that holds names in that order."""
    table = read_wrdata(path, note="#")
    if table.shape[1] != 2 * len(names):
        raise ThoramError(f"{path}: {table.shape[1] // 2} vectors where the deck writes "
                          f"{len(names)} ({', '.join(names)})")
    time = table[:, 0]
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise ThoramError(f"{path}: time does not rise through the file")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _inside(name, time, when):
    if not time[0] <= when <= time[-1]:
        raise ThoramError(f"{name}: {when * 1e9:.4f} ns is outside the data "
                          f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")


def level_at(name, time, vector, when):
    _inside(name, time, when)
    return float(np.interp(when, time, vector))


def charge(time, current, start, stop, name="supply"):
    """Charge in C that a source delivers between start and stop, by the trapezoid rule with
    the ends interpolated. ngspice gives a source's current from its plus node through it,
    so a source that delivers charge shows a negative current."""
    if not stop > start:
        raise ThoramError(f"{name}: the charge window {start:g} s to {stop:g} s is empty")
    _inside(name, time, start)
    _inside(name, time, stop)
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inner],
                             [np.interp(stop, time, current)]])
    return float(-np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def crossing(name, time, vector, level, start, stop, rising):
    """First time in [start, stop] at which vector crosses level the given way, or None."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise ThoramError(f"{name}: fewer than two samples between {start * 1e9:.4f} and "
                          f"{stop * 1e9:.4f} ns")
    above = vector[inside] > level
    found = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    if not len(found):
        return None
    before, after = inside[found[0]], inside[found[0] + 1]
    fraction = (level - vector[before]) / (vector[after] - vector[before])
    return float(time[before] + fraction * (time[after] - time[before]))


def pulse_width(name, time, vector, level, start, stop):
    """50 % to 50 % width in s of the first pulse in [start, stop], or None if it never gets
    there. A pulse that rises and does not come down is an error."""
    rise = crossing(name, time, vector, level, start, stop, rising=True)
    if rise is None:
        return None
    fall = crossing(name, time, vector, level, rise, stop, rising=False)
    if fall is None:
        raise ThoramError(f"{name}: rises through {level:.3f} V at {rise * 1e9:.4f} ns and "
                          f"stays up until {stop * 1e9:.4f} ns")
    return fall - rise


# wordline

def wordline_widths(path, vdd=VDD):
    """(input width, wordline width) in ps of every pulse of the wordline run whose wordline
    reaches half the supply. Those widths must rise with the input's."""
    time, vectors = read_vectors(path, WORDLINE_VECTORS)
    found = []
    for start, width in zip(wordline_starts(), STIMULUS_WIDTHS):
        name = f"{path}: pulse of {width} ps"
        seconds = pulse_width(name, time, vectors["wl15"], vdd / 2, start * 1e-12,
                              (start + WORDLINE_PERIOD) * 1e-12)
        if seconds is not None:
            found.append((width, seconds * 1e12))
        elif found:
            raise ThoramError(f"{name}: WL{FAR} stays under half the supply where a "
                              f"narrower input took it over")
    if len(found) < 2:
        raise ThoramError(f"{path}: WL{FAR} crosses half the supply in {len(found)} pulses, "
                          f"too few to interpolate")
    widths = np.array(found)
    if not np.all(np.diff(widths[:, 1]) > 0):
        raise ThoramError(f"{path}: the wordline's width does not rise with its input's")
    return widths


def input_width(widths, sense_ps):
    """Input width in ps whose wordline pulse is sense_ps wide, by linear interpolation."""
    stimulus, wordline = widths[:, 0], widths[:, 1]
    if not wordline[0] <= sense_ps <= wordline[-1]:
        raise ThoramError(f"a wordline of {sense_ps:g} ps is outside the {wordline[0]:.1f} to "
                          f"{wordline[-1]:.1f} ps that the wordline run covers")
    return float(np.interp(sense_ps, wordline, stimulus))


# read

@dataclass(frozen=True)
class Cycle:
    start_v: float
    end_v: float
    other_start_v: float
    other_end_v: float
    charge: float
    whole: float
    restored_v: float


def cycle(time, vectors, start_ps, name):
    """Levels of BL and BLB where the wordline rises and where the precharge starts, the
    charge from vpre over the precharge window to the end of the cycle and over the whole
    cycle, and BL at its end."""
    rise = (start_ps + WORDLINE_ON) * 1e-12
    precharge = (start_ps + PRECHARGE_ON) * 1e-12
    end = (start_ps + READ_PERIOD) * 1e-12
    return Cycle(start_v=level_at(name, time, vectors["bl"], rise),
                 end_v=level_at(name, time, vectors["bl"], precharge),
                 other_start_v=level_at(name, time, vectors["blb"], rise),
                 other_end_v=level_at(name, time, vectors["blb"], precharge),
                 charge=charge(time, vectors["vpre"], precharge, end, name),
                 whole=charge(time, vectors["vpre"], start_ps * 1e-12, end, name),
                 restored_v=level_at(name, time, vectors["bl"], end))


@dataclass(frozen=True)
class Read:
    vbl: float
    blb: float
    charge: float
    dummy_charge: float
    whole: float
    leakage: float
    wordline_ps: float
    low_v: float
    high_v: float


def read_figures(path, vdd=VDD):
    """Development and precharge charge of the read, each less that of the dummy cycle.

    The dummy cycle has the same precharge edges, so its charge holds what the precharge
    gates couple into the bitlines and what leaks, and what is left is the refill of the
    read's swing alone. Both bitlines draw on vpre and the equaliser lets them share the
    refill, so the charge counts BLB as well. What BLB loses in the read is mostly coupling
    from BL, which comes back as BL is restored and draws nothing of its own, so BLB is
    reported and kept out of Vbl.
    """
    time, vectors = read_vectors(path, READ_VECTORS)
    name = f"{path}: read cycle"
    read = cycle(time, vectors, READ_START, name)
    dummy = cycle(time, vectors, DUMMY_START, f"{path}: dummy cycle")

    precharge = (READ_START + PRECHARGE_ON) * 1e-12
    width = pulse_width(name, time, vectors["wl15"], vdd / 2, (READ_START + WORDLINE_ON) * 1e-12,
                        precharge)
    if width is None:
        raise ThoramError(f"{name}: WL{FAR} never reaches half the supply")
    down = level_at(name, time, vectors["wl15"], precharge)
    if down > WORDLINE_DOWN * vdd:
        raise ThoramError(f"{name}: WL{FAR} is still at {down * 1e3:.1f} mV when the precharge "
                          f"starts")
    quiet = np.nonzero((time >= QUIET_START * 1e-12) & (time <= READ_START * 1e-12))[0]
    if not len(quiet) or np.max(vectors["wl15"][quiet]) > WORDLINE_DOWN * vdd:
        raise ThoramError(f"{path}: WL{FAR} rises before the read cycle")

    vbl = (read.start_v - read.end_v) - (dummy.start_v - dummy.end_v)
    if not vbl > 0:
        raise ThoramError(f"{name}: BL does not fall in the read ({vbl * 1e3:+.2f} mV), so "
                          f"cell {FAR} does not hold the 0 written into it")
    blb = (read.other_start_v - read.other_end_v) - (dummy.other_start_v - dummy.other_end_v)
    if abs(read.restored_v - dummy.restored_v) > RESTORED * vbl:
        raise ThoramError(f"{name}: BL ends the precharge window "
                          f"{(read.restored_v - dummy.restored_v) * 1e3:+.3f} mV from where "
                          f"the dummy cycle leaves it, so it is not restored")

    leakage = charge(time, vectors["vpre"], (QUIET_START + PRECHARGE_ON) * 1e-12,
                     (QUIET_START + READ_PERIOD) * 1e-12, f"{path}: quiet cycle")
    refill = read.charge - dummy.charge
    if not refill > 0:
        raise ThoramError(f"{name}: vpre delivers {refill * 1e15:+.4f} fC more than in the dummy "
                          f"cycle, so the precharge does not refill BL")
    return Read(vbl=vbl, blb=blb, charge=refill,
                dummy_charge=dummy.charge, whole=read.whole - dummy.whole, leakage=leakage,
                wordline_ps=width * 1e12, low_v=read.end_v, high_v=read.start_v)


def capacitance(path, low, high):
    """Charge over voltage in F of BL between low and high on the capacitance deck's ramp."""
    if not high > low:
        raise ThoramError(f"capacitance between {low:.4f} V and {high:.4f} V, an empty range")
    time, vectors = read_vectors(path, CAPACITANCE_VECTORS)
    name = f"{path}: ramp"
    start, stop = RAMP_FROM * 1e-12, RAMP_TO * 1e-12
    _inside(name, time, start)
    _inside(name, time, stop)
    inner = np.nonzero((time >= start) & (time <= stop))[0]
    voltage = vectors["bl"][inner]
    if len(inner) < 3 or not np.all(np.diff(voltage) > 0):
        raise ThoramError(f"{name}: BL does not rise steadily through the ramp")
    if not voltage[0] <= low or not high <= voltage[-1]:
        raise ThoramError(f"{name}: BL ramps from {voltage[0]:.4f} to {voltage[-1]:.4f} V, "
                          f"which does not hold {low:.4f} to {high:.4f} V")
    at_low, at_high = np.interp([low, high], voltage, time[inner])
    return charge(time, vectors["source"], at_low, at_high, name) / (high - low)


# the check

@dataclass(frozen=True)
class EnergyCheck:
    sense_ps: float
    wordline_ps: float
    vbl_mv: float
    blb_mv: float
    charge_fc: float
    dummy_fc: float
    cycle_fc: float
    leakage_fc: float
    capacitance_ff: float
    swing_capacitance_ff: float
    vdd: float = VDD

    @property
    def measured_fj(self):
        return self.charge_fc * self.vdd

    @property
    def formula_fj(self):
        return self.capacitance_ff * self.vbl_mv * 1e-3 * self.vdd

    @property
    def error(self):
        """E_measured / E_formula - 1."""
        return self.measured_fj / self.formula_fj - 1

    @property
    def passed(self):
        return abs(self.error) <= TOLERANCE

    def lines(self):
        return [f"sense time {self.sense_ps:g} ps, WL{FAR} {self.wordline_ps:.1f} ps wide at "
                f"half the supply",
                f"Vbl {self.vbl_mv:.2f} mV, BLB {self.blb_mv:+.2f} mV",
                f"C {self.capacitance_ff:.3f} fF over {CAPACITANCE_STEP * 1e3:g} mV about "
                f"{self.vdd:g} V, {self.swing_capacitance_ff:.3f} fF over the read's own swing",
                f"Q {self.charge_fc:.4f} fC from vpre over the precharge window, less "
                f"{self.dummy_fc:.4f} fC of the dummy cycle; leakage over the window "
                f"{self.leakage_fc * 1e3:.3f} aC",
                f"Q over the whole cycle, less the dummy cycle's, {self.cycle_fc:.4f} fC",
                f"E_measured {self.measured_fj:.4f} fJ, E_formula C Vbl Vdd "
                f"{self.formula_fj:.4f} fJ, error {self.error:+.2%}, "
                f"{'within' if self.passed else 'outside'} {TOLERANCE:.0%}"]


def figures(read_path, ramp_path, sense_ps, vdd=VDD):
    """The check's figures from the read run's and the capacitance run's data files."""
    read = read_figures(read_path, vdd)
    if abs(read.wordline_ps - sense_ps) > WORDLINE_MATCH:
        raise ThoramError(f"{read_path}: WL{FAR} is {read.wordline_ps:.1f} ps wide at half the "
                          f"supply where the sense time is {sense_ps:g} ps")
    farad = capacitance(ramp_path, vdd - CAPACITANCE_STEP / 2, vdd + CAPACITANCE_STEP / 2)
    swing = capacitance(ramp_path, read.low_v, read.high_v)
    return EnergyCheck(sense_ps=sense_ps, wordline_ps=read.wordline_ps, vbl_mv=read.vbl * 1e3,
                       blb_mv=read.blb * 1e3, charge_fc=read.charge * 1e15,
                       dummy_fc=read.dummy_charge * 1e15, cycle_fc=read.whole * 1e15,
                       leakage_fc=read.leakage * 1e15, capacitance_ff=farad * 1e15,
                       swing_capacitance_ff=swing * 1e15, vdd=vdd)


def _check_sense(sense_ps):
    if (isinstance(sense_ps, bool) or not isinstance(sense_ps, (int, float))
            or not math.isfinite(sense_ps) or not SENSE_LEAST <= sense_ps <= SENSE_MOST):
        raise ThoramError(f"sense time {sense_ps!r} ps is outside the {SENSE_LEAST} to "
                          f"{SENSE_MOST} ps that the read cycle holds")


def _check_decks():
    for deck, text in DECKS.items():
        if not deck.is_file() or deck.read_text() != text():
            raise ThoramError(f"{deck} is missing or out of date, run "
                              f"`python3 -m thoram.study.energy`")


def check(extracted_column, sense_ps, folder, vdd=VDD, vddc=VDDC):
    """Runs the energy check on a column netlist, each ngspice run in its own folder under
    folder and two at a time: the wordline and capacitance runs, then the read."""
    _check_sense(sense_ps)
    netlist = Path(extracted_column)
    if not netlist.is_file():
        raise ThoramError(f"column netlist {netlist} not found")
    _check_decks()
    params = {"vdd": vdd, "vddc": vddc}
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        pulses = pool.submit(run, WORDLINE_DECK, netlist, CORNER, params, temp=TEMP,
                             runs=folder / "wordline", timeout=TIMEOUT)
        ramp = pool.submit(run, CAPACITANCE_DECK, netlist, CORNER, params, temp=TEMP,
                           runs=folder / "capacitance", timeout=TIMEOUT)
        widths = wordline_widths(pulses.result() / WORDLINE_DATA, vdd)
        ramp_folder = ramp.result()
    skew = input_width(widths, sense_ps) - sense_ps
    read_folder = run(READ_DECK, netlist, CORNER,
                      {**params, "sense_ps": sense_ps, "skew_ps": round(skew, 3)},
                      temp=TEMP, runs=folder / "read", timeout=TIMEOUT)
    return figures(read_folder / READ_DATA, ramp_folder / CAPACITANCE_DATA, sense_ps, vdd)


# command line

def _main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m thoram.study.energy",
        description="Write the energy check's decks, or run the check on a column netlist.")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; exit 1 with a diff if a committed deck is out of date")
    parser.add_argument("--run", metavar="NETLIST", type=Path,
                        help=f"run the check on a column netlist (for example {EXTRACTED})")
    parser.add_argument("--sense-ps", type=float,
                        help="sense time after the wordline's 50 %% rise, as `thoram study "
                             "assign` gives it (sense_ps of its figures)")
    parser.add_argument("--out", type=Path, default=RUNS,
                        help=f"folder for the runs (default {RUNS})")
    parser.add_argument("--record", type=Path,
                        help="file for the run's figures, for the study report")
    args = parser.parse_args(argv)

    try:
        if args.run:
            if args.sense_ps is None:
                raise ThoramError("--run needs --sense-ps")
            result = check(args.run, args.sense_ps, args.out)
            print("\n".join(result.lines()))
            if args.record:
                args.record.write_text(
                    f"# written by `python3 -m thoram.study.energy --run {args.run} --sense-ps "
                    f"{args.sense_ps:g}` on {datetime.date.today().isoformat()}, at "
                    f"{CORNER}, {TEMP} C and VDDC {VDDC} V\n" + "\n".join(result.lines()) + "\n")
            return 0 if result.passed else 1

        status = 0
        for deck, text in DECKS.items():
            wanted = text()
            if not args.check:
                deck.write_text(wanted)
                print(f"wrote {deck.relative_to(ROOT)}")
                continue
            committed = deck.read_text() if deck.is_file() else ""
            if committed == wanted:
                continue
            status = 1
            diff = difflib.unified_diff(committed.splitlines(), wanted.splitlines(),
                                        f"{deck} (committed)", f"{deck} (from the generator)",
                                        lineterm="")
            print(f"{deck} is out of date, run `python3 -m thoram.study.energy`", file=sys.stderr)
            print("\n".join(list(diff)[:40]), file=sys.stderr)
        return status
    except ThoramError as error:
        print(f"thoram.study.energy: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(_main())
