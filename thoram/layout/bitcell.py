"""Thin-cell layout of thoram_bitcell, drawn with klayout.db on the sky130 GDS layers.

The n-well with both pull-ups sits in the middle, each half cell holds one pull-down and
one pass gate in a vertical diffusion strip, and the right half is the left half turned
by 180 degrees, so the cross-coupling is done in li1 without a crossing. The p-tap is butted
on the VSS end of the right strip and the n-tap sits in the well above PU1.
"""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from thoram.layout import rules as r
from thoram.sizes import require_range

CELL = "thoram_bitcell"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "boundary": (235, 4),
}


def snap(value):
    return round(round(value / r.GRID) * r.GRID, 3)


@dataclass(frozen=True)
class Plan:
    """Coordinates of the cell in um, origin at the lower left corner."""
    width: float
    height: float
    strip_left: float      # outer edge of the left n-diffusion strip
    strip_right: float     # inner edge, at its widest
    strip_contact: float   # x of the contacts in the left strip
    wordline_contact: float
    well_left: float
    pullup_left: float
    pullup_right: float
    pullup_contact: float
    poly_contact_q: float  # x of the poly contact of the Q gate (PU2, PD2)
    poly_contact_qb: float
    centre: float
    vss_track: float
    ntap_left: float
    diff_bottom: float
    contact_bottom: float
    gate_a: float          # row of PD1, PU1 and PG2
    pull_down_gate: float  # lower edge of PD1's gate, and of PU1's
    step: float            # width step of the n-diffusion strips
    middle: float          # storage node contacts, wordline metal
    pullup_drain: float    # drain contact of PU1, above middle when PU is long
    gate_b: float          # row of PG1, PD2 and PU2
    pass_gate: float       # lower edge of PG1's gate
    contact_top: float
    diff_top: float
    ptap_bottom: float
    ptap_contact: float
    left_tap_contact: float
    ntap_bottom: float
    strap_bottom: float


def _nm(value):
    return round(value * 1000)


