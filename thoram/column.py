"""Write-and-read pattern of the 16-cell column: schedule, bench deck and measures."""
import argparse
import difflib
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from thoram import ThoramError
from thoram.kit import NFET, PFET
from thoram.measure import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "column.sp"
DATA = "column.txt"

CELLS = 16
FAR = CELLS - 1

# times in integer picoseconds
EDGE = 100
START = 1000
PERIOD = 4500
SPLIT_DELAY = 2000

# Edges within a cycle, from its start. Sense enable starts to rise 150 ps after the split
# is taken (WORDLINE_ON + EDGE / 2 + SPLIT_DELAY), and a read's wordline falls with it.
PRECHARGE_OFF = 0
WRITE_ON = 100
WORDLINE_ON = 300
WRITE_WORDLINE_OFF = 1800
WRITE_OFF = 2000
SENSE_ON = 2500
READ_WORDLINE_OFF = 2500
SAMPLE = 3000
SENSE_OFF = 3100
PRECHARGE_ON = 3200

# sense output levels, as fractions of the periphery supply
HIGH = 0.75
LOW = 0.25

SIGNALS = ("precharge_n", "write_zero", "write_one", "sense_enable",
           *(f"wl{cell}" for cell in range(CELLS)))
VECTORS = ("bl", "blb", "sense_p", "sense_n", "wl15", "vdd")

Operation = namedtuple("Operation", "kind cell value")
Read = namedtuple("Read", "cycle kind cell value sample")
Figures = namedtuple("Figures", "split errors checks reads")


def operations():
    """The pattern, one operation a cycle.

    Every cell is written with 0 and then read, then the far cell is written with 1 and
    read for the split while the other 15 hold 0. The same follows with the values swapped.
    """
    schedule = []
    for value in (0, 1):
        schedule += [Operation("write", cell, value) for cell in range(CELLS)]
        schedule += [Operation("read", cell, value) for cell in range(CELLS)]
        schedule += [Operation("write", FAR, 1 - value), Operation("split", FAR, 1 - value)]
    return schedule


def cycle_start(cycle):
    return START + cycle * PERIOD


def stop_time(schedule):
    return cycle_start(len(schedule))


def _pulses(schedule):
    """(signal, on, off) of every pulse, times in ps."""
    pulses = []
    for cycle, operation in enumerate(schedule):
        start = cycle_start(cycle)
        wordline = f"wl{operation.cell}"

        # precharge_n is high, so precharge is off, for the active part of every cycle
        pulses.append(("precharge_n", start + PRECHARGE_OFF, start + PRECHARGE_ON))
        if operation.kind == "write":
            driver = "write_one" if operation.value else "write_zero"
            pulses.append((driver, start + WRITE_ON, start + WRITE_OFF))
            pulses.append((wordline, start + WORDLINE_ON, start + WRITE_WORDLINE_OFF))
        else:
            pulses.append((wordline, start + WORDLINE_ON, start + READ_WORDLINE_OFF))
            pulses.append(("sense_enable", start + SENSE_ON, start + SENSE_OFF))
    return pulses


def waveforms(schedule):
    """PWL corners (time in ps, level 0 or 1) of every signal, each starting at 0 ps."""
    corners = {signal: [(0, 0)] for signal in SIGNALS}
    for signal, on, off in sorted(_pulses(schedule), key=lambda pulse: pulse[1]):
        corners[signal] += [(on, 0), (on + EDGE, 1), (off, 1), (off + EDGE, 0)]
    return corners


def reads(schedule):
    """Every read and split read, with the time at which its sense outputs are taken."""
    return [Read(cycle, operation.kind, operation.cell, operation.value,
                 cycle_start(cycle) + SAMPLE)
            for cycle, operation in enumerate(schedule) if operation.kind != "write"]


# deck

PERIPHERY = f"""\
* precharge and equaliser, active low
XPBL bl precharge_n vdd vdd {PFET} W=1 L=0.15
XPBLB blb precharge_n vdd vdd {PFET} W=1 L=0.15
XPEQ bl precharge_n blb vdd {PFET} W=0.5 L=0.15

* write drivers, about five pass gates wide
XWBL bl write_zero 0 0 {NFET} W=2 L=0.15
XWBLB blb write_one 0 0 {NFET} W=2 L=0.15

* StrongARM sense amplifier, bitlines on the input gates only, sense_p high for a 1
XSTAIL sense_tail sense_enable 0 0 {NFET} W=2 L=0.15
XSINL sense_left bl sense_tail 0 {NFET} W=1 L=0.15
XSINR sense_right blb sense_tail 0 {NFET} W=1 L=0.15
XSNL sense_n sense_p sense_left 0 {NFET} W=1 L=0.15
XSNR sense_p sense_n sense_right 0 {NFET} W=1 L=0.15
XSPL sense_n sense_p vdd vdd {PFET} W=1 L=0.15
XSPR sense_p sense_n vdd vdd {PFET} W=1 L=0.15
XSRN sense_n sense_enable vdd vdd {PFET} W=0.42 L=0.15
XSRP sense_p sense_enable vdd vdd {PFET} W=0.42 L=0.15
XSRL sense_left sense_enable vdd vdd {PFET} W=0.42 L=0.15
XSRR sense_right sense_enable vdd vdd {PFET} W=0.42 L=0.15
"""

STEP = "20p"
CORNERS_PER_LINE = 4


def _seconds(picoseconds):
    return f"{picoseconds / 1000:g}n"


def _source(signal, corners):
    points = [f"{_seconds(time)} {'{vdd}' if level else '0'}" for time, level in corners]
    lines = [f"V{signal} {signal} 0 PWL("]
    for first in range(0, len(points), CORNERS_PER_LINE):
        lines.append("+ " + " ".join(points[first:first + CORNERS_PER_LINE]))
    lines[-1] += ")"
    return lines


