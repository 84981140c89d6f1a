"""Static noise margins from ngspice wrdata curves."""
import math
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from thoram import ThoramError

MIN_POINTS = 5
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_A_NUMBER = {"nan", "-nan", "+nan", "inf", "-inf", "+inf", "infinity", "-infinity"}

# Lobe margins in volts, named by the value Q holds in that lobe
Lobes = namedtuple("Lobes", "q_low q_high")


def read_wrdata(path, note=None):
    """Rows of a wrdata file as a float array, x y pairs for each vector written. Leading
    lines that start with note are skipped, so that a made-up case can say how it was made."""
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"curve file {path} not found")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError:
        raise ThoramError(f"{path}: not a text file") from None
    if not text.strip():
        raise ThoramError(f"{path}: empty curve file")

    # wrdata ends every row with a newline, so a missing one marks a file cut mid-row
    if not text.endswith("\n"):
        raise ThoramError(f"{path}: no newline after the last row, the file is truncated")

    rows = []
    width = None
    lines = text.rstrip().split("\n")
    skipped = 0
    while note and skipped < len(lines) and lines[skipped].startswith(note):
        skipped += 1
    if skipped == len(lines):
        raise ThoramError(f"{path}: no rows after the note")
    for number, line in enumerate(lines[skipped:], skipped + 1):
        tokens = line.split()
        if not tokens:
            raise ThoramError(f"{path}:{number}: blank line inside the table")
        for token in tokens:
            if token.lower() in NOT_A_NUMBER:
                raise ThoramError(f"{path}:{number}: {token} in the data")
            if not NUMBER.fullmatch(token):
                raise ThoramError(f"{path}:{number}: {token!r} is not a number")
        if width is None:
            width = len(tokens)
            if width % 2:
                raise ThoramError(f"{path}:{number}: {width} columns, "
                                  f"wrdata writes x y pairs")
        elif len(tokens) != width:
            raise ThoramError(f"{path}:{number}: {len(tokens)} columns where line 1 has "
                              f"{width}, the file is truncated or garbled")
        rows.append([float(token) for token in tokens])

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ThoramError(f"{path}: a value overflows a float")
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], table[:, 0]):
            raise ThoramError(f"{path}: column {column + 1} is not the sweep of column 1")
    return table


def read_curve(path):
    """(forced, response) of one sweep.

    A file with one vector is (sweep, response). A file with two vectors holds the
    forced node and then the free node, and the forced node's own voltage is used.
    """
    table = read_wrdata(path)
    if table.shape[1] == 2:
        return table[:, 0], table[:, 1]
    if table.shape[1] == 4:
        return table[:, 1], table[:, 3]
    raise ThoramError(f"{path}: {table.shape[1] // 2} vectors, "
                      f"a curve has the forced node and the free node")


def _check_sweep(name, forced, response):
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if forced.ndim != 1 or forced.shape != response.shape:
        raise ThoramError(f"{name}: sweep and response differ in shape "
                          f"({forced.shape} and {response.shape})")
    if len(forced) < MIN_POINTS:
        raise ThoramError(f"{name}: {len(forced)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise ThoramError(f"{name}: NaN or infinite value in the curve")
    if not np.all(np.diff(forced) > 0):
        step = int(np.argmin(np.diff(forced) > 0))
        raise ThoramError(f"{name}: sweep is not rising at point {step + 1} "
                          f"({forced[step]:.6g} V to {forced[step + 1]:.6g} V)")
    return forced, response


def _check_cover(name, forced, other_response):
    # Both sweeps run from 0 V to the cell supply, and where the other sweep forces its node
    # to 0 V its free node sits at the supply to within microvolts. A sweep that stops more
    # than half a step short of the other curve's top has lost its last rows, even when the
    # cut fell on a row boundary. ngspice ends a sweep on the last whole step at or below
    # its stop, so a supply off the 1 mV grid of the benches fails here as well.
    slack = np.median(np.diff(forced)) / 2
    low, high = np.min(other_response), np.max(other_response)
    if forced[0] > low + slack or forced[-1] < high - slack:
        raise ThoramError(f"{name}: sweep covers {forced[0]:.4f} V to {forced[-1]:.4f} V, "
                          f"but the other curve spans {low:.4f} V to {high:.4f} V, "
                          f"so the file is cut short or the sweep is not the deck's")


def _rotated(name, x, y):
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    if u[0] > u[-1]:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0):
        raise ThoramError(f"{name}: the response rises as fast as the sweep somewhere, "
                          f"which no inverter does")
    return u, v


