"""thoram study assign: doc/study.md, its histograms and the energy plot from a population file."""
import datetime
from pathlib import Path

import numpy as np

from thoram import ThoramError, electrical
from thoram.study import assign, development, population

OUT = Path("doc")
CHECK = OUT / "study_check.csv"
TIMING = OUT / "study_timing.toml"
ENERGY = OUT / "study_energy.txt"


def _command(path):
    first = Path(path).read_text().splitlines()[0]
    if "`" not in first:
        raise ThoramError(f"{path}: the first line does not name the command that wrote it")
    return first.split("`")[1]


def _stats(values):
    finite = values[np.isfinite(values)]
    if not len(finite):
        raise ThoramError("no finite value to summarise")
    return finite.mean(), finite.std(ddof=1) if len(finite) > 1 else 0.0, finite.min(), finite.max()


def least_supplies(loaded, sense_ps):
    """(least supply of each instance for the split at sense_ps, its counts in bands): the
    grid's floor, then up to each level in turn, then above the top level or no read."""
    least = loaded.least_supply(sense_ps)
    floor = population.GRID_START
    bands = [(None, floor, int(np.sum(np.abs(least - floor) < 1e-9)))]
    for low, high in zip([floor, *population.LEVELS[:-1]], population.LEVELS):
        bands.append((low, high, int(np.sum((least > low + 1e-9) & (least <= high + 1e-9)))))
    bands.append((population.LEVELS[-1], None, int(np.sum(~(least <= population.LEVELS[-1] + 1e-9)))))
    return least, bands


