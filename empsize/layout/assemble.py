import datetime
from dataclasses import dataclass

import gdstk

from ..cell import Array, SizeError
from ..units import snap
from . import lef, primitives as prim

GRID = 0.005
RAIL = {"nfet": "VSS", "pfet": "VDD"}
TAP = {"nfet": "p", "pfet": "n"}
MATERIAL = {"res_high": "high", "res_xhigh": "xhigh"}
GDS_TIMESTAMP = datetime.datetime(2026, 1, 1)

# ROUTING RULES (um)
TRACK_PITCH = 0.46        # met2 tracks in a channel
TRACK_WIDTH = 0.26
TRACK_GAP = 0.80          # least run between two tracks on one line
VIA_END = 0.20            # track end beyond a via centre, enough for a via2 pad
TRUNK_PITCH = 0.80        # met3 trunks right of the guard ring
TRUNK_WIDTH = 0.40
TRUNK_GAP = 1.00          # guard ring to the first trunk
BRIDGE_MARGIN = 1.50      # ring of a placed cell to the bridge tracks above it
PIN_HALF = 1.00           # trunk end beyond its last via
RISER_WIDTH = 0.30        # met3 risers over the rows (m3.1)
RISER_PITCH = prim.MET3_TRACK_PITCH
RISER_TRIES = 400
SERIES_BAR = 0.50         # met1 bar between resistors in series, below their tops
CHANNEL_MARGIN = 0.60     # row edge to the first or last track
STRIP_OVERHANG = 1.50     # tap strips reach past the row, so their stubs clear the devices
EDGE_GAP = 1.00           # ring hole edge to a row, a strip or the n-well ring
WELL_GAP = 0.80           # a channel of the p-substrate rows to the n-well ring


def g(value):
    return snap(value, GRID)


@dataclass
class Strap:
    net: str
    x: float
    y: float              # relative to the row's base
    width: float


def check_counts(array, cell):
    letters = array.pattern.replace("|", "")
    unknown = sorted(set(letters) - set(array.devices) - {"D"})
    if unknown:
        raise SizeError(f"{array.name}: pattern {array.pattern} has letters {', '.join(unknown)} that name no device")


def check_fingers(cell):
    """Every finger of a device is drawn once, over all the arrays that hold it (a pair may span two rows)."""
    drawn = {}
    for row in cell.rows:
        for group in row.groups:
            if isinstance(group, Array):
                letters = group.pattern.replace("|", "")
                for letter, name in group.devices.items():
                    drawn[name] = drawn.get(name, 0) + letters.count(letter)
    for name, count in drawn.items():
        item = cell.device(name)
        if count != item.nf * item.m:
            raise SizeError(f"{cell.name}: {name} has nf*m = {item.nf * item.m} but {count} fingers in its patterns")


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
    kind = kinds.pop()
    for first in ("s", "d"):
        left, gates, diffusions, failed = None, [], [], False
        pending_dummies = 0
        for letter in letters:
            # a dummy's gate joins its diffusion, so LVS drops it as shorted
            if letter == "D":
                if left is None:
                    pending_dummies += 1
                else:
                    gates.append(left)
                    diffusions.append(left)
                continue
            nets = devices[letter].nets
            if left is None:
                left = nets[first]
                diffusions += [left] * (pending_dummies + 1)
                gates += [left] * pending_dummies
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
        # a fixed timestamp, so that two builds of the same source write the same bytes
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path), timestamp=GDS_TIMESTAMP)

    def write_lef(self, path, command):
        """The outline starts at the origin, so shapes go into the LEF as drawn."""
        size = self.outline[2:]
        obstructions = [(layer, (0, 0, *size)) for layer in ("li1", "met1", "met2")] + self.obstructions
        directions = {port.name: port.direction.upper() for port in self.cell.ports}
        lef.write(path, self.cell.name, size, self.pins, obstructions, command, directions)


def _blocks(row, cell):
    built = []
    for group in row.groups:
        if isinstance(group, Array):
            check_counts(group, cell)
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
            if x0 > end + TRACK_GAP:
                ends[index] = x1
                assigned[net] = index
                break
        else:
            assigned[net] = len(ends)
            ends.append(x1)
    return assigned, len(ends)


