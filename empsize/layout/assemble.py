from dataclasses import dataclass, field

import gdstk

from ..cell import Array, SizeError
from ..units import snap
from . import lef, primitives as prim

GRID = 0.005
RAIL = {"nfet": "VSS", "pfet": "VDD"}
TAP = {"nfet": "p", "pfet": "n"}
MATERIAL = {"res_high": "high", "res_xhigh": "xhigh"}

# ROUTING RULES (um)
TRACK_PITCH = 0.46        # met2 tracks in a channel
TRUNK_PITCH = 0.80        # met3 trunks beside the core
CHANNEL_MARGIN = 0.60     # row edge to first or last track
TRACK_WIDTH = 0.26
VIA_END = 0.16            # track end beyond a via centre
TRUNK_WIDTH = 0.40
TRUNK_GAP = 1.00          # guard ring to the first trunk
PIN_HALF = 1.00           # trunk end beyond its last via
RING_WIDTH = 0.60
RING_GAP = 1.00           # guard ring inner edge to a row or channel
NWELL_GAP = 1.50          # p-substrate devices to the n-well ring
STRIP_GAP = 0.30          # tap strip to the row above it


def g(value):
    return snap(value, GRID)


@dataclass
class Strap:
    net: str
    x: float
    y: float              # where the block's strap ends
    width: float


@dataclass
class Channel:
    y0: float
    straps: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)    # net -> (track index, x0, x1)


def stripes(array, cell):
    """Gate and diffusion nets of an Array, left to right, with shared diffusions; D is a dummy."""
    letters = array.pattern
    real = [letter for letter in letters if letter != "D"]
    if not real:
        raise SizeError(f"{array.name}: pattern {letters} has no device")
    devices = {letter: cell.device(array.devices[letter]) for letter in set(real)}
    kinds = {item.kind for item in devices.values()}
    widths = {round(item.finger_w, 4) for item in devices.values()}
    lengths = {item.l for item in devices.values()}
    if len(kinds) > 1 or len(widths) > 1 or len(lengths) > 1:
        raise SizeError(f"{array.name}: devices in one array must share kind, finger width and length")
    for letter, item in devices.items():
        if real.count(letter) != item.nf * item.m:
            raise SizeError(f"{array.name}: {item.name} has nf*m = {item.nf * item.m} but {real.count(letter)} fingers in {letters}")
    kind = kinds.pop()
    for first in ("s", "d"):
        left, gates, diffusions, failed = None, [], [], False
        pending_dummies = 0
        for letter in letters:
            if letter == "D":
                if left is None:
                    pending_dummies += 1
                else:
                    gates.append(RAIL[kind])
                    diffusions.append(left)
                continue
            nets = devices[letter].nets
            if left is None:
                left = nets[first]
                diffusions += [left] * (pending_dummies + 1)
                gates += [RAIL[kind]] * pending_dummies
            if left == nets["s"]:
                left = nets["d"]
            elif left == nets["d"]:
                left = nets["s"]
            else:
                failed = True
                break
            gates.append(nets["g"])
            diffusions.append(left)
        if not failed:
            return kind, widths.pop(), lengths.pop(), gates, diffusions
    raise SizeError(f"{array.name}: pattern {letters} cannot share its diffusions; split it with '|'")


