import sys
from pathlib import Path

import gdstk

from empsize.layout import primitives as p
from empsize.layout.assemble import GDS_TIMESTAMP

TRACK_CLEAR = 0.30
RISER_GAP = 0.25
TRUNK_HALF = 0.6


class Floor:
    """A test cell: blocks placed by the lower left corner of their bbox, and met2 channels."""

    def __init__(self, name):
        self.name = name
        self.top = gdstk.Cell(name)
        self.blocks = []

    def place(self, block, x, y):
        dx, dy = p.snap(x - block.bbox[0]), p.snap(y - block.bbox[1])
        block.cell.name = f"{self.name}_{len(self.blocks)}"
        self.top.add(gdstk.Reference(block.cell, (dx, dy)))
        x0, y0, x1, y1 = block.bbox
        pins = [p.Pin(pin.net, p.snap(pin.x + dx), p.snap(pin.y + dy), pin.side, pin.width) for pin in block.pins]
        placed = p.Block(block.cell, (p.snap(x0 + dx), p.snap(y0 + dy), p.snap(x1 + dx), p.snap(y1 + dy)), pins)
        self.blocks.append(placed)
        return placed

    def outline(self):
        return (min(b.bbox[0] for b in self.blocks), min(b.bbox[1] for b in self.blocks),
                max(b.bbox[2] for b in self.blocks), max(b.bbox[3] for b in self.blocks))

    def channel(self, edge, nets, direction=1):
        """Track y of each net, in order, in a channel that starts beyond `edge`."""
        return {net: p.snap(edge + direction * (TRACK_CLEAR + i * p.MET2_TRACK_PITCH)) for i, net in enumerate(nets)}

    def route(self, tracks, drops, trunks=()):
        """Drops are (net, x, y_from): a met1 strap from y_from, if any, to the net's track and a via1.
        A net in trunks is labelled on a short met3 trunk right of all drops."""
        spans = {}
        right = max(x for _, x, _ in drops)
        for k, net in enumerate(trunks):
            spans[net] = [p.snap(right + (k + 1) * p.MET3_TRACK_PITCH)]
        for net, x, y_from in drops:
            y = tracks[net]
            if y_from is not None and abs(y_from - y) > 1e-9:
                p.box(self.top, "met1", x - p.STRAP / 2, min(y, y_from), x + p.STRAP / 2, max(y, y_from))
            p.via1(self.top, x, y)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            y = tracks[net]
            middle = p.snap((min(xs) + max(xs)) / 2)
            if max(xs) > min(xs):
                p.box(self.top, "met2", min(xs), y - p.MET2_TRACK_WIDTH / 2, max(xs), y + p.MET2_TRACK_WIDTH / 2)
            if net in trunks:
                x = xs[0]
                p.via2(self.top, x, y)
                p.box(self.top, "met3", x - p.MET3_TRACK_WIDTH / 2, y - TRUNK_HALF, x + p.MET3_TRACK_WIDTH / 2, y + TRUNK_HALF)
                p.label(self.top, net, "met3", x, y)
            else:
                p.label(self.top, net, "met2", middle, y)

    def write(self, folder):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        library.write_gds(Path(folder) / f"{self.name}.gds", timestamp=GDS_TIMESTAMP)


def drops(block, netmap=None, skip=()):
    netmap = netmap or {}
    return [(netmap.get(pin.net, pin.net), pin.x, pin.y) for pin in block.pins if pin.net not in skip]


def ordered(straps):
    return list(dict.fromkeys(net for net, _, _ in straps))


# MOS CELLS

def mos_on_strip(name, kind, w, l, gates, diffusions, body):
    """One device with its tap strip abutted below; a met1 riser beside the device ties the strip up."""
    floor = Floor(name)
    device = floor.place(p.mos(kind, w, l, gates, diffusions), 0, 0)
    x0, y0, x1, _ = device.bbox
    riser = p.snap(x1 + RISER_GAP)
    strip = p.tap_strip(x0, p.snap(riser + 0.6), 0.0, "p" if kind == "nfet" else "n", body, exit="bottom")
    strip = floor.place(strip, x0, y0 - (strip.bbox[3] - strip.bbox[1]))
    strip_y = p.snap((strip.bbox[1] + strip.bbox[3]) / 2)
    straps = drops(device)
    tracks = floor.channel(device.bbox[3], ordered(straps))
    floor.route(tracks, straps + [(body, riser, strip_y)])
    return floor


def mos_in_ring(name, kind, upper, lower, body, netmap=None, skip=(), trunks=()):
    """Blocks abutted in a row exiting up and a row exiting down below it, channels both ways, all in a ring."""
    floor = Floor(name)
    x = 0.0
    placed_upper = []
    for args in upper:
        block = p.mos(kind, *args, exit="top")
        placed_upper.append(floor.place(block, x, 0.0))
        x = placed_upper[-1].bbox[2]
    x = 0.0
    placed_lower = []
    for args in lower:
        block = p.mos(kind, *args, exit="bottom")
        placed_lower.append(floor.place(block, x, -(block.bbox[3] - block.bbox[1])))
        x = placed_lower[-1].bbox[2]

    x0, y0, x1, y1 = floor.outline()
    straps_up = [d for b in placed_upper for d in drops(b, netmap, skip)]
    straps_down = [d for b in placed_lower for d in drops(b, netmap, skip)]
    nets_up = ordered(straps_up) + ([body] if straps_up and body not in ordered(straps_up) else [])
    nets_down = ordered(straps_down)
    tracks_up = floor.channel(y1, nets_up)
    tracks_down = floor.channel(y0, nets_down, -1)
    hole_top = p.snap(tracks_up[nets_up[-1]] + TRACK_CLEAR) if nets_up else y1
    hole_bottom = p.snap(tracks_down[nets_down[-1]] - TRACK_CLEAR) if nets_down else y0
    ring = p.tap_ring(x0, hole_bottom, x1, hole_top, "p" if kind == "nfet" else "n", body)
    floor.place(ring, ring.bbox[0], ring.bbox[1])
    ring_x = p.snap(x0 - p.TAP_MARGIN_IN - p.TAP_WIDTH / 2)
    for tracks, straps in ((tracks_up, straps_up), (tracks_down, straps_down)):
        if straps:
            ties = [(body, ring_x, None)] if body in tracks else []
            floor.route(tracks, straps + ties, trunks)
    if body not in tracks_up and body not in tracks_down:
        p.label(floor.top, body, "met1", ring_x, p.snap((hole_bottom + hole_top) / 2))
    return floor


