"""Layout of thoram_colswitch, drawn from the cell's width, and of a column with its switch.

Two p-diffusion strips hold the four selectors, each strip a rail, a gate, the shared VDDC
drain, a gate and a rail. The n-tap of the V4 well sits between the strips. The four rails
run across the cell in met1 below the strips, the selects leave in met2 at the top edge, and
VDDC goes down in met2 onto the cell's VDDC track. Nothing in n-well comes within 1.27 um of
the lower edge, where the column's own n-well strip (VDDC) ends.
"""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from thoram import ThoramError
from thoram.colswitch import CELL, COLUMN, COLUMN_ROWS, RAILS, WELL
from thoram.layout import bitcell, tile
from thoram.layout import rules as r

RAIL = 0.23
# rails bottom to top, and the strip end each rail's selector takes
RAIL_ORDER = ("V1", "V2", "V3", "V4")
STRIPS = (("V1", "V2"), ("V4", "V3"))


@dataclass(frozen=True)
class Plan:
    """Coordinates in um, origin at the lower left corner."""
    width: float
    height: float
    vddc: float            # x of the VDDC track, the cell's
    vss: float             # x of the VSS track, the cell's
    strips: tuple          # left edge of each strip
    strip_length: float
    diff_bottom: float
    diff_top: float
    contacts: tuple        # y of the source and drain contacts
    tap_x: float           # n-tap
    tap_bottom: float
    tap_contact: float
    ptap_contact: float    # p-tap on the VSS track
    rails: dict            # rail -> y of its centre
    bar: float             # y of the VDDC bar
    gate_contact: float    # y of the gate contacts


def _grid(value):
    return round(round(value / r.GRID) * r.GRID, 3)


def _gates(strip, length):
    """Gate centres of a strip's two selectors, left then right."""
    end = r.DIFF_ENC_LICON_END + r.LICON + r.LICON_GATE
    drain = 2 * r.LICON_GATE + r.LICON
    return strip + end + length / 2, strip + end + length + drain + length / 2


