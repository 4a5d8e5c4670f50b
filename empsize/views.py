import os
from pathlib import Path

from . import netlist
from .cell import SizeError

LAYOUTS = ("cgmbias", "fcota")      # blocks whose layout generator exists
LAYOUT_KITS = ("sky130A",)          # kits whose primitives the layout generator draws


def layout_refusal(name, kit, drawn=True):
    """Why a block object cannot write GDS on this kit, or an empty string where it can."""
    if kit.name not in LAYOUT_KITS:
        return f"{name} has no layout on {kit.name} in this release; emit(out, gds=False) writes its netlist and nodeset"
    if not drawn:
        return f"{name} has no layout in this topology; emit(out, gds=False) writes its netlist and nodeset"
    return ""


def emit(cells, kit, out, gds=True, command="python3 -m empsize emit", layout=True, extra=None):
    """Netlist, GDS and LEF of the top cell, the last of cells, and the extra files (name: text). Every view is
    written to a temporary name first and renamed when all of them are written, so a failure leaves no view beside
    an old or missing one."""
    extra = extra or {}
    for cell in cells:
        cell.check(kit)
    top = cells[-1]
    if layout and top.name not in LAYOUTS:
        raise SizeError(f"{top.name} has no layout generator yet; emit its netlist alone with --netlist-only")
    if layout and kit.name not in LAYOUT_KITS:
        raise SizeError(f"{top.name} has no layout on {kit.name} yet; emit its netlist alone with --netlist-only")
    if layout and top.devices and not top.rows:
        raise SizeError(f"{top.name} has no rows to draw in this topology; emit its netlist alone with --netlist-only")
    out = Path(out)
    names = [f"{top.name}.spice"] + ([f"{top.name}.gds"] if layout and gds else []) + \
        ([f"{top.name}.lef"] if layout else []) + list(extra)
    written = [out / name for name in names]
    for path in written:
        if path.is_dir():
            raise SizeError(f"{path} is a folder, so the views cannot be written")
    out.mkdir(parents=True, exist_ok=True)
    temporary = {path: path.with_name(f".{path.name}.partial") for path in written}
    try:
        netlist.write(cells, kit, temporary[written[0]], command)
        if layout:
            from .layout import assemble
            drawings = {}
            for cell in cells:
                blocks = {item.name: drawings[item.cell] for item in cell.instances}
                drawings[cell.name] = assemble.build(cell, kit, blocks, labels=bool(cell.instances))
            drawing = drawings[top.name]
            if gds:
                drawing.write_gds(temporary[out / f"{top.name}.gds"])
            drawing.write_lef(temporary[out / f"{top.name}.lef"], command)
        for name, text in extra.items():
            temporary[out / name].write_text(text)
        for path in written:
            os.replace(temporary[path], path)
    finally:
        for path in temporary.values():
            path.unlink(missing_ok=True)
    return written
