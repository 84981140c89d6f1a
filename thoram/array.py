"""Write-and-read pattern of the arrays: schedule, bench decks and the pattern's figures.

A checkerboard is written row by row and each row is read back in the next cycle, then the
same with the inverse, so every cell holds both values with each neighbour holding the other
one: 64 cycles on 16 rows. Column c runs on level rail V(1 + c mod 4). The periphery is that
of the column bench, one precharge, write driver pair and sense amplifier a column.
"""
import argparse
import difflib
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from thoram import ThoramError
from thoram import column as bench
from thoram.colswitch import RAILS
from thoram.measure import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
# bench name, array cell and columns of each deck
ARRAYS = {"array": ("thoram_array16x16", 16), "trimmed": ("thoram_array16x4", 4)}
DATA = "array.txt"
# The print step of the data the post script reads, and the cycle. Both are shorter than
# the column bench's so that the array's sign-off stays within its 20 minutes on 2 cores: the
# cycle keeps the column bench's edges and gives up 300 ps of precharge at its end.
STEP = "100p"

# times in integer picoseconds, as in the column bench
PERIOD = 4200
START = bench.START
EDGE = bench.EDGE

Operation = namedtuple("Operation", "kind row values")
Read = namedtuple("Read", "cycle row column value sample")
Figures = namedtuple("Figures", "errors checks least_split where results")

# The least split of the full array at tt against the column bench's split at the same time
# and corner. Both read a 16-cell bitline, while a swapped bitline or a read of the wrong row
# turns the split's sign. The array's is lower because the checkerboard drops a column's high
# bitline through its coupling to the neighbour's falling one, which the lone column lacks
# (about 14 percent at tt).
SPLIT_TOLERANCE = 0.25


def value(row, column, inverse):
    """The checkerboard, or its inverse: neighbours in a row and in a column differ."""
    return (row + column + inverse) % 2


def operations(columns, rows=ROWS):
    """One operation a cycle: each row written, then read back, for both checkerboards."""
    schedule = []
    for inverse in (0, 1):
        for row in range(rows):
            values = tuple(value(row, column, inverse) for column in range(columns))
            schedule += [Operation("write", row, values), Operation("read", row, values)]
    return schedule


def cycle_start(cycle):
    return START + cycle * PERIOD


def stop_time(schedule):
    return cycle_start(len(schedule))


def reads(schedule):
    """Every comparison the pattern makes: each column of each read cycle."""
    return [Read(cycle, operation.row, column, bit, cycle_start(cycle) + bench.SAMPLE)
            for cycle, operation in enumerate(schedule) if operation.kind == "read"
            for column, bit in enumerate(operation.values)]


def level_of(column):
    """The rail that feeds column c."""
    return RAILS[column % len(RAILS)]


# deck

def signals(columns, rows=ROWS):
    return ("precharge_n", "sense_enable",
            *(f"write_{name}{column}" for column in range(columns) for name in ("zero", "one")),
            *(f"wl{row}" for row in range(rows)))


def _pulses(schedule):
    pulses = []
    for cycle, operation in enumerate(schedule):
        start = cycle_start(cycle)
        wordline = f"wl{operation.row}"
        pulses.append(("precharge_n", start + bench.PRECHARGE_OFF, start + bench.PRECHARGE_ON))
        if operation.kind == "write":
            for column, bit in enumerate(operation.values):
                driver = f"write_one{column}" if bit else f"write_zero{column}"
                pulses.append((driver, start + bench.WRITE_ON, start + bench.WRITE_OFF))
            pulses.append((wordline, start + bench.WORDLINE_ON, start + bench.WRITE_WORDLINE_OFF))
        else:
            pulses.append((wordline, start + bench.WORDLINE_ON, start + bench.READ_WORDLINE_OFF))
            pulses.append(("sense_enable", start + bench.SENSE_ON, start + bench.SENSE_OFF))
    return pulses