def plan(switch, cell_sizes):
    cell = bitcell.plan(cell_sizes)
    w, l = switch.w, switch.l
    end = r.DIFF_ENC_LICON_END + r.LICON + r.LICON_GATE
    strip_length = 2 * end + 2 * l + 2 * r.LICON_GATE + r.LICON
    tap_width = r.LICON + 2 * r.TAP_ENC_LICON
    gap = 2 * r.DIFF_SPACE + tap_width
    needed = 2 * strip_length + gap + 2 * r.NWELL_ENC_PDIFF
    if needed > cell.width + 1e-9:
        raise ThoramError(f"switch: selectors of L {l:g} um need a width of {needed:.3f} um, "
                          f"more than the cell's {cell.width:g} um")
    left = _grid((cell.width - 2 * strip_length - gap) / 2)
    right = _grid(left + strip_length + gap)
    tap_x = _grid(left + strip_length + r.DIFF_SPACE + tap_width / 2)
    if abs(tap_x - cell.width / 2) > 1e-9:
        raise ThoramError(f"switch: the n-tap at x {tap_x:g} um is off the VDDC track at "
                          f"{cell.width / 2:g} um")

    # lower part, outside the n-well: the p-tap on the VSS track, then the rails
    ptap_contact = r.DIFF_SPACE / 2 + r.TAP_ENC_LICON_LONG + r.LICON / 2
    pad_top = ptap_contact + r.PAD / 2
    rails, y = {}, pad_top + r.MET1_SPACE + RAIL / 2
    for rail in RAIL_ORDER:
        rails[rail] = _grid(y)
        y += RAIL + r.MET1_SPACE

    # strips inside the n-well, which starts 1.27 um above the lower edge
    well_bottom = r.NWELL_SPACE
    diff_bottom = well_bottom + r.NWELL_ENC_PDIFF
    diff_top = diff_bottom + w
    count = int((w - 2 * r.DIFF_ENC_LICON + r.LICON_SPACE) // (r.LICON + r.LICON_SPACE) + 1e-9)
    if count < 1:
        raise ThoramError(f"switch: a selector of W {w:g} um holds no contact")
    span = count * r.LICON + (count - 1) * r.LICON_SPACE
    first = diff_bottom + (w - span) / 2 + r.LICON / 2
    contacts = tuple(_grid(first + index * (r.LICON + r.LICON_SPACE)) for index in range(count))
    tap_bottom = diff_bottom
    tap_contact = _grid(tap_bottom + r.TAP_ENC_LICON_LONG + r.LICON / 2)
    if tap_contact - r.LICON / 2 < well_bottom + r.NWELL_ENC_TAP - 1e-9:
        raise ThoramError("switch: the n-tap is too near the n-well's edge")

    # the VDDC bar clears the top rail, and the gate contacts clear the bar and the strips
    bar = _grid(max(rails[RAIL_ORDER[-1]] + RAIL / 2 + r.MET1_SPACE + r.PAD_VIA / 2,
                    contacts[-1]))
    gate_contact = _grid(max(diff_top + r.POLY_LICON_PDIFF + r.LICON / 2,
                             bar + r.PAD_VIA / 2 + r.MET1_SPACE + r.PAD / 2,
                             contacts[-1] + r.LICON / 2 + r.LI_ENC_LICON + r.LI_SPACE
                             + r.LICON / 2 + r.LI_ENC_LICON))
    height = _grid(gate_contact + r.PAD / 2 + r.MET1_SPACE / 2)
    return Plan(width=cell.width, height=height, vddc=cell.centre, vss=cell.vss_track,
                strips=(left, right), strip_length=strip_length, diff_bottom=diff_bottom,
                diff_top=diff_top, contacts=contacts, tap_x=tap_x, tap_bottom=tap_bottom,
                tap_contact=tap_contact, ptap_contact=_grid(ptap_contact), rails=rails,
                bar=bar, gate_contact=gate_contact)


def footprint(switch, cell_sizes):
    p = plan(switch, cell_sizes)
    return p.width, p.height


def selectors(switch, p):
    """Each rail's selector: (gate x, source x, drain x)."""
    places = {}
    end = r.DIFF_ENC_LICON_END + r.LICON / 2
    for strip, (left_rail, right_rail) in zip(p.strips, STRIPS):
        first, second = _gates(strip, switch.l)
        drain = (first + second) / 2
        places[left_rail] = (first, strip + end, drain)
        places[right_rail] = (second, strip + p.strip_length - end, drain)
    return places


def shapes_of(switch, cell_sizes):
    p = plan(switch, cell_sizes)
    shapes = bitcell._Shapes()
    half = r.LICON / 2
    width, height = p.width, p.height
    places = selectors(switch, p)

    # n-well on V4, across the cell so that neighbours merge
    shapes.box("nwell", 0, r.NWELL_SPACE, width, height)

    # strips and their implant, which runs to the side edges to merge with the neighbour's
    tap_half = r.LICON / 2 + r.TAP_ENC_LICON
    for strip in p.strips:
        shapes.box("diff", strip, p.diff_bottom, strip + p.strip_length, p.diff_top)
    implant_bottom = p.diff_bottom - r.IMPLANT_ENC
    implant_top = p.diff_top + r.IMPLANT_ENC
    shapes.box("psdm", 0, implant_bottom, p.tap_x - tap_half - r.IMPLANT_ENC, implant_top)
    shapes.box("psdm", p.tap_x + tap_half + r.IMPLANT_ENC, implant_bottom, width, implant_top)

    # source and drain contacts, li1 running the strip's height
    columns = {x for _, source, drain in places.values() for x in (source, drain)}
    for x in columns:
        for y in p.contacts:
            shapes.square("licon", x, y, r.LICON)
        shapes.box("li", x - half, p.contacts[0] - half - r.LI_ENC_LICON,
                   x + half, p.contacts[-1] + half + r.LI_ENC_LICON)

    # each source down to its rail
    for rail, (_, source, _) in places.items():
        y = p.rails[rail]
        shapes.box("li", source - half, y - r.MCON / 2, source + half, p.contacts[-1])
        shapes.square("mcon", source, y, r.MCON)

    # n-tap between the strips, tied to V4
    tap_top = p.tap_contact + half + r.TAP_ENC_LICON_LONG
    shapes.box("tap", p.tap_x - tap_half, p.tap_bottom, p.tap_x + tap_half, tap_top)
    shapes.box("nsdm", p.tap_x - tap_half - r.IMPLANT_ENC, p.tap_bottom - r.IMPLANT_ENC,
               p.tap_x + tap_half + r.IMPLANT_ENC, max(tap_top, p.diff_top) + r.IMPLANT_ENC)
    shapes.square("licon", p.tap_x, p.tap_contact, r.LICON)
    well_rail = p.rails[WELL]
    shapes.box("li", p.tap_x - half, min(well_rail - r.MCON / 2, p.tap_contact - half - r.LI_ENC_LICON),
               p.tap_x + half, max(well_rail + r.MCON / 2, p.tap_contact + half + r.LI_ENC_LICON))
    shapes.square("mcon", p.tap_x, well_rail, r.MCON)

    # rails
    for rail, y in p.rails.items():
        shapes.box("met1", 0, y - RAIL / 2, width, y + RAIL / 2)

    # drains up to the VDDC bar, and the bar down to the cell's VDDC track
    drains = sorted({drain for _, _, drain in places.values()})
    for drain in drains:
        shapes.box("li", drain - half, p.contacts[-1], drain + half, p.bar + r.MCON / 2)
        shapes.square("mcon", drain, p.bar, r.MCON)
    shapes.box("met1", drains[0] - r.PAD / 2, p.bar - r.PAD_VIA / 2, drains[-1] + r.PAD / 2,
               p.bar + r.PAD_VIA / 2)
    shapes.square("via", p.vddc, p.bar, r.VIA)
    shapes.box("met2", p.vddc - r.MET2_HALF, 0, p.vddc + r.MET2_HALF, p.bar + r.VIA / 2
               + r.MET2_ENC_VIA_LONG)

    # gates from below the strips up to a contact row above them, one npc opening for all
    gate_top = p.gate_contact + half + r.POLY_ENC_LICON
    for gate, _, _ in places.values():
        shapes.box("poly", gate - switch.l / 2, p.diff_bottom - r.POLY_ENDCAP,
                   gate + switch.l / 2, gate_top)
        if switch.l < r.LICON + 2 * r.POLY_ENC_LICON_LONG:
            shapes.box("poly", gate - half - r.POLY_ENC_LICON_LONG, p.gate_contact - half
                       - r.POLY_ENC_LICON, gate + half + r.POLY_ENC_LICON_LONG, gate_top)
        bitcell._contact(shapes, gate, p.gate_contact, vertical=True)
        shapes.square("mcon", gate, p.gate_contact, r.MCON)
        shapes.square("met1", gate, p.gate_contact, r.PAD)
        shapes.square("via", gate, p.gate_contact, r.VIA)
        shapes.box("met2", gate - r.MET2_HALF, p.gate_contact - r.VIA / 2 - r.MET2_ENC_VIA_LONG,
                   gate + r.MET2_HALF, height)
    gates = sorted(gate for gate, _, _ in places.values())
    npc = half + r.NPC_ENC_LICON
    shapes.box("npc", gates[0] - npc, p.gate_contact - npc, gates[-1] + npc, p.gate_contact + npc)

    # p-tap on the VSS track, its implant along the lower edge, where it merges with the
    # cell's p implant and abuts its n implant
    ptap_half_x = half + r.TAP_ENC_LICON
    ptap_half_y = half + r.TAP_ENC_LICON_LONG
    shapes.box("tap", p.vss - ptap_half_x, p.ptap_contact - ptap_half_y,
               p.vss + ptap_half_x, p.ptap_contact + ptap_half_y)
    shapes.box("psdm", 0, 0, width, max(p.ptap_contact + ptap_half_y + r.IMPLANT_ENC,
                                        r.IMPLANT_SPACE))
    bitcell._contact(shapes, p.vss, p.ptap_contact)
    bitcell._stack(shapes, p.vss, p.ptap_contact)
    shapes.box("met2", p.vss - r.MET2_HALF, 0, p.vss + r.MET2_HALF,
               p.ptap_contact + r.VIA / 2 + r.MET2_ENC_VIA_LONG)

    # ports on metal
    for rail, y in p.rails.items():
        shapes.text("met1", rail, width / 2, y)
    for rail, (gate, _, _) in places.items():
        shapes.text("met2", switch.gates[rail], gate, (p.gate_contact + height) / 2)
    shapes.text("met2", "VDDC", p.vddc, p.ptap_contact)
    shapes.text("met2", "VSS", p.vss, p.ptap_contact / 2)

    shapes.box("boundary", 0, 0, width, height)
    return p, shapes


def junctions(switch):
    """Drain and source junction of each rail's selector as (area, perimeter), as Magic
    splits them: a terminal keeps its whole perimeter, gate edges included, and a shared
    drain is split between its two selectors."""
    end = r.DIFF_ENC_LICON_END + r.LICON + r.LICON_GATE
    drain = 2 * r.LICON_GATE + r.LICON
    w = switch.w
    source_junction = (round(w * end, 9), round(2 * (w + end), 9))
    drain_junction = (round(w * drain / 2, 9), round(w + drain, 9))
    return {rail: (drain_junction, source_junction) for rail in RAILS}


def draw(switch, cell_sizes, gds_path):
    _, shapes = shapes_of(switch, cell_sizes)
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell.build(layout, shapes, CELL)
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    return gds_path


def draw_column(switch, cell_sizes, gds_path, rows=COLUMN_ROWS, name=COLUMN):
    """rows cells mirrored as in an array, with the switch on the top cell's edge."""
    cell_plan, cell_shapes = bitcell.shapes_of(cell_sizes)
    switch_plan, switch_shapes = shapes_of(switch, cell_sizes)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = bitcell.build(layout, cell_shapes)
    switch_cell = bitcell.build(layout, switch_shapes, CELL)
    top = layout.create_cell(name)
    width, height = cell_plan.width, cell_plan.height
    for row in range(rows):
        top.insert(db.DCellInstArray(cell.cell_index(), tile.placement(0, row, width, height)))
    on_top = db.DCplxTrans(1, 0, False, 0, rows * height)
    top.insert(db.DCellInstArray(switch_cell.cell_index(), on_top))

    labels = {text: (layer, x, y) for layer, text, x, y in cell_shapes.texts}
    middle = tile.placement(0, rows // 2, width, height)
    for port in ("BL", "BLB"):
        layer, x, y = labels[port]
        tile._label(layout, top, cell_shapes, layer, port, middle, x, y)
    for row in range(rows):
        layer, x, y = labels["WL"]
        tile._label(layout, top, cell_shapes, layer, f"WL{row}", tile.placement(0, row, width, height), x, y)
    layer, x, y = labels["VSS"]
    tile._label(layout, top, cell_shapes, layer, "VSS", tile.placement(0, 0, width, height), x, y)
    for layer, text, x, y in switch_shapes.texts:
        tile._label(layout, top, switch_shapes, layer, text, on_top, x, y)
    top.shapes(layout.layer(*bitcell.LAYERS["boundary"])).insert(
        db.DBox(0, 0, width, rows * height + switch_plan.height))

    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    return gds_path


def draw_views(switch, cell_sizes, folder):
    """GDS of the switch and of the column with its switch in folder."""
    folder = Path(folder)
    return [draw(switch, cell_sizes, folder / f"{CELL}.gds"),
            draw_column(switch, cell_sizes, folder / f"{COLUMN}.gds")]
