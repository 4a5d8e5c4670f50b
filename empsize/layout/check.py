import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

# SKY130 LAYERS
TAP, PSDM, NWELL, DIFF, POLY_RES = (65, 44), (94, 20), (64, 20), (65, 20), (66, 13)
CONDUCTORS = [("tap", (65, 44)), ("licon", (66, 44)), ("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)),
              ("via", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20))]
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
POLY = (66, 20)

# COMMON CENTROID
# Two groups pass only when their centroids differ by less than one grid step on each axis, so a
# group moved by one step fails.
GRID = Fraction("0.005")

# input pair, PMOS folding sources, NMOS mirror
FCOTA_PAIRS = [
    (("INP", ("FN", "TAIL")), ("INN", ("FP", "TAIL"))),
    (("PBIAS", ("FN", "VDD")), ("PBIAS", ("FP", "VDD"))),
    (("X", ("Y1", "VSS")), ("X", ("Y2", "VSS"))),
]


class CheckError(RuntimeError):
    pass


def _load(path, name=None):
    """The named cell, flattened, or the one top cell of the GDS when no name is given."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from error
    if name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}); name one with --cell")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        tops = sorted(cell.name for cell in layout.top_cells())
        raise CheckError(f"{path}: no cell {name} (top cells: {', '.join(tops)})")
    cell.flatten(-1, True)
    return layout, cell


def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _stack(layout, cell):
    """An extractor with the conductors from tap to met3 joined in order and the labels on their metals."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, pair in CONDUCTORS:
        index = layout.find_layer(*pair)
        layers[name] = extractor.make_layer(index if index is not None else layout.layer(*pair), name)
    names = [name for name, _ in CONDUCTORS]
    for name in names:
        extractor.connect(layers[name])
    for lower, upper in zip(names, names[1:]):
        extractor.connect(layers[lower], layers[upper])
    for metal, pair in LABELS.items():
        index = layout.find_layer(*pair)
        if index is not None:
            text = extractor.make_text_layer(index, f"{metal}_label")
            extractor.connect(layers[metal], text)
    return extractor, layers


