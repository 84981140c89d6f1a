"""Least cell ratio and greatest pull-up ratio from inequalities (2) and (3) of the fits."""
from dataclasses import dataclass

from thoram import ThoramError
from thoram.kit import CORNERS

SUPPLIES = (1.656, 1.8, 1.944)
WORDLINE = 1.8
BITLINE_WRITE = 0.3
BISECTIONS = 200


@dataclass(frozen=True)
class Bound:
    corner: str
    vddc: float
    vt_n: float
    vt_p: float
    switching_point: float
    cell_ratio_min: float
    pullup_ratio_max: float


@dataclass(frozen=True)
class Worst:
    cell_ratio_min: float
    cell_ratio_at: Bound
    pullup_ratio_max: float
    pullup_ratio_at: Bound


def _where(corner, vddc):
    return f"{corner}, VDDC {vddc:g} V"


def cell_ratio_min(pd, pg, vddc, wordline=WORDLINE):
    """Least (Wpd/Lpd)/(Wpg/Lpg) from (2) with the "0" node at the pull-down's Vt."""
    vt = pd.vt
    node = vt
    pull_down = pd.klin * (vddc - vt - node / 2) * node
    overdrive = wordline - node - vt
    if pull_down <= 0:
        raise ThoramError(f"read: the pull-down has no linear current at VDDC {vddc:g} V "
                          f"with Vt {vt:.3f} V")
    if overdrive <= 0:
        raise ThoramError(f"read: the pass gate is off at the read target "
                          f"(WL {wordline:g} V, node {node:.3f} V, Vt {vt:.3f} V)")
    return pg.ksat / 2 * overdrive ** pg.alpha / pull_down


def switching_point(pd, pu, sizes, vddc):
    """Input voltage at which the inverter's pull-down and pull-up currents are equal."""
    low, high = pd.vt, vddc - pu.vt
    if low >= high:
        raise ThoramError(f"no switching point at VDDC {vddc:g} V: Vt n {pd.vt:.3f} V and "
                          f"|Vt p| {pu.vt:.3f} V leave no span")

    def excess(vin):
        down = pd.ksat / 2 * (sizes.pd.w / sizes.pd.l) * (vin - pd.vt) ** pd.alpha
        up = pu.ksat / 2 * (sizes.pu.w / sizes.pu.l) * (vddc - vin - pu.vt) ** pu.alpha
        return down - up

    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def pullup_ratio_max(pg, pu, switching, vddc, wordline=WORDLINE, bitline=BITLINE_WRITE):
    """Greatest (Wpu/Lpu)/(Wpg/Lpg) from (3), the "1" node pulled to the switching point.

    The pull-up's overdrive is taken as a magnitude, VDDC - |Vt p|.
    """
    node = switching - bitline
    if node <= 0:
        raise ThoramError(f"write: switching point {switching:.3f} V is not above the "
                          f"bitline at {bitline:g} V")
    pass_gate = pg.klin * (wordline - bitline - pg.vt - node / 2) * node
    if pass_gate <= 0:
        raise ThoramError(f"write: the pass gate has no linear current with the bitline "
                          f"at {bitline:g} V and Vt {pg.vt:.3f} V")
    overdrive = vddc - pu.vt
    if overdrive <= 0:
        raise ThoramError(f"write: the pull-up is off at VDDC {vddc:g} V")
    return pass_gate / (pu.ksat / 2 * overdrive ** pu.alpha)


def table(fits, sizes):
    """A Bound for every corner and cell supply."""
    if fits.kit != sizes.kit:
        raise ThoramError(f"the fits are of kit {fits.kit!r} and the sizes of {sizes.kit!r}")
    rows = []
    for corner in CORNERS:
        pd, pg, pu = fits[corner, "pd"], fits[corner, "pg"], fits[corner, "pu"]
        for vddc in SUPPLIES:
            try:
                switching = switching_point(pd, pu, sizes, vddc)
                row = Bound(corner, vddc, pd.vt, pu.vt, switching,
                            cell_ratio_min(pd, pg, vddc),
                            pullup_ratio_max(pg, pu, switching, vddc))
            except ThoramError as error:
                raise ThoramError(f"{_where(corner, vddc)}: {error}") from None
            rows.append(row)
    return rows


def worst(rows):
    """The largest least CR and the smallest greatest PR, whatever the order of rows.

    Ties go to the lower corner name and then the lower supply.
    """
    rows = list(rows)
    if not rows:
        raise ThoramError("no bounds to take the worst of")
    for row in rows:
        for value in (row.cell_ratio_min, row.pullup_ratio_max):
            if not value > 0:
                raise ThoramError(f"{_where(row.corner, row.vddc)}: bound {value!r} "
                                  f"is not a positive number")
    read = min(rows, key=lambda row: (-row.cell_ratio_min, row.corner, row.vddc))
    write = min(rows, key=lambda row: (row.pullup_ratio_max, row.corner, row.vddc))
    return Worst(read.cell_ratio_min, read, write.pullup_ratio_max, write)
