"""thoram faults: the planted faults of sign-off, written as patches of the sizes file."""
import difflib
import re
from pathlib import Path

from thoram import ThoramError, sizes

FOLDER = Path("tests/faults")
TARGET = "design/thoram_bitcell.toml"


def _edit(text, device, key, value, source):
    """text with the line 'key = ...' of table [device] set to value."""
    lines = text.splitlines(keepends=True)
    table = None
    for index, line in enumerate(lines):
        header = re.match(r"^\s*\[(\w+)\]\s*$", line)
        if header:
            table = header[1]
        elif table == device and re.match(rf"^\s*{key}\s*=", line):
            lines[index] = f"{key} = {value:g}\n"
            return "".join(lines)
    raise ThoramError(f"{source}: no {key} in [{device}]")


def patch(text, edits, about, source=TARGET):
    changed = text
    for device, key, value in edits:
        changed = _edit(changed, device, key, value, source)
    diff = difflib.unified_diff(text.splitlines(keepends=True), changed.splitlines(keepends=True),
                                f"a/{source}", f"b/{source}", n=3)
    return about.rstrip("\n") + "\n\n" + "".join(diff)


def faults(cell, source=TARGET):
    """{file name: (edits, the lines ahead of the diff)} for the committed sizes."""
    widest = sizes.RANGE["pg"]["w"][1]
    widened = sizes.Sizes(cell.kit, cell.pd, sizes.Device(widest, cell.pg.l), cell.pu)
    weakest = sizes.Device(sizes.RANGE["pd"]["w"][0], sizes.RANGE["pd"]["l"][1])
    shrunk = sizes.Sizes(cell.kit, weakest, cell.pg, cell.pu)
    return {
        "widened_pass_gate.patch": (
            [("pg", "w", widest)],
            f"Deliberate test bug: widens both pass gates of thoram_bitcell from {cell.pg.w:g} um "
            f"to {widest:g} um,\nthe widest of the size range, which drops the cell ratio from "
            f"{cell.cell_ratio:.2f} to {widened.cell_ratio:.2f}. Sign-off\nmust catch it as a "
            f"failed read_snm_levels row, where the read is weakest (sf, VDDC 1.656 V).\n"
            f"Written by `thoram faults` from {source}.\n"),
        "shrunk_pull_down.patch": (
            [("pd", "w", weakest.w), ("pd", "l", weakest.l)],
            f"Deliberate test bug: shrinks both pull-downs of thoram_bitcell from W/L = "
            f"{cell.pd.w:g}/{cell.pd.l:g} um\nto {weakest.w:g}/{weakest.l:g} um, the weakest "
            f"pull-down of the size range, which drops the cell ratio from\n"
            f"{cell.cell_ratio:.2f} to {shrunk.cell_ratio:.2f}, under the least cell ratio of "
            f"`thoram bounds`.\n`thoram check` on the extracted netlist must report the cell "
            f"ratio. Written by `thoram faults`\nfrom {source}.\n"),
    }


def run(args):
    path = Path(args.sizes)
    cell = sizes.load(path)
    text = path.read_text()
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (edits, about) in faults(cell, args.sizes).items():
        (folder / name).write_text(patch(text, edits, about, args.sizes))
        print(f"wrote {folder / name}")
    return 0


def register(commands):
    command = commands.add_parser("faults", help="write the planted faults as patches of the "
                                                 "sizes file")
    command.add_argument("--sizes", default=TARGET, help=f"sizes file (default {TARGET})")
    command.add_argument("--dir", default=str(FOLDER), help=f"patch folder (default {FOLDER})")
    command.set_defaults(run=run)
    return command
