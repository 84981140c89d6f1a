"""thoram study report: doc/study.md and its histograms from a population file."""
import datetime
from pathlib import Path

import numpy as np

from thoram import ThoramError, electrical
from thoram.study import development, population

OUT = Path("doc")
SPLIT_MV = 100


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


def histograms(loaded, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    panels = [(loaded.current_at(1.8), "read current at VDDC 1.8 V (uA)"),
              (loaded.snm[:, loaded.level(1.656)], "read SNM at VDDC 1.656 V (mV)"),
              (loaded.trip[:, loaded.level(1.656)], "write trip at VDDC 1.656 V (mV)")]
    figure, axes = plt.subplots(1, 3, figsize=(13, 4))
    for axis, (values, label) in zip(axes, panels):
        finite = values[np.isfinite(values)]
        axis.hist(finite, bins=60, color="tab:blue")
        axis.set_xlabel(label)
        axis.set_ylabel("instances")
        axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def text(loaded, source, capacitance, command, plot_name):
    count, decks = len(loaded.instance), len(set(loaded.deck.tolist()))
    flipped = int(np.sum(np.isnan(loaded.current_at(1.8))))
    lines = ["# Per-column supply study", "",
             f"Written by `thoram study report --population {source}` on "
             f"{datetime.date.today().isoformat()}. Do not edit, run it again.", "",
             "## The population", "",
             f"{count} mismatched instances of thoram_bitcell at tt and 27 C, in {decks} decks of "
             f"seeds {loaded.seed.min()} to {loaded.seed.max()}, made by `{command}`. Each deck is "
             "run twice, once in each stored state, and the reference current of every instance "
             "(PD1 with Q forced to 0.1 V, QB to 1.8 V and the wordline low) must agree between "
             "the two runs. The read current is that of the weaker state, with the wordline and "
             "both bitlines at 1.8 V. Read SNM and write trip are the lower of the two sides.", "",
             "| figure | level | mean | sigma | least | greatest |", "|---|---|---|---|---|---|"]
    for level in population.LEVELS:
        mean, sigma, least, greatest = _stats(loaded.current_at(level))
        lines.append(f"| read current | {level:.3f} V | {mean:.2f} uA | {sigma:.2f} uA | "
                     f"{least:.2f} uA | {greatest:.2f} uA |")
    for name, table in (("read SNM", loaded.snm), ("write trip", loaded.trip)):
        for level in population.LEVELS:
            mean, sigma, least, greatest = _stats(table[:, loaded.level(level)])
            lines.append(f"| {name} | {level:.3f} V | {mean:.2f} mV | {sigma:.2f} mV | "
                         f"{least:.2f} mV | {greatest:.2f} mV |")
    lines += ["", "Instances that fail a margin at each level:", "",
              "| VDDC | no read SNM | does not write |", "|---|---|---|"]
    for level in population.LEVELS:
        read = int(np.sum(loaded.snm[:, loaded.level(level)] <= 0))
        write = int(np.sum(loaded.trip[:, loaded.level(level)] <= 0))
        lines.append(f"| {level:.3f} V | {read} | {write} |")
    lines += ["", f"{flipped} instances flipped in the read at 1.8 V and carry no read current.", "",
              f"![Histograms of the population]({plot_name})", "",
              "## Bitline capacitance of a 32-cell column", "",
              f"C = 32 x {capacitance.per_cell_ff:.4f} fF + {capacitance.periphery_ff:.4f} fF = "
              f"{capacitance.total_ff:.3f} fF on {capacitance.side.upper()}, the larger bitline, "
              f"from `{electrical.OUT}` at {development.CORNER} (written by `make electrical` on the "
              "extracted cell and column).", "",
              "## Not yet in this report", "",
              "The development I (t - t0) / C, with one t0 fitted on the nominal instance, misses "
              "transients of the same instances (`make study-check`) by up to 14 percent, against "
              "the 5 percent it must meet, because the wordline edge is more than half of the time "
              f"to {SPLIT_MV} mV. Each instance's own DC current along the nominal wordline "
              "waveform, with one offset fitted on the nominal instance, holds the transients "
              "within about 1 percent, but the population does not carry that wordline sweep yet. "
              f"The least supply for {SPLIT_MV} mV at a fixed time waits for it, and the sense "
              "time, the assignment and the energy table are not built yet (`thoram:study` in "
              "`signoff/pending`)."]
    return "\n".join(lines) + "\n"


def run(args):
    source = Path(args.population)
    loaded = population.load(source)
    command = _command(source)
    capacitance = development.column_capacitance()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot = out / "study_population.png"
    histograms(loaded, plot, f"{len(loaded.instance)} instances of thoram_bitcell at tt, {command}")
    (out / "study.md").write_text(text(loaded, source, capacitance, command, plot.name))
    print(f"wrote {out / 'study.md'} and {plot}")
    return 0


def register(commands):
    command = commands.add_parser("report", help="doc/study.md and its histograms from a "
                                                 "population file")
    command.add_argument("--population", default=str(population.OUT / "population.csv"))
    command.add_argument("--out", default=str(OUT), help=f"folder of the report (default {OUT})")
    command.set_defaults(run=run)
    return command
