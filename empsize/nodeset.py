import argparse
import sys
from pathlib import Path

from .cell import SizeError
from .files import OutputError, writable
from .netlist import subckt
from .spice import SimulationError, model_header, run

MARGIN = 0.05               # V outside a rail that still counts as inside the supply
SPREAD = (0.9, 1.1)         # supplies of the operating points, over the kit's nominal

# The start lies midway between the point at tt, 27 C and the point of the slow devices at -55 C. From the first
# alone Newton fell back on gmin stepping on the cold, slow side; from the second alone the first iteration of a
# patched design (four times the PMOS sources) overflowed the resistor model at tt, 125 C.
POINTS = (("tt", 27), ("ss", -55))
PER_LINE = 4


class NodesetError(SizeError):
    pass


def bias_start(supply, kit=None):
    """The four outputs of cgmbias near their design point, the start of any .op that holds the bias. A kit can
    give its own levels, NBIAS and NCAS above VSS and PBIAS and PCAS below VDD."""
    levels = (kit.data.get("bias_start") if kit else None) or {"NBIAS": 0.7, "PBIAS": 1.25, "NCAS": 0.88, "PCAS": 1.4}
    wrong = [name for name in ("NBIAS", "PBIAS", "NCAS", "PCAS")
             if not isinstance(levels.get(name), (int, float)) or not 0 < levels[name] < supply]
    if wrong:
        raise NodesetError(f"[bias_start] of kit {kit.name if kit else '(default)'} needs NBIAS, PBIAS, NCAS and PCAS between 0 and "
                           f"{supply:g} V; {', '.join(wrong)} is not")
    return {"NBIAS": levels["NBIAS"], "PBIAS": supply - levels["PBIAS"], "NCAS": levels["NCAS"],
            "PCAS": supply - levels["PCAS"]}


# block: the lines of its benches around it, and the nets that the benches name at the top
BENCHES = {
    "fcota": (["Vin INP 0 {half}", "CL OUT 0 2p", "Xdut VDD 0 INP OUT OUT {trims} fcota"], ("OUT",)),
    "cgmbias": (["Xdut VDD 0 {trims} NBIAS PBIAS NCAS PCAS cgmbias"], ("NBIAS", "PBIAS", "NCAS", "PCAS")),
}


def path(net, top):
    return net if net in top else f"xdut.{net}"


def nets(cells, kit):
    """Every net of the top cell that a MOS device touches, and every such net of the instances, with their paths
    below Xdut, but the supplies and inputs. Nets between resistor units alone need no start."""
    top = cells[-1]
    named = BENCHES[top.name][1]
    driven = {port.name for port in top.ports} - set(named)
    by_name = {cell.name: cell for cell in cells}
    found = []

    def add(item):
        if item not in found:
            found.append(item)

    def mos(device):
        return kit.device(device.kind)["kind"] in ("nmos", "pmos")

    for device in filter(mos, top.devices):
        for net in device.nets.values():
            if net not in driven:
                add(path(net, named))
    for instance in top.instances:
        for net in instance.nets.values():
            if net not in driven:
                add(path(net, named))
        for device in filter(mos, by_name[instance.cell].devices):
            for net in device.nets.values():
                if net not in instance.nets:
                    add(f"xdut.x{instance.name.lower()}.{net}")
    return found


def deck(design, supply, code, names, corner="tt", temperature=27):
    kit = design.kit
    top = design.cell().name
    lines, named = BENCHES[top]
    trims = " ".join("VDD" if code >> bit & 1 else "0" for bit in range(3))
    start = " ".join(f"v({path(name, named)})={value:.3f}" for name, value in bias_start(supply, kit).items())
    deck = [f"{top} operating point at {supply:g} V for the nodeset", model_header(kit, corner),
            "\n".join(subckt(cell, kit) for cell in design.cells()), f".temp {temperature}", f"Vdd VDD 0 {supply}",
            *(line.format(half=supply / 2, trims=trims) for line in lines), f".nodeset {start}",
            # the bias core has roots outside the supply, which undamped Newton steps can reach
            ".options nodedamping", ".control", "set num_threads=1", "op"]
    deck += [f"let node_{index} = v({name})" for index, name in enumerate(names)]
    deck += ["print " + " ".join(f"node_{index}" for index in range(len(names))), ".endc", ".end", ""]
    return "\n".join(deck)


