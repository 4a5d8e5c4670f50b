import hashlib
import math
from dataclasses import dataclass

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
}

# RULES (um)
LICON = 0.17              # licon.1
LICON_SPACE = 0.17        # licon.2
LICON_GATE = 0.055        # licon.11
DIFF_LICON = 0.06         # licon.5c, taken on every side
TAP_LICON = 0.12          # licon.7, along a tap
POLY_LICON = 0.08         # licon.8a, taken on every side
POLY_CONTACT_DIFF = 0.235 # licon.9 + psdm.5a; licon.14 alone is 0.19
NPC_LICON = 0.10          # npc around a poly licon
POLY_ENDCAP = 0.13        # poly.8
DIFF_MIN_W = 0.42         # smallest nfet_01v8 and pfet_01v8 width
GATE_MIN_L = 0.15         # poly.1a
LI_LICON = 0.08           # li.5
LI_PAD_END = 0.09         # li.5, lengthened for li.6 (0.0561 um2) on a 0.17 wide pad
LI_MIN_LENGTH = 0.35      # li.6 on a 0.17 wide stripe
MCON = 0.17               # ct.1
MCON_SPACE = 0.19         # ct.2
MET1_MCON_END = 0.06      # m1.5; the 0.26 strap gives 0.045 across, over m1.4's 0.03
VIA = 0.15                # via.1a
MET1_VIA = 0.055          # via.4a
MET1_VIA_END = 0.085      # via.5a
MET2_VIA = 0.055          # m2.4
MET2_VIA_END = 0.085      # m2.5
VIA2 = 0.20               # via2.1a
MET2_VIA2 = 0.04          # via2.4
MET2_VIA2_END = 0.085     # via2.5
MET3_VIA2 = 0.065         # m3.4
MET1_SPACE = 0.14         # m1.2
MET2_SPACE = 0.14         # m2.2
MET3_SPACE = 0.30         # m3.2
IMPLANT_DIFF = 0.125      # nsdm and psdm around diff and tap (psdm.5a)
NWELL_PDIFF = 0.18        # difftap.8, difftap.10
NWELL_MIN_W = 0.84        # nwell.1
DIFF_SPACE = 0.27         # difftap.3
POLY_SPACE = 0.21         # poly.2
LI_SPACE = 0.17           # li.3
NPC_SPACE = 0.27          # npc.2
IMPLANT_SPACE = 0.38      # nsdm.1, psdm.1

# ROUTING
STRAP = 0.26
STRAP_PITCH = 0.42
MET1_PITCH = STRAP_PITCH
MET2_TRACK_WIDTH = 0.26
MET2_TRACK_PITCH = 0.46   # leaves room for via2's 0.28 wide met2 pad
MET3_TRACK_WIDTH = 0.30   # m3.1
MET3_TRACK_PITCH = 0.66   # two 0.33 via2 pads side by side
assert STRAP_PITCH - STRAP >= MET1_SPACE
assert MET2_TRACK_PITCH - (VIA2 + 2 * MET2_VIA2 + MET2_TRACK_WIDTH) / 2 >= MET2_SPACE
assert MET3_TRACK_PITCH - (VIA2 + 2 * MET3_VIA2) >= MET3_SPACE

# KEEP-OUT from a block's bbox to its own shapes, half a spacing, so that same-kind
# blocks abut. Metal keeps a full spacing from the top and bottom edges because the
# straps of a neighbouring block end exactly on them.
MARGIN_DIFF = 0.14        # over DIFF_SPACE / 2 and IMPLANT_DIFF
MARGIN_PDIFF = NWELL_PDIFF
MARGIN_POLY = POLY_SPACE / 2
MARGIN_LI = LI_SPACE / 2
MARGIN_NPC = NPC_SPACE / 2
MARGIN_MET1_SIDE = MET1_SPACE / 2
MARGIN_MET1_END = MET1_SPACE