def histograms(loaded, least, sense_ps, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    panels = [(loaded.current_at(1.8), "read current at VDDC 1.8 V (uA)", 60),
              (loaded.snm[:, loaded.level(1.656)], "read SNM at VDDC 1.656 V (mV)", 60),
              (loaded.trip[:, loaded.level(1.656)], "write trip at VDDC 1.656 V (mV)", 60),
              (least, f"least VDDC for {loaded.split_mv:g} mV at {sense_ps:.2f} ps (V)",
               population.grid()[::2])]
    figure, axes = plt.subplots(1, 4, figsize=(17, 4))
    for axis, (values, label, bins) in zip(axes, panels):
        finite = values[np.isfinite(values)]
        axis.hist(finite, bins=bins, color="tab:blue")
        axis.set_xlabel(label)
        axis.set_ylabel("instances")
        axis.grid(alpha=0.3)
    # most instances need no more than the grid's floor, so the few that need more are shown
    # on a log scale
    axes[3].set_yscale("log")
    for level in population.LEVELS:
        axes[3].axvline(level, color="tab:red", linewidth=0.8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def check_summary(path):
    """Rows of the transient check's csv, or None when it was not run."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    header = "vddc,instance,simulated_ps,single_t0_ps,single_t0_error,predicted_ps,error"
    if not lines or lines[0] != header:
        raise ThoramError(f"{path}: the header is not that of `thoram study check`")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            vddc, single, error = float(fields[0]), float(fields[4]), float(fields[6])
        except (IndexError, ValueError):
            raise ThoramError(f"{path}:{number}: not a row of the check") from None
        if len(fields) != 7 or not (np.isfinite(single) and np.isfinite(error)):
            raise ThoramError(f"{path}:{number}: not a row of the check")
        rows.setdefault(vddc, []).append((single, error))
    if not rows:
        raise ThoramError(f"{path}: no row")
    summary = []
    for vddc, found in sorted(rows.items()):
        single, error = np.array(found).T
        summary.append((vddc, len(found), _worst(error), int(np.sum(np.abs(error) > check_tolerance())),
                        _worst(single), int(np.sum(np.abs(single) > check_tolerance()))))
    return summary


def check_tolerance():
    from thoram.study import check
    return check.TOLERANCE


def _worst(errors):
    return float(errors[int(np.argmax(np.abs(errors)))])


def timing_record(path):
    """The committed record of the timing run, or None."""
    path = Path(path)
    if not path.is_file():
        return None
    import tomllib
    try:
        record = tomllib.loads(path.read_text())
        figures = {key: record[key] for key in ("instances", "supplies", "run", "batched_cpu_s",
                                                "transient_cpu_s", "one_supply_batched_cpu_s",
                                                "one_supply_transient_cpu_s")}
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise ThoramError(f"{path}: not a timing record ({error})") from None
    for key in ("batched_cpu_s", "transient_cpu_s", "one_supply_batched_cpu_s",
                "one_supply_transient_cpu_s"):
        if not (isinstance(figures[key], (int, float)) and figures[key] > 0):
            raise ThoramError(f"{path}: {key} must be a positive number of seconds")
    return figures


def energy_record(path):
    """(header, figure lines) of the energy check's record, or None when it was not run."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# written by `python3 -m thoram.study.energy"):
        raise ThoramError(f"{path}: not a record of the energy check")
    if not any(line.startswith("E_measured") for line in lines[1:]):
        raise ThoramError(f"{path}: the record has no E_measured line")
    return lines[0][2:], lines[1:]


def text(loaded, source, capacitance, command, plot_name, check_rows=None, timing=None,
         check_path=CHECK, timing_path=TIMING):
    count, decks = len(loaded.instance), len(set(loaded.deck.tolist()))
    flipped = int(np.sum(np.isnan(loaded.current_at(1.8))))
    sense = loaded.sense_time()
    least, bands = least_supplies(loaded, sense)
    cell = loaded.cell or "the population file does not name the cell's sizes"
    lines = ["# Per-column supply study", "",
             f"Written by `thoram study assign --population {source}` on "
             f"{datetime.date.today().isoformat()}. Do not edit, run it again.", "",
             "## The population", "",
             f"{count} mismatched instances of thoram_bitcell ({cell}) at tt and 27 C, in {decks} decks of "
             f"seeds {loaded.seed.min()} to {loaded.seed.max()}, made by `{command}`. Each deck is "
             "run twice, once in each stored state, and the reference current of every instance "
             "(PD1 with Q forced to 0.1 V, QB to 1.8 V and the wordline low) must agree between "
             "the two runs. The read current is that of the weaker state, with the wordline and "
             "both bitlines at 1.8 V. Read SNM and write trip are the lower of the two sides, "
             "measured at the four levels and at 1.6 V.", "",
             "| figure | level | mean | sigma | least | greatest |", "|---|---|---|---|---|---|"]
    for level in population.LEVELS:
        mean, sigma, low, high = _stats(loaded.current_at(level))
        lines.append(f"| read current | {level:.3f} V | {mean:.2f} uA | {sigma:.2f} uA | "
                     f"{low:.2f} uA | {high:.2f} uA |")
    for name, table in (("read SNM", loaded.snm), ("write trip", loaded.trip)):
        for level in population.LEVELS:
            mean, sigma, low, high = _stats(table[:, loaded.level(level)])
            lines.append(f"| {name} | {level:.3f} V | {mean:.2f} mV | {sigma:.2f} mV | "
                         f"{low:.2f} mV | {high:.2f} mV |")
    lines += ["", "Instances that fail a margin at each level:", "",
              "| VDDC | no read SNM | does not write |", "|---|---|---|"]
    for level in population.MARGIN_SUPPLIES:
        read = int(np.sum(loaded.snm[:, loaded.level(level)] <= 0))
        write = int(np.sum(loaded.trip[:, loaded.level(level)] <= 0))
        lines.append(f"| {level:.3f} V | {read} | {write} |")
    lines += ["", f"{flipped} instances flipped in a read sweep and carry no read current.", "",
              f"![Histograms of the population]({plot_name})", ""]

    lines += ["## Bitline development", "",
              f"C = 32 x {capacitance.per_cell_ff:.4f} fF + {capacitance.periphery_ff:.4f} fF = "
              f"{capacitance.total_ff:.3f} fF on {capacitance.side.upper()}, the larger bitline, "
              f"from `{electrical.OUT}` at {development.CORNER}, written by `make electrical` from "
              "runs of benches/capacitance_cell.sp and benches/capacitance_column.sp on the "
              "extracted cell and column. The population was written with "
              f"{loaded.capacitance_ff:.3f} fF"
              + ("." if abs(loaded.capacitance_ff - capacitance.total_ff) < 5e-4 else
                 ", which differs, so the population must be run again."), "",
              "The wordline is driven through the column bench's wordline driver, and its edge "
              f"takes more than half of the time to {loaded.split_mv:g} mV. Each instance's time "
              "to the split is therefore taken from its own DC current along the nominal "
              "wordline waveform (a wordline sweep in 10 mV steps at 1.6 V, the four levels and "
              "2.0 V), plus one offset at each of these supplies that makes the nominal "
              "instance's figure equal its own transient:", "",
              "| VDDC | " + " | ".join(f"{level:.3f} V" for level in population.SUPPLIES) + " |",
              "|---|" + "---|" * len(population.SUPPLIES),
              "| offset | " + " | ".join(f"{loaded.offsets_ps[level]:+.2f} ps"
                                       for level in population.SUPPLIES) + " |", "",
              "Between these supplies an instance's edge offset t0 is linear in VDDC, and its "
              "development at time t after the wordline's 50 % point is I (t - t0) / C with I "
              "its read current at that grid point.", ""]
    if check_rows is None:
        lines += [f"The transient check (`make study-check`, `{check_path}`) has not been run "
                  "for this report.", ""]
    else:
        lines += [f"The transient check (`make study-check`, `{check_path}`) reads the same "
                  "instances through the column bench's wordline driver onto a bitline of C "
                  f"and compares the time to {loaded.split_mv:g} mV, against "
                  f"{check_tolerance():.0%}:", "",
                  "| VDDC | instances | worst error | outside | one t0, worst | one t0, outside |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {vddc:.3f} V | {number} | {worst:+.2%} | {outside} | {single:+.2%} | "
                  f"{single_outside} |"
                  for vddc, number, worst, outside, single, single_outside in check_rows]
        lines += ["", "One t0 fitted on the nominal instance for every instance is shown beside it "
                  "and fails, because each instance turns on at its own point of the edge.", ""]
    if timing is None:
        lines += [f"The cost of the batched sweeps against transients (`{timing_path}`) has not "
                  "been measured for this report.", ""]
    else:
        ratio = timing["transient_cpu_s"] / timing["batched_cpu_s"]
        one = timing["one_supply_transient_cpu_s"] / timing["one_supply_batched_cpu_s"]
        lines += [f"The batched DC sweeps of {timing['instances']} instances (read current at "
                  f"{timing['supplies']} grid points and the six wordline sweeps, both states) "
                  f"took {timing['batched_cpu_s']:.1f} CPU seconds, and column-read transients "
                  f"of the same instances at every grid point, both states, "
                  f"{timing['transient_cpu_s']:.0f} CPU seconds, {ratio:.0f} times as long. "
                  f"In a second pairing, transients at one supply only took "
                  f"{timing['one_supply_transient_cpu_s']:.1f} CPU seconds against "
                  f"{timing['one_supply_batched_cpu_s']:.1f} for the batched sweeps, {one:.2f} "
                  f"times as long ({timing['run']}).", ""]

    lines += ["## The least supply", "",
              f"The sense time is {sense:.2f} ps after the wordline's 50 % point, when the "
              f"slowest instance just reaches {loaded.split_mv:g} mV at "
              f"{population.LEVELS[-1]:.3f} V. The least VDDC at which each instance reaches "
              f"{loaded.split_mv:g} mV by then, on the 4 mV grid:", "",
              "| least VDDC | instances |", "|---|---|"]
    for low, high, number in bands:
        if high is None:
            name = f"above {low:.3f} V, or no read"
        elif low is None:
            name = f"{high:.3f} V, the grid's floor"
        else:
            name = f"over {low:.3f} V, up to {high:.3f} V"
        lines.append(f"| {name} | {number} |")
    return "\n".join(lines) + "\n"


def _percent(value):
    return f"{100 * value:.1f} %"


def assignment_text(result, energy_plot, energy=None, energy_path=ENERGY):
    """The sense time, the Table I layout, the savings and the yield."""
    paper_misses, paper_count = assign.PAPER_MISSES
    top = assign.TOP
    lines = ["## The sense time", "",
             f"The fixed design runs every column at {top:.3f} V, as the paper's runs at its top "
             f"level, and the sense amplifier fires {result.sense_ps:.2f} ps after the "
             "wordline's 50 % point, when the slowest instance of the population just reaches "
             f"{result.split_mv:g} mV there. At 1.8 V, {result.misses_at_nominal} of "
             f"{result.instances} instances miss {result.split_mv:g} mV by then (the paper: "
             f"{paper_misses} of {paper_count}), and the mean instance develops "
             f"{result.mean_development_mv:.1f} mV, {result.excess_mv:.1f} mV more than needed "
             f"and so {_percent(result.excess_energy)} more bitline energy (the paper: "
             f"{assign.PAPER_EXCESS_MV} mV and {_percent(assign.PAPER_EXCESS_ENERGY)}).", "",
             "## Supply assignment and bitline energy", "",
             f"The array has {assign.COLUMNS} columns of {assign.CELLS} cells drawn uniformly, "
             f"with replacement, from the population (seed {assign.ARRAY_SEED}). A group passes "
             f"a supply when every cell of it reaches {result.split_mv:g} mV at the sense time "
             "and has a positive read SNM and write trip there. Between measured supplies a "
             "margin is the lesser of its two neighbours. The four-level design follows the "
             "paper's Section III.D: every group is tested at the highest level first and "
             "marked failed if it fails there, then the rest go to the lowest level they pass. "
             "The lowest-passing design gives every group the lowest level it passes, so it "
             "keeps a group that fails only at the top. The unbounded design gives each group "
             "the least point of the 4 mV grid, from "
             f"{population.GRID_START:.3f} to {top:.3f} V, at which it passes. A failed group "
             f"is counted at {top:.3f} V.", "",
             f"Each column costs C Vbl Vdd, with C = {result.capacitance_ff:.3f} fF, Vbl the "
             "mean development of its cells at the sense time and Vdd the "
             f"{assign.PRECHARGE_V:g} V precharge supply. The table gives the whole array's "
             "energy for one read of every column, in the layout of the paper's Table I, with "
             "the paper's figures below ours.", "",
             "| design | " + " | ".join(f"{size} cells a group" for size in assign.GROUPS) + " |",
             "|---|" + "---|" * len(assign.GROUPS)]
    for name in assign.DESIGNS:
        lines.append(f"| {name} | " + " | ".join(
            f"{result.designs[name, size].total_fj:.1f} fJ" for size in assign.GROUPS) + " |")
    for name, paper_figures in assign.PAPER_ENERGY_FJ.items():
        lines.append(f"| paper, {name} | " + " | ".join(f"{value} fJ" for value in paper_figures)
                     + " |")
    lines += ["", "Savings against the fixed design, on the paper's base E_fixed / E_config - 1 "
              "and on 1 - E_config / E_fixed, each beside the paper's figure for its four "
              "levels:", "",
              "| design | group | E_fixed / E_config - 1 | paper | 1 - E_config / E_fixed | paper |",
              "|---|---|---|---|---|---|"]
    for name in assign.DESIGNS[:-1]:
        for index, size in enumerate(assign.GROUPS):
            over, under = assign.savings(result.designs[name, size].total_fj,
                                         result.designs["fixed", size].total_fj)
            paper_over = _percent(assign.PAPER_SAVING_OVER_CONFIG[index]) \
                if name == "four levels" else ""
            paper_under = _percent(assign.PAPER_SAVING_OVER_FIXED[index]) \
                if name == "four levels" else ""
            lines.append(f"| {name} | {size} | {_percent(over)} | {paper_over} | "
                         f"{_percent(under)} | {paper_under} |")
    rise = result.mean_current_ua[top] / result.mean_current_ua[population.LEVELS[0]] - 1
    lines += ["", f"Our savings are far below the paper's because the mean read current rises "
              f"only {_percent(rise)} from {population.LEVELS[0]:.3f} to {top:.3f} V. The pass "
              "gate, whose gate sits at the wordline's 1.8 V, limits the current, and only the "
              "pull-down's gate moves with VDDC, so a higher supply buys a weak cell little "
              "development, and a lower one takes little from a strong cell.", "",
              "The groups at each supply (the unbounded design's groups at the grid's floor "
              "would go lower on a wider grid):", "",
              "| design | group | grid's floor | " + " | ".join(f"{level:.3f} V"
                                                       for level in population.LEVELS)
              + " | other grid points | failed |", "|---|---|" + "---|" * (len(population.LEVELS) + 3)]
    levels = assign.level_columns(result.cells)
    for name in assign.DESIGNS:
        for size in assign.GROUPS:
            chosen = result.designs[name, size].chosen
            at = [int(np.sum(chosen == column)) for column in [0, *levels]]
            other = int(np.sum(chosen >= 0)) - sum(at)
            lines.append(f"| {name} | {size} | " + " | ".join(map(str, at))
                         + f" | {other} | {int(np.sum(chosen < 0))} |")
    lines += ["", f"![Array energy against group size]({energy_plot})", "",
              "## Yield", "",
              "Groups that fail at each level, by the kind of failure (a group fails a kind when "
              "any of its cells does, so one group can count under more than one kind):", "",
              "| group | VDDC | development | read | write | any |", "|---|---|---|---|---|---|"]
    for size in assign.GROUPS:
        table = result.failures[size]
        for level in population.LEVELS:
            lines.append(f"| {size} | {level:.3f} V | " + " | ".join(
                str(table[level, kind]) for kind in (*assign.KINDS, "any")) + " |")
    lines += ["", "Failed groups of each design: " + ", ".join(
        f"{name} {'/'.join(str(result.designs[name, size].failed) for size in assign.GROUPS)}"
        for name in assign.DESIGNS) + f" (groups of {'/'.join(map(str, assign.GROUPS))} cells).",
        ""]
    lines += ["## The energy check", ""]
    if energy is None:
        lines += [f"The energy check on the extracted column (`make study-energy`, "
                  f"`{energy_path}`) has not been run for this report."]
    else:
        header, figures = energy
        lines += ["The extracted thoram_column16 reads its far cell with a wordline pulse as wide "
                  "as the sense time, then precharges. The energy drawn from the precharge "
                  "supply, less that of a cycle without a wordline, is held to C Vbl Vdd with "
                  "the column's own C and Vbl within 15 %. The record, " + header + ":", ""]
        lines += [f"    {line}" for line in figures]
    lines.append("")
    return "\n".join(lines)


def energy_plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(11, 4))
    sizes = list(assign.GROUPS)
    for name in assign.DESIGNS:
        totals = [result.designs[name, size].total_fj for size in sizes]
        axes[0].plot(sizes, totals, marker="o", label=name)
        axes[1].plot(sizes, [total / result.designs["fixed", size].total_fj
                             for total, size in zip(totals, sizes)], marker="o", label=name)
    for name, figures in assign.PAPER_ENERGY_FJ.items():
        axes[1].plot(sizes, [value / assign.PAPER_ENERGY_FJ["fixed"][0] for value in figures],
                     linestyle="--", marker="x", label=f"paper, {name}")
    axes[0].set_ylabel("array energy (fJ)")
    axes[1].set_ylabel("energy over the fixed design's")
    for axis in axes:
        axis.set_xlabel("cells a group")
        axis.set_xticks(sizes)
        axis.invert_xaxis()
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"{assign.COLUMNS} columns of {assign.CELLS} cells, array seed "
                    f"{assign.ARRAY_SEED}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def run(args):
    source = Path(args.population)
    loaded = population.load(source)
    command = _command(source)
    capacitance = development.column_capacitance()
    check_rows = check_summary(args.check)
    timing = timing_record(args.timing)
    result = assign.study(loaded)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot = out / "study_population.png"
    least, _ = least_supplies(loaded, result.sense_ps)
    histograms(loaded, least, result.sense_ps, plot,
               f"{len(loaded.instance)} instances of thoram_bitcell at tt, {command}")
    energy = out / "study_energy.png"
    energy_plot(result, energy)
    made = text(loaded, source, capacitance, command, plot.name, check_rows, timing, args.check,
                args.timing)
    (out / "study.md").write_text(made + "\n" + assignment_text(
        result, energy.name, energy_record(args.energy), args.energy))
    if getattr(args, "figures", None):
        Path(args.figures).write_text(f"# written by `thoram study assign --population {source}`\n"
                                      + assign.figures(result))
    print(f"wrote {out / 'study.md'}, {plot} and {energy}")
    return 0


def register(commands):
    command = commands.add_parser("assign", help="the supply assignment and its energy on an "
                                                 "array drawn from the population, written with "
                                                 "the rest of doc/study.md")
    command.add_argument("--population", default=str(population.OUT / "population.csv"))
    command.add_argument("--check", default=str(CHECK),
                         help=f"csv of `thoram study check` (default {CHECK})")
    command.add_argument("--timing", default=str(TIMING),
                         help=f"record of the timing run (default {TIMING})")
    command.add_argument("--energy", default=str(ENERGY),
                         help=f"record of the energy check (default {ENERGY})")
    command.add_argument("--figures", help="file for the study's figures as name = value lines")
    command.add_argument("--out", default=str(OUT), help=f"folder of the report (default {OUT})")
    command.set_defaults(run=run)
    return command