def lobes(q_forced, qb_response, qb_forced, q_response):
    """Signed margin of each butterfly lobe, in volts.

    Curve A is QB against forced Q and curve B is Q against forced QB. After a 45 degree
    rotation both are functions of u = (Q - QB)/sqrt(2), and each lobe's margin is the
    largest signed gap between them along the diagonal, over sqrt(2). A lobe that the
    curves do not enclose gives a negative margin, and so do both lobes of a cell whose
    curves cross only in the middle.
    """
    q_forced, qb_response = _check_sweep("curve A", q_forced, qb_response)
    qb_forced, q_response = _check_sweep("curve B", qb_forced, q_response)
    _check_cover("curve A", q_forced, q_response)
    _check_cover("curve B", qb_forced, qb_response)

    u_a, v_a = _rotated("curve A", q_forced, qb_response)
    u_b, v_b = _rotated("curve B", q_response, qb_forced)

    # both curves on the union of their points
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if low >= high:
        raise ThoramError("the two curves share no span after rotation")
    edges = [low, high, 0.0] if low < 0 < high else [low, high]
    u = np.union1d(u_a, u_b)
    u = np.union1d(u[(u > low) & (u < high)], edges)

    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)
    return _split(u, gap)


def _split(u, gap):
    # Curve A lies above curve B in the lobe where Q is low, so gap is positive there and
    # negative in the other lobe. A lobe ends where gap falls through zero (a metastable
    # point). A very wide pass gate adds a third, middle state and a second fall, so the
    # Q low lobe ends at the first fall and the Q high lobe starts after the last one.
    falls = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if len(falls):
        return Lobes(q_low=float(np.max(gap[:falls[0] + 1])) / math.sqrt(2),
                     q_high=float(np.max(-gap[falls[-1] + 1:])) / math.sqrt(2))

    # Without a metastable point the cell holds one state at most, and we split on the
    # diagonal Q = QB. Each side is read from the diagonal outwards.
    if not (u[0] < 0 < u[-1]):
        raise ThoramError("the two curves do not straddle the diagonal Q = QB")
    return Lobes(q_low=_one_side(gap[u <= 0][::-1]) / math.sqrt(2),
                 q_high=_one_side(-gap[u >= 0]) / math.sqrt(2))


def _one_side(gap):
    """Margin of the lobe on one side of the diagonal, from its gap read outwards."""
    if np.max(gap) > 0:
        return float(np.max(gap))

    # A missing lobe gets the gap where the curves come closest on its side, which is the
    # noise that would open it there. Next to the diagonal the gap can fall away from a
    # crossing in the middle, the one state of a monostable cell, which holds neither value,
    # so we skip that slope to its first dip. With no dip the end of the sweep stands, and a
    # cell whose curves cross only in the middle prints its reversed lobes, not zero.
    rises = np.nonzero(np.diff(gap) > 0)[0]
    start = rises[0] if len(rises) else len(gap) - 1
    return float(np.max(gap[start:]))


def snm(q_forced, qb_response, qb_forced, q_response):
    """Static noise margin in volts, the smaller lobe."""
    return min(lobes(q_forced, qb_response, qb_forced, q_response))


def lobes_from_files(forced_q_path, forced_qb_path):
    q_forced, qb_response = read_curve(forced_q_path)
    qb_forced, q_response = read_curve(forced_qb_path)
    return lobes(q_forced, qb_response, qb_forced, q_response)


def snm_from_files(forced_q_path, forced_qb_path):
    return min(lobes_from_files(forced_q_path, forced_qb_path))


Sides = namedtuple("Sides", "bl blb")


