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


def read_wrdata(path):
    """Rows of a wrdata file as a float array, x y pairs for each vector written."""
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
    for number, line in enumerate(text.rstrip().split("\n"), 1):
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
    # Allow two steps of slack, because the free node of the other sweep can sit a few
    # microvolts outside the rails while a file cut short by rows misses the ends entirely.
    slack = 2 * np.max(np.diff(forced))
    low, high = np.min(other_response), np.max(other_response)
    if forced[0] > low + slack or forced[-1] < high - slack:
        raise ThoramError(f"{name}: sweep covers {forced[0]:.4f} V to {forced[-1]:.4f} V, "
                          f"but the other curve spans {low:.4f} V to {high:.4f} V")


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
    curves do not enclose gives a negative margin.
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
    # diagonal Q = QB. A lobe that is missing then gets the closest approach of the
    # curves on its side, which is negative (zero for an exactly symmetric cell).
    if not (u[0] < 0 < u[-1]):
        raise ThoramError("the two curves do not straddle the diagonal Q = QB")
    return Lobes(q_low=float(np.max(gap[u <= 0])) / math.sqrt(2),
                 q_high=float(np.max(-gap[u >= 0])) / math.sqrt(2))


def snm(q_forced, qb_response, qb_forced, q_response):
    """Static noise margin in volts, the smaller lobe."""
    return min(lobes(q_forced, qb_response, qb_forced, q_response))


def lobes_from_files(forced_q_path, forced_qb_path):
    q_forced, qb_response = read_curve(forced_q_path)
    qb_forced, q_response = read_curve(forced_qb_path)
    return lobes(q_forced, qb_response, qb_forced, q_response)


def snm_from_files(forced_q_path, forced_qb_path):
    return min(lobes_from_files(forced_q_path, forced_qb_path))