def _up(value):
    """value in nm, rounded up onto the grid"""
    step = _nm(r.GRID)
    return -(-value // step) * step


def _band(length):
    """Half the height of a gate row in nm. A length that is an odd multiple of the grid
    can't be centred on it, so its gate sits 2.5 nm low inside a band one grid longer."""
    return _up(-(-length // 2))


def plan(sizes):
    """Every coordinate is worked out in whole nm on the grid. The right half is the left
    half turned about (width / 2, middle), so width and middle must stay on the grid too."""
    require_range(sizes, "layout")
    pd_w, pd_l = _nm(sizes.pd.w), _nm(sizes.pd.l)
    pg_w, pg_l = _nm(sizes.pg.w), _nm(sizes.pg.l)
    pu_w, pu_l = _nm(sizes.pu.w), _nm(sizes.pu.l)
    rule = {name: _nm(value) for name, value in vars(r).items()
            if name.isupper() and isinstance(value, float)}
    half = rule["LICON"] // 2
    contact_gate = half + rule["LICON_GATE"]
    poly_pad = half + rule["POLY_ENC_LICON"]

    # columns, left edge to centre
    strip_left = rule["POLY_SPACE"] // 2 + rule["POLY_ENDCAP"]
    strip_right = strip_left + max(pd_w, pg_w)
    strip_contact = _up(strip_left + min(pd_w, pg_w) // 2)
    wordline_contact = strip_left + pg_w + rule["POLY_LICON_DIFF"] + half
    well_left = strip_right + rule["NDIFF_NWELL"]
    pullup_left = well_left + rule["NWELL_ENC_PDIFF"]
    pullup_right = pullup_left + pu_w
    pullup_contact = _up(pullup_left + pu_w // 2)
    poly_contact_q = pullup_right + rule["POLY_LICON_PDIFF"] + half
    poly_contact_qb = poly_contact_q + rule["POLY_CONTACT_PITCH"]
    centre = poly_contact_q + rule["POLY_CONTACT_PITCH"] // 2
    # n-tap: inside the well, clear of the wordline poly contact, and its nsdm either merged
    # with the strip's or 0.38 um from it
    ntap_half = half + rule["TAP_ENC_LICON"]
    ntap_left = max(pullup_left, wordline_contact + half + rule["POLY_LICON_DIFF"],
                    wordline_contact + rule["PAD"] - rule["PAD_TRIM"] + rule["MET1_SPACE"] - ntap_half)

    # rows, bottom to top: PD1 and PG2 share row a, PG1 and PD2 row b, and a longer
    # pull-up grows upwards from the lower edge of PD1's gate, so it costs no height
    gate_half = max(_band(pd_l), _band(pg_l))
    diff_bottom = rule["NWELL_ENC_PDIFF"]
    contact_bottom = diff_bottom + rule["DIFF_ENC_LICON"] + half
    gate_a = contact_bottom + contact_gate + gate_half
    pull_down_gate = gate_a - _band(pd_l)
    pitch = 2 * (gate_half + contact_gate)
    if pd_w != pg_w:
        # the wider device's drain overhang plus poly-to-diffusion space up to the other gate
        pitch = max(pitch, pd_l - _band(pd_l) + _band(pg_l) + rule["GATE_OVERHANG"] + rule["POLY_DIFF"])
    # a cross-coupling poly pad on one row must clear the pull-up gate and the gate line
    # that come down from the other row
    pitch = max(pitch, poly_pad + rule["POLY_SPACE"] + max(pu_l, pd_l) - _band(pd_l))
    # a long pull-up gate grows up towards the wordline poly of its own half; where the two
    # are closer than a poly spacing side by side, the wordline row must clear it from above
    wordline_pad_right = wordline_contact + half + rule["POLY_ENC_LICON_LONG"]
    if pullup_left - rule["POLY_ENDCAP"] - wordline_pad_right < rule["POLY_SPACE"]:
        pitch = max(pitch, pu_l + rule["POLY_SPACE"] + _band(pg_l) - _band(pd_l))
    pitch = _up(-(-pitch // 2)) * 2
    middle = gate_a + pitch // 2
    gate_b = gate_a + pitch
    pass_gate = gate_b - _band(pg_l)
    contact_top = 2 * middle - contact_bottom
    diff_top = 2 * middle - diff_bottom
    if pd_w >= pg_w:
        step = pull_down_gate + pd_l + rule["GATE_OVERHANG"]
    else:
        step = pass_gate - rule["GATE_OVERHANG"]

    # p-tap butted on the VSS end of the right strip, clear of PD2's gate
    pd2_top = 2 * middle - pull_down_gate
    ptap_bottom = max(diff_top, pd2_top + rule["BUTTED_TAP_GATE"])
    ptap_contact = max(contact_top + rule["LICON"] + rule["LICON_SPACE"],
                       ptap_bottom + rule["TAP_ENC_LICON"] + half)
    pullup_drain = max(middle, pull_down_gate + pu_l + contact_gate)
    ntap_bottom = pullup_drain + half + rule["DIFF_ENC_LICON"] + rule["DIFF_SPACE"]
    ntap_top = ntap_bottom + rule["LICON"] + 2 * rule["TAP_ENC_LICON_LONG"]
    # VSS strap over the butted p-tap, clear of the pads on the top contacts
    strap_bottom = contact_top + rule["PAD"] // 2 + rule["MET1_SPACE"]
    # second p-tap over the bitline end of the left strip: the n-well runs the whole height
    # of a column, so the left strip can't reach the right p-tap around it (LU.2)
    left_tap_contact = diff_top + rule["DIFF_SPACE"] + rule["TAP_ENC_LICON"] + half
    # the cell above is mirrored, so every shape keeps half a spacing from the top edge
    height = max(ptap_contact + half + rule["TAP_ENC_LICON"] + rule["DIFF_SPACE"] // 2,
                 left_tap_contact + half + rule["TAP_ENC_LICON"] + rule["DIFF_SPACE"] // 2,
                 strap_bottom + rule["MET1_ENC_MCON"] + rule["MCON"] + rule["MCON_SPACE"] // 2,
                 ntap_top + rule["NWELL_ENC_TAP"])

    values = dict(
        width=2 * centre, height=height, strip_left=strip_left, strip_right=strip_right,
        strip_contact=strip_contact, wordline_contact=wordline_contact, well_left=well_left,
        pullup_left=pullup_left, pullup_right=pullup_right, pullup_contact=pullup_contact,
        poly_contact_q=poly_contact_q, poly_contact_qb=poly_contact_qb, centre=centre,
        vss_track=strip_contact + rule["MET2_PITCH"], ntap_left=ntap_left,
        diff_bottom=diff_bottom, contact_bottom=contact_bottom, gate_a=gate_a,
        pull_down_gate=pull_down_gate, step=step, middle=middle, pullup_drain=pullup_drain,
        gate_b=gate_b, pass_gate=pass_gate, contact_top=contact_top, diff_top=diff_top,
        ptap_bottom=ptap_bottom, ptap_contact=ptap_contact, left_tap_contact=left_tap_contact,
        ntap_bottom=ntap_bottom, strap_bottom=strap_bottom)
    step_nm = _nm(r.GRID)
    off = sorted(key for key, value in values.items() if value % step_nm)
    if off:
        raise ValueError(f"layout plan off the {step_nm} nm grid: {', '.join(off)}")
    return Plan(**{key: value / 1000 for key, value in values.items()})


def footprint(sizes):
    """Width and height of the cell boundary in um, without drawing."""
    p = plan(sizes)
    return p.width, p.height


def breakdown(sizes):
    """The footprint split into its parts, without drawing: (widths, heights, areas), each a
    list of (part, um or um2) in the order of the cell. The widths sum to the width and the
    heights to the height. The areas give each width part the height of the device rows and
    edges, and the taps the whole width, so they sum to the footprint."""
    p = plan(sizes)
    strips = 2 * max(sizes.pd.w, sizes.pg.w)
    pullups = 2 * sizes.pu.w
    well = 2 * (r.NDIFF_NWELL + r.NWELL_ENC_PDIFF)
    edges = 2 * p.strip_left
    widths = [
        ("column edges: half a poly spacing and a poly end cap at each side", edges),
        ("n-diffusion strips of PD and PG, the wider of the two, both halves", strips),
        ("n-well isolation: n-diffusion to n-well and n-well around the p-diffusion, "
         "both sides of the well", well),
        ("pull-ups, both", pullups),
        ("cross-coupling poly contacts between the pull-ups", p.width - edges - strips - well
         - pullups),
    ]
    rows = p.diff_top - p.diff_bottom
    half_space = r.DIFF_SPACE / 2
    taps = p.height - p.diff_top - half_space
    heights = [
        ("lower edge: n-well around the pull-ups' p-diffusion", p.diff_bottom),
        ("device rows: two gate rows and three contact rows", rows),
        ("taps: butted p-tap, p-tap of the left strip and n-tap, with their spacings", taps),
        ("upper edge: half a diffusion spacing", half_space),
    ]
    body = p.height - taps
    areas = [("devices, contacts and cross-coupling", (strips + pullups + widths[4][1]) * body),
             ("n-well isolation", well * body),
             ("column edges", edges * body),
             ("taps", p.width * taps)]
    rounded = lambda parts: [(name, round(value, 6)) for name, value in parts]
    return rounded(widths), rounded(heights), rounded(areas)


class _Shapes:
    def __init__(self):
        self.boxes = {name: [] for name in LAYERS}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes[layer].append(tuple(snap(v) for v in (min(x0, x1), min(y0, y1),
                                                         max(x0, x1), max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.texts.append((layer, name, snap(x), snap(y)))


def _contact(shapes, x, y, vertical=False):
    """licon with its li1 pad, 0.08 um longer on two opposite sides."""
    half = r.LICON / 2
    shapes.square("licon", x, y, r.LICON)
    if vertical:
        shapes.box("li", x - half, y - half - r.LI_ENC_LICON, x + half, y + half + r.LI_ENC_LICON)
    else:
        shapes.box("li", x - half - r.LI_ENC_LICON, y - half, x + half + r.LI_ENC_LICON, y + half)


def _poly_contact(shapes, x, y):
    half = r.LICON / 2
    _contact(shapes, x, y, vertical=True)
    shapes.box("poly", x - half - r.POLY_ENC_LICON_LONG, y - half - r.POLY_ENC_LICON,
               x + half + r.POLY_ENC_LICON_LONG, y + half + r.POLY_ENC_LICON)
    shapes.box("npc", x - half - r.NPC_ENC_LICON, y - half - r.NPC_ENC_LICON,
               x + half + r.NPC_ENC_LICON, y + half + r.NPC_ENC_LICON)


def _half_cell(sizes, p, shapes):
    """Devices and local wiring of the left half; the right half is this turned by 180 degrees."""
    pd, pg, pu = sizes.pd, sizes.pg, sizes.pu
    half = r.LICON / 2

    # n-diffusion strip: PD1 below the storage node, PG1 above; the step in width keeps
    # the full drain overhang of the wider device
    shapes.box("diff", p.strip_left, p.diff_bottom, p.strip_left + pd.w, p.step)
    shapes.box("diff", p.strip_left, p.step, p.strip_left + pg.w, p.diff_top)
    for y in (p.contact_bottom, p.middle, p.contact_top):
        _contact(shapes, p.strip_contact, y)
    # implants near an edge run up to it, where they merge with the mirrored neighbour's
    shapes.box("nsdm", 0, 0, p.strip_right + r.IMPLANT_ENC, 2 * p.middle)

    # PU1 with its source at the bottom
    pullup_top = p.pullup_drain + half + r.DIFF_ENC_LICON
    shapes.box("diff", p.pullup_left, p.diff_bottom, p.pullup_right, pullup_top)
    _contact(shapes, p.pullup_contact, p.contact_bottom)
    shapes.square("licon", p.pullup_contact, p.pullup_drain, r.LICON)
    shapes.box("li", p.pullup_contact - half - r.LI_ENC_LICON, p.middle - half,
               p.pullup_contact + half + r.LI_ENC_LICON, p.pullup_drain + half)
    shapes.box("psdm", p.pullup_left - r.IMPLANT_ENC, 0,
               p.pullup_right + r.IMPLANT_ENC, pullup_top + r.IMPLANT_ENC)

    # gate QB: PD1 and PU1, contacted right of PU1
    gate_bottom, gate_top = p.pull_down_gate, p.pull_down_gate + pd.l
    shapes.box("poly", p.strip_left - r.POLY_ENDCAP, gate_bottom,
               p.strip_right + r.POLY_ENDCAP, gate_top)
    shapes.box("poly", p.strip_right + r.POLY_ENDCAP, gate_bottom,
               p.pullup_left - r.POLY_ENDCAP, gate_top)
    shapes.box("poly", p.pullup_left - r.POLY_ENDCAP, gate_bottom,
               p.pullup_right + r.POLY_ENDCAP, gate_bottom + pu.l)
    shapes.box("poly", p.pullup_right + r.POLY_ENDCAP, gate_bottom,
               p.poly_contact_qb, gate_top)
    _poly_contact(shapes, p.poly_contact_qb, p.gate_a)

    # wordline poly of PG1, contacted in the gap beside the bitline contact
    pad_half = half + r.POLY_ENC_LICON_LONG
    shapes.box("poly", p.strip_left - r.POLY_ENDCAP, p.pass_gate,
               p.wordline_contact, p.pass_gate + pg.l)
    shapes.box("poly", p.wordline_contact - pad_half, p.pass_gate,
               p.wordline_contact + pad_half, p.contact_top)
    _poly_contact(shapes, p.wordline_contact, p.contact_top)
    shapes.square("mcon", p.wordline_contact, p.contact_top, r.MCON)
    npc_half = half + r.NPC_ENC_LICON
    shapes.box("npc", p.wordline_contact - npc_half, p.contact_top,
               p.wordline_contact + npc_half, 2 * p.middle)

    # node Q: strip, PU1 drain and the gate of PU2 and PD2
    shapes.box("li", p.strip_contact - half - r.LI_ENC_LICON, p.middle - half,
               p.poly_contact_q + half, p.middle + half)
    shapes.box("li", p.poly_contact_q - half, p.middle - half,
               p.poly_contact_q + half, p.gate_b + half + r.LI_ENC_LICON)

    # wordline stub from the met1 wordline up to the poly contact
    shapes.box("met1", p.wordline_contact - r.PAD / 2 + r.PAD_TRIM, p.middle,
               p.wordline_contact + r.PAD / 2 - r.PAD_TRIM,
               p.contact_top + r.MCON / 2 + r.MET1_ENC_MCON_LONG)


def _turned(shapes, p):
    """Every box of shapes turned by 180 degrees about the centre of the core."""
    turned = _Shapes()
    for layer, boxes in shapes.boxes.items():
        for x0, y0, x1, y1 in boxes:
            turned.box(layer, p.width - x0, 2 * p.middle - y0, p.width - x1, 2 * p.middle - y1)
    return turned


def _stack(shapes, x, y, via=True):
    """mcon with a met1 pad, and a via to met2 when asked."""
    shapes.square("mcon", x, y, r.MCON)
    shapes.square("met1", x, y, r.PAD)
    if via:
        shapes.square("via", x, y, r.VIA)


def shapes_of(sizes):
    p = plan(sizes)
    half = r.LICON / 2
    left = _Shapes()
    _half_cell(sizes, p, left)
    shapes = _Shapes()
    for source in (left, _turned(left, p)):
        for layer, boxes in source.boxes.items():
            shapes.boxes[layer].extend(boxes)
    width, height = p.width, p.height
    right_strip = width - p.strip_contact
    right_pullup = width - p.pullup_contact

    shapes.box("nwell", p.well_left, 0, width - p.well_left, height)

    # the cross-coupling poly contacts share one npc opening
    shapes.box("npc", p.poly_contact_q - half - r.NPC_ENC_LICON, p.gate_a - half - r.NPC_ENC_LICON,
               p.poly_contact_qb + half + r.NPC_ENC_LICON, p.gate_b + half + r.NPC_ENC_LICON)

    # p-tap butted on the VSS end of the right strip; its psdm also covers the top of PU2,
    # because two separate implant shapes would be closer than 0.38 um
    ptap_left = width - p.strip_left - sizes.pd.w
    ptap_bottom = p.ptap_bottom
    ptap_top = p.ptap_contact + half + r.TAP_ENC_LICON
    shapes.box("diff", ptap_left, p.diff_top, width - p.strip_left, ptap_bottom)
    shapes.box("tap", ptap_left, ptap_bottom, width - p.strip_left, ptap_top)
    shapes.square("licon", right_strip, p.ptap_contact, r.LICON)
    strap_mcon = height - r.MCON_SPACE / 2 - r.MCON / 2
    shapes.box("li", right_strip - half, p.contact_top, right_strip + half, strap_mcon + r.MCON / 2)
    shapes.square("mcon", right_strip, strap_mcon, r.MCON)
    shapes.box("psdm", width - p.pullup_right - r.IMPLANT_ENC, ptap_bottom, width, height)

    # p-tap above the bitline end of the left strip, tied to the strap
    tap_half = half + r.TAP_ENC_LICON_LONG
    shapes.box("tap", p.strip_contact - tap_half, p.left_tap_contact - half - r.TAP_ENC_LICON,
               p.strip_contact + tap_half, p.left_tap_contact + half + r.TAP_ENC_LICON)
    shapes.box("psdm", 0, p.left_tap_contact - half - r.TAP_ENC_LICON - r.IMPLANT_ENC,
               p.strip_contact + tap_half + r.IMPLANT_ENC, height)
    _contact(shapes, p.strip_contact, p.left_tap_contact)
    shapes.square("mcon", p.strip_contact, p.left_tap_contact, r.MCON)

    # n-tap inside the well above PU1, tied to the VDDC pad in met1; its nsdm reaches over to
    # the strip's so that the two never stand closer than 0.38 um
    ntap_right = p.ntap_left + r.LICON + 2 * r.TAP_ENC_LICON
    ntap_top = p.ntap_bottom + r.LICON + 2 * r.TAP_ENC_LICON_LONG
    ntap_x = (p.ntap_left + ntap_right) / 2
    ntap_y = (p.ntap_bottom + ntap_top) / 2
    shapes.box("tap", p.ntap_left, p.ntap_bottom, ntap_right, ntap_top)
    shapes.box("nsdm", min(p.strip_right, p.ntap_left - r.IMPLANT_ENC), p.ntap_bottom - r.IMPLANT_ENC,
               ntap_right + r.IMPLANT_ENC, height)
    _contact(shapes, ntap_x, ntap_y, vertical=True)
    shapes.square("mcon", ntap_x, p.contact_top, r.MCON)
    shapes.box("li", ntap_x - half, p.contact_top - half, ntap_x + half, ntap_y)

    # wordline: met1 across the middle
    shapes.box("met1", 0, p.middle - r.WL_HALF, width, p.middle + r.WL_HALF)

    # bitlines
    _stack(shapes, p.strip_contact, p.contact_top)
    _stack(shapes, right_strip, p.contact_bottom)
    for x in (p.strip_contact, right_strip):
        shapes.box("met2", x - r.MET2_HALF, 0, x + r.MET2_HALF, height)

    # cell supply: PU1 source at the bottom, PU2 source and the n-tap at the top
    _stack(shapes, p.pullup_contact, p.contact_bottom, via=False)
    _stack(shapes, right_pullup, p.contact_top, via=False)
    shapes.square("via", p.centre, p.contact_bottom, r.VIA)
    shapes.square("via", p.centre, p.contact_top, r.VIA)
    shapes.box("met1", p.pullup_contact - r.PAD / 2, p.contact_bottom - r.PAD / 2,
               p.centre + r.PAD / 2, p.contact_bottom + r.PAD / 2)
    shapes.box("met1", ntap_x - r.PAD / 2, p.contact_top - r.PAD / 2,
               right_pullup + r.PAD / 2, p.contact_top + r.PAD / 2)
    shapes.box("met2", p.centre - r.MET2_HALF, 0, p.centre + r.MET2_HALF, height)

    # ground: PD1 source through a met2 track to the strap at the top edge
    _stack(shapes, p.strip_contact, p.contact_bottom, via=False)
    shapes.square("via", p.vss_track, p.contact_bottom, r.VIA)
    shapes.box("met1", p.strip_contact - r.PAD / 2, p.contact_bottom - r.PAD / 2,
               p.vss_track + r.PAD / 2, p.contact_bottom + r.PAD / 2)
    shapes.box("met2", p.vss_track - r.MET2_HALF, 0, p.vss_track + r.MET2_HALF, height)
    shapes.square("via", p.vss_track, height - r.VIA / 2 - r.MET2_ENC_VIA_LONG, r.VIA)
    shapes.box("met1", 0, p.strap_bottom, width, height)

    # ports on metal, storage nodes on li1
    labels = (
        ("met2", "BL", p.strip_contact, p.middle),
        ("met2", "BLB", right_strip, p.middle),
        ("met2", "VDDC", p.centre, p.middle),
        ("met1", "WL", p.centre, p.middle),
        ("met1", "VSS", p.centre, (p.strap_bottom + height) / 2),
    )
    for layer, name, x, y in labels:
        shapes.text(layer, name, x, y)
    shapes.text("li", "Q", p.poly_contact_q, p.middle)
    shapes.text("li", "QB", width - p.poly_contact_q, p.middle)

    shapes.box("boundary", 0, 0, width, height)
    return p, shapes


def build(layout, shapes, name=CELL):
    """Make the cell in layout from its shapes; nsdm gives way to psdm where they meet."""
    top = layout.create_cell(name)
    index = {name: layout.layer(*number) for name, number in LAYERS.items()}
    regions = {}
    for layer, boxes in shapes.boxes.items():
        region = db.Region()
        for box in boxes:
            region.insert(db.DBox(*box).to_itype(layout.dbu))
        regions[layer] = region.merged()
    regions["nsdm"] -= regions["psdm"]
    for layer, region in regions.items():
        top.shapes(index[layer]).insert(region)
    for layer, name, x, y in shapes.texts:
        top.shapes(index[f"{layer}_label"]).insert(db.DText(name, x, y))
        if layer in ("met1", "met2"):
            top.shapes(index[f"{layer}_pin"]).insert(db.DBox(*pin_shape(shapes, layer, x, y)))
    return top


def draw(sizes, gds_path):
    _, shapes = shapes_of(sizes)
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout, shapes)
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    return gds_path


def pin_shape(shapes, layer, x, y):
    """The drawn box under a port label, so the pin covers exactly its own metal."""
    for box in shapes.boxes[layer]:
        if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
            return box
    raise ValueError(f"label at ({x}, {y}) is on no {layer} shape")
