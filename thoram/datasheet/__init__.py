"""thoram datasheet: the cell's datasheet from the figures of a signoff run."""

import argparse
import difflib
import sys
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError, sizes
from thoram.crossings import read_table as read_crossings
from thoram.datasheet.cell import (_devices, _footprint, _intro, _open, _per_corner, _pins, _run,
                                   _specification, _supplies, butterfly_runs)
from thoram.datasheet.crossings import _crossings
from thoram.datasheet.electrical import _electrical, _read_timing, _write_pulse
from thoram.datasheet.inputs import Abstract, Report, _check_sizes, _tied, read_lef, read_report
from thoram.datasheet.markdown import _template
from thoram.datasheet.mismatch import _levels_spread, _mismatch
from thoram.datasheet import arrays, switch
from thoram.datasheet.plots import butterfly, figure_paths, plot_butterflies, plot_layout
from thoram.kit import kit_dir
from thoram.limits import Limits, read_limits, read_values
from thoram.netlist import CELL

DEFAULT_REPORT = "build/signoff/bitcell"
DEFAULT_LIMITS = "signoff/bitcell.limits.toml"
DEFAULT_CONFIG = "signoff/bitcell.toml"
DEFAULT_SIZES = "design/thoram_bitcell.toml"
DEFAULT_LEF = "lef/thoram_bitcell.lef"
DEFAULT_GDS = "build/gds/thoram_bitcell.gds"
DEFAULT_OUT = "doc/datasheet.md"
DEFAULT_CROSSINGS = "doc/crossings.csv"
DEFAULT_WRITE_PULSE = "doc/write_pulse.toml"
DEFAULT_ELECTRICAL = "doc/electrical.csv"
DEFAULT_BANDS = "design/guard_bands.toml"
DIFF_LINES = 40


# document

@dataclass
class Sheet:
    text: str
    report: Report
    limits: Limits
    values: list
    abstract: Abstract
    kit: str
    switch_abstract: Abstract


def build(report_dir, limits_path, sizes_path, lef_path, out, crossings_path=DEFAULT_CROSSINGS,
          write_pulse_path=DEFAULT_WRITE_PULSE, config_path=None,
          electrical_path=DEFAULT_ELECTRICAL, bands_path=DEFAULT_BANDS, switch_inputs=None,
          array_inputs=None):
    """switch_inputs gives the keyword arguments of switch.section that differ from its
    defaults, the files of the switch's own sign-off run."""
    report_dir, out = Path(report_dir), Path(out)
    report = read_report(report_dir)
    limits = read_limits(limits_path, config_path)
    values = read_values(report_dir / "spec" / "values.csv", limits)
    crossed = read_crossings(crossings_path, limits)
    cell_sizes = sizes.load(sizes_path, check_kit=False)
    abstract = read_lef(lef_path)
    if abstract.macro != CELL:
        raise ThoramError(f"{lef_path}: macro {abstract.macro}, expected {CELL}")
    _tied(lef_path, report, "LEF")
    netlist = report_dir / "netlists" / f"{CELL}.spice"
    _check_sizes(cell_sizes, netlist, sizes_path)

    parts = _template()
    butterfly_png, layout_png = figure_paths(out)
    fields = {"command": report.command, "macro": abstract.macro, "netlist": netlist.name,
              "layout_png": layout_png.name, "butterfly_png": butterfly_png.name,
              "open": _open(report, parts)}

    # Each section gives its own fields of the template. They are built in this order, so
    # the first input that a section refuses is the one reported.
    sections = (_intro(cell_sizes, abstract, values, limits, parts), _pins(abstract),
                _devices(cell_sizes), _footprint(abstract, report),
                _specification(limits, values, report), _mismatch(limits, values, parts),
                _per_corner(limits, values, parts),
                _read_timing(report_dir, limits, values, parts),
                _run(report, parts), _crossings(crossed, values, limits, crossings_path),
                _write_pulse(write_pulse_path), _electrical(electrical_path, report_dir),
                _levels_spread(bands_path, cell_sizes, limits))
    for section in sections:
        fields |= section
    area = report.figures.get(f"{CELL}.area_um2")
    switch_fields, switch_abstract = switch.section(cell_area=area, **(switch_inputs or {}))
    fields |= switch_fields
    fields |= arrays.section(**(array_inputs or {}))
    fields["switch_png"] = switch.figure_path(out).name
    text = parts["sheet"].substitute(fields) + "\n"
    return Sheet(text, report, limits, values, abstract, cell_sizes.kit, switch_abstract)


# command

def _compare(path, text):
    path = Path(path)
    if not path.is_file():
        print(f"thoram: {path} is missing, run `thoram datasheet` to write it", file=sys.stderr)
        return 1
    committed = path.read_text()
    if committed == text:
        print(f"{path} matches the run")
        return 0
    diff = list(difflib.unified_diff(committed.splitlines(), text.splitlines(),
                                     f"{path} (on disk)", f"{path} (from the run)", lineterm=""))
    print(f"thoram: {path} differs from a datasheet of the run", file=sys.stderr)
    for line in diff[:DIFF_LINES]:
        print(line, file=sys.stderr)
    if len(diff) > DIFF_LINES:
        print(f"... {len(diff) - DIFF_LINES} more diff lines", file=sys.stderr)
    return 1