# RESISTORS
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_HEAD = 2.08      # licon slot 2.0 (licon.1c) and 0.08 of poly beyond it
RESISTOR_SLOT = 0.19      # licon.1b
RESISTOR_SLOT_SPACE = 0.52
RESISTOR_SLOT_BORDER = 0.08
RPM_POLY = 0.20           # rpm.3
RPM_MIN_W = 1.27          # rpm.1a
RESISTOR_GAP = 0.38       # from a resistor's bbox to any other kind of block: psdm.1, rpm.6, poly.9
# Magic takes the body as the poly_res marker less 0.08 at each end and wants 0.35 of it
RESISTOR_MIN_L = 0.51
RESISTOR_NAMES = {
    (material, width): f"sky130_fd_pr__res_{material}_po_{width:.2f}".replace(".", "p")
    for material in ("high", "xhigh") for width in RESISTOR_WIDTHS
}


def resistor_l(length):
    """The l that Magic extracts: it adds back the 0.16 it takes off, so l is the drawn body; no w or mult."""
    return length


# TAPS
TAP_WIDTH = 0.34
TAP_MARGIN_IN = 0.14
TAP_MET1 = 0.26

DEVICE_NAMES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


@dataclass
class Pin:
    net: str
    x: float
    y: float
    side: str
    width: float


@dataclass
class Block:
    cell: gdstk.Cell
    bbox: tuple[float, float, float, float]
    pins: list[Pin]


# GRID

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def check_grid(*values):
    for value in values:
        if not on_grid(value):
            raise ValueError(f"{value} is off the {GRID} um grid")


def box(cell, layer, x0, y0, x1, y1):
    check_grid(x0, y0, x1, y1)
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} box {x0} {y0} {x1} {y1}")
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def array(start, stop, size, space):
    """Centres of as many cuts of `size` as fit in [start, stop], evenly centred."""
    count = int(math.floor((stop - start - size) / (size + space) + 1e-6)) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = snap_down(start + (stop - start - span) / 2 + size / 2)
    return [snap(first + i * (size + space)) for i in range(count)]


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def unique_name(prefix, *args):
    digest = hashlib.sha1(repr(args).encode()).hexdigest()[:6]
    return f"{prefix}_{digest}"


def mirror_block(block):
    """Flip a block built with exits on top so that they leave at the bottom."""
    for polygon in block.cell.polygons:
        polygon.mirror((0, 0), (1, 0))
    x0, y0, x1, y1 = block.bbox
    block.bbox = (x0, snap(-y1), x1, snap(-y0))
    for pin in block.pins:
        pin.y = snap(-pin.y)
        pin.side = "bottom"
    return block


def check_block(block):
    for polygon in block.cell.polygons:
        for x, y in polygon.points:
            check_grid(x, y)
    check_grid(*block.bbox)
    for pin in block.pins:
        check_grid(pin.x, pin.y)


# VIAS AND LABELS

def via1(cell, x, y):
    """Via1 for a vertical met1 strap and a horizontal met2 track, both 0.26 wide."""
    cut(cell, "via", x, y, VIA)
    half = VIA / 2
    box(cell, "met1", x - half - MET1_VIA, y - half - MET1_VIA_END, x + half + MET1_VIA, y + half + MET1_VIA_END)
    box(cell, "met2", x - half - MET2_VIA_END, y - half - MET2_VIA, x + half + MET2_VIA_END, y + half + MET2_VIA)


def via2(cell, x, y):
    """Via2 for a horizontal met2 track and a vertical met3 track; the met3 pad alone is under met3.6's area."""
    cut(cell, "via2", x, y, VIA2)
    half = VIA2 / 2
    box(cell, "met2", x - half - MET2_VIA2_END, y - half - MET2_VIA2, x + half + MET2_VIA2_END, y + half + MET2_VIA2)
    box(cell, "met3", x - half - MET3_VIA2, y - half - MET3_VIA2, x + half + MET3_VIA2, y + half + MET3_VIA2)


