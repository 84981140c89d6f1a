"""The switch bench: its deck, written from here, and the figures read from its runs."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thoram import ThoramError
from thoram.colswitch import COLUMN, COLUMN_ROWS, RAILS, SELECTS, column_ports
from thoram.measure import read_wrdata

DECK = Path("benches/switch.sp")
# the selection moves from V1 to V4 at EDGE_NS and back one PERIOD_NS later
EDGE_NS = 2.0
PERIOD_NS = 20.0
RISE_NS = 0.1
STOP_NS = EDGE_NS + 2 * PERIOD_NS
STEP_PS = 10
BAND_MV = 5.0
# a cell holds its value while its high node is this close to VDDC and its low node to VSS
HOLD_FRACTION = 0.1
TRANSIENT_VECTORS = ["v(vddc)", "v(s1b)", "v(s4b)"] + [f"i(vv{index})" for index in range(1, 5)]


def stored(row):
    """The value each cell of the load is set to hold: 1 on even rows, 0 on odd ones."""
    return 1 - row % 2


def _storage(rows):
    return [(row, f"v(xcol.xr{row}c0.q)", f"v(xcol.xr{row}c0.qb)") for row in range(rows)]


def deck(rows=COLUMN_ROWS):
    ports = {"BL": "bl", "BLB": "blb", "VDDC": "vddc", "VSS": "vss"}
    ports.update({f"WL{row}": "wl" for row in range(rows)})
    ports.update({name: name.lower() for name in RAILS + SELECTS})
    lines = [
        f"* thoram_colswitch on {rows} cells of a column holding data",
        "* written by `python3 -m thoram.switchbench`; do not edit",
        f"Xcol {' '.join(ports[port] for port in column_ports(rows))} {COLUMN}",
        "",
        "* the periphery: bitlines precharged, every wordline low",
        "Vbl bl 0 {vdd}",
        "Vblb blb 0 {vdd}",
        "Vwl wl 0 0",
        "Vvss vss 0 0",
        "",
        "* level rails",
    ]
    lines += [f"Vv{index} v{index} 0 {{v{index}}}" for index in range(1, 5)]
    lines += [
        "",
        "* selects, low at VSS and high at V4; sel picks the operating point's selection,",
        "* and the transient moves it from V1 to V4 and back",
        ".param sel=1",
    ]
    edges = f"{EDGE_NS:g}n {RISE_NS:g}n {RISE_NS:g}n {PERIOD_NS - RISE_NS:g}n {4 * PERIOD_NS:g}n"
    for index, select in enumerate(SELECTS, 1):
        after = "0" if index == 4 else "{v4}"
        lines.append(f"Vs{index}b {select.lower()} 0 PULSE({{(sel == {index}) ? 0 : v4}} {after} {edges})")
    lines += ["", "* every storage node set to its value, or the 32 cells can settle undecided"]
    for row, q, qb in _storage(rows):
        high, low = (q, qb) if stored(row) else (qb, q)
        lines.append(f".nodeset {high}={{v1}} {low}=0")
    nodes = " ".join(f"{q} {qb}" for _, q, qb in _storage(rows))
    rails = " ".join(f"i(vv{index})" for index in range(1, 5))
    lines += [
        "",
        ".control",
        "set num_threads=1",
    ]
    for index in range(1, len(RAILS) + 1):
        lines += [f"alterparam sel = {index}",
                  "reset",
                  "op",
                  f"wrdata dc{index}.txt v(vddc) {rails} {nodes}"]
    lines += [
        "alterparam sel = 1",
        "reset",
        f"tran {STEP_PS}p {STOP_NS:g}n",
        f"wrdata transient.txt {' '.join(TRANSIENT_VECTORS)}",
        "let last = length(time) - 1",
    ]
    ends = []
    for row, q, qb in _storage(rows):
        lines.append(f"let end{row} = {q}[last] - {qb}[last]")
        ends.append(f"end{row}")
    lines += [f"let supply_end = v(vddc)[last]",
              f"wrdata end.txt supply_end {' '.join(ends)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# reading the runs

@dataclass(frozen=True)
class Point:
    """One operating point: VDDC, the four rail currents (into each source, as ngspice
    gives them) and each cell's Q and QB."""
    vddc: float
    currents: tuple
    storage: tuple     # (q, qb) a row


