"""The butterfly and layout plots beside the datasheet."""

import math
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thoram import ThoramError
from thoram.datasheet.cell import _vddc
from thoram.datasheet.inputs import _routing
from thoram.limits import _number
from thoram.measure import lobes, read_curve
from thoram.netlist import CELL


def figure_paths(out):
    out = Path(out)
    return (out.with_name(f"{out.stem}_butterfly.png"), out.with_name(f"{out.stem}_layout.png"))


# butterfly plot

@dataclass(frozen=True)
class Square:
    x: float
    y: float
    side: float


@dataclass(frozen=True)
class Butterfly:
    label: str
    snm_mv: float
    q_forced: np.ndarray
    qb_response: np.ndarray
    qb_forced: np.ndarray
    q_response: np.ndarray
    squares: tuple


def squares(q_forced, qb_response, qb_forced, q_response):
    """The largest square of each lobe (Q low, then Q high), None for a lobe that is missing.

    We repeat the rotation of thoram.measure.lobes to find where each lobe's gap peaks, and
    hold the side of each square to the margin that lobes() gives.
    """
    margins = lobes(q_forced, qb_response, qb_forced, q_response)
    root = math.sqrt(2)

    def rotated(x, y):
        u, v = (x - y) / root, (x + y) / root
        order = np.argsort(u)
        return u[order], v[order]

    u_a, v_a = rotated(np.asarray(q_forced, float), np.asarray(qb_response, float))
    u_b, v_b = rotated(np.asarray(q_response, float), np.asarray(qb_forced, float))
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    edges = [low, high, 0.0] if low < 0 < high else [low, high]
    u = np.union1d(u_a, u_b)
    u = np.union1d(u[(u > low) & (u < high)], edges)
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    falls = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if len(falls):
        spans = (np.arange(len(u)) <= falls[0], np.arange(len(u)) > falls[-1])
    else:
        spans = (u <= 0, u >= 0)

    found = []
    for sign, span, margin in zip((1, -1), spans, margins):
        index = np.nonzero(span)[0][np.argmax(sign * gap[span])]
        side = sign * gap[index] / root
        if abs(side - margin) > 1e-9:
            raise ThoramError(f"the square of a lobe ({side * 1e3:.3f} mV) differs from the margin "
                              f"of thoram.measure ({margin * 1e3:.3f} mV)")
        if margin <= 0:
            found.append(None)
            continue
        v_top = np.interp(u[index], u_a, v_a)
        v_bottom = np.interp(u[index], u_b, v_b)
        corners = [((v + u[index]) / root, (v - u[index]) / root) for v in (v_top, v_bottom)]
        found.append(Square(min(x for x, _ in corners), min(y for _, y in corners), margin))
    return tuple(found)


def butterfly(report_dir, value, limits):
    row = limits.rows[value.row]
    folder = Path(report_dir) / "spec" / row.figure.split(".")[0] / value.folder
    q_forced, qb_response = read_curve(folder / "forced_q.txt")
    qb_forced, q_response = read_curve(folder / "forced_qb.txt")
    found = squares(q_forced, qb_response, qb_forced, q_response)

    # the curves must give the figure that values.csv holds, to the 0.01 mV it is printed to
    snm_mv = min(lobes(q_forced, qb_response, qb_forced, q_response)) * 1e3
    if abs(round(snm_mv, 2) - value.value) > 0.0051:
        raise ThoramError(f"the curves in {folder} give a read SNM of {snm_mv:.2f} mV, values.csv "
                          f"gives {_number(value.value)} mV for {value.where}")
    label = f"{value.corner}, VDDC {_number(_vddc(value, limits))} V"
    return Butterfly(label, value.value, q_forced, qb_response, qb_forced, q_response, found)


