"""thoram study check: the population's time to the split against transients of the same
instances, each read onto a bitline of the 32-cell column's capacitance through the column
bench's wordline driver, and the edge calibration that the population takes from the nominal
instance."""
import concurrent.futures
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thoram import ThoramError, column, sizes
from thoram.study import development, population

SPLIT_MV = development.SPLIT_MV
TOLERANCE = 0.05
START_PS, EDGE_PS, STOP_PS = 200, 100, 1500
STEP_PS = 1
SUPPLIES = (1.656, 1.8, 1.944)
CHECK_INSTANCES = 100


def deck_text(model_path, netlist, count, seed, state, vddc, capacitance_ff):
    """The cells come first and in the population's order, so the seed gives every cell the
    draw it had there; the drivers follow."""
    high = state == "q1"
    lines = [f"* thoram study check, {count} instances, seed {seed}, stored {state}, VDDC {vddc} V",
             f".include {model_path}", f".include {Path(netlist).resolve()}",
             f".option seed={seed}", ".temp 27", ".option reltol=1e-4",
             f"Vvdd vdd 0 {population.VDD}", f"Vvddc vddc 0 {vddc}"]
    lines += [f"X{index} bl{index} blb{index} wl{index} vddc 0 thoram_bitcell"
              for index in range(count)]
    lines += [f"Vfq force_q 0 {population.REFERENCE_Q}", f"Vfqb force_qb 0 {population.REFERENCE_QB}"]
    initial = []
    for index in range(count):
        lines += [f"Vq{index} fq{index} x{index}.q 0", f"Rfq{index} force_q fq{index} 1m",
                  f"Rfqb{index} force_qb x{index}.qb 1m",f"Cbl{index} bl{index} 0 {capacitance_ff:.6g}f",
                  f"Cblb{index} blb{index} 0 {capacitance_ff:.6g}f",
                  *column._driver(f"wl{index}", column.WORDLINE_DRIVER),
                  f"CWL{index} wl{index} 0 {(column.ROW - 1) * column.WORDLINE_CELL_FF:g}f",
                  f"Vin{index} wl{index}_in 0 pwl(0 0 {START_PS}p 0 {START_PS + EDGE_PS}p "
                  f"{population.VDD})"]
        initial.append(f"v(bl{index})={population.VDD} v(blb{index})={population.VDD} "
                       f"v(x{index}.q)={vddc if high else 0} v(x{index}.qb)={0 if high else vddc}")
    lines += [".ic " + " ".join(initial[start:start + 8]) for start in range(0, count, 8)]
    control = [".control", "set filetype=binary", "op",
               *population._writes("reference", [f"i(vq{index})" for index in range(count)]),
               *[f"alter rf{node}{index} = 1T" for index in range(count) for node in ("q", "qb")],
               f"tran {STEP_PS}p {STOP_PS}p 0 {STEP_PS}p",
               *population._writes("read", [vector for index in range(count) for vector in (
                   f"v(wl{index})", f"v(bl{index})", f"v(blb{index})")]),
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def split_times(folder, count, state):
    """ps from the wordline's 50 % rise to SPLIT_MV on the bitline that the state discharges."""
    names, table = population.read_parts(folder, "read")
    time = table[:, 0]
    side = "bl" if state == "q0" else "blb"
    found = []
    for index in range(count):
        columns = population._columns(Path(folder) / "read", names,
                                      [f"v(wl{index})", f"v({side}{index})"])
        rise = development.crossing(time, table[:, columns[0]], population.VDD / 2, falling=False)
        split = development.crossing(time, table[:, columns[1]], population.VDD - SPLIT_MV / 1000, falling=True)
        if rise is None or split is None:
            raise ThoramError(f"{folder}: instance {index} never reaches {SPLIT_MV} mV of split "
                              f"by {STOP_PS} ps")
        found.append((split - rise) * 1e12)
    return np.array(found)


def _run(model_path, netlist, count, seed, state, vddc, capacitance_ff, folder):
    # the transient's start from .ic may need an aid once; the bitlines start where .ic puts them
    folder = population.run_ngspice(folder, deck_text(model_path, netlist, count, seed, state, vddc,
                                                      capacitance_ff), refuse_stepping=False)
    names, table = population.read_parts(folder, "reference")
    reference = table[0, 1:] * 1e6
    times = split_times(folder, count, state)
    for path in folder.glob("*.raw"):
        path.unlink()
    return reference, times


def slower(model_path, netlist, count, seed, vddc, capacitance_ff, folder, pool):
    """(reference, the slower state's time to split) of each instance."""
    runs = [pool.submit(_run, model_path, netlist, count, seed, state, vddc, capacitance_ff,
                        Path(folder) / state) for state in population.STATES]
    (first, first_times), (second, second_times) = [run.result() for run in runs]
    return first, np.maximum(first_times, second_times)


def fit_t0(nominal_time_ps, nominal_current_ua, capacitance_ff):
    """The one edge offset that makes the nominal instance's prediction exact."""
    return nominal_time_ps - SPLIT_MV * capacitance_ff / nominal_current_ua


@dataclass
class Agreement:
    vddc: float
    t0_ps: float
    predicted: np.ndarray
    simulated: np.ndarray

    @property
    def error(self):
        return (self.predicted - self.simulated) / self.simulated

    @property
    def worst(self):
        index = int(np.argmax(np.abs(self.error)))
        return index, float(self.error[index])


def nominal_t0(netlist, cell, capacitance_ff, folder, pool, vddc=1.8):
    """t0 from the nominal instance (mismatch off): its transient time to split at vddc less
    SPLIT_MV C / I, with I its DC read current of the population's sweep."""
    nominal = population.mismatch_models(cell, mismatch=False)
    runs = [pool.submit(population._run_state, nominal, netlist, 1, 1, state,
                        Path(folder) / f"dc_{state}") for state in population.STATES]
    deck = population.combine(0, 1, [run.result() for run in runs])
    current = float(deck.current[0, population.grid_index(vddc)])
    _, times = slower(nominal, netlist, 1, 1, vddc, capacitance_ff, Path(folder) / "tran", pool)
    return fit_t0(float(times[0]), current, capacitance_ff), float(times[0]), current


def agree(loaded, netlist, cell, t0_ps, count, vddc, folder, pool):
    """Transients of the first count instances of the population against their time to the
    split as the population predicts it, and against one t0 for every instance."""
    decks = sorted(set(loaded.deck[:count].tolist()))
    mismatch = population.mismatch_models(cell)
    capacitance = loaded.capacitance_ff
    simulated = []
    for deck in decks:
        rows = np.nonzero(loaded.deck == deck)[0]
        seed = int(loaded.seed[rows[0]])
        reference, times = slower(mismatch, netlist, len(rows), seed, vddc, capacitance,
                                  Path(folder) / f"deck{deck}_{vddc:.3f}", pool)
        moved = np.abs(reference / loaded.reference[rows] - 1)
        if np.any(moved > 1e-3):
            raise ThoramError(f"deck {deck} (seed {seed}): the check deck's reference figures differ "
                              f"from the population's by up to {moved.max():.2%}, so it did not "
                              f"draw the same instances")
        simulated += list(times)
    simulated = np.array(simulated)[:count]
    current = loaded.current_at(vddc)[:count]
    single = development.time_to_mv(current, loaded.split_mv, t0_ps, capacitance)
    return (Agreement(vddc, t0_ps, loaded.time_to_split(vddc)[:count], simulated),
            Agreement(vddc, t0_ps, single, simulated))


def nominal_waveform(netlist, cell, capacitance_ff, folder, vddc=1.8):
    """(time in ps, the nominal instance's wordline in V) of its check transient in state q0."""
    nominal = population.mismatch_models(cell, mismatch=False)
    folder = population.run_ngspice(folder, deck_text(nominal, netlist, 1, 1, "q0", vddc,
                                                      capacitance_ff), refuse_stepping=False)
    names, table = population.read_parts(folder, "read")
    (column,) = population._columns(folder / "read", names, ["v(wl0)"])
    return table[:, 0] * 1e12, table[:, column]


def calibrate_edge(netlist, cell, capacitance_ff, folder, pool):
    """The nominal instance's wordline waveform and, at each supply of the population, the
    offset between its transient time to the split and its edge time."""
    nominal = population.mismatch_models(cell, mismatch=False)
    folder = Path(folder)
    time_ps, wordline_v = nominal_waveform(netlist, cell, capacitance_ff, folder / "waveform")
    bare = development.Edge(time_ps, wordline_v, capacitance_ff,
                            {vddc: 0.0 for vddc in population.SUPPLIES}, SPLIT_MV)
    sweeps = [pool.submit(population._run_state, nominal, netlist, 1, 1, state,
                          folder / f"dc_{state}", bare) for state in population.STATES]
    # each transient goes to the pool itself: a task that waits on tasks behind it in the
    # same pool would hold a worker for ever
    transients = {(vddc, state): pool.submit(_run, nominal, netlist, 1, 1, state, vddc,
                                             capacitance_ff, folder / f"tran_{vddc:.3f}" / state)
                  for vddc in population.SUPPLIES for state in population.STATES}
    runs = [sweep.result() for sweep in sweeps]
    offsets = {}
    for column, vddc in enumerate(population.SUPPLIES):
        edge = max(float(run.split[0, column]) for run in runs)
        simulated = max(float(transients[vddc, state].result()[1][0])
                        for state in population.STATES)
        offsets[vddc] = simulated - edge
    return development.Edge(time_ps, wordline_v, capacitance_ff, offsets, SPLIT_MV)


def run(args):
    loaded = population.load(args.population)
    cell = sizes.load(args.sizes)
    netlist = Path(args.netlist)
    supplies = [float(value) for value in args.supplies.split(",")]
    for vddc in supplies:
        population.grid_index(vddc)
    if not 1 <= args.instances <= len(loaded.instance):
        raise ThoramError(f"--instances {args.instances}: the population holds "
                          f"{len(loaded.instance)}")
    capacitance = loaded.capacitance_ff
    out = Path(args.out)
    lines = ["vddc,instance,simulated_ps,single_t0_ps,single_t0_error,predicted_ps,error"]
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        t0, nominal_time, nominal_current = nominal_t0(netlist, cell, capacitance, out / "nominal",
                                                       pool)
        print(f"nominal instance: {nominal_time:.2f} ps to {SPLIT_MV} mV with "
              f"{nominal_current:.2f} uA on {capacitance:.3f} fF; one t0 = {t0:.2f} ps")
        for vddc in supplies:
            own, single = agree(loaded, netlist, cell, t0, args.instances, vddc, out, pool)
            outside = int(np.sum(np.abs(own.error) > TOLERANCE))
            failed += outside
            print(f"VDDC {vddc:.3f} V, {len(own.error)} instances: one t0 worst "
                  f"{single.worst[1]:+.2%} ({int(np.sum(np.abs(single.error) > TOLERANCE))} outside "
                  f"{TOLERANCE:.0%}); the population's own edge worst {own.worst[1]:+.2%} "
                  f"({outside} outside)")
            lines += [f"{vddc:.3f},{index},{simulated:.3f},{one:.3f},{one_error:.5f},"
                      f"{predicted:.3f},{error:.5f}"
                      for index, (simulated, one, one_error, predicted, error) in enumerate(zip(
                          own.simulated, single.predicted, single.error, own.predicted, own.error))]
    out.mkdir(parents=True, exist_ok=True)
    (out / "check.csv").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'check.csv'}")
    return 1 if failed else 0


def register(commands):
    command = commands.add_parser("check", help="the development I (t - t0) / C against "
                                                "transients of the population's instances")
    command.add_argument("--population", default=str(population.OUT / "population.csv"))
    command.add_argument("--instances", type=int, default=CHECK_INSTANCES)
    command.add_argument("--supplies", default=",".join(f"{vddc:g}" for vddc in SUPPLIES))
    command.add_argument("--jobs", type=int, default=2)
    command.add_argument("--sizes", default=str(sizes.DEFAULT))
    command.add_argument("--netlist", default=str(population.NETLIST))
    command.add_argument("--out", default=str(population.OUT / "check"))
    command.set_defaults(run=run)
    return command


