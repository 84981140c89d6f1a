"""Bitline development of the population's instances on a 32-cell column, I (t - t0) / C."""
from dataclasses import dataclass

import numpy as np

from thoram import ThoramError, electrical

CELLS = 32
CORNER = "tt"
SPLIT_MV = 100


@dataclass(frozen=True)
class Capacitance:
    side: str
    per_cell_ff: float
    periphery_ff: float
    cells: int

    @property
    def total_ff(self):
        return self.cells * self.per_cell_ff + self.periphery_ff


def column_capacitance(path=electrical.OUT, corner=CORNER, cells=CELLS):
    """The bitline of a column of cells, from the datasheet's simulated figures. The larger of
    BL and BLB is taken, because the population keeps the weaker state's current and not the
    side it came from."""
    if cells < 1:
        raise ThoramError(f"a column of {cells} cells")
    figures = electrical.load(path).figures
    sides = []
    for side in ("bl", "blb"):
        try:
            sides.append(Capacitance(side, figures[corner, f"{side}_cell"],
                                     figures[corner, f"{side}_periphery"], cells))
        except KeyError:
            raise ThoramError(f"{path}: no {side} capacitance at {corner}") from None
    return max(sides, key=lambda found: (found.total_ff, found.side))


def development_mv(current_ua, time_ps, t0_ps, capacitance_ff):
    """uA times ps over fF is mV. Before t0 the bitline has not moved."""
    if capacitance_ff <= 0:
        raise ThoramError(f"bitline capacitance {capacitance_ff} fF is not positive")
    current = np.asarray(current_ua, dtype=float)
    return current * np.maximum(np.asarray(time_ps, dtype=float) - t0_ps, 0.0) / capacitance_ff


def time_to_mv(current_ua, split_mv, t0_ps, capacitance_ff):
    """Time after the wordline's 50 % point at which the bitline has moved split_mv."""
    if capacitance_ff <= 0:
        raise ThoramError(f"bitline capacitance {capacitance_ff} fF is not positive")
    current = np.asarray(current_ua, dtype=float)
    if np.any(current <= 0):
        raise ThoramError("a read current of zero or less never develops the bitline")
    return t0_ps + split_mv * capacitance_ff / current


# the driven wordline edge

def crossing(time, values, level, falling):
    """First time the values pass level, interpolated; None when they never do."""
    above = values > level
    changes = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    if not len(changes):
        return None
    step = changes[0]
    fraction = (values[step] - level) / (values[step] - values[step + 1])
    return time[step] + fraction * (time[step + 1] - time[step])


def edge_time(wordline, current_ua, time_ps, waveform, capacitance_ff, split_mv=SPLIT_MV,
              vdd=1.8):
    """ps from the waveform's 50 % point until the charge of the current along it reaches
    C x split, with the current a function of the wordline voltage (uA x ps = aC = fF x mV)."""
    along = np.interp(waveform, wordline, current_ua)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (along[1:] + along[:-1]) * np.diff(time_ps))])
    target = capacitance_ff * split_mv
    reached = np.nonzero(charge >= target)[0]
    if not len(reached):
        raise ThoramError(f"the current along the wordline never delivers {target:g} aC by "
                          f"{time_ps[-1]:.0f} ps")
    step = reached[0]
    fraction = (target - charge[step - 1]) / (charge[step] - charge[step - 1])
    end = time_ps[step - 1] + fraction * (time_ps[step] - time_ps[step - 1])
    rise = crossing(time_ps, waveform, vdd / 2, falling=False)
    if rise is None:
        raise ThoramError("the wordline waveform never passes its 50 % point")
    return end - rise


@dataclass(frozen=True)
class Edge:
    """The nominal instance's wordline waveform through the column's driver, the column's C,
    and at each supply the offset that makes the nominal instance's edge time equal its
    transient. An instance's time to split is its own edge time plus that offset."""
    time_ps: np.ndarray
    wordline_v: np.ndarray
    capacitance_ff: float
    offsets_ps: dict
    split_mv: float = SPLIT_MV

    def time_to_split(self, vddc, wordline, current_ua):
        if vddc not in self.offsets_ps:
            raise ThoramError(f"no edge offset at VDDC {vddc} V")
        return edge_time(wordline, current_ua, self.time_ps, self.wordline_v,
                         self.capacitance_ff, self.split_mv) + self.offsets_ps[vddc]