# RESISTOR CELLS

def resistors(name, upper, lower=()):
    """Resistors abutted in a row exiting up and a row exiting down; a p tap strip to the right."""
    floor = Floor(name)
    x = 0.0
    placed = []
    for material, width, length, nets in upper:
        placed.append(floor.place(p.poly_resistor(material, width, length, nets), x, 0.0))
        x = placed[-1].bbox[2]
    x = 0.0
    for material, width, length, nets in lower:
        block = p.poly_resistor(material, width, length, nets, exit="bottom")
        placed.append(floor.place(block, x, -(block.bbox[3] - block.bbox[1])))
        x = placed[-1].bbox[2]
    x0, y0, x1, y1 = floor.outline()
    strip_x = p.snap(x1 + p.RESISTOR_GAP)
    strip = floor.place(p.tap_strip(0.0, 1.2, 0.0, "p", "VSS"), strip_x, p.snap((y0 + y1) / 2))
    for block in placed:
        for pin in block.pins:
            inside = -0.1 if pin.side == "top" else 0.1
            p.label(floor.top, pin.net, "met1", pin.x, p.snap(pin.y + inside))
    x0, y0, x1, y1 = strip.bbox
    p.label(floor.top, "VSS", "met1", p.snap((x0 + x1) / 2), p.snap((y0 + y1) / 2))
    return floor


CELLS = {
    "prim_nfet4": lambda n: mos_on_strip(n, "nfet", 1.0, 0.15, ["G"] * 4, ["VSS", "D", "VSS", "D", "VSS"], "VSS"),
    "prim_pfet4": lambda n: mos_on_strip(n, "pfet", 1.0, 0.15, ["G"] * 4, ["VDD", "D", "VDD", "D", "VDD"], "VDD"),
    "prim_nmirror": lambda n: mos_in_ring(
        n, "nfet", [(1.0, 0.5, ["VSS", "A", "B", "B", "A", "VSS"], ["IN", "IN", "VSS", "OUT", "VSS", "IN", "IN"])],
        [], "VSS", netmap={"A": "IN", "B": "IN"}, trunks=("OUT",)),
    "prim_pring": lambda n: mos_in_ring(n, "nfet", [], [(0.84, 0.5, ["G1", "G2"], ["A", "M", "B"])], "VSS", skip=("M",)),
    "prim_nring": lambda n: mos_in_ring(n, "pfet", [(2.0, 0.35, ["G"] * 3, ["VDD", "D", "VDD", "D"])], [], "VDD",
                                        trunks=("D", "G")),
    "prim_nabut": lambda n: mos_in_ring(
        n, "nfet",
        [(0.42, 0.15, ["X", "Y", "X", "Y"], ["VSS", "P", "VSS", "Q", "VSS"]), (0.5, 1.0, ["Z"], ["VSS", "R"])],
        [(0.6, 0.25, ["W", "W"], ["T", "VSS", "T"]), (0.42, 0.15, ["VSS", "V", "VSS"], ["VSS", "E", "F", "VSS"])],
        "VSS"),
    "prim_pabut": lambda n: mos_in_ring(
        n, "pfet",
        [(0.42, 0.15, ["X", "Y", "X", "Y"], ["VDD", "P", "VDD", "Q", "VDD"]), (0.5, 1.0, ["Z"], ["VDD", "R"])],
        [(0.6, 0.25, ["W", "W"], ["T", "VDD", "T"])],
        "VDD"),
    "prim_rhigh035": lambda n: resistors(n, [("high", 0.35, 3.0, ("A", "B"))]),
    "prim_rxhigh035": lambda n: resistors(n, [("xhigh", 0.35, 3.0, ("A", "B"))]),
    "prim_rhigh141": lambda n: resistors(n, [], [("high", 1.41, 2.5, ("A", "B"))]),
    "prim_rxhigh069": lambda n: resistors(n, [("xhigh", 0.69, 5.0, ("A", "B"))]),
    "prim_rhabut": lambda n: resistors(
        n, [("high", 0.35, 2.0, ("A1", "B1")), ("high", 0.35, 2.0, ("A2", "B2")), ("high", 2.85, 1.0, ("A3", "B3"))],
        [("high", 0.69, 1.5, ("A4", "B4")), ("high", 5.73, 1.0, ("A5", "B5"))]),
    "prim_rxabut": lambda n: resistors(
        n, [("xhigh", 1.41, 2.0, ("A1", "B1")), ("xhigh", 2.85, 1.0, ("A2", "B2"))],
        [("xhigh", 5.73, 1.0, ("A3", "B3")), ("xhigh", 0.35, 4.0, ("A4", "B4"))]),
}


def build(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name, make in CELLS.items():
        make(name).write(folder)
    return list(CELLS)


if __name__ == "__main__":
    for name in build(sys.argv[1] if len(sys.argv) > 1 else "build/primitives"):
        print(name)
