"""Least cell ratio and greatest pull-up ratio from inequalities (2) and (3) of the fits."""
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError
from thoram.kit import CORNERS

SUPPLIES = (1.656, 1.8, 1.944)
WORDLINE = 1.8
BITLINE_WRITE = 0.3
BISECTIONS = 200
DEFAULT_TARGETS = Path("design/bound_targets.toml")


@dataclass(frozen=True)
class Targets:
    """The targets of (2) and (3). read_node is the "0" node in a read as a fraction of the
    pull-down's Vt. write_gate is the pull-up's gate (the other node) in a write, as a
    fraction of Vm, at the moment the "1" node is pulled to Vm."""
    read_node: float
    write_gate: float


# the inequalities as printed: the "0" node at Vt, the pull-up's gate at 0 V
PRINTED = Targets(read_node=1.0, write_gate=0.0)


@dataclass(frozen=True)
class Bound:
    corner: str
    vddc: float
    vt_n: float
    vt_p: float
    switching_point: float | None
    cell_ratio_min: float
    pullup_ratio_max: float | None     # None where the write bound could not be worked out
    note: str = ""


@dataclass(frozen=True)
class Worst:
    cell_ratio_min: float
    cell_ratio_at: Bound
    pullup_ratio_max: float | None
    pullup_ratio_at: Bound


def _where(corner, vddc):
    return f"{corner}, VDDC {vddc:g} V"


def _inside_fit(value, device, what):
    if not device.vds_low - 1e-9 <= value <= device.vds_high + 1e-9:
        raise ThoramError(f"{what} puts Vds = {value:.3f} V outside the linear fit "
                          f"({device.vds_low:g} to {device.vds_high:g} V)")


def cell_ratio_min(pd, pg, vddc, targets=PRINTED, wordline=WORDLINE):
    """Least (Wpd/Lpd)/(Wpg/Lpg) from (2), the "0" node at its target."""
    node = targets.read_node * pd.vt
    _inside_fit(node, pd, f"read: the target of {targets.read_node:g} Vt")
    pull_down = pd.klin * (vddc - pd.vt - node / 2) * node
    overdrive = wordline - node - pg.vt
    if pull_down <= 0:
        raise ThoramError(f"read: the pull-down has no linear current at VDDC {vddc:g} V "
                          f"with Vt {pd.vt:.3f} V")
    if overdrive <= 0:
        raise ThoramError(f"read: the pass gate is off at the read target "
                          f"(WL {wordline:g} V, node {node:.3f} V, Vt {pg.vt:.3f} V)")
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


def pullup_ratio_max(pg, pu, switching, vddc, targets=PRINTED, wordline=WORDLINE,
                     bitline=BITLINE_WRITE):
    """Greatest (Wpu/Lpu)/(Wpg/Lpg) from (3), the "1" node pulled to the switching point.

    The pull-up's overdrive is taken as a magnitude, VDDC - Vgate - |Vt p|, with its gate
    at the write target.
    """
    node = switching - bitline
    if node <= 0:
        raise ThoramError(f"write: switching point {switching:.3f} V is not above the "
                          f"bitline at {bitline:g} V")
    _inside_fit(node, pg, "write: the pass gate at Vm - bitline")
    pass_gate = pg.klin * (wordline - bitline - pg.vt - node / 2) * node
    if pass_gate <= 0:
        raise ThoramError(f"write: the pass gate has no linear current with the bitline "
                          f"at {bitline:g} V and Vt {pg.vt:.3f} V")
    overdrive = vddc - targets.write_gate * switching - pu.vt
    if overdrive <= 0:
        raise ThoramError(f"write: the pull-up is off at VDDC {vddc:g} V with its gate at "
                          f"{targets.write_gate:g} Vm")
    return pass_gate / (pu.ksat / 2 * overdrive ** pu.alpha)


def table(fits, sizes, targets=PRINTED, strict=True):
    """A Bound for every corner and cell supply. Unless strict, a write bound that leaves its
    fits is kept as None with the reason, so the read bound can still judge a cell."""
    if fits.kit != sizes.kit:
        raise ThoramError(f"the fits are of kit {fits.kit!r} and the sizes of {sizes.kit!r}")
    rows = []
    for corner in CORNERS:
        pd, pg, pu = fits[corner, "pd"], fits[corner, "pg"], fits[corner, "pu"]
        for vddc in SUPPLIES:
            try:
                read = cell_ratio_min(pd, pg, vddc, targets)
            except ThoramError as error:
                raise ThoramError(f"{_where(corner, vddc)}: {error}") from None
            try:
                switching = switching_point(pd, pu, sizes, vddc)
                row = Bound(corner, vddc, pd.vt, pu.vt, switching, read,
                            pullup_ratio_max(pg, pu, switching, vddc, targets))
            except ThoramError as error:
                if strict:
                    raise ThoramError(f"{_where(corner, vddc)}: {error}") from None
                row = Bound(corner, vddc, pd.vt, pu.vt, None, read, None,
                            f"{_where(corner, vddc)}: {error}")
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
            if value is row.pullup_ratio_max and value is None:
                continue
            if not value > 0:
                raise ThoramError(f"{_where(row.corner, row.vddc)}: bound {value!r} "
                                  f"is not a positive number")
    read = min(rows, key=lambda row: (-row.cell_ratio_min, row.corner, row.vddc))
    # a write bound that could not be worked out anywhere leaves the greatest PR undecided
    missing = [row for row in rows if row.pullup_ratio_max is None]
    if missing:
        return Worst(read.cell_ratio_min, read, None, missing[0])
    write = min(rows, key=lambda row: (row.pullup_ratio_max, row.corner, row.vddc))
    return Worst(read.cell_ratio_min, read, write.pullup_ratio_max, write)


# targets file

TARGET_KEYS = {"read_node": (0.05, 1.0), "write_gate": (0.0, 0.95)}


def parse_targets(text, source="bound targets"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ThoramError(f"{source}: not a readable TOML file ({error})") from None
    unknown = set(data) - set(TARGET_KEYS) - {"read", "write"}
    if unknown:
        raise ThoramError(f"{source}: unknown keys {sorted(unknown)}")
    values = {}
    for key, (least, greatest) in TARGET_KEYS.items():
        if key not in data:
            raise ThoramError(f"{source}: no key '{key}'")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ThoramError(f"{source}: {key} = {value!r} is not a number")
        if not least <= value <= greatest:
            raise ThoramError(f"{source}: {key} = {value!r} is outside {least:g} to {greatest:g}")
        values[key] = float(value)
    return Targets(**values)


def load_targets(path=DEFAULT_TARGETS):
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"bound targets {path} not found, run `thoram calibrate` to write them")
    return parse_targets(path.read_text(), str(path))