def _risers(cell, straps, where, trunk_x):
    """x of the met3 riser of every net that spans rows and has no trunk: between its straps, at least a riser
    pitch from the others."""
    wanted = {}
    for net, rows_of in where.items():
        if len(rows_of) < 2 or net in trunk_x:
            continue
        spans = [[strap.x for strap in straps[index] if strap.net == net] for index in sorted(rows_of)]
        low, high = max(min(xs) for xs in spans), min(max(xs) for xs in spans)
        wanted[net] = g((low + high) / 2)
    risers = {}
    for net, start in sorted(wanted.items(), key=lambda item: (item[1], item[0])):
        for step in range(RISER_TRIES):
            x = g(start + (step + 1) // 2 * RISER_PITCH * (1 if step % 2 else -1))
            if all(abs(x - other) >= RISER_PITCH - 1e-9 for other in risers.values()):
                risers[net] = x
                break
        else:
            raise SizeError(f"{cell.name}: no room for a riser of {net} within {RISER_TRIES} pitches")
    return risers


def _join_series(drawing, placed, base):
    """Abutting resistors in series are joined by a met1 bar from the far strap of one to the near strap of the
    next, so that the current of the string does not pass through a via and the channel at every joint."""
    for (left, x_left), (right, x_right) in zip(placed, placed[1:]):
        far, near = left.pins[-1], right.pins[0]
        if far.net != near.net:
            continue
        x0 = g(x_left + far.x - left.bbox[0] - far.width / 2)
        x1 = g(x_right + near.x - right.bbox[0] + near.width / 2)
        top = g(base + min(left.bbox[3] - left.bbox[1], right.bbox[3] - right.bbox[1]) - prim.MET1_SPACE)
        drawing.rect("met1", x0, top - SERIES_BAR, x1, top)


def build(cell, kit, blocks=None, labels=False):
    """Rows bottom to top, each with a routing channel above it. Ports and the nets of placed cells run on met3
    trunks right of the guard ring; any other net that spans rows joins its channel tracks with a met3 riser.

    blocks maps each instance of the cell to the Drawing of its own cell, which is placed below the rows and
    joined to the trunks by met2 bridge tracks. With labels, every net that has a track or trunk is labelled."""
    drawing = Drawing(cell, kit)
    ports = [port.name for port in cell.ports]
    blocks = blocks or {}
    missing = [item.name for item in cell.instances if item.name not in blocks]
    if missing:
        raise SizeError(f"{cell.name}: no drawing of the instances {', '.join(missing)}")
    joined = [net for item in cell.instances for net in item.nets.values()]
    check_fingers(cell)

    # HORIZONTAL PLACEMENT
    rows = []
    for row in cell.rows:
        x, placed = 0.0, []
        for block in _blocks(row, cell):
            placed.append((block, x))
            x = g(x + block.bbox[2] - block.bbox[0])
        rows.append((row, placed, x))
    width = max(extent for _, _, extent in rows)
    pfet = [index for index, (row, _, _) in enumerate(rows) if row.kind == "pfet"]
    if pfet and pfet != list(range(pfet[0], len(rows))):
        raise SizeError(f"{cell.name}: the pfet rows must be the top rows")
    strip_x = (g(-STRIP_OVERHANG), g(width + STRIP_OVERHANG))
    well_hole = (g(strip_x[0] - 0.5), g(strip_x[1] + 0.5))
    probe = prim.tap_ring(well_hole[0], 0.0, well_hole[1], 10.0, "n", "VDD")
    well_depth = -probe.bbox[1]          # hole edge to the outer edge of the n-well ring
    outer = probe.bbox[0] if pfet else strip_x[0]
    guard_hole = (g(outer - EDGE_GAP), g(width - outer + EDGE_GAP))
    probe = prim.tap_ring(guard_hole[0], 0.0, guard_hole[1], 10.0, "p", "VSS")
    trunk_x0 = g(probe.bbox[2] + TRUNK_GAP)
    ring_offset = prim.TAP_MARGIN_IN + prim.TAP_WIDTH / 2

    # NETS
    straps = []
    for row, placed, _ in rows:
        found = []
        if row.kind in TAP:
            strip = prim.tap_strip(strip_x[0], strip_x[1], 0.0, TAP[row.kind], RAIL[row.kind])
            found += [Strap(pin.net, pin.x, pin.y - strip.bbox[1], pin.width) for pin in strip.pins]
            lift = g(strip.bbox[3] - strip.bbox[1])
        else:
            lift = 0.0
        for block, x in placed:
            for pin in block.pins:
                found.append(Strap(pin.net, g(pin.x - block.bbox[0] + x), g(pin.y - block.bbox[1] + lift), pin.width))
        straps.append(found)
    count = {}
    where = {}
    for index, found in enumerate(straps):
        for strap in found:
            count[strap.net] = count.get(strap.net, 0) + 1
            where.setdefault(strap.net, set()).add(index)
    terminals = {}
    for item in cell.devices:
        for terminal, net in item.nets.items():
            if terminal != "b":
                terminals[net] = terminals.get(net, 0) + 1
    for net in joined:
        terminals[net] = terminals.get(net, 0) + 1
    lonely = sorted(net for net in count if terminals.get(net, 0) < 2 and net not in ports and net not in RAIL.values())
    if lonely:
        raise SizeError(f"{cell.name}: nets with a single terminal: {', '.join(lonely)}")
    # a net on one shared diffusion alone, or between two resistors in series, needs no channel
    series = {left.pins[-1].net for row, placed, _ in rows if row.kind == "res"
              for (left, _), (right, _) in zip(placed, placed[1:]) if left.pins[-1].net == right.pins[0].net}
    local = {net for net, number in count.items()
             if (number == 1 or number == 2 and net in series) and net not in ports and net not in joined}
    unreached = sorted(set(ports) - set(count) - set(joined))
    if unreached:
        raise SizeError(f"{cell.name}: ports that reach no device: {', '.join(unreached)}")
    order = ports + sorted(net for net in where if net in joined and net not in ports)
    order += sorted(set(joined) - set(order))
    trunk_x = {net: g(trunk_x0 + index * TRUNK_PITCH) for index, net in enumerate(order)}
    risers = _risers(cell, straps, where, trunk_x)
    rings = {"VSS": g(guard_hole[1] + ring_offset)}
    if pfet:
        rings["VDD"] = g(well_hole[1] + ring_offset)

    plans = []
    for found in straps:
        intervals = {}
        found[:] = [strap for strap in found if strap.net not in local]
        for strap in found:
            x0, x1 = intervals.get(strap.net, (strap.x, strap.x))
            intervals[strap.net] = (min(x0, strap.x), max(x1, strap.x))
        for net, (x0, x1) in list(intervals.items()):
            if net in trunk_x:
                intervals[net] = (x0, max(x1, trunk_x[net]))
            elif net in risers:
                intervals[net] = (min(x0, risers[net]), max(x1, risers[net]))
            elif net in rings:
                intervals[net] = (x0, max(x1, rings[net]))
        plans.append((intervals, *_tracks(intervals)))

    # VERTICAL PLACEMENT AND CHANNELS
    y, spans, well_y0 = EDGE_GAP, {net: [] for net in [*trunk_x, *risers]}, None
    for index, ((row, placed, _), (intervals, assigned, tracks)) in enumerate(zip(rows, plans)):
        if row.kind == "pfet" and well_y0 is None:
            well_y0 = g(y + WELL_GAP + well_depth)
            y = g(well_y0 + EDGE_GAP / 2)
        base = y
        if row.kind in TAP:
            strip = prim.tap_strip(strip_x[0], strip_x[1], 0.0, TAP[row.kind], RAIL[row.kind])
            drawing.place(strip, strip_x[0], y)
            y = g(y + strip.bbox[3] - strip.bbox[1])
        top = y
        for block, x in placed:
            drawing.place(block, x, y)
            top = max(top, g(y + block.bbox[3] - block.bbox[1]))
        if row.kind == "res":
            _join_series(drawing, placed, y)
        first = g(top + CHANNEL_MARGIN)
        for net, track in assigned.items():
            track_y = g(first + track * TRACK_PITCH)
            x0, x1 = intervals[net]
            drawing.rect("met2", x0 - VIA_END, track_y - TRACK_WIDTH / 2, x1 + VIA_END, track_y + TRACK_WIDTH / 2)
            if net in trunk_x or net in risers:
                spans[net].append(track_y)
                prim.via2(drawing.top, trunk_x.get(net, risers.get(net)), track_y)
            if net in rings and (net == "VSS" or row.kind == "pfet"):
                prim.via1(drawing.top, rings[net], track_y)
            if labels and net not in trunk_x:
                prim.label(drawing.top, net, "met2", g((x0 + x1) / 2), track_y)
        for strap in straps[index]:
            track_y = g(first + assigned[strap.net] * TRACK_PITCH)
            drawing.rect("met1", strap.x - strap.width / 2, base + strap.y, strap.x + strap.width / 2, track_y)
            prim.via1(drawing.top, strap.x, track_y)
        y = g(first + max(tracks - 1, 0) * TRACK_PITCH + CHANNEL_MARGIN)

    # RISERS
    for net, x in risers.items():
        pad = prim.VIA2 / 2 + prim.MET3_VIA2
        shape = (g(x - RISER_WIDTH / 2), g(min(spans[net]) - pad), g(x + RISER_WIDTH / 2), g(max(spans[net]) + pad))
        drawing.rect("met3", *shape)
        drawing.obstructions.append(("met3", shape))

    # RINGS
    if well_y0 is not None:
        ring = prim.tap_ring(well_hole[0], well_y0, well_hole[1], y, "n", "VDD")
        drawing.place(ring, ring.bbox[0], ring.bbox[1])
        y = ring.bbox[3]
    ring = prim.tap_ring(guard_hole[0], 0.0, guard_hole[1], g(y + EDGE_GAP), "p", "VSS")
    drawing.place(ring, ring.bbox[0], ring.bbox[1])

    # PLACED CELLS
    # Each sits below the rows with its right edge left of the first trunk. A met2 bridge track for each of
    # its nets runs from its met3 pin, lifted over its top, to the trunk of that net.
    bottom = ring.bbox[1]
    for item in cell.instances:
        sub = blocks[item.name]
        width_sub, height_sub = sub.outline[2], sub.outline[3]
        nets = [(port, item.nets[port]) for port in item.nets]
        unknown = [port for port, _ in nets if port not in sub.pins]
        if unknown:
            raise SizeError(f"{cell.name}: {item.name} has no pin {', '.join(unknown)}")
        levels = [g(bottom - BRIDGE_MARGIN - index * TRACK_PITCH) for index in range(len(nets))]
        top_sub = g(levels[-1] - BRIDGE_MARGIN)
        dx, dy = g(trunk_x0 - TRUNK_PITCH - width_sub), g(top_sub - height_sub)
        drawing.place(prim.Block(sub.top, (0.0, 0.0, width_sub, height_sub), []), dx, dy)
        for (port, net), level in zip(nets, levels):
            layer, (x0, y0, x1, y1) = sub.pins[port][0]
            center = g(dx + (x0 + x1) / 2)
            drawing.rect("met3", g(dx + x0), g(dy + y1 - TRUNK_WIDTH), g(dx + x1), g(level + VIA_END))
            prim.via2(drawing.top, center, level)
            drawing.rect("met2", center - VIA_END, level - TRACK_WIDTH / 2, trunk_x[net] + VIA_END,
                         level + TRACK_WIDTH / 2)
            prim.via2(drawing.top, trunk_x[net], level)
            spans[net].append(level)
            drawing.obstructions.append(("met3", (g(dx + x0), g(dy + y0), g(dx + x1), g(level + VIA_END))))
        for layer, shape in sub.obstructions:
            drawing.obstructions.append((layer, (g(dx + shape[0]), g(dy + shape[1]), g(dx + shape[2]), g(dy + shape[3]))))

    # TRUNKS AND PORTS
    for net, x in trunk_x.items():
        ys = spans[net]
        if not ys:
            raise SizeError(f"{cell.name}: {net} reaches no channel")
        shape = (g(x - TRUNK_WIDTH / 2), g(min(ys) - PIN_HALF), g(x + TRUNK_WIDTH / 2), g(max(ys) + PIN_HALF))
        drawing.rect("met3", *shape)
        if net in ports:
            drawing.pins[net] = [("met3", shape)]
            prim.label(drawing.top, net, "met3", x, g((shape[1] + shape[3]) / 2))
        else:
            drawing.obstructions.append(("met3", shape))
            if labels:
                prim.label(drawing.top, net, "met3", x, g((shape[1] + shape[3]) / 2))
    # ORIGIN AT THE LOWER LEFT CORNER
    box = drawing.top.bounding_box()
    dx, dy = g(-box[0][0]), g(-box[0][1])
    for polygon in drawing.top.polygons:
        polygon.translate(dx, dy)
    for reference in drawing.top.references:
        reference.origin = (g(reference.origin[0] + dx), g(reference.origin[1] + dy))
    for text in drawing.top.labels:
        text.origin = (g(text.origin[0] + dx), g(text.origin[1] + dy))
    move = lambda shape: (shape[0], (g(shape[1][0] + dx), g(shape[1][1] + dy), g(shape[1][2] + dx), g(shape[1][3] + dy)))
    drawing.pins = {net: [move(shape) for shape in shapes] for net, shapes in drawing.pins.items()}
    drawing.obstructions = [move(shape) for shape in drawing.obstructions]
    drawing.outline = (0.0, 0.0, g(box[1][0] + dx), g(box[1][1] + dy))
    return drawing