class Drawing:
    def __init__(self, cell, kit):
        self.cell, self.kit = cell, kit
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(cell.name)
        self.library.add(self.top)
        self.pins = {}
        self.obstructions = []
        self.blocks = 0

    # DRAWING HELPERS
    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = prim.LAYERS[layer]
        self.top.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), layer=number, datatype=datatype))

    def place(self, block, x, y):
        """Places a block with the lower left corner of its bbox at (x, y)."""
        self.blocks += 1
        block.cell.name = f"{self.cell.name}_{self.blocks}_{block.cell.name}"
        self.library.add(block.cell, *[item for item in block.cell.dependencies(True) if item not in self.library.cells])
        dx, dy = g(x - block.bbox[0]), g(y - block.bbox[1])
        self.top.add(gdstk.Reference(block.cell, (dx, dy)))
        return dx, dy

    def write_gds(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))

    def write_lef(self, path, command):
        x0, y0, x1, y1 = self.outline
        pins = {net: [(layer, (a - x0, b - y0, c - x0, d - y0)) for layer, (a, b, c, d) in shapes]
                for net, shapes in self.pins.items()}
        size = (x1 - x0, y1 - y0)
        obstructions = [(layer, (0, 0, *size)) for layer in ("li1", "met1", "met2")]
        obstructions += [(layer, (a - x0, b - y0, c - x0, d - y0)) for layer, (a, b, c, d) in self.obstructions]
        directions = {port.name: port.direction.upper() for port in self.cell.ports}
        lef.write(path, self.cell.name, size, pins, obstructions, command, directions)


def _blocks(row, cell):
    built = []
    for group in row.groups:
        if isinstance(group, Array):
            segments = group.pattern.split("|")
            for index, segment in enumerate(segments):
                part = Array(f"{group.name}{index}", segment, group.devices)
                kind, width, length, gates, diffusions = stripes(part, cell)
                built.append(prim.mos(kind, width, length, gates, diffusions, exit="top", name=part.name))
        else:
            item = cell.device(group)
            built.append(prim.poly_resistor(MATERIAL[item.kind], item.w, item.l, (item.nets["p"], item.nets["n"]),
                                            exit="top"))
    return built