def deck(schedule=None):
    schedule = operations() if schedule is None else schedule
    wordlines = " ".join(f"wl{cell}" for cell in range(CELLS))
    lines = [
        "* thoram_column16 write and read pattern",
        "* written by `python3 -m thoram.column` from the schedule in thoram/column.py; do not edit",
        f"Xcol bl blb vddc {wordlines} 0 thoram_column16",
        "",
        "Vvdd vdd 0 {vdd}",
        "Vvddc vddc 0 {vddc}",
        "",
        "* periphery at the WL0 end of the column",
        *PERIPHERY.splitlines(),
        "",
        f"* stimulus, {len(schedule)} cycles of {_seconds(PERIOD)}",
    ]
    for signal, corners in waveforms(schedule).items():
        lines += _source(signal, corners)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {_seconds(stop_time(schedule))}",
        f"wrdata {DATA} {' '.join(f'v({vector})' for vector in VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measures

def read_column(path):
    """(time, vectors by name) of the bench's wrdata file."""
    table = read_wrdata(path)
    if table.shape[1] != 2 * len(VECTORS):
        raise ThoramError(f"{path}: {table.shape[1] // 2} vectors, the column bench writes "
                          f"{len(VECTORS)} ({', '.join(VECTORS)})")
    time = table[:, 0]
    if len(time) < 2 or not np.all(np.diff(time) >= 0) or time[-1] <= time[0]:
        raise ThoramError(f"{path}: time does not rise through the file")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(VECTORS)}


def _at(name, time, vector, when):
    if not time[0] <= when <= time[-1]:
        raise ThoramError(f"{name}: {when * 1e9:.3f} ns is outside the data "
                          f"({time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns)")
    return float(np.interp(when, time, vector))


def supply(vectors):
    level = float(np.median(vectors["vdd"]))
    if not level > 0:
        raise ThoramError(f"periphery supply {level} V is not positive")
    return level


def sensed(read, time, vectors, level):
    """Value the sense amplifier gives for one read, or None if it has not decided.

    An undecided amplifier is a read that went wrong, not a broken run, so a weak cell
    reaches the pattern_errors row as a failing figure.
    """
    name = f"{read.kind} of cell {read.cell} in cycle {read.cycle}"
    when = read.sample * 1e-12
    positive = _at(name, time, vectors["sense_p"], when)
    negative = _at(name, time, vectors["sense_n"], when)
    if positive >= HIGH * level and negative <= LOW * level:
        return 1
    if negative >= HIGH * level and positive <= LOW * level:
        return 0
    return None


def wordline_rise(read, time, wordline, level):
    """Time at which WL15 rises through half the supply in the cycle of a split read."""
    start = cycle_start(read.cycle) * 1e-12
    end = start + PERIOD * 1e-12
    name = f"split read in cycle {read.cycle}"
    inside = np.nonzero((time >= start) & (time <= end))[0]
    above = wordline[inside] > level / 2
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) != 1:
        raise ThoramError(f"{name}: WL15 rises through half the supply {len(rises)} times "
                          f"in its cycle, once expected")
    before, after = inside[rises[0]], inside[rises[0] + 1]
    fraction = (level / 2 - wordline[before]) / (wordline[after] - wordline[before])
    return float(time[before] + fraction * (time[after] - time[before]))


def split(read, time, vectors, level):
    """Bitline difference in the direction of the value read, SPLIT_DELAY after WL15 rises."""
    when = wordline_rise(read, time, vectors["wl15"], level) + SPLIT_DELAY * 1e-12
    name = f"split read in cycle {read.cycle}"
    difference = _at(name, time, vectors["bl"], when) - _at(name, time, vectors["blb"], when)
    return difference if read.value else -difference


def figures(path, schedule=None):
    """split in volts (the smaller read), wrong pattern reads, and pattern reads compared."""
    schedule = operations() if schedule is None else schedule
    time, vectors = read_column(path)
    level = supply(vectors)

    # only the pattern reads are compared
    results = [(read, sensed(read, time, vectors, level)) for read in reads(schedule)]
    pattern = [(read, value) for read, value in results if read.kind == "read"]
    errors = sum(value != read.value for read, value in pattern)
    splits = [split(read, time, vectors, level) for read in reads(schedule) if read.kind == "split"]
    if not splits:
        raise ThoramError("the schedule holds no split read")
    return Figures(split=min(splits), errors=errors, checks=len(pattern), reads=results)


# generator

def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thoram.column",
                                     description="Write the column bench deck, or list the reads of a run.")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; exit 1 with a diff if the committed deck is out of date")
    parser.add_argument("--deck", default=DECK, type=Path,
                        help=f"deck to write or check (default {DECK.relative_to(ROOT)})")
    parser.add_argument("--reads", metavar="DATA",
                        help=f"print every read of a run's {DATA} as cycle, kind, cell, written, read")
    args = parser.parse_args(argv)

    try:
        if args.reads:
            for read, value in figures(args.reads).reads:
                print(read.cycle, read.kind, read.cell, read.value, value)
            return 0

        text = deck()
        if not args.check:
            args.deck.write_text(text)
            print(f"wrote {args.deck}")
            return 0
        committed = args.deck.read_text() if args.deck.is_file() else ""
        if committed == text:
            return 0
        diff = difflib.unified_diff(committed.splitlines(), text.splitlines(),
                                    f"{args.deck} (committed)", f"{args.deck} (from the schedule)",
                                    lineterm="")
        print(f"{args.deck} is out of date, run `python3 -m thoram.column`", file=sys.stderr)
        print("\n".join(list(diff)[:40]), file=sys.stderr)
        return 1
    except ThoramError as error:
        print(f"thoram.column: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(_main())
