"""Per-group supply assignment on an array drawn from the population, and its bitline energy
C Vbl Vdd against a fixed supply."""
from dataclasses import dataclass, field

import numpy as np

from thoram import ThoramError
from thoram.study import population

COLUMNS = 256
CELLS = 32
GROUPS = (32, 16, 8)
ARRAY_SEED = 20261224
PRECHARGE_V = population.VDD
TOP = population.LEVELS[-1]
KINDS = ("development", "read", "write")

# the paper's figures, Section IV and Table I
PAPER_MISSES = (13, 10000)
PAPER_EXCESS_MV = 110
PAPER_EXCESS_ENERGY = 0.45
PAPER_ENERGY_FJ = {"four levels": (1480, 1422, 1373), "unbounded": (1412, 1356, 1294),
                   "fixed": (1758, 1758, 1758)}
PAPER_SAVING_OVER_CONFIG = (0.188, 0.236, 0.280)
PAPER_SAVING_OVER_FIXED = (0.158, 0.191, 0.219)


@dataclass
class Cells:
    """What the assignment needs of each instance: its development at the sense time at
    every grid point, and its margins where they are measured."""
    sense_ps: float
    supplies: np.ndarray                # V, the grid up to the top level
    development: np.ndarray             # mV, instance by supply; NaN where it flips
    passes: dict = field(default_factory=dict)   # kind: instance by supply, bool

    def passing(self):
        return self.passes["development"] & self.passes["read"] & self.passes["write"]


def cells(loaded, sense_ps):
    supplies = population.grid()[population.grid() <= TOP + 1e-9]
    development = np.empty((len(loaded.instance), len(supplies)))
    snm = np.empty_like(development)
    trip = np.empty_like(development)
    for column, vddc in enumerate(supplies):
        development[:, column] = loaded.development_mv(vddc, sense_ps)
        snm[:, column], trip[:, column] = loaded.margins(vddc)
    # at the sense time itself the time to the split decides, so the weakest instance at the
    # top level passes exactly
    reached = np.stack([loaded.time_to_split(vddc) <= sense_ps for vddc in supplies], axis=1)
    return Cells(sense_ps, supplies, development,
                 {"development": reached, "read": snm > 0, "write": trip > 0})


def draw_array(count, seed=ARRAY_SEED, columns=COLUMNS, cells_per_column=CELLS):
    """Instance indices of each column's cells, drawn uniformly with replacement."""
    if count < 1:
        raise ThoramError("an empty population")
    return np.random.default_rng(seed).integers(0, count, size=(columns, cells_per_column))


def sense_time(loaded):
    return loaded.sense_time(TOP)


# assignment

def level_columns(found):
    return [int(np.argmin(np.abs(found.supplies - level))) for level in population.LEVELS]


