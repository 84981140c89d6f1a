import argparse
import difflib
import sys
from pathlib import Path

from thoram import (ThoramError, bands, bounds, calibrate, check, colswitch, crossings, datasheet,
                    electrical, faults, fit, netlist, pulse, size, sizerange, sizes, switchcheck,
                    trial)
from thoram.layout import array, colswitch as switch_layout, tile
from thoram.study import check as study_check, population, report

DEFAULT_SIZES = "design/thoram_bitcell.toml"
DEFAULT_NETLISTS = "netlist"
DEFAULT_GDS = "build/gds"
DEFAULT_FITS = "design/device_fits.toml"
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
    cell = sizes.load(args.sizes)
    views = netlist.views(cell, args.dir, _source_name(args.sizes))
    views.update(netlist.switch_views(colswitch.load(args.switch), args.dir,
                                      _source_name(args.switch)))
    views.update(netlist.array_views(args.dir))
    return views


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
    cell = sizes.load(args.sizes)
    switch = colswitch.load(args.switch)
    written = (tile.draw_views(cell, args.dir) + switch_layout.draw_views(switch, cell, args.dir)
               + array.draw_views(switch, cell, args.dir))
    for path in written:
        print(f"wrote {path}")
    return 0


def _fit(args):
    cell_sizes = sizes.load(args.sizes)
    fits = fit.measure(cell_sizes)
    print(f"{'corner':<7}{'role':<5}{'W/L um':<12}{'Vt V':>7}{'alpha':>7}{'Ksat uA/V^a':>13}"
          f"{'Klin uA/V2':>12}{'sat err':>9}{'lin err':>9}")
    for corner in fits.devices:
        for role in sizes.DEVICES:
            device = fits[corner, role]
            print(f"{corner:<7}{role:<5}{f'{device.w:g}/{device.l:g}':<12}{device.vt:>7.3f}"
                  f"{device.alpha:>7.3f}{device.ksat * 1e6:>13.2f}{device.klin * 1e6:>12.2f}"
                  f"{device.error_sat:>9.1%}{device.error_lin:>9.1%}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(fit.dumps(fits, _source_name(args.sizes)))
    print(f"wrote {out} (tolerances {fits.tolerance_sat:.0%} saturation, "
          f"{fits.tolerance_lin:.0%} linear)")
    return 0


def _bounds(args):
    fits = fit.load(args.fits)
    cell_sizes = sizes.load(args.sizes)
    targets = bounds.load_targets(args.targets)
    print(f"targets: read node {targets.read_node:g} Vt, pull-up gate in the write "
          f"{targets.write_gate:g} Vm ({args.targets})")
    rows = bounds.table(fits, cell_sizes, targets)
    print(f"{'corner':<7}{'VDDC V':>7}{'Vt n V':>8}{'|Vt p| V':>10}{'Vm V':>7}"
          f"{'least CR':>10}{'greatest PR':>13}")
    for row in rows:
        print(f"{row.corner:<7}{row.vddc:>7.3f}{row.vt_n:>8.3f}{row.vt_p:>10.3f}"
              f"{row.switching_point:>7.3f}{row.cell_ratio_min:>10.3f}{row.pullup_ratio_max:>13.3f}")

    worst = bounds.worst(rows)
    read, write = worst.cell_ratio_at, worst.pullup_ratio_at
    print(f"worst least CR {worst.cell_ratio_min:.3f} at {read.corner}, VDDC {read.vddc:g} V")
    print(f"worst greatest PR {worst.pullup_ratio_max:.3f} at {write.corner}, VDDC {write.vddc:g} V")

    ratio, pullup = cell_sizes.cell_ratio, cell_sizes.pullup_ratio
    read_verdict = "meets" if ratio >= worst.cell_ratio_min else "is below"
    write_verdict = "meets" if pullup <= worst.pullup_ratio_max else "is above"
    print(f"{args.sizes}: CR {ratio:.3f} {read_verdict} the least CR {worst.cell_ratio_min:.3f}, "
          f"PR {pullup:.3f} {write_verdict} the greatest PR {worst.pullup_ratio_max:.3f}")

    # Vm uses the W/L of the sizes file, while Ksat and Klin are per square at the fitted size
    for role in sizes.DEVICES:
        device, fitted = getattr(cell_sizes, role), fits["tt", role]
        if (device.w, device.l) != (fitted.w, fitted.l):
            print(f"note: {role} is {device.w:g}/{device.l:g} um in {args.sizes} but was fitted "
                  f"at {fitted.w:g}/{fitted.l:g} um")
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
    command.add_argument("--switch", default=str(colswitch.DEFAULT),
                         help=f"design file of the column switch (default {colswitch.DEFAULT})")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("draw", help="draw the cell and tile layouts as GDS")
    command.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    command.add_argument("--dir", default=DEFAULT_GDS, help=f"folder of the GDS files (default {DEFAULT_GDS})")
    command.add_argument("--switch", default=str(colswitch.DEFAULT),
                         help=f"design file of the column switch (default {colswitch.DEFAULT})")
    command.set_defaults(run=_draw)

    command = commands.add_parser("fit", help="sweep the devices in ngspice at every corner "
                                              "and fit the alpha-power law")
    command.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    command.add_argument("--out", default=DEFAULT_FITS, help=f"fit table to write (default {DEFAULT_FITS})")
    command.set_defaults(run=_fit)

    command = commands.add_parser("bounds", help="least cell ratio and greatest pull-up ratio "
                                                 "at every corner and cell supply")
    command.add_argument("--fits", default=DEFAULT_FITS, help=f"fit table (default {DEFAULT_FITS})")
    command.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    command.add_argument("--targets", default=str(bounds.DEFAULT_TARGETS),
                         help=f"calibrated targets (default {bounds.DEFAULT_TARGETS})")
    command.set_defaults(run=_bounds)

    calibrate.register(commands, DEFAULT_FITS, DEFAULT_SIZES)

    check.register(commands)
    crossings.register(commands)
    datasheet.register(commands)
    electrical.register(commands)
    pulse.register(commands)
    sizerange.register(commands)
    size.register(commands)
    bands.register(commands)
    faults.register(commands)
    trial.register(commands)
    switchcheck.register(commands)
    study = commands.add_parser("study", help="the per-column supply study on a mismatched "
                                              "population of the cell")
    study_commands = study.add_subparsers(dest="study_command", required=True)
    population.register(study_commands)
    report.register(study_commands)
    study_check.register(study_commands)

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