def read_point(path, rows=COLUMN_ROWS):
    table = read_wrdata(path)
    columns = 1 + len(RAILS) + 2 * rows
    if table.shape != (1, 2 * columns):
        raise ThoramError(f"{path}: expected one operating point of {columns} vectors, found "
                          f"{table.shape[0]} rows of {table.shape[1] // 2}")
    values = table[0, 1::2]
    storage = tuple((float(values[5 + 2 * row]), float(values[6 + 2 * row])) for row in range(rows))
    return Point(float(values[0]), tuple(float(value) for value in values[1:5]), storage)


def require_held(storage, supply, where):
    """Stops with an error naming the first cell that does not hold its value."""
    for row, (q, qb) in enumerate(storage):
        high, low = (q, qb) if stored(row) else (qb, q)
        if high < (1 - HOLD_FRACTION) * supply or low > HOLD_FRACTION * supply:
            raise ThoramError(f"{where}: cell {row} does not hold its {stored(row)} "
                              f"(Q {q:.3f} V, QB {qb:.3f} V at VDDC {supply:.3f} V)")


def level_error(points, levels):
    """Largest distance of VDDC from the selected rail in mV, and the selection it is at.
    points and levels are in the order of RAILS."""
    if len(points) != len(RAILS) or len(levels) != len(RAILS):
        raise ThoramError(f"level error needs {len(RAILS)} selections, got {len(points)}")
    errors = [(abs(point.vddc - level) * 1000, rail)
              for point, level, rail in zip(points, levels, RAILS)]
    return max(errors)


def rail_leakage(points):
    """Largest current through a rail that is not selected, in pA, with its rail and the
    selection."""
    worst = None
    for selected, point in zip(RAILS, points):
        for rail, current in zip(RAILS, point.currents):
            if rail == selected:
                continue
            value = (abs(current) * 1e12, rail, selected)
            if worst is None or value[0] > worst[0]:
                worst = value
    if worst is None:
        raise ThoramError("rail leakage: no operating point")
    return worst


def read_end(path, rows=COLUMN_ROWS):
    """Q - QB of every cell at the end of the transient; a cell that lost or never held its
    value is an error."""
    # wrdata repeats a value taken at one time along the whole time scale
    table = read_wrdata(path)
    if table.shape[1] != 2 * (rows + 1):
        raise ThoramError(f"{path}: expected VDDC and {rows} cells, found "
                          f"{table.shape[1] // 2} vectors")
    if np.any(table[:, 1::2] != table[-1, 1::2]):
        raise ThoramError(f"{path}: the values at the end differ from row to row")
    supply, *leads = table[-1, 1::2]
    for row, lead in enumerate(leads):
        sign = 1 if stored(row) else -1
        if sign * lead < (1 - 2 * HOLD_FRACTION) * supply:
            raise ThoramError(f"{path}: cell {row} does not hold its {stored(row)} after the "
                              f"steps (Q - QB {lead:.3f} V at VDDC {supply:.3f} V)")
    return leads


@dataclass(frozen=True)
class Transient:
    time: np.ndarray
    vddc: np.ndarray
    first: np.ndarray      # S1B
    last: np.ndarray       # S4B
    currents: np.ndarray   # rows of the four rail currents


def read_transient(path):
    table = read_wrdata(path)
    if table.shape[1] != 2 * len(TRANSIENT_VECTORS):
        raise ThoramError(f"{path}: expected {len(TRANSIENT_VECTORS)} vectors, found "
                          f"{table.shape[1] // 2}")
    if table.shape[0] < 10:
        raise ThoramError(f"{path}: {table.shape[0]} time points, too few for a transient")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ThoramError(f"{path}: time does not rise from row to row")
    values = table[:, 1::2]
    return Transient(time, values[:, 0], values[:, 1], values[:, 2], values[:, 3:7].T)


