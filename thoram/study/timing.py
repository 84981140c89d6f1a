"""Cost of the population's development against transients that give the same figures: the
batched DC sweeps of a deck (read current over the VDDC grid and the wordline sweeps) for
every instance, or one column-read transient per instance, stored state and supply.

    python -m thoram.study.timing batched --instances 200 --out DIR
    python -m thoram.study.timing transient --instances 200 --supplies 1.8 --out DIR

Each run is one ngspice process after another on one thread, so the process's CPU time is
the cost. farm-bench times the two side by side."""
import argparse
import sys
from pathlib import Path

from thoram import ThoramError, sizes
from thoram.study import check, development, population

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "netlist" / "thoram_bitcell.spice"


def decks(instances, per_deck):
    return [(number, min(per_deck, instances - start))
            for number, start in enumerate(range(0, instances, per_deck))]


def batched(args, model_path):
    for number, count in decks(args.instances, args.per_deck):
        for state in population.STATES:
            folder = population.run_ngspice(
                Path(args.out) / f"deck{number}_{state}",
                population.deck_text(model_path, NETLIST, count, args.seed + number, state,
                                     margins=False))
            population.read_parts(folder, "current")
            for path in folder.glob("*.raw"):
                path.unlink()


def transient(args, model_path):
    capacitance = development.column_capacitance().total_ff
    try:
        supplies = [float(value) for value in args.supplies.split(",")]
    except ValueError:
        raise ThoramError(f"--supplies {args.supplies!r} is not a list of voltages") from None
    for vddc in supplies:
        population.grid_index(vddc)
    for vddc in supplies:
        for number, count in decks(args.instances, args.per_deck):
            for state in population.STATES:
                check._run(model_path, NETLIST, count, args.seed + number, state, vddc,
                           capacitance, Path(args.out) / f"deck{number}_{vddc:.3f}_{state}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thoram.study.timing")
    parser.add_argument("kind", choices=["batched", "transient"])
    parser.add_argument("--instances", type=int, default=200)
    parser.add_argument("--per-deck", type=int, default=population.PER_DECK)
    parser.add_argument("--seed", type=int, default=population.SEED)
    parser.add_argument("--supplies", default="1.8")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.instances < 1 or args.per_deck < 1:
            raise ThoramError("--instances and --per-deck must be at least 1")
        model_path = population.mismatch_models(sizes.load())
        (batched if args.kind == "batched" else transient)(args, model_path)
    except ThoramError as error:
        print(f"thoram: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