def _tracks(intervals):
    """Left-edge assignment: net -> track index, lowest track first."""
    ends, assigned = [], {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if x0 > end + TRACK_PITCH:
                ends[index] = x1
                assigned[net] = index
                break
        else:
            assigned[net] = len(ends)
            ends.append(x1)
    return assigned, len(ends)


def build(cell, kit):
    """Rows bottom to top, each with a routing channel above it, and met3 trunks right of the guard ring."""
    drawing = Drawing(cell, kit)
    ports = [port.name for port in cell.ports]

    # HORIZONTAL PLACEMENT
    rows = []
    for row in cell.rows:
        x, placed = 0.0, []
        for block in _blocks(row, cell):
            placed.append((block, x))
            x += block.bbox[2] - block.bbox[0]
        rows.append((row, placed, x))
    width = max(extent for _, _, extent in rows)
    pfet = [index for index, (row, _, _) in enumerate(rows) if row.kind == "pfet"]
    if pfet and pfet != list(range(pfet[0], len(rows))):
        raise SizeError(f"{cell.name}: the pfet rows must be the top rows")
    well = (-NWELL_GAP, width + NWELL_GAP)
    guard = (well[0] - RING_GAP - RING_WIDTH, well[1] + RING_GAP + RING_WIDTH) if pfet else (-RING_GAP, width + RING_GAP)
    trunk_x0 = guard[1] + RING_WIDTH + TRUNK_GAP

    # NETS PER CHANNEL
    straps = []
    for row, placed, _ in rows:
        found = []
        for block, x in placed:
            for pin in block.pins:
                found.append(Strap(pin.net, g(pin.x - block.bbox[0] + x), pin.y - block.bbox[1], pin.width))
        straps.append(found)
    nets = {}
    for index, found in enumerate(straps):
        for strap in found:
            nets.setdefault(strap.net, set()).add(index)
    for net in ports:
        nets.setdefault(net, set())
    lonely = [net for net, where in nets.items() if net not in ports and
              sum(1 for found in straps for strap in found if strap.net == net) < 2]
    if lonely:
        raise SizeError(f"{cell.name}: nets with a single terminal: {', '.join(sorted(lonely))}")
    trunked = sorted(net for net, where in nets.items() if net in ports or len(where) > 1)
    order = ports + [net for net in trunked if net not in ports]
    trunk_x = {net: g(trunk_x0 + index * TRUNK_PITCH) for index, net in enumerate(order)}
    ring_net = {"VSS": guard[1], "VDD": well[1] + RING_WIDTH / 2} if pfet else {"VSS": guard[1]}

    plans = []
    for index, found in enumerate(straps):
        intervals = {}
        for strap in found:
            x0, x1 = intervals.get(strap.net, (strap.x, strap.x))
            intervals[strap.net] = (min(x0, strap.x), max(x1, strap.x))
        for net in list(intervals):
            if net in trunk_x:
                intervals[net] = (intervals[net][0], trunk_x[net])
        assigned, count = _tracks(intervals)
        plans.append((intervals, assigned, count))

    # VERTICAL PLACEMENT
    y, tracks, spans = RING_GAP, {}, {net: [] for net in trunk_x}
    well_y = None
    for index, ((row, placed, _), (intervals, assigned, count)) in enumerate(zip(rows, plans)):
        if row.kind == "pfet" and well_y is None:
            y = g(y + NWELL_GAP)
            well_y = y - NWELL_GAP / 2
        if row.kind in TAP:
            span = (0.0, width) if row.kind == "pfet" else (guard[0], guard[1])
            strip = prim.tap_strip(span[0], span[1], 0.0, TAP[row.kind], RAIL[row.kind])
            drawing.place(strip, span[0], y)
            y = g(y + strip.bbox[3] - strip.bbox[1] + STRIP_GAP)
        top = y
        for block, x in placed:
            drawing.place(block, x, y)
            top = max(top, y + block.bbox[3] - block.bbox[1])
        base = g(top + CHANNEL_MARGIN)
        for net, track in assigned.items():
            track_y = g(base + track * TRACK_PITCH)
            x0, x1 = intervals[net]
            drawing.rect("met2", x0 - VIA_END, track_y - TRACK_WIDTH / 2, x1 + VIA_END, track_y + TRACK_WIDTH / 2)
            if net in spans:
                spans[net].append(track_y)
                prim.via2(drawing.top, trunk_x[net], track_y)
            if net in ring_net:
                prim.via1(drawing.top, ring_net[net], track_y)
        for strap in straps[index]:
            track_y = g(base + assigned[strap.net] * TRACK_PITCH)
            drawing.rect("met1", strap.x - strap.width / 2, y + strap.y, strap.x + strap.width / 2, track_y)
            prim.via1(drawing.top, strap.x, track_y)
        y = g(base + max(count - 1, 0) * TRACK_PITCH + CHANNEL_MARGIN)
    height = y + RING_GAP

    # RINGS
    if well_y is not None:
        ring = prim.tap_ring(well[0], well_y, well[1], y - STRIP_GAP, "n", "VDD", width=RING_WIDTH)
        drawing.place(ring, ring.bbox[0], ring.bbox[1])
        height = y + RING_GAP + RING_WIDTH
    ring = prim.tap_ring(guard[0] + RING_WIDTH, 0.0, guard[1] - RING_WIDTH, height, "p", "VSS", width=RING_WIDTH)
    drawing.place(ring, ring.bbox[0], ring.bbox[1])

    # TRUNKS AND PORTS
    for net, x in trunk_x.items():
        ys = spans[net]
        if not ys:
            raise SizeError(f"{cell.name}: port {net} reaches no channel")
        y0, y1 = min(ys) - PIN_HALF, max(ys) + PIN_HALF
        drawing.rect("met3", x - TRUNK_WIDTH / 2, y0, x + TRUNK_WIDTH / 2, y1)
        shape = ("met3", (g(x - TRUNK_WIDTH / 2), g(y0), g(x + TRUNK_WIDTH / 2), g(y1)))
        if net in ports:
            drawing.pins[net] = [shape]
            prim.label(drawing.top, net, "met3", x, (y0 + y1) / 2)
        else:
            drawing.obstructions.append(shape)
    box = drawing.top.bounding_box()
    drawing.outline = (g(box[0][0]), g(box[0][1]), g(box[1][0]), g(box[1][1]))
    return drawing