def plot_butterflies(curves, path, supply_label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(1, len(curves), figsize=(6 * len(curves), 6.4), squeeze=False)
    for axis, curve in zip(axes[0], curves):
        axis.plot(curve.q_forced, curve.qb_response, color="tab:blue", linewidth=2,
                  label="QB with Q forced")
        axis.plot(curve.q_response, curve.qb_forced, color="tab:red", linewidth=2,
                  label="Q with QB forced")
        for square, lobe, colour in zip(curve.squares, ("Q low", "Q high"), ("tab:green", "tab:purple")):
            if square is None:
                axis.plot([], [], " ", label=f"{lobe} lobe: none")
                continue
            axis.add_patch(Rectangle((square.x, square.y), square.side, square.side, fill=False,
                                     edgecolor=colour, linewidth=2, linestyle="--",
                                     label=f"{lobe} lobe: {square.side * 1e3:.2f} mV"))
        top = max(curve.q_forced.max(), curve.qb_forced.max())
        axis.set_xlim(0, top)
        axis.set_ylim(0, top)
        axis.set_aspect("equal")
        axis.grid(True, color="0.85")
        axis.set_xlabel("Q (V)")
        axis.set_ylabel("QB (V)")
        axis.set_title(f"{curve.label}\nread SNM {_number(curve.snm_mv)} mV")
        axis.legend(loc="upper right", fontsize=9)
    figure.suptitle(f"{CELL} read butterfly after extraction, {supply_label}")
    figure.tight_layout()
    figure.savefig(path, dpi=100, facecolor="white")
    plt.close(figure)


# layout plot

def _layer_legend(properties, layout):
    """(name, colour) of every layer that has shapes, in the order of the layer properties."""
    present = set()
    for index in layout.layer_indexes():
        if not layout.top_cell().bbox_per_layer(index).empty():
            info = layout.get_info(index)
            present.add(f"{info.layer}/{info.datatype}")
    entries = []
    root = ElementTree.parse(properties).getroot()
    for entry in root.iter("properties"):
        source = (entry.findtext("source") or "").split("@")[0]
        if source in present and entry.findtext("visible") != "false":
            name = (entry.findtext("name") or source).split(" - ")[0]
            entries.append((f"{name} ({source})", entry.findtext("fill-color") or "#000000"))
            present.discard(source)
    return entries


def plot_layout(gds, properties, abstract, path, width_px=1200):
    import klayout.db as db
    import klayout.lay as lay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.cellview(0).layout()
    if layout.top_cell() is None or layout.top_cell().name != abstract.macro:
        raise ThoramError(f"{gds}: top cell is not {abstract.macro}")
    box = db.DBox(0, 0, abstract.width, abstract.height)
    raster = Path(path).with_suffix(".raster.png")
    scale = 2 * width_px / abstract.width
    view.save_image_with_options(str(raster), 2 * width_px, round(abstract.height * scale),
                                 0, 0, 0, box, False)
    image = plt.imread(raster)
    raster.unlink()

    legend = _layer_legend(properties, layout)
    rows = math.ceil(len(legend) / 4)
    figure, axis = plt.subplots(figsize=(width_px / 100, width_px / 100 * abstract.height
                                         / abstract.width + 1.2 + 0.25 * rows),
                                layout="constrained")
    axis.imshow(image, extent=(0, abstract.width, 0, abstract.height), interpolation="lanczos")
    axis.set_xlabel("x (µm)")
    axis.set_ylabel("y (µm)")
    axis.set_title(f"{abstract.macro} as drawn, {_number(abstract.width)} µm by "
                   f"{_number(abstract.height)} µm, in the kit's layer colours", pad=24)

    # pin names at the ends of the tracks that cross the cell
    for pin in abstract.pins.values():
        for layer, x0, y0, x1, y1 in pin.rects:
            if not _routing(layer):
                continue
            if y0 <= 1e-6 and y1 >= abstract.height - 1e-6:
                axis.annotate(pin.name, ((x0 + x1) / 2, abstract.height), xytext=(0, 4),
                              textcoords="offset points", ha="center", va="bottom",
                              fontsize=11, fontweight="bold")
            elif x0 <= 1e-6 and x1 >= abstract.width - 1e-6:
                axis.annotate(pin.name, (abstract.width, (y0 + y1) / 2), xytext=(4, 0),
                              textcoords="offset points", ha="left", va="center",
                              fontsize=11, fontweight="bold")
    axis.set_xlim(0, abstract.width)
    axis.set_ylim(0, abstract.height)
    figure.legend(handles=[Patch(facecolor=colour, edgecolor="black", label=name)
                           for name, colour in legend],
                  loc="outside lower center", ncol=4, fontsize=9, frameon=False)
    figure.savefig(path, dpi=100, facecolor="white")
    plt.close(figure)

    # the rendered layers dither into many colours; a palette keeps the committed PNG small
    from PIL import Image
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)