def run(args):
    sheet = build(args.report, args.limits, args.sizes, args.lef, args.out, args.crossings,
                  write_pulse_path=args.write_pulse, config_path=args.config,
                  electrical_path=args.electrical, bands_path=args.bands,
                  switch_inputs=_switch_inputs(args),
                  array_inputs={"report_dir": args.array_report, "limits_path": args.array_limits,
                                "config_path": args.array_config,
                                "cell_values_path": args.array_cell_values,
                                "crossings_path": args.array_crossings})
    if args.check:
        return _compare(args.out, sheet.text)

    # everything is read and checked before the first file is written
    nominal, least = butterfly_runs(sheet.values, sheet.limits)
    curves = [butterfly(args.report, value, sheet.limits)
              for value in ([nominal] if nominal == least else [nominal, least])]
    _tied(args.gds, sheet.report, "GDS")
    properties = kit_dir(sheet.kit) / "libs.tech" / "klayout" / "tech" / f"{sheet.kit}.lyp"
    if not properties.is_file():
        raise ThoramError(f"kit {sheet.kit} has no KLayout layer properties at {properties}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    butterfly_png, layout_png = figure_paths(out)
    plot_butterflies(curves, butterfly_png, f"WL, BL and BLB at {_supplies(sheet.limits)} V")
    plot_layout(args.gds, properties, sheet.abstract, layout_png)
    switch_png = switch.figure_path(out)
    plot_layout(args.switch_gds, properties, sheet.switch_abstract, switch_png)
    out.write_text(sheet.text)
    for path in (out, butterfly_png, layout_png, switch_png):
        print(f"wrote {path}")
    return 0


def _switch_inputs(args):
    return {"report_dir": args.switch_report, "limits_path": args.switch_limits,
            "config_path": args.switch_config, "lef_path": args.switch_lef,
            "design_path": args.switch_design, "settle_path": args.switch_settle,
            "verilog_path": args.switch_verilog, "crossings_path": args.switch_crossings}


def _arguments(parser):
    parser.add_argument("--report", default=DEFAULT_REPORT,
                        help=f"signoff's result folder (default {DEFAULT_REPORT})")
    parser.add_argument("--config", default=DEFAULT_CONFIG,
                        help=f"sign-off configuration whose own rows join the limits (default {DEFAULT_CONFIG})")
    parser.add_argument("--limits", default=DEFAULT_LIMITS,
                        help=f"limits file of the specification (default {DEFAULT_LIMITS})")
    parser.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    parser.add_argument("--lef", default=DEFAULT_LEF, help=f"LEF of the cell (default {DEFAULT_LEF})")
    parser.add_argument("--gds", default=DEFAULT_GDS,
                        help=f"GDS of the cell for the layout plot (default {DEFAULT_GDS})")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"datasheet to write (default {DEFAULT_OUT})")
    parser.add_argument("--crossings", default=DEFAULT_CROSSINGS,
                        help=f"table of `thoram crossings` (default {DEFAULT_CROSSINGS})")
    parser.add_argument("--write-pulse", default=DEFAULT_WRITE_PULSE,
                        help=f"least write pulse of `thoram pulse` (default {DEFAULT_WRITE_PULSE})")
    parser.add_argument("--electrical", default=DEFAULT_ELECTRICAL,
                        help=f"figures of `thoram electrical` (default {DEFAULT_ELECTRICAL})")
    parser.add_argument("--bands", default=DEFAULT_BANDS,
                        help=f"band file of `thoram bands` with the spread at the supply levels "
                             f"(default {DEFAULT_BANDS})")
    for name, default, what in (
            ("report", switch.REPORT, "signoff's result folder of the switch"),
            ("limits", switch.LIMITS, "limits file of the switch"),
            ("config", switch.CONFIG, "sign-off configuration of the switch"),
            ("lef", switch.LEF, "LEF of the switch"),
            ("design", str(switch.colswitch.DEFAULT), "design file of the switch"),
            ("settle", switch.SETTLE, "hand check of `thoram switch-check`"),
            ("verilog", switch.VERILOG, "note on the switch's Verilog model"),
            ("crossings", switch.CROSSINGS, "table of `thoram crossings --switch`"),
            ("gds", switch.GDS, "GDS of the switch for its layout plot")):
        parser.add_argument(f"--switch-{name}", default=default, help=f"{what} (default {default})")
    for name, default, what in (
            ("report", arrays.REPORT, "signoff's result folder of the arrays"),
            ("limits", arrays.LIMITS, "limits file of the arrays"),
            ("config", arrays.CONFIG, "sign-off configuration of the arrays"),
            ("cell-values", arrays.CELL_VALUES, "the bit cell run's values, for the column's split"),
            ("crossings", arrays.CROSSINGS, "table of `thoram crossings --array`")):
        parser.add_argument(f"--array-{name}", default=default, help=f"{what} (default {default})")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; exit 1 with a diff if the datasheet differs from the run")


def register(commands):
    command = commands.add_parser("datasheet", help="write the cell's datasheet from a signoff run")
    _arguments(command)
    command.set_defaults(run=run)
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thoram datasheet",
                                     description="Write the cell's datasheet from a signoff run.")
    _arguments(parser)
    args = parser.parse_args(argv)
    try:
        return run(args)
    except ThoramError as error:
        print(f"thoram: {error}", file=sys.stderr)
        return 2
