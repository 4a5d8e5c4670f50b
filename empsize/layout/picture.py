import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .primitives import LAYERS

WIDTH = 800
WIDTH_RANGE = (16, 8000)          # pixels
BACKGROUND = "#ffffff"

# LAYER COLOURS
# Used when the kit has no layer properties file for KLayout.
COLOURS = {
    "nwell": "#268c6b",
    "diff": "#00cc66",
    "tap": "#00cc66",
    "poly": "#ff0000",
    "poly_res": "#ff8000",
    "li1": "#ffe6bf",
    "met1": "#0000ff",
    "met2": "#ff00ff",
    "met3": "#00ffff",
    "licon1": "#404040",
    "mcon": "#404040",
    "via": "#404040",
    "via2": "#404040",
}


class PictureError(RuntimeError):
    pass


def kit_properties():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def _layout(path):
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from error
    return layout


def _cell(layout, path, name=None):
    tops = [cell.name for cell in layout.top_cells()]
    if name is None:
        if len(tops) != 1:
            raise PictureError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}); name one with --cell")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise PictureError(f"{path}: no cell {name} (top cells: {', '.join(sorted(tops))})")
    if cell.bbox().empty():
        raise PictureError(f"{path}: cell {name} has no shapes")
    return cell


def parse_layers(text):
    """Layer names of the kit (met1) or numbers (68/20), separated by commas."""
    found = []
    for item in text.split(","):
        item = item.strip()
        if item in LAYERS:
            found.append(LAYERS[item])
            continue
        match = re.fullmatch(r"(\d+)/(\d+)", item)
        if not match:
            raise PictureError(f"layer {item!r} is neither a layer name nor LAYER/DATATYPE")
        found.append((int(match[1]), int(match[2])))
    return found


# PICTURE

def _fixed_properties(view, layout):
    names = {pair: name for name, pair in LAYERS.items() if name in COLOURS}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        if name is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = int(COLOURS[name][1:], 16)
        node.dither_pattern = 5 if name.startswith("met") else 2
        view.insert_layer(view.end_layers(), node)


def picture(gds, png, cell=None, width=WIDTH, layers=None, properties=None):
    """Writes a PNG of the cell, all levels of hierarchy, width pixels wide; returns (width, height)."""
    low, high = WIDTH_RANGE
    if not low <= width <= high:
        raise PictureError(f"width {width} is outside {low} to {high} pixels")
    layout = _layout(gds)
    top = _cell(layout, gds, cell)
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    if height > high:
        raise PictureError(f"a picture {width} pixels wide would be {height} pixels high, over {high}")

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.select_cell(top.cell_index(), index)
    properties = kit_properties() if properties is None else Path(properties)
    if properties.is_file():
        view.load_layer_props(str(properties), True)
    else:
        view.clear_layers()
        _fixed_properties(view, layout)
    if layers is not None:
        wanted = set(layers)
        node = view.begin_layers()
        while not node.at_end():
            shown = node.current()
            shown.visible = (shown.source_layer, shown.source_datatype) in wanted
            node.next()
    view.max_hier()

    # A picture with every pixel in the background colour is refused, so that a layer choice that shows
    # nothing does not leave a blank figure behind.
    image = view.get_pixels_with_options(width, height, 0, 1, 0.0, box)
    blank = lay.PixelBuffer(width, height)
    blank.fill(image.pixel(0, 0))
    if image == blank:
        raise PictureError(f"{gds}: the picture of {top.name} is empty on the layers shown")
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    image.write_png(str(png))
    return width, height


# FLOORPLAN

@dataclass
class Outline:
    name: str
    box: tuple              # x0, y0, x1, y1 in um

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


@dataclass
class RowFigure:
    cell: str               # the cell that holds the row
    blocks: list            # block names, left to right
    y: float                # bottom of the blocks in um
    length: float           # span of the row's tap strip in um
    devices: float          # length covered by blocks in um

    @property
    def filled(self):
        return self.devices / self.length

    @property
    def label(self):
        if len(self.blocks) <= 3:
            return " ".join(self.blocks)
        return f"{self.blocks[0]} to {self.blocks[-1]} ({len(self.blocks)})"


@dataclass
class Floorplan:
    cell: str
    box: tuple
    area: float             # um2
    covered: float          # um2 inside the union of the outlines of the placed instances
    outlines: list          # instances that no other instance outline contains
    rows: list

    @property
    def empty(self):
        return 1 - self.covered / self.area


def block_name(name):
    """The generator names a placed block PARENT_N_BLOCK and a shared primitive BLOCK_HASH."""
    name = re.sub(r"^.*?_\d+_", "", name, count=1)
    return re.sub(r"_[0-9a-f]{6}$", "", name)


