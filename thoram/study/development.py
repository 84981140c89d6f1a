"""Bitline development of the population's instances on a 32-cell column, I (t - t0) / C."""
from dataclasses import dataclass

import numpy as np

from thoram import ThoramError, electrical

CELLS = 32
CORNER = "tt"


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
    return current * max(time_ps - t0_ps, 0.0) / capacitance_ff


def time_to_mv(current_ua, split_mv, t0_ps, capacitance_ff):
    """Time after the wordline's 50 % point at which the bitline has moved split_mv."""
    if capacitance_ff <= 0:
        raise ThoramError(f"bitline capacitance {capacitance_ff} fF is not positive")
    current = np.asarray(current_ua, dtype=float)
    if np.any(current <= 0):
        raise ThoramError("a read current of zero or less never develops the bitline")
    return t0_ps + split_mv * capacitance_ff / current