def trip(bitline, stored, other, supply, name="write sweep"):
    """Bitline voltage at which the stored 1 flips, in volts; 0 if it never flips.

    The sweep runs from the supply down to 0. The stored node must lead the other by half
    the cell supply at the first point, or the run did not start from the state it writes.
    The trip is the first point where the stored node falls through the other one, found by
    linear interpolation between the two sweep points around it.
    """
    bitline, stored = _check_sweep_down(name, bitline, stored)
    other = np.asarray(other, dtype=float)
    if other.shape != stored.shape or not np.all(np.isfinite(other)):
        raise ThoramError(f"{name}: the free node's curve is missing points or not finite")
    if not (np.isfinite(supply) and supply > 0):
        raise ThoramError(f"{name}: cell supply {supply!r} is not a positive voltage")

    lead = stored - other
    if lead[0] < supply / 2:
        raise ThoramError(f"{name}: the stored node leads by {lead[0]:.3f} V at the first point "
                          f"(bitline {bitline[0]:.3f} V), less than half the supply "
                          f"{supply:.3f} V, so the cell did not start in the state to be written")
    falls = np.nonzero((lead[:-1] > 0) & (lead[1:] <= 0))[0]
    if not len(falls):
        return 0.0
    step = falls[0]
    fraction = lead[step] / (lead[step] - lead[step + 1])
    return float(bitline[step] + fraction * (bitline[step + 1] - bitline[step]))


def _check_sweep_down(name, bitline, stored):
    bitline = np.asarray(bitline, dtype=float)
    stored = np.asarray(stored, dtype=float)
    if bitline.ndim != 1 or bitline.shape != stored.shape:
        raise ThoramError(f"{name}: sweep and response differ in shape")
    if len(bitline) < MIN_POINTS:
        raise ThoramError(f"{name}: {len(bitline)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(bitline)) and np.all(np.isfinite(stored))):
        raise ThoramError(f"{name}: NaN or infinite value in the curve")
    if not np.all(np.diff(bitline) < 0):
        raise ThoramError(f"{name}: the bitline sweep does not fall at every point")
    # The sweep ends on 0 V, so a last point more than half a step above it means the file
    # lost its last rows
    step = np.median(-np.diff(bitline))
    if bitline[-1] > step / 2:
        raise ThoramError(f"{name}: the sweep stops at {bitline[-1] * 1e3:.1f} mV, more than "
                          f"half a step ({step * 1e3:.1f} mV) short of 0 V, so the file is cut short")
    return bitline, stored


def trips_from_file(path):
    """Trip of each side from the write bench's wrdata file."""
    table = read_wrdata(path)
    if table.shape[1] != 10:
        raise ThoramError(f"{path}: {table.shape[1] // 2} vectors, the write bench writes 5")
    bitline = table[:, 0]
    supply = float(np.median(table[:, 9]))
    return Sides(bl=trip(bitline, table[:, 1], table[:, 3], supply, f"{path} (BL side)"),
                 blb=trip(bitline, table[:, 5], table[:, 7], supply, f"{path} (BLB side)"))


def trip_from_file(path):
    return min(trips_from_file(path))


def leakage_from_file(path):
    """Larger hold current of the two stored values, in amperes.

    The file holds, at one operating point, Q - QB and the current of the cell that stores 1,
    the same for the cell that stores 0, and the cell supply. A cell that is not in the state
    its row names is an error, because its current would belong to the other state.
    """
    table = read_wrdata(path)
    if table.shape != (1, 10):
        raise ThoramError(f"{path}: expected one operating point of 5 vectors, "
                          f"found {table.shape[0]} rows of {table.shape[1] // 2}")
    lead_one, current_one, lead_zero, current_zero, supply = table[0, 1::2]
    if not supply > 0:
        raise ThoramError(f"{path}: cell supply {supply} V is not positive")
    if lead_one < supply / 2 or -lead_zero < supply / 2:
        raise ThoramError(f"{path}: the cells do not hold 1 and 0 (Q - QB is {lead_one:.3f} V "
                          f"and {lead_zero:.3f} V at a supply of {supply:.3f} V)")
    if current_one < 0 or current_zero < 0:
        raise ThoramError(f"{path}: a cell returns current to its supplies "
                          f"({current_one:.3e} A, {current_zero:.3e} A)")
    return float(max(current_one, current_zero))