def _box(box, dbu):
    return tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


def _rows(layout, cell, transformation, owner):
    """Device rows of one cell: leaf blocks that share a bottom edge, over the tap strip they sit on."""
    strips, blocks, placed = [], {}, []
    for instance in cell.each_inst():
        child = instance.cell
        box = instance.bbox().transformed(transformation)
        kind = block_name(child.name)
        if child.child_cells():
            placed.append((child, transformation * instance.cplx_trans, f"{owner}/{kind}"))
        elif kind.startswith("tap_"):
            strips.append(box)
        elif not kind.startswith("ring_"):
            blocks.setdefault(box.bottom, []).append((box, kind))
    rows = []
    widest = max(strips, key=lambda strip: (strip.width(), strip.left)) if strips else None
    for bottom, members in sorted(blocks.items()):
        members.sort(key=lambda member: member[0].left)
        below = [strip for strip in strips if strip.top == bottom]
        if below:
            span = max(below, key=lambda strip: (strip.width(), strip.left))
            left, right = span.left, span.right
        elif widest is not None:
            left, right = widest.left, widest.right
        else:
            left, right = members[0][0].left, max(box.right for box, _ in members)
        covered = db.Region()
        for box, _ in members:
            covered.insert(db.Box(box.left, 0, box.right, 1))
        rows.append(RowFigure(owner, [kind for _, kind in members], bottom * layout.dbu, (right - left) * layout.dbu,
                              covered.merged().area() * layout.dbu))
    for child, placement, name in placed:
        rows += _rows(layout, child, placement, name)
    return rows


def floorplan(gds, cell=None):
    layout = _layout(gds)
    top = _cell(layout, gds, cell)
    dbu = layout.dbu
    boxes = [(instance.bbox(), instance.cell.name) for instance in top.each_inst()]
    union = db.Region()
    for box, _ in boxes:
        union.insert(box)
    outlines = []
    for index, (box, name) in enumerate(boxes):
        inside = [other for number, (other, _) in enumerate(boxes) if number != index and other.contains(box.p1)
                  and other.contains(box.p2) and (other != box or number < index)]
        if not inside:
            outlines.append(Outline(name, _box(box, dbu)))
    outlines.sort(key=lambda outline: (outline.box[1], outline.box[0], outline.name))
    rows = _rows(layout, top, db.ICplxTrans(), top.name)
    return Floorplan(top.name, _box(top.bbox(), dbu), top.bbox().area() * dbu * dbu, union.merged().area() * dbu * dbu,
                     outlines, rows)


def report(plan):
    x0, y0, x1, y1 = plan.box
    lines = [f"{plan.cell}: {x1 - x0:.3f} x {y1 - y0:.3f} um, {plan.area:.1f} um2", "",
             f"{'outline':<28} {'x0':>8} {'y0':>8} {'x1':>8} {'y1':>8} {'width':>8} {'height':>8}"]
    for outline in plan.outlines:
        lines.append(f"{outline.name:<28} " + " ".join(f"{value:8.3f}" for value in outline.box)
                     + f" {outline.width:8.3f} {outline.height:8.3f}")
    lines += [f"covered by instance outlines {plan.covered:.1f} um2, empty {100 * plan.empty:.1f} %", "",
              f"{'row':<38} {'cell':<20} {'y':>8} {'length':>8} {'devices':>8} {'filled':>7}"]
    for row in plan.rows:
        lines.append(f"{row.label:<38} {row.cell:<20} {row.y:8.3f} {row.length:8.3f} {row.devices:8.3f} "
                     f"{100 * row.filled:6.1f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.layout.picture",
                                     description="a PNG of a layout, or its floorplan figures")
    parser.add_argument("gds", help="the layout")
    parser.add_argument("png", nargs="?", help="the picture to write")
    parser.add_argument("--cell", help="the cell to show (default: the one top cell)")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"picture width in pixels (default: {WIDTH})")
    parser.add_argument("--layers", help="show these layers alone, as names (met1) or LAYER/DATATYPE, "
                                         "separated by commas")
    parser.add_argument("--floorplan", action="store_true",
                        help="print the outlines, empty fraction and row fill of the cell")
    arguments = parser.parse_args(argv)
    if arguments.png is None and not arguments.floorplan:
        parser.error("give a PNG to write, --floorplan, or both")
    try:
        if arguments.png:
            layers = parse_layers(arguments.layers) if arguments.layers is not None else None
            picture(arguments.gds, arguments.png, arguments.cell, arguments.width, layers)
        if arguments.floorplan:
            print(report(floorplan(arguments.gds, arguments.cell)))
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
