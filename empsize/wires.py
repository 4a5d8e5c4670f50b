import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .kits import Kit, KitError
from .margins import MarginError, net_of, nets_of
from .spice import SimulationError, model_header, run

WIRE = re.compile(r"^(Rw\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SHORT = "1e-4"               # ohm of a shorted wire piece
ALL = "every net"


class WireError(ValueError):
    pass


def wires(text):
    """Line number and net of every wire resistor of an rc-extracted netlist; both ends must lie on one net."""
    nets = nets_of(text)
    found = {}
    for number, line in enumerate(text.splitlines()):
        if not re.match(r"^Rw", line, re.I):
            continue
        match = WIRE.match(line)
        if not match:
            raise WireError(f"line {number + 1}: cannot read the wire '{line.strip()}'")
        try:
            ends = {net_of(match[2], nets), net_of(match[3], nets)}
            float(match[4])
        except (MarginError, ValueError) as error:
            raise WireError(f"line {number + 1}: {error}") from None
        if len(ends) != 1:
            raise WireError(f"line {number + 1}: the wire joins {' and '.join(sorted(ends))}")
        found[number] = ends.pop()
    if not found:
        raise WireError("the netlist holds no wire resistor; extract it with parasitics = \"rc\"")
    return found


def shorted(text, found, net):
    """The netlist with every wire piece of one net, or of every net, at SHORT ohm."""
    lines = text.splitlines()
    for number, owner in found.items():
        if net in (ALL, owner):
            name, a, b, _ = lines[number].split()
            lines[number] = f"{name} {a} {b} {SHORT}"
    return "\n".join(lines) + "\n"


def deck(kit, netlist, corner, temperature, code):
    supply = kit.corner(corner).vdd
    trims = " ".join("VDD" if code >> bit & 1 else "0" for bit in range(3))
    return "\n".join([f"cgmbias supply current at {corner}, {temperature} C, code {code}", model_header(kit, corner),
                      netlist, f".temp {temperature}", f"Vdd VDD 0 {supply}",
                      f"Xdut VDD 0 {trims} NBIAS PBIAS NCAS PCAS cgmbias",
                      f".nodeset v(NBIAS)=0.66 v(PBIAS)={supply - 1.13} v(NCAS)=0.92 v(PCAS)={supply - 1.35}",
                      ".options nodedamping klu", ".control", "set num_threads=1", "op",
                      "let idd_ua = -i(vdd)*1e6", "print idd_ua", ".endc", ".end", ""])


def study(kit, path, folder, corner="tt", temperature=27, code=7, jobs=4):
    """Supply current of the cell as extracted, and with the wires of each net, then of every net, shorted."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no extracted netlist")
    text = path.read_text()
    found = wires(text)
    nets = sorted(set(found.values()))
    cases = [None, *nets, ALL]

    def one(index):
        net = cases[index]
        netlist = text if net is None else shorted(text, found, net)
        figures = run(deck(kit, netlist, corner, temperature, code), Path(folder) / f"case{index}", kit,
                      name="wires.sp", expect=["idd_ua"])
        return figures["idd_ua"]

    with ThreadPoolExecutor(jobs) as pool:
        currents = list(pool.map(one, range(len(cases))))
    counts = {net: sum(1 for owner in found.values() if owner == net) for net in nets}
    counts[ALL] = len(found)
    return currents[0], [(net, counts[net], current) for net, current in zip(cases[1:], currents[1:])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.wires",
                                     description="supply current of cgmbias with the wire pieces of each net shorted")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--netlist", default="build/extracted/cgmbias.spice",
                        help="rc-extracted cgmbias (signoff extract signoff/fcota.toml cgmbias)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--code", type=int, default=7, choices=range(8))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default="build/wires")
    parser.add_argument("--rst", help="the table as rst, for doc/cgmbias.rst")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit(arguments.kit)
        kit.corner(arguments.corner)
        reference, rows = study(kit, arguments.netlist, arguments.work, arguments.corner, arguments.temp,
                                arguments.code, arguments.jobs)
    except (KitError, WireError, SimulationError, OSError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 2
    title = (f"cgmbias at {arguments.corner}, {arguments.temp:g} C, code {arguments.code}: "
             f"{reference:.4f} uA from VDD as extracted")
    ordered = [(net, count, f"{current:.4f}", f"{(current / reference - 1) * 100:+.3f}")
               for net, count, current in sorted(rows, key=lambda row: (row[0] == ALL, -abs(row[2] - reference), row[0]))]
    header = ("net", "wire pieces", "supply current, wires shorted (uA)", "change (%)")
    print(title)
    print("| " + " | ".join(header) + " |")
    print("|---|---|---|---|")
    for row in ordered:
        print("| " + " | ".join(str(cell) for cell in row) + " |")
    if arguments.rst:
        from .results import list_table
        command = " ".join(["python3 -m empsize.wires", *(sys.argv[1:] if argv is None else argv)])
        Path(arguments.rst).write_text(f".. generated by {command}\n\n" + list_table(header, ordered, title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