def group_passes(found, array, size):
    """groups by supply, bool: every cell of the group passes there. Groups are size
    consecutive cells of a column, numbered column by column."""
    if array.shape[1] % size:
        raise ThoramError(f"a column of {array.shape[1]} cells does not split into groups of {size}")
    passing = found.passing()[array]                     # column, cell, supply
    grouped = passing.reshape(array.shape[0], array.shape[1] // size, size, -1)
    return grouped.all(axis=2).reshape(-1, passing.shape[-1])


def paper(passes, levels):
    """Section III.D: every group at the highest level, a group that fails there is failed;
    then the rest at the lowest level, then the next levels in turn. Returns the supply column
    of each group, -1 for a failed one."""
    top = levels[-1]
    chosen = np.where(passes[:, top], top, -1)
    left = passes[:, top].copy()
    for level in levels[:-1]:
        taken = left & passes[:, level]
        chosen[taken] = level
        left &= ~taken
    return chosen


def lowest(passes, levels):
    """Every group at the lowest level it passes, -1 where it passes none."""
    chosen = np.full(len(passes), -1)
    for level in levels[::-1]:
        chosen[passes[:, level]] = level
    return chosen


def unbounded(passes):
    """Every group at the least grid point at which it passes, -1 where it passes none."""
    anywhere = passes.any(axis=1)
    return np.where(anywhere, np.argmax(passes, axis=1), -1)


def fixed(passes, levels):
    top = levels[-1]
    return np.where(passes[:, top], top, -1)


# energy

def column_energy_fj(found, array, size, chosen, capacitance_ff, precharge_v=PRECHARGE_V):
    """C Vbl Vdd of every column, with Vbl the mean development of its cells at the sense
    time, each at its group's supply. A failed group is counted at the top level, where a
    fixed design would run it. fF x V x V is fJ."""
    top = level_columns(found)[-1]
    supply = np.where(chosen < 0, top, chosen)
    per_cell = np.repeat(supply.reshape(array.shape[0], -1), size, axis=1)
    development = found.development[array, per_cell]
    if np.any(~np.isfinite(development)):
        development = np.where(np.isfinite(development), development, 0.0)
    return capacitance_ff * development.mean(axis=1) / 1000 * precharge_v


@dataclass
class Design:
    name: str
    size: int
    chosen: np.ndarray          # supply column of each group, -1 failed
    energy_fj: np.ndarray       # each column

    @property
    def failed(self):
        return int(np.sum(self.chosen < 0))

    @property
    def total_fj(self):
        return float(self.energy_fj.sum())


DESIGNS = ("four levels", "lowest passing", "unbounded", "fixed")


def designs(found, array, capacitance_ff):
    levels = level_columns(found)
    made = {}
    for size in GROUPS:
        passes = group_passes(found, array, size)
        for name, chosen in (("four levels", paper(passes, levels)),
                             ("lowest passing", lowest(passes, levels)),
                             ("unbounded", unbounded(passes)),
                             ("fixed", fixed(passes, levels))):
            made[name, size] = Design(name, size, chosen,
                                      column_energy_fj(found, array, size, chosen, capacitance_ff))
    return made


def savings(config_fj, fixed_fj):
    """(E_fixed / E_config - 1, the paper's base, and 1 - E_config / E_fixed)."""
    if config_fj <= 0 or fixed_fj <= 0:
        raise ThoramError(f"energies {config_fj} and {fixed_fj} fJ must be positive")
    return fixed_fj / config_fj - 1, 1 - config_fj / fixed_fj


def failures(found, array, size):
    """Groups that fail each kind at each level: {(level, kind): count}, and 'any'."""
    table = {}
    for level, column in zip(population.LEVELS, level_columns(found)):
        failing_any = np.zeros(array.size // size, bool)
        for kind in KINDS:
            passing = found.passes[kind][array, column]
            fails = ~passing.reshape(array.shape[0], -1, size).all(axis=2).reshape(-1)
            table[level, kind] = int(fails.sum())
            failing_any |= fails
        table[level, "any"] = int(failing_any.sum())
    return table


# the whole study on one population

@dataclass
class Study:
    sense_ps: float
    misses_at_nominal: int
    instances: int
    mean_development_mv: float
    split_mv: float
    capacitance_ff: float
    array: np.ndarray
    cells: Cells
    designs: dict
    failures: dict
    mean_current_ua: dict

    @property
    def excess_mv(self):
        return self.mean_development_mv - self.split_mv

    @property
    def excess_energy(self):
        return self.mean_development_mv / self.split_mv - 1


def study(loaded, seed=ARRAY_SEED):
    sense = sense_time(loaded)
    nominal = 1.8
    reached = loaded.time_to_split(nominal) <= sense
    development = loaded.development_mv(nominal, sense)
    if np.all(np.isnan(development)):
        raise ThoramError("no instance of the population reads")
    found = cells(loaded, sense)
    array = draw_array(len(loaded.instance), seed)
    return Study(sense, int(np.sum(~reached)), len(loaded.instance),
                 float(np.nanmean(development)), loaded.split_mv, loaded.capacitance_ff, array,
                 found, designs(found, array, loaded.capacitance_ff),
                 {size: failures(found, array, size) for size in GROUPS},
                 {level: float(np.nanmean(loaded.current_at(level))) for level in population.LEVELS})


def figures(result):
    """The study's figures as name = value lines, which CI holds to the committed ones."""
    lines = [f"sense_ps = {result.sense_ps:.4f}",
             f"misses_at_1.800 = {result.misses_at_nominal}",
             f"mean_development_mv_at_1.800 = {result.mean_development_mv:.4f}"]
    for (name, size), design in sorted(result.designs.items(), key=lambda item: (item[0][1], item[0][0])):
        key = name.replace(" ", "_")
        lines += [f"energy_fj.{key}.{size} = {design.total_fj:.4f}",
                  f"failed.{key}.{size} = {design.failed}"]
        counts = np.bincount(design.chosen[design.chosen >= 0], minlength=len(result.cells.supplies))
        at = [f"{result.cells.supplies[column]:.3f}:{counts[column]}"
              for column in np.nonzero(counts)[0]]
        lines.append(f"supplies.{key}.{size} = {' '.join(at) if at else 'none'}")
    for size, table in result.failures.items():
        for (level, kind), count in table.items():
            lines.append(f"failing.{size}.{level:.3f}.{kind} = {count}")
    return "\n".join(lines) + "\n"


# the column bench's time to the split

def scaled_split_ps(nominal_ps, capacitance_ff, column_capacitance_ff):
    """The nominal instance's time to the split on one bitline, scaled to another bitline by
    the ratio of the capacitances. It scales the wordline edge too, which does not scale."""
    if capacitance_ff <= 0 or column_capacitance_ff <= 0:
        raise ThoramError(f"capacitances {capacitance_ff} and {column_capacitance_ff} fF must be "
                          f"positive")
    return nominal_ps * column_capacitance_ff / capacitance_ff