def waveforms(schedule, columns, rows=ROWS):
    corners = {signal: [(0, 0)] for signal in signals(columns, rows)}
    for signal, on, off in sorted(_pulses(schedule), key=lambda pulse: pulse[1]):
        corners[signal] += [(on, 0), (on + EDGE, 1), (off, 1), (off + EDGE, 0)]
    return corners


def periphery(column):
    """The column bench's precharge, write drivers and sense amplifier on column c."""
    lines = []
    for line in bench.PERIPHERY.splitlines():
        if not line or line.startswith("*"):
            continue
        name, *nodes = line.split()
        terminals = [f"{node}{column}" if node in ("bl", "blb", "write_zero", "write_one")
                     or node.startswith("sense_") and node != "sense_enable" else node
                     for node in nodes[:4]]
        lines.append(" ".join([f"{name}{column}", *terminals, *nodes[4:]]))
    return lines


def drivers(rows=ROWS):
    lines = ["* precharge driver", *bench._driver("precharge_n", bench.PRECHARGE_DRIVER), "",
             "* wordline drivers, each wordline loaded by its own row"]
    for row in range(rows):
        lines += bench._driver(f"wl{row}", bench.WORDLINE_DRIVER)
    return lines


def ports(columns, rows=ROWS):
    names = [name for column in range(columns) for name in (f"bl{column}", f"blb{column}",
                                                            f"vddc{column}")]
    names += [f"wl{row}" for row in range(rows)] + ["vss", *(_rail(rail) for rail in RAILS)]
    for column in range(columns):
        selected = level_of(column)
        names += ["vss" if rail == selected else _rail(RAILS[-1]) for rail in RAILS]
    return names


def _rail(rail):
    # A node named like a parameter (v4) is taken for that parameter in parts of a long
    # instance line, which left the selects of the upper columns on a floating node
    # "{v4}", so the rails' nodes carry names of their own.
    return f"level{rail[1:]}"


def _storage(columns, rows=ROWS):
    """.nodeset of every cell to the inverse of its first written value, so that no cell
    starts undecided and every first write flips its cell."""
    lines = []
    for row in range(rows):
        for column in range(columns):
            start = 1 - value(row, column, 0)
            q, qb = f"v(xarray.xr{row}c{column}.q)", f"v(xarray.xr{row}c{column}.qb)"
            high, low = (q, qb) if start else (qb, q)
            lines.append(f".nodeset {high}={{{level_of(column).lower()}}} {low}=0")
    return lines


def probes(columns):
    vectors = [f"v(wl{row})" for row in range(ROWS)]
    for column in range(columns):
        vectors += [f"v(bl{column})", f"v(blb{column})", f"v(sense_p{column})",
                    f"v(sense_n{column})"]
    return vectors + ["v(vdd)"]


def deck(name):
    cell, columns = ARRAYS[name]
    schedule = operations(columns)
    lines = [
        f"* {cell} write and read pattern",
        f"* written by `python3 -m thoram.array` from the schedule in thoram/array.py; do not edit",
        f"Xarray {' '.join(ports(columns))} {cell}",
        "",
        "Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        "* level rails; the selects of column c tie S(1 + c mod 4)B low and the others to V4",
        *(f"V{_rail(rail)} {_rail(rail)} 0 {{{rail.lower()}}}" for rail in RAILS),
        "",
        "* periphery at the lower edge, a column each",
    ]
    for column in range(columns):
        lines += periphery(column)
    lines += ["", *drivers(), "", *_storage(columns), "",
              f"* stimulus, {len(schedule)} cycles of {bench._seconds(PERIOD)}, at the driver "
              f"inputs of the wordlines and precharge_n"]
    for signal, corners in waveforms(schedule, columns).items():
        lines += bench._source(signal, corners)
    lines += [
        "",
        ".options interp",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {bench._seconds(stop_time(schedule))}",
        f"wrdata {DATA} {' '.join(probes(columns))}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck_path(name):
    return ROOT / "benches" / f"{name}.sp"


# measures

def read_data(path, columns):
    """(time, vectors by name) of a run's wrdata file."""
    names = [f"wl{row}" for row in range(ROWS)]
    for column in range(columns):
        names += [f"bl{column}", f"blb{column}", f"sense_p{column}", f"sense_n{column}"]
    names.append("vdd")
    table = read_wrdata(path)
    if table.shape[1] != 2 * len(names):
        raise ThoramError(f"{path}: {table.shape[1] // 2} vectors, the bench of {columns} "
                          f"columns writes {len(names)}")
    time = table[:, 0]
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise ThoramError(f"{path}: time does not rise through the file")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _rise(time, wordline, level, cycle, name):
    """Time at which the read row's wordline rises through half the supply in its cycle."""
    start = cycle_start(cycle) * 1e-12
    inside = np.nonzero((time >= start) & (time <= start + PERIOD * 1e-12))[0]
    above = wordline[inside] > level / 2
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) != 1:
        raise ThoramError(f"{name}: its wordline rises through half the supply {len(rises)} "
                          f"times in the cycle, once expected")
    before, after = inside[rises[0]], inside[rises[0] + 1]
    fraction = (level / 2 - wordline[before]) / (wordline[after] - wordline[before])
    return float(time[before] + fraction * (time[after] - time[before]))