def label(cell, text, layer, x, y, size=0.1):
    """A port: text on the label datatype and a small pin shape, both on top of drawn metal."""
    check_grid(x, y)
    number, datatype = LAYERS[f"{layer}_label"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
    box(cell, f"{layer}_pin", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# TRANSISTORS

def gate_runs(gates):
    runs = []
    for i, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][2] = i
        else:
            runs.append([net, i, i])
    return runs


def mos(kind, w, l, gates, diffusions, exit="top", name=None):
    if kind not in DEVICE_NAMES:
        raise ValueError(f"unknown device kind {kind!r}")
    if exit not in ("top", "bottom"):
        raise ValueError(f"exit must be top or bottom, not {exit!r}")
    fingers = len(gates)
    if fingers < 1 or len(diffusions) != fingers + 1:
        raise ValueError("need N gates and N+1 diffusions")
    check_grid(w, l)
    if w < DIFF_MIN_W - 1e-9:
        raise ValueError(f"w {w} below {DIFF_MIN_W}")
    if l < GATE_MIN_L - 1e-9:
        raise ValueError(f"l {l} below {GATE_MIN_L}")

    cell = gdstk.Cell(name or unique_name(f"{kind}_{fingers}f", w, l, gates, diffusions, exit))
    # a whole 0.01 keeps the straps at half pitch on grid
    pitch = max(2 * STRAP_PITCH, l + LICON + 2 * LICON_GATE)
    pitch = round(math.ceil(pitch / 0.01 - 1e-6) * 0.01, 3)
    diff_x = [snap(i * pitch) for i in range(fingers + 1)]
    gate_x = [snap((i + 0.5) * pitch) for i in range(fingers)]
    margin_diff = MARGIN_PDIFF if kind == "pfet" else MARGIN_DIFF

    # diffusion
    diff_left = diff_x[0] - LICON / 2 - DIFF_LICON
    diff_right = diff_x[-1] + LICON / 2 + DIFF_LICON
    box(cell, "diff", diff_left, 0, diff_right, w)

    # gate contact row
    pc_y0 = snap_up(w + POLY_CONTACT_DIFF)
    pc_y1 = pc_y0 + LICON
    pad_y0, pad_y1 = pc_y0 - POLY_LICON, pc_y1 + POLY_LICON
    li_pad_y0, li_pad_y1 = pc_y0 - LI_PAD_END, pc_y1 + LI_PAD_END
    pad_half = max(l, LICON + 2 * POLY_LICON) / 2

    # fingers
    gate_left = []
    for x in gate_x:
        left = snap_down(x - l / 2)
        gate_left.append(left)
        box(cell, "poly", left, -POLY_ENDCAP, left + l, pad_y0)

    # diffusion contacts and straps
    licon_y = array(0 + DIFF_LICON, w - DIFF_LICON, LICON, LICON_SPACE)
    if not licon_y:
        raise ValueError(f"w {w} too narrow for a diffusion contact")
    li_y0 = licon_y[0] - LICON / 2 - LI_LICON
    li_y1 = licon_y[-1] + LICON / 2 + LI_LICON
    if li_y1 - li_y0 < LI_MIN_LENGTH:
        grow = snap_up((LI_MIN_LENGTH - (li_y1 - li_y0)) / 2)
        li_y0, li_y1 = li_y0 - grow, li_y1 + grow
    mcon_y = array(li_y0, li_y1, MCON, MCON_SPACE)
    pins = []
    top = snap_up(max(pc_y1 + NPC_LICON + MARGIN_NPC, pad_y1 + MARGIN_POLY, li_pad_y1 + MARGIN_LI))
    for x, net in zip(diff_x, diffusions):
        for y in licon_y:
            cut(cell, "licon1", x, y, LICON)
        box(cell, "li1", x - LICON / 2, li_y0, x + LICON / 2, li_y1)
        for y in mcon_y:
            cut(cell, "mcon", x, y, MCON)
        box(cell, "met1", x - STRAP / 2, mcon_y[0] - MCON / 2 - MET1_MCON_END, x + STRAP / 2, top)
        pins.append(Pin(net, x, top, "top", STRAP))

    # gate contacts, one per run of equal nets
    contact_x = []
    for net, first, last in gate_runs(gates):
        pad_x0 = min(gate_x[first] - pad_half, gate_left[first])
        pad_x1 = max(gate_x[last] + pad_half, gate_left[last] + l)
        box(cell, "poly", snap_down(pad_x0), pad_y0, snap_up(pad_x1), pad_y1)
        x = gate_x[first + (last - first) // 2]
        contact_x.append(x)
        cut(cell, "licon1", x, pc_y0 + LICON / 2, LICON)
        box(cell, "li1", x - LICON / 2, li_pad_y0, x + LICON / 2, li_pad_y1)
        cut(cell, "mcon", x, pc_y0 + LICON / 2, MCON)
        box(cell, "met1", x - STRAP / 2, pc_y0 - MET1_MCON_END, x + STRAP / 2, top)
        pins.append(Pin(net, x, top, "top", STRAP))
    box(cell, "npc", contact_x[0] - LICON / 2 - NPC_LICON, pc_y0 - NPC_LICON,
        contact_x[-1] + LICON / 2 + NPC_LICON, pc_y1 + NPC_LICON)

    # keep-out box
    bottom = snap_down(min(-margin_diff, -POLY_ENDCAP - MARGIN_POLY, li_y0 - MARGIN_LI,
                           mcon_y[0] - MCON / 2 - MET1_MCON_END - MARGIN_MET1_END))
    left = snap_down(min(diff_left - margin_diff, gate_x[0] - pad_half - MARGIN_POLY,
                         diff_x[0] - STRAP / 2 - MARGIN_MET1_SIDE))
    right = snap_up(max(diff_right + margin_diff, gate_x[-1] + pad_half + MARGIN_POLY,
                        diff_x[-1] + STRAP / 2 + MARGIN_MET1_SIDE))

    # implants and well; psdm stays licon.9 clear of the poly contacts
    if kind == "nfet":
        box(cell, "nsdm", left, bottom, right, top)
    else:
        box(cell, "nwell", left, bottom, right, top)
        box(cell, "psdm", left, bottom, right, pc_y0 - (POLY_CONTACT_DIFF - IMPLANT_DIFF))

    pins.sort(key=lambda pin: pin.x)
    block = Block(cell, (left, bottom, right, top), pins)
    if exit == "bottom":
        mirror_block(block)
    check_block(block)
    return block


# RESISTORS

def poly_resistor(material, width, length, nets, exit="top", name=None):
    if material not in ("high", "xhigh"):
        raise ValueError(f"unknown resistor material {material!r}")
    if not any(abs(width - w) < 1e-9 for w in RESISTOR_WIDTHS):
        raise ValueError(f"width {width} is not one of {RESISTOR_WIDTHS}")
    if exit not in ("top", "bottom"):
        raise ValueError(f"exit must be top or bottom, not {exit!r}")
    check_grid(length)
    if length < RESISTOR_MIN_L - 1e-9:
        raise ValueError(f"length {length} below {RESISTOR_MIN_L}")
    near, far = nets
    cell = gdstk.Cell(name or unique_name(f"res_{material}_{width:.2f}".replace(".", "p"), length, nets, exit))
    half = width / 2

    # body and heads
    box(cell, "poly", -half, -RESISTOR_HEAD, half, length + RESISTOR_HEAD)
    box(cell, "poly_res", -half, 0, half, length)

    slots = array(-half + RESISTOR_SLOT_BORDER, half - RESISTOR_SLOT_BORDER, RESISTOR_SLOT, RESISTOR_SLOT_SPACE)
    columns = array(-half, half, MCON, MCON_SPACE)
    slot_length = RESISTOR_HEAD - RESISTOR_SLOT_BORDER
    rows = array(0, slot_length, MCON, MCON_SPACE)
    pad_x0 = columns[0] - STRAP / 2
    pad_x1 = columns[-1] + STRAP / 2
    strap_far = snap_up(max(STRAP_PITCH, pad_x1 + MET1_SPACE + STRAP / 2))
    top = snap_up(length + RESISTOR_HEAD + RPM_POLY)
    bottom = snap(length - top)
    for y0, sign in ((length, 1), (0, -1)):
        for x in slots:
            box(cell, "licon1", x - RESISTOR_SLOT / 2, min(y0, y0 + sign * slot_length),
                x + RESISTOR_SLOT / 2, max(y0, y0 + sign * slot_length))
        li_inner = y0 - sign * LI_LICON
        li_outer = y0 + sign * RESISTOR_HEAD
        box(cell, "li1", -half, min(li_inner, li_outer), half, max(li_inner, li_outer))
        centres = [snap(y0 + sign * r) for r in rows]
        for x in columns:
            for y in centres:
                cut(cell, "mcon", x, y, MCON)
        pad_y0 = min(centres) - MCON / 2 - MET1_MCON_END
        pad_y1 = max(centres) + MCON / 2 + MET1_MCON_END

        # straps: the near head straight up, the far head beside the body
        if sign > 0:
            box(cell, "met1", pad_x0, pad_y0, pad_x1, pad_y1)
            box(cell, "met1", -STRAP / 2, pad_y0, STRAP / 2, top)
        else:
            box(cell, "met1", pad_x0, pad_y0, strap_far + STRAP / 2, pad_y1)
            box(cell, "met1", strap_far - STRAP / 2, pad_y0, strap_far + STRAP / 2, top)

    # marker, implant and npc over the whole box, so that resistors abut
    side = snap_up(max(half + RPM_POLY, RPM_MIN_W / 2, strap_far + STRAP / 2 + MARGIN_MET1_SIDE))
    box(cell, "rpm" if material == "high" else "urpm", -side, bottom, side, top)
    box(cell, "psdm", -side, bottom, side, top)
    box(cell, "npc", -side, bottom, side, top)

    pins = [Pin(near, 0.0, top, "top", STRAP), Pin(far, strap_far, top, "top", STRAP)]
    block = Block(cell, (-side, bottom, side, top), pins)
    if exit == "bottom":
        mirror_block(block)
    check_block(block)
    return block


# TAPS

def _tap_layers(kind):
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind must be p or n, not {kind!r}")
    return ("psdm", MARGIN_DIFF) if kind == "p" else ("nsdm", NWELL_PDIFF)


def _tap_cuts(cell, horizontal, centre, start, stop):
    for layer, size, space in (("licon1", LICON, LICON_SPACE), ("mcon", MCON, MCON_SPACE)):
        for t in array(start, stop, size, space):
            cut(cell, layer, t if horizontal else centre, centre if horizontal else t, size)


def tap_strip(x0, x1, y, kind, net, width=TAP_WIDTH, exit="top", name=None):
    """A horizontal tap whose bbox spans x0..x1 and is centred on y; one strap stub at each end."""
    implant, margin = _tap_layers(kind)
    check_grid(x0, x1, y, width)
    cell = gdstk.Cell(name or unique_name(f"tap_{kind}", x0, x1, y, net, width, exit))
    half = snap_up(width / 2 + margin)
    if kind == "n":
        half = max(half, NWELL_MIN_W / 2)
    bottom, top = y - half, y + half
    tx0, tx1 = x0 + margin, x1 - margin
    if tx1 - tx0 < 2 * TAP_LICON + LICON:
        raise ValueError("tap strip too short for a contact")
    box(cell, "tap", tx0, y - width / 2, tx1, y + width / 2)
    _tap_cuts(cell, True, y, tx0 + TAP_LICON, tx1 - TAP_LICON)
    box(cell, "li1", tx0 + TAP_LICON - LI_LICON, y - LICON / 2, tx1 - TAP_LICON + LI_LICON, y + LICON / 2)
    box(cell, "met1", tx0 + TAP_LICON - LI_LICON, y - TAP_MET1 / 2, tx1 - TAP_LICON + LI_LICON, y + TAP_MET1 / 2)
    box(cell, implant, x0, bottom, x1, top)
    if kind == "n":
        box(cell, "nwell", x0, bottom, x1, top)
    pins = []
    edge = top if exit == "top" else bottom
    for x in (snap(tx0 + TAP_LICON + STRAP / 2), snap(tx1 - TAP_LICON - STRAP / 2)):
        box(cell, "met1", x - STRAP / 2, min(y, edge), x + STRAP / 2, max(y, edge))
        pins.append(Pin(net, x, edge, exit, STRAP))
    block = Block(cell, (x0, bottom, x1, top), pins)
    check_block(block)
    return block


def tap_ring(x0, y0, x1, y1, kind, net, width=TAP_WIDTH, exit="top", name=None):
    """A closed tap ring; x0..x1, y0..y1 is the hole that blocks may fill up to their bboxes."""
    implant, margin = _tap_layers(kind)
    check_grid(x0, y0, x1, y1, width)
    cell = gdstk.Cell(name or unique_name(f"ring_{kind}", x0, y0, x1, y1, net, width, exit))
    inner = (x0 - TAP_MARGIN_IN, y0 - TAP_MARGIN_IN, x1 + TAP_MARGIN_IN, y1 + TAP_MARGIN_IN)
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    bbox = tuple(snap(v) for v in (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin))
    if inner[2] - inner[0] < 2 * TAP_LICON + LICON or inner[3] - inner[1] < 2 * TAP_LICON + LICON:
        raise ValueError("tap ring hole too small")

    centre = [snap(v) for v in (outer[0] + width / 2, outer[1] + width / 2, outer[2] - width / 2, outer[3] - width / 2)]
    box(cell, "tap", outer[0], outer[1], outer[2], inner[1])
    box(cell, "tap", outer[0], inner[3], outer[2], outer[3])
    box(cell, "tap", outer[0], inner[1], inner[0], inner[3])
    box(cell, "tap", inner[2], inner[1], outer[2], inner[3])

    # contacts stay off the corners, where licon.7 would see a short tap both ways
    for c in (centre[1], centre[3]):
        _tap_cuts(cell, True, c, inner[0] + 0.1, inner[2] - 0.1)
    for c in (centre[0], centre[2]):
        _tap_cuts(cell, False, c, inner[1] + 0.1, inner[3] - 0.1)
    for layer, size in (("li1", LICON), ("met1", TAP_MET1)):
        h = size / 2
        box(cell, layer, centre[0] - h, centre[1] - h, centre[2] + h, centre[1] + h)
        box(cell, layer, centre[0] - h, centre[3] - h, centre[2] + h, centre[3] + h)
        box(cell, layer, centre[0] - h, centre[1] - h, centre[0] + h, centre[3] + h)
        box(cell, layer, centre[2] - h, centre[1] - h, centre[2] + h, centre[3] + h)

    # implant over the band, or over all where the hole is too narrow to leave open
    if min(x1 - x0, y1 - y0) < IMPLANT_SPACE:
        box(cell, implant, *bbox)
    else:
        box(cell, implant, bbox[0], bbox[1], bbox[2], y0)
        box(cell, implant, bbox[0], y1, bbox[2], bbox[3])
        box(cell, implant, bbox[0], y0, x0, y1)
        box(cell, implant, x1, y0, bbox[2], y1)
    if kind == "n":
        box(cell, "nwell", *bbox)

    x = snap((x0 + x1) / 2)
    if exit == "top":
        box(cell, "met1", x - STRAP / 2, centre[3], x + STRAP / 2, bbox[3])
        pins = [Pin(net, x, bbox[3], "top", STRAP)]
    else:
        box(cell, "met1", x - STRAP / 2, bbox[1], x + STRAP / 2, centre[1])
        pins = [Pin(net, x, bbox[1], "bottom", STRAP)]
    block = Block(cell, bbox, pins)
    check_block(block)
    return block
