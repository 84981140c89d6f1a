import argparse
import difflib
import sys
from pathlib import Path

from thoram import ThoramError, netlist, sizes
from thoram.layout import bitcell, tile

DEFAULT_SIZES = "design/thoram_bitcell.toml"
DEFAULT_NETLISTS = "netlist"
DEFAULT_GDS = "build/gds"
DIFF_LINES = 40


def _source_name(path):
    # The path goes into the netlist header, so spell it relative to the working
    # folder whenever we can. Otherwise ./design/... and an absolute path would
    # each give a netlist that differs from the committed one.
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def _netlists(args):
    cell_sizes = sizes.load(args.sizes)
    folder = Path(args.dir)
    return {
        folder / f"{netlist.CELL}.spice": netlist.bitcell(cell_sizes, _source_name(args.sizes)),
        folder / f"{tile.name()}.spice": netlist.tile(tile.COLUMNS, tile.ROWS),
        folder / f"{tile.COLUMN}.spice": netlist.tile(1, tile.COLUMN_ROWS, tile.COLUMN),
    }


def _netlist(args):
    views = _netlists(args)
    if not args.check:
        for path, text in views.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path}")
        return 0

    status = 0
    for path, text in views.items():
        if not path.is_file():
            print(f"thoram: {path} is missing, run `thoram netlist` to write it", file=sys.stderr)
            status = 1
            continue
        committed = path.read_text()
        if committed == text:
            print(f"{path} matches {args.sizes}")
            continue
        status = 1
        diff = list(difflib.unified_diff(committed.splitlines(), text.splitlines(),
                                         f"{path} (on disk)", f"{path} (from {args.sizes})",
                                         lineterm=""))
        print(f"thoram: {path} is out of date with {args.sizes}", file=sys.stderr)
        for line in diff[:DIFF_LINES]:
            print(line, file=sys.stderr)
        if len(diff) > DIFF_LINES:
            print(f"... {len(diff) - DIFF_LINES} more diff lines", file=sys.stderr)
    return status


def _draw(args):
    cell_sizes = sizes.load(args.sizes)
    folder = Path(args.dir)
    for written in (bitcell.draw(cell_sizes, folder / f"{bitcell.CELL}.gds"),
                    tile.draw(cell_sizes, folder / f"{tile.name()}.gds"),
                    tile.draw(cell_sizes, folder / f"{tile.COLUMN}.gds", 1, tile.COLUMN_ROWS,
                              tile.COLUMN)):
        print(f"wrote {written}")
    return 0


def _parser():
    parser = argparse.ArgumentParser(prog="thoram",
                                     description="Views of the thoram 6T SRAM bit cell on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("netlist", help="write the schematic netlists of the cell and tile")
    command.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    command.add_argument("--dir", default=DEFAULT_NETLISTS,
                         help=f"folder of the netlists (default {DEFAULT_NETLISTS})")
    command.add_argument("--check", action="store_true",
                         help="write nothing; exit 1 with a diff if a netlist differs from the sizes")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("draw", help="draw the cell and tile layouts as GDS")
    command.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    command.add_argument("--dir", default=DEFAULT_GDS, help=f"folder of the GDS files (default {DEFAULT_GDS})")
    command.set_defaults(run=_draw)

    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        return args.run(args)
    except ThoramError as error:
        print(f"thoram: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