def _sensed(time, vectors, read, level, name):
    """The value the column's sense amplifier gives, or None when it has not decided."""
    when = read.sample * 1e-12
    positive = bench._at(name, time, vectors[f"sense_p{read.column}"], when)
    negative = bench._at(name, time, vectors[f"sense_n{read.column}"], when)
    if positive >= bench.HIGH * level and negative <= bench.LOW * level:
        return 1
    if negative >= bench.HIGH * level and positive <= bench.LOW * level:
        return 0
    return None


def figures(path, columns):
    """Wrong reads, reads compared and the least split in the direction of the value read,
    taken SPLIT_DELAY after the read row's wordline rises through half the supply."""
    schedule = operations(columns)
    time, vectors = read_data(path, columns)
    level = bench.supply(vectors)
    last = reads(schedule)[-1].sample
    if time[-1] * 1e12 < last:
        raise ThoramError(f"{path}: the data ends at {time[-1] * 1e9:.3f} ns, before the last "
                          f"read's sample at {last / 1000:.3f} ns")
    results, least = [], None
    for read in reads(schedule):
        name = f"read of row {read.row}, column {read.column} in cycle {read.cycle}"
        sensed = _sensed(time, vectors, read, level, name)
        when = _rise(time, vectors[f"wl{read.row}"], level, read.cycle, name)
        when += bench.SPLIT_DELAY * 1e-12
        difference = (bench._at(name, time, vectors[f"bl{read.column}"], when)
                      - bench._at(name, time, vectors[f"blb{read.column}"], when))
        split = difference if read.value else -difference
        results.append((read, sensed, split))
        if least is None or split < least[0]:
            least = (split, read)
    errors = sum(sensed != read.value for read, sensed, _ in results)
    split, read = least
    where = f"row {read.row}, column {read.column}, cycle {read.cycle}"
    return Figures(errors, len(results), split, where, results)


def split_agrees(array_mv, column_mv, tolerance=SPLIT_TOLERANCE):
    if not column_mv > 0:
        raise ThoramError(f"the column bench's split {column_mv} mV is not positive")
    return abs(array_mv - column_mv) <= tolerance * column_mv


# generator

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thoram.array",
                                     description="Write the array bench decks.")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; exit 1 with a diff if a committed deck is out of date")
    args = parser.parse_args(argv)
    status = 0
    for name in ARRAYS:
        path, text = deck_path(name), deck(name)
        if not args.check:
            path.write_text(text)
            print(f"wrote {path}")
            continue
        committed = path.read_text() if path.is_file() else ""
        if committed != text:
            diff = difflib.unified_diff(committed.splitlines(), text.splitlines(),
                                        f"{path} (committed)", f"{path} (from the schedule)",
                                        lineterm="")
            print(f"{path} is out of date, run `python3 -m thoram.array`", file=sys.stderr)
            print("\n".join(list(diff)[:40]), file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
