import argparse
import sys
from pathlib import Path

import klayout.db as db

# SKY130 LAYERS
TAP, PSDM, NWELL, DIFF, POLY_RES = (65, 44), (94, 20), (64, 20), (65, 20), (66, 13)
CONDUCTORS = [("tap", (65, 44)), ("licon", (66, 44)), ("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)),
              ("via", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20))]
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}


class CheckError(RuntimeError):
    pass


def _load(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from error
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell {name}")
    cell.flatten(-1, True)
    return layout, cell


def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _net_of(layout, cell, region):
    """The label names of the conductors that touch a region (taps and the metal above them)."""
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
    extractor.extract_netlist()
    found = set()
    for polygon in region.decompose_trapezoids_to_region().each():
        point = polygon.bbox().center()
        net = extractor.probe_net(layers["tap"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        found.add(net.expanded_name() if net else "")
    return found


def guard(path, name="cgmbias", net="VSS"):
    """Every device of the cell lies in the hole of one closed p+ tap ring that is tied to the net."""
    layout, cell = _load(path, name)
    devices = _region(layout, cell, DIFF) + _region(layout, cell, POLY_RES)
    if devices.is_empty():
        raise CheckError(f"{name}: no device to enclose")
    ptap = _region(layout, cell, TAP) & _region(layout, cell, PSDM)
    ptap -= _region(layout, cell, NWELL)
    devices -= ptap
    rings = []
    for polygon in ptap.each():
        for hole in range(polygon.holes()):
            inner = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inner).is_empty():
                rings.append(polygon)
    if not rings:
        raise CheckError(f"{name}: no closed p+ tap ring encloses every device")
    tied = [ring for ring in rings if _net_of(layout, cell, db.Region(ring)) == {net}]
    if not tied:
        raise CheckError(f"{name}: the enclosing p+ tap ring is not tied to {net}")
    return len(tied)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.layout.check")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("guard", help="the bias core lies inside a closed p+ tap ring tied to VSS")
    command.add_argument("gds")
    command.add_argument("--cell", default="cgmbias")
    command.add_argument("--net", default="VSS")
    arguments = parser.parse_args(argv)
    try:
        guard(arguments.gds, arguments.cell, arguments.net)
    except CheckError as error:
        print(f"guard: FAIL {error}")
        return 1
    print(f"guard: PASS {arguments.cell} lies inside a closed p+ tap ring tied to {arguments.net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