def _net_of(layout, cell, region):
    """The label names of the conductors that touch a region (taps and the metal above them)."""
    extractor, layers = _stack(layout, cell)
    extractor.extract_netlist()
    found = set()
    for polygon in region.decompose_trapezoids_to_region().each():
        point = polygon.bbox().center()
        net = extractor.probe_net(layers["tap"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        found.add(net.expanded_name() if net else "")
    return found


def guard(path, name=None, net="VSS"):
    """Every device of the cell (by default the top cell) lies in the hole of a closed p+ tap ring that is tied
    to the net. A block with a placed cell (fcota with its bias) has one ring for each part."""
    layout, cell = _load(path, name)
    name = cell.name
    devices = _region(layout, cell, DIFF) + _region(layout, cell, POLY_RES)
    if devices.is_empty():
        raise CheckError(f"{name}: no device to enclose")
    ptap = _region(layout, cell, TAP) & _region(layout, cell, PSDM)
    ptap -= _region(layout, cell, NWELL)
    devices -= ptap
    rings, holes = [], db.Region()
    for polygon in ptap.each():
        inner = db.Region()
        for hole in range(polygon.holes()):
            inner += db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
        if not inner.is_empty() and not (devices & inner).is_empty():
            rings.append((polygon, inner))
    if not rings:
        raise CheckError(f"{name}: no closed p+ tap ring encloses a device")
    untied = 0
    for polygon, inner in rings:
        if _net_of(layout, cell, db.Region(polygon)) == {net}:
            holes += inner
        else:
            untied += 1
    outside = devices - holes
    if not outside.is_empty():
        box = outside.bbox()
        where = f"{box.left * layout.dbu:g}, {box.bottom * layout.dbu:g} um"
        if untied:
            raise CheckError(f"{name}: a p+ tap ring around devices is not tied to {net} (devices near {where})")
        raise CheckError(f"{name}: no closed p+ tap ring encloses the devices near {where}")
    return len(rings)


@dataclass(frozen=True)
class Finger:
    """One gate region of a MOS device, with its nets and its area-weighted centroid in um."""
    gate: str
    diffusions: tuple       # the two diffusion nets, sorted
    area: Fraction
    x: Fraction
    y: Fraction

    @property
    def dummy(self):
        return {self.gate} == set(self.diffusions)


@dataclass(frozen=True)
class Group:
    gate: str
    nets: tuple             # as given

    @property
    def key(self):
        return self.gate, tuple(sorted(self.nets))

    def __str__(self):
        return f"{self.gate}:{','.join(self.nets)}"


@dataclass
class Measured:
    first: Group
    second: Group
    fingers: tuple          # finger count of each group
    centroids: tuple        # (x, y) of each group in um

    @property
    def offset(self):
        (x0, y0), (x1, y1) = self.centroids
        return abs(x1 - x0), abs(y1 - y0)

    def __str__(self):
        (x0, y0), (x1, y1) = (tuple(float(value) for value in point) for point in self.centroids)
        dx, dy = (float(value) for value in self.offset)
        return (f"{self.first} ({self.fingers[0]} fingers) at {x0:.4f},{y0:.4f} and {self.second} "
                f"({self.fingers[1]} fingers) at {x1:.4f},{y1:.4f} um, dx {dx:.4f} dy {dy:.4f}")


def _moments(piece):
    """Area and first moments of a simple polygon in database units, exact."""
    area = sum_x = sum_y = Fraction(0)
    points = [(point.x, point.y) for point in piece.each_point()]
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += Fraction(cross, 2)
        sum_x += Fraction((x0 + x1) * cross, 6)
        sum_y += Fraction((y0 + y1) * cross, 6)
    sign = 1 if area >= 0 else -1
    return sign * area, sign * sum_x, sign * sum_y


def _centre(polygon, dbu):
    """Area and centroid of a polygon in um, summed over its trapezoids so that holes count."""
    pieces = [_moments(piece) for piece in polygon.decompose_trapezoids()]
    area = sum(piece[0] for piece in pieces)
    unit = Fraction(repr(dbu))
    return (area * unit * unit, sum(piece[1] for piece in pieces) / area * unit,
            sum(piece[2] for piece in pieces) / area * unit)


def _inside(polygon, dbu):
    """A point inside a polygon in um: the centroid of its largest trapezoid, which is convex."""
    area, sum_x, sum_y = max((_moments(piece) for piece in polygon.decompose_trapezoids()), key=lambda item: item[0])
    unit = Fraction(repr(dbu))
    return db.DPoint(float(sum_x / area * unit), float(sum_y / area * unit))


def _fingers(layout, cell):
    """Every gate region (poly over diffusion) with the nets of its poly and of the two diffusions beside it.

    Resistor bodies are taken out of the poly, so that a resistor does not join its two ends."""
    extractor, layers = _stack(layout, cell)
    diffusion = extractor.make_layer(layout.layer(*DIFF), "diff")
    poly = extractor.make_layer(layout.layer(*POLY), "poly")
    wire = poly - extractor.make_layer(layout.layer(*POLY_RES), "poly_res")
    terminals = diffusion - poly
    extractor.register(wire, "poly_wire")
    extractor.register(terminals, "source_drain")
    for layer in (wire, terminals):
        extractor.connect(layer)
        extractor.connect(layer, layers["licon"])
    extractor.extract_netlist()

    # a net with several labels is named by all of them, joined by commas
    name_of = lambda net: net.expanded_name() if net else ""
    carriers = {}
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            for label in (net.name or "").split(","):
                if label:
                    carriers.setdefault(label, []).append(net.name)

    gates = _region(layout, cell, DIFF) & _region(layout, cell, POLY)
    sides = _region(layout, cell, DIFF) - _region(layout, cell, POLY)
    found = []
    for polygon in gates.each():
        area, x, y = _centre(polygon, layout.dbu)
        beside = list(sides.interacting(db.Region(polygon)).each())
        if len(beside) != 2:
            raise CheckError(f"{cell.name}: the gate at {float(x):.3f},{float(y):.3f} um does not lie between two "
                             f"diffusions ({len(beside)} beside it)")
        gate = name_of(extractor.probe_net(wire, _inside(polygon, layout.dbu)))
        nets = tuple(sorted(name_of(extractor.probe_net(terminals, _inside(side, layout.dbu))) for side in beside))
        found.append(Finger(gate, nets, area, x, y))
    return found, carriers


def fingers(path, name="fcota"):
    """The MOS gate regions of a cell, dummies left out."""
    layout, cell = _load(path, name)
    found, _ = _fingers(layout, cell)
    return [finger for finger in found if not finger.dummy]


def _group(spec):
    if isinstance(spec, Group):
        return spec
    try:
        gate, nets = spec
        if isinstance(nets, str):
            raise TypeError
        # a set of one stands for both diffusions on that net
        nets = tuple(nets) * (2 if isinstance(nets, (set, frozenset)) and len(nets) == 1 else 1)
    except (TypeError, ValueError) as error:
        raise CheckError(f"group {spec!r} is not (gate net, {{net, net}})") from error
    names = (gate, *nets)
    if len(nets) != 2 or not all(isinstance(net, str) and net.strip() == net and net for net in names):
        raise CheckError(f"group {spec!r} is not (gate net, {{net, net}})")
    return Group(gate, nets)


def parse_pair(text):
    """GATE:NET,NET/GATE:NET,NET, as the command takes it."""
    try:
        groups = []
        for part in text.split("/"):
            gate, nets = part.split(":")
            first, second = nets.split(",")
            groups.append((gate, (first, second)))
        first, second = groups
        return _group(first), _group(second)
    except (ValueError, CheckError) as error:
        raise CheckError(f"pair {text!r} is not GATE:NET,NET/GATE:NET,NET") from error


def centroid(path, name=None, pairs=FCOTA_PAIRS):
    """The area-weighted centroids of the gate regions of each pair of groups coincide to within a grid step.

    A group is every non-dummy gate region whose poly is on the gate net and whose two diffusions are on the two
    nets, in either order. Returns the measured pairs; raises CheckError on any failure."""
    pairs = [tuple(_group(group) for group in pair) for pair in pairs]
    if not pairs:
        raise CheckError("no pair of groups to compare")
    seen = set()
    for first, second in pairs:
        if first.key == second.key:
            raise CheckError(f"pair {first}/{second} compares a group with itself")
        key = frozenset((first.key, second.key))
        if key in seen:
            raise CheckError(f"pair {first}/{second} is listed twice")
        seen.add(key)

    layout, cell = _load(path, name)
    name = cell.name
    found, carriers = _fingers(layout, cell)
    groups = {}
    for finger in found:
        if not finger.dummy:
            groups.setdefault((finger.gate, finger.diffusions), []).append(finger)

    # named nets, each from exactly one label on one net
    problems = []
    for net in sorted({net for pair in pairs for group in pair for net in (group.gate, *group.nets)}):
        nets = carriers.get(net, [])
        if not nets:
            problems.append(f"no label gives the net {net}")
        elif len(nets) > 1:
            problems.append(f"the label {net} is on {len(nets)} separate nets")
        elif nets[0] != net:
            others = [label for label in nets[0].split(",") if label != net]
            problems.append(f"the net {net} is joined to {', '.join(others)}")
    if problems:
        raise CheckError(f"{name}: {'; '.join(problems)}")

    measured = []
    for first, second in pairs:
        members = [groups.get(group.key, []) for group in (first, second)]
        empty = [str(group) for group, fingers_of in zip((first, second), members) if not fingers_of]
        if empty:
            problems += [f"no device in group {group}" for group in empty]
            continue
        centroids = []
        for fingers_of in members:
            area = sum(finger.area for finger in fingers_of)
            centroids.append((sum(finger.area * finger.x for finger in fingers_of) / area,
                              sum(finger.area * finger.y for finger in fingers_of) / area))
        result = Measured(first, second, tuple(len(fingers_of) for fingers_of in members), tuple(centroids))
        measured.append(result)
        if max(result.offset) >= GRID:
            problems.append(f"{result} apart")
    if problems:
        raise CheckError(f"{name}: {'; '.join(problems)}")
    return measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.layout.check")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("guard", help="every device lies inside a closed p+ tap ring tied to VSS")
    command.add_argument("gds", help="the layout to check")
    command.add_argument("--cell", help="the cell to check (default: the top cell of the GDS)")
    command.add_argument("--net", default="VSS", help="the net of the rings (default: VSS)")
    command = commands.add_parser("centroid", help="matched groups of gate regions share their centroid")
    command.add_argument("gds", help="the layout to check")
    command.add_argument("--cell", help="the cell to check (default: the top cell of the GDS)")
    command.add_argument("--pair", action="append", metavar="GATE:NET,NET/GATE:NET,NET",
                         help="two groups to compare, repeatable; the input pair, PMOS sources and NMOS mirror "
                              "of fcota when none is given")
    arguments = parser.parse_args(argv)
    if arguments.command == "centroid":
        return _centroid_command(arguments)
    try:
        guard(arguments.gds, arguments.cell, arguments.net)
    except CheckError as error:
        print(f"guard: FAIL {error}")
        return 1
    print(f"guard: PASS every device of {arguments.cell or 'the top cell'} lies inside a closed p+ tap ring tied to "
          f"{arguments.net}")
    return 0


def _centroid_command(arguments):
    try:
        pairs = [parse_pair(text) for text in arguments.pair] if arguments.pair else FCOTA_PAIRS
        measured = centroid(arguments.gds, arguments.cell, pairs)
    except CheckError as error:
        print(f"centroid: FAIL {error}")
        return 1
    print(f"centroid: PASS {arguments.cell}: {'; '.join(str(result) for result in measured)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