def solve(design, folder, code=7):
    """The node voltages of the block at each start point at the lowest and highest supply, each inside the supply,
    and the nets that the trim code moves by more than half the supply, found against code 0 at tt."""
    names = nets(design.cells(), design.kit)
    supplies = [round(design.kit.vdd * factor, 4) for factor in SPREAD]
    runs = [(corner, temperature, supply, code) for corner, temperature in POINTS for supply in supplies]
    runs.append((*POINTS[0], design.kit.vdd, 0))
    points = {}
    for corner, temperature, supply, trim in runs:
        figures = run(deck(design, supply, trim, names, corner, temperature),
                      Path(folder) / f"{corner}_{temperature:g}_vdd_{supply:g}_code_{trim}", design.kit, name="op.sp",
                      expect=[f"node_{index}" for index in range(len(names))])
        values = {name: figures[f"node_{index}"] for index, name in enumerate(names)}
        outside = [(name, volts) for name, volts in values.items() if not -MARGIN <= volts <= supply + MARGIN]
        if outside:
            listed = ", ".join(f"{name} at {volts:.3f} V" for name, volts in outside)
            raise NodesetError(f"the operating point at {corner}, {temperature} C, {supply:g} V and code {trim} "
                               f"leaves the supply ({listed}); no nodeset written")
        points[(corner, temperature, supply, trim)] = values
    low, high = supplies[0], supplies[-1]
    at_low = {name: sum(points[(*point, low, code)][name] for point in POINTS) / len(POINTS) for name in names}
    at_high = {name: sum(points[(*point, high, code)][name] for point in POINTS) / len(POINTS) for name in names}
    other = points[(*POINTS[0], design.kit.vdd, 0)]
    typical = {name: (points[(*POINTS[0], low, code)][name] + points[(*POINTS[0], high, code)][name]) / 2
               for name in names}
    logic = {name for name in names if abs(other[name] - typical[name]) > design.kit.vdd / 2}
    return low, high, at_low, at_high, logic


def text(design, folder, command, code=7):
    """.nodeset lines with each node as a line in VDD through its mean operating point at the lowest and highest
    supply."""
    low, high, at_low, at_high, logic = solve(design, folder, code)
    entries = []
    for name in at_low:
        if name in logic:
            continue
        slope = (at_high[name] - at_low[name]) / (high - low)
        offset = round(at_low[name] - slope * low, 4) + 0.0
        slope = round(slope, 4) + 0.0
        entries.append(f"v({name})={{{offset:.4f}{slope:+.4f}*vdd}}")
    where = " and ".join(f"{corner}, {temperature} C" for corner, temperature in POINTS)
    lines = [f"* generated by {command}",
             f"* Operating point of {design.cell().name} midway between {where}, code {code}, a start for every .op"]
    for index in range(0, len(entries), PER_LINE):
        lines.append(".nodeset " + " ".join(entries[index:index + PER_LINE]))
    return "\n".join(lines) + "\n"


def name(design):
    return f"{design.cell().name}_nodeset.spice"


def generate(design, command):
    """The nodeset text of the design, from runs in a temporary folder."""
    import tempfile
    with tempfile.TemporaryDirectory(prefix="nodeset_") as folder:
        return text(design, folder, command)


def write(design, out, command):
    """The nodeset beside the views of the design in out."""
    written = Path(out) / name(design)
    written.write_text(generate(design, command))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.nodeset",
                                     description="The nodeset of a block's benches from the design's own operating "
                                                 "point.")
    parser.add_argument("block", choices=tuple(BENCHES), help="the block")
    parser.add_argument("--kit", required=True, help="kit name")
    parser.add_argument("--out", required=True, help="nodeset file to write")
    parser.add_argument("--work", default="build/nodeset", help="run folder")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m empsize.nodeset", *(sys.argv[1:] if argv is None else argv)])
    from .blocks import design_class
    from .kits import Kit, KitError
    try:
        writable(Path(arguments.out).parent)
        design = design_class(arguments.block).from_design(Kit(arguments.kit))
        written = text(design, arguments.work, command)
    except (SizeError, KitError, SimulationError, OutputError, OSError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 2
    Path(arguments.out).write_text(written)
    print(f"nodeset written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
