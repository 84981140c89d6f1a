"""The cell's LEF abstract: Magic's pins, with the cell's site and obstructions added."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from thoram import ThoramError
from thoram.layout import rules
from thoram.layout.bitcell import CELL, LAYERS

def header(name):
    return (f"# {name} abstract, written by `make lef` from build/gds "
            f"(Magic lef write, then thoram.layout.abstract); do not edit")


HEADER = header(CELL)

# Every pin keeps one spacing of its own layer free around it. A wire cannot fit in that
# gap, but a via dropped onto the pin still clears the obstruction.
CLEARANCE = {"li1": round(rules.LI_SPACE * 1000), "met1": round(rules.MET1_SPACE * 1000)}

# drawn GDS layers of each LEF layer
DRAWN = {"li1": [LAYERS["li"]], "met1": [LAYERS["met1"], LAYERS["met1_pin"]]}


@dataclass
class Site:
    name: str
    kind: str = ""
    symmetry: tuple = ()
    size: tuple = ()


@dataclass
class Macro:
    name: str
    kind: str = ""
    size: tuple = ()
    origin: tuple = (0, 0)
    symmetry: tuple = ()
    site: str = ""
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)
    # line indices of MACRO, of the OBS block's first and last lines, and of the macro's END
    start: int = 0
    obs: tuple = ()
    end: int = 0


@dataclass
class Library:
    text: str
    sites: dict
    macros: dict


# reading

def _nm(words, count, where):
    """LEF numbers in um as whole nm."""
    try:
        values = [float(word) for word in words]
    except ValueError:
        values = []
    if len(values) != count or not all(map(math.isfinite, values)):
        raise ThoramError(f"{where}: expected {count} numbers, found {' '.join(words)!r}")
    found = [round(value * 1000) for value in values]
    if any(abs(value * 1000 - whole) > 1e-6 for value, whole in zip(values, found)):
        raise ThoramError(f"{where}: {' '.join(words)} is off the 1 nm grid")
    return tuple(found)


def _size(words, where):
    if len(words) != 4 or words[2] != "BY":
        raise ThoramError(f"{where}: cannot read SIZE {' '.join(words[1:])!r}")
    return _nm([words[1], words[3]], 2, where)


def read(path):
    """The sites and macros of a LEF file, with every coordinate in nm."""
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"LEF {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ThoramError(f"LEF {path} cannot be read ({error})") from None

    sites, macros, ended = {}, {}, False
    site = macro = pin = shapes = layer = None
    for index, raw in enumerate(text.splitlines()):
        where = f"{path}:{index + 1}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if ended:
            raise ThoramError(f"{where}: text after END LIBRARY")
        words = line.rstrip(";").split()
        head, name = words[0], words[1] if len(words) == 2 else None

        # end of a block, innermost first
        if head == "END" and len(words) <= 2:
            if shapes is not None and name is None:
                if macro.obs and macro.obs[1] is None:
                    macro.obs = (macro.obs[0], index)
                shapes = layer = None
            elif pin is not None and shapes is None and name == pin:
                pin = None
            elif macro is not None and pin is None and shapes is None and name == macro.name:
                macro.end, macro = index, None
            elif site is not None and name == site.name:
                site = None
            elif site is None and macro is None and name == "LIBRARY":
                ended = True
            else:
                raise ThoramError(f"{where}: {line!r} closes no open block")

        # start of a block
        elif not line.endswith(";"):
            if head == "SITE" and name and site is None and macro is None:
                site = sites.setdefault(name, Site(name))
            elif head == "MACRO" and name and site is None and macro is None:
                macro = macros.setdefault(name, Macro(name, start=index))
            elif head == "PIN" and name and macro is not None and pin is None:
                pin = name
                macro.pins.setdefault(pin, [])
            elif head == "PORT" and len(words) == 1 and pin is not None and shapes is None:
                shapes = macro.pins[pin]
            elif head == "OBS" and len(words) == 1 and macro and pin is None and shapes is None:
                shapes, macro.obs = macro.obstructions, (index, None)
            else:
                raise ThoramError(f"{where}: cannot read {line!r}")

        # statements
        elif shapes is not None:
            if head == "LAYER" and name:
                layer = name
            elif head == "RECT" and layer is not None:
                x0, y0, x1, y1 = _nm(words[1:], 4, where)
                shapes.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
            else:
                raise ThoramError(f"{where}: only LAYER and RECT are read in a PORT or OBS, "
                                  f"not {line!r}")
        elif pin is None and (block := site or macro) is not None:
            if head == "CLASS":
                block.kind = " ".join(words[1:])
            elif head == "SYMMETRY":
                block.symmetry = tuple(words[1:])
            elif head == "SIZE":
                block.size = _size(words, where)
            elif block is macro and head == "ORIGIN":
                macro.origin = _nm(words[1:], 2, where)
            elif block is macro and head == "SITE" and name:
                macro.site = name

    if site or macro:
        raise ThoramError(f"{path}: {(site or macro).name} is never closed, so the file is cut off")
    if not ended:
        raise ThoramError(f"{path}: no END LIBRARY, so the file is cut off")
    for block in [*sites.values(), *macros.values()]:
        if not block.size:
            raise ThoramError(f"{path}: {block.name} has no SIZE")
    return Library(text, sites, macros)


def cell(path, name=CELL):
    """The one macro of the cell's LEF."""
    library = read(path)
    if list(library.macros) != [name]:
        raise ThoramError(f"{path}: macros {' '.join(library.macros) or '(none)'}, "
                          f"expected {name} alone")
    return library, library.macros[name]