def crossing(time, wave, level, after, rising):
    """First time after `after` at which wave passes level in the given sense."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = wave[index - 1], wave[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return float(time[index - 1] + (level - before) / (now - before)
                         * (time[index] - time[index - 1]))
    return None


def settle_time(time, vddc, start, stop, target, band):
    """Time from start until VDDC stays within band of target up to stop; None if it is
    still outside at stop."""
    window = (time > start) & (time <= stop)
    if not np.any(window):
        raise ThoramError(f"no time points between {start:g} and {stop:g} s")
    outside = np.abs(vddc[window] - target) > band
    times = time[window]
    if outside[-1]:
        return None
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # where VDDC enters the band for good, between the last point outside and the next
    before, after = vddc[window][last], vddc[window][last + 1]
    edge = target + band if before > target else target - band
    entered = times[last] + (edge - before) / (after - before) * (times[last + 1] - times[last])
    return float(entered - start)


@dataclass(frozen=True)
class Settling:
    up_ns: float       # V1 to V4
    down_ns: float     # V4 to V1
    up_charge_fc: float
    down_charge_fc: float

    @property
    def slower_ns(self):
        return max(self.up_ns, self.down_ns)


def settling(run, low, high, swing, band_mv=BAND_MV):
    """Settling of both edges of the transient, from the select's 50 % point until VDDC stays
    within the band of its DC level for the new selection (low with S1B low, high with S4B
    low), and the charge the column takes over each step from all four rails together, so
    that current from one rail into another while both selectors are on cancels. A step is
    judged up to the start of the next select edge, because that edge kicks VDDC through
    the selectors' gate overlap before its 50 % point. swing is the selects' high level."""
    half = swing / 2
    up_edge = crossing(run.time, run.last, half, 0.0, rising=False)
    if up_edge is None:
        raise ThoramError("S4B never falls through half of its swing")
    turn = crossing(run.time, run.last, 0.01 * swing, up_edge, rising=True)
    down_edge = crossing(run.time, run.first, half, up_edge, rising=False)
    if turn is None or down_edge is None:
        raise ThoramError("the selection never moves back from S4B to S1B")
    band = band_mv / 1000
    up = settle_time(run.time, run.vddc, up_edge, turn, high, band)
    down = settle_time(run.time, run.vddc, down_edge, run.time[-1], low, band)
    for name, value in (("S1B to S4B", up), ("S4B to S1B", down)):
        if value is None:
            raise ThoramError(f"VDDC is not within {band_mv:g} mV of the new level before the "
                              f"end of the {name} step")
    # each step's charge counts from the start of its select edge, where the kick begins
    start = crossing(run.time, run.last, 0.99 * swing, 0.0, rising=False)
    if start is None or start > up_edge:
        raise ThoramError("S4B never leaves its high level before its 50 % point")
    drawn = -run.currents.sum(axis=0)
    charge = []
    for start, stop in ((start, turn), (turn, run.time[-1])):
        window = (run.time >= start) & (run.time <= stop)
        values, times = drawn[window], run.time[window]
        charge.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))) * 1e15)
    return Settling(up * 1e9, down * 1e9, *charge)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thoram.switchbench",
                                     description="Write the switch bench deck.")
    parser.add_argument("--out", default=str(DECK), help=f"deck to write (default {DECK})")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; exit 1 if the deck on disk differs")
    args = parser.parse_args(argv)
    text = deck()
    path = Path(args.out)
    if args.check:
        if not path.is_file() or path.read_text() != text:
            print(f"{path} is out of date, run `python3 -m thoram.switchbench`", file=sys.stderr)
            return 1
        return 0
    path.write_text(text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