# obstructions

def _grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def rectangles(outline, holes, kept):
    """outline less holes, plus kept, as rectangles in horizontal strips from the top down."""
    def inside(box, x, y):
        return box[0] < x < box[2] and box[1] < y < box[3]

    def edges(first, second):
        found = {outline[first], outline[second]}
        for box in holes + kept:
            found |= {min(max(box[axis], outline[first]), outline[second])
                      for axis in (first, second)}
        return sorted(found)

    xs, ys = edges(0, 2), edges(1, 3)
    rows = []
    for bottom, top in zip(ys, ys[1:]):
        y, row = (bottom + top) / 2, []
        for left, right in zip(xs, xs[1:]):
            x = (left + right) / 2
            free = not any(inside(box, x, y) for box in holes)
            if free or any(inside(box, x, y) for box in kept):
                if row and row[-1][1] == left:
                    row[-1] = (row[-1][0], right)
                else:
                    row.append((left, right))
        rows.append(row)

    found, open_strips = [], {}
    for bottom, row in zip(ys, rows + [[]]):
        for strip in [strip for strip in open_strips if strip not in row]:
            found.append((strip[0], open_strips.pop(strip), strip[1], bottom))
        for strip in row:
            open_strips.setdefault(strip, bottom)
    return sorted(found, key=lambda box: (-box[3], -box[1], box[0]))


def obstructions(macro):
    """[(layer, box)] covering the cell on li1 and met1, all but the pins and their clearance."""
    if macro.origin != (0, 0):
        raise ThoramError(f"{macro.name} has ORIGIN {macro.origin}, expected 0 0")
    outline = (0, 0, *macro.size)
    found = []
    for layer, clearance in CLEARANCE.items():
        holes = [_grown(box, clearance) for shapes in macro.pins.values()
                 for on, box in shapes if on == layer]
        kept = [box for on, box in macro.obstructions if on == layer]
        found += [(layer, box) for box in rectangles(outline, holes, kept)]
    return found


def _um(value):
    return f"{value / 1000:.3f}"


def _rect(box):
    return f"        RECT {' '.join(map(_um, box))} ;"


def abstract(source, name=CELL, with_site=True):
    """The finished LEF text from the LEF that Magic wrote. A cell that is not tiled in a
    site of its own, such as the column switch, gets no SITE."""
    library, macro = cell(source, name)
    if library.sites:
        raise ThoramError(f"{source}: already defines SITE {' '.join(library.sites)}")
    if not macro.symmetry or bool(macro.site) != with_site:
        raise ThoramError(f"{source}: {macro.name} has no SYMMETRY, or "
                          f"{'no SITE' if with_site else 'a SITE it should not have'} "
                          f"(the lef scripts set them as LEFsymmetry and LEFsite)")
    site = []
    if with_site:
        width, height = map(_um, macro.size)
        site = [f"SITE {macro.site}", "  CLASS CORE ;", f"  SYMMETRY {' '.join(macro.symmetry)} ;",
                f"  SIZE {width} BY {height} ;", f"END {macro.site}"]

    # Magic's obstructions on other layers stay as they were
    block, layer = ["  OBS"], None
    kept = [(on, box) for on, box in macro.obstructions if on not in CLEARANCE]
    for on, box in kept + obstructions(macro):
        if on != layer:
            block.append(f"      LAYER {on} ;")
            layer = on
        block.append(_rect(box))
    block.append("  END")

    lines = library.text.splitlines()
    first, last = macro.obs or (macro.end, macro.end - 1)
    return "\n".join([header(name), *lines[:macro.start], *site, *lines[macro.start:first], *block,
                      *lines[last + 1:]]) + "\n"


# coverage

def uncovered(gds_path, macro):
    """{layer: [box in nm]} of drawn li1 and met1 that lies under no PIN or OBS of that layer."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise ThoramError(f"GDS {gds_path} cannot be read ({error})") from None
    top = layout.cell(macro.name)
    if top is None:
        raise ThoramError(f"GDS {gds_path} has no cell {macro.name}")
    scale = round(1000 * layout.dbu, 9)
    shapes = macro.obstructions + [shape for pin in macro.pins.values() for shape in pin]
    found = {}
    for layer, numbers in DRAWN.items():
        drawn = db.Region()
        for number in numbers:
            if (index := layout.find_layer(*number)) is not None:
                drawn += db.Region(top.begin_shapes_rec(index))
        if drawn.is_empty():
            raise ThoramError(f"GDS {gds_path} has no {layer} in {macro.name}, "
                              f"so its cover cannot be judged")
        cover = db.Region([db.Box(*(round(value / scale) for value in box))
                           for on, box in shapes if on == layer])
        boxes = [piece.bbox() for piece in (drawn - cover).each_merged()]
        found[layer] = [tuple(round(value * scale) for value in
                              (box.left, box.bottom, box.right, box.top))
                        for box in boxes]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thoram.layout.abstract",
                                     description="Add the site and the li1 and met1 obstructions "
                                                 "to the LEF that Magic wrote.")
    parser.add_argument("source", help="LEF from Magic's lef write")
    parser.add_argument("out", help="finished LEF")
    parser.add_argument("--cell", default=CELL, help=f"the macro (default {CELL})")
    parser.add_argument("--no-site", action="store_true", help="the macro has no site")
    args = parser.parse_args(argv)
    try:
        text = abstract(args.source, args.cell, not args.no_site)
    except ThoramError as error:
        print(f"thoram: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
