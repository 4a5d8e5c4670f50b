import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from .cell import SizeError
from .predict import buffer
from .spice import SimulationError, run

LIMIT = 0.05                # least VDS - VDSAT of a current source or cascode, V
CORNERS = (("ss_rlow_lv", 125), ("ff_rhigh", -55))
OTA = ("MT", "M1", "M2", "MP1", "MP2", "MCP1", "MCP2", "MCN1", "MCN2", "MN1", "MN2")
BIAS = ("M1", "M2", "M3", "M4", "MC1", "MC2", "MC3", "MC4")
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\b", re.I)


class MarginError(SizeError):
    pass


def nets_of(text):
    """Every node of an element line and every port of the .subckt line, in lower case."""
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        first = words[0].lower()
        if first == ".subckt":
            nets.update(words[2:])
        elif first[0] in "rcldvi":
            nets.update(words[1:3])
        elif first[0] == "m":
            nets.update(words[1:5])
        elif first[0] == "x":
            nets.update([word for word in words[1:] if "=" not in word][:-1])
    return {net.lower() for net in nets}


def net_of(node, nets):
    """The net of a node, in lower case. With rc every terminal lands on a wire piece NET__SUFFIX of its net."""
    plain = node.lower()
    if "__" not in plain:
        return plain
    owners = {plain[:place.start()] for place in re.finditer("(?=__)", plain)} & nets
    if not owners:
        raise MarginError(f"wire piece {node} names no net of the netlist")
    if len(owners) > 1:
        raise MarginError(f"wire piece {node} could be on {' or '.join(sorted(owners))}")
    return owners.pop()


def extracted_devices(text):
    """MOS instances of a flat extracted netlist: name, model, drain, gate, source (nets in lower case)."""
    nets = nets_of(text)
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"^X", line, re.I) or not re.search(r"sky130_fd_pr__[np]fet_01v8\b", line, re.I):
            continue
        match = MOS.match(line)
        if not match:
            raise MarginError(f"line {number}: cannot read the device '{line.strip()}'")
        name, *nodes, model = match.groups()
        try:
            drain, gate, source, _ = (net_of(node, nets) for node in nodes)
        except MarginError as error:
            raise MarginError(f"line {number}: {error}") from None
        found.append((name, model.lower(), drain, gate, source))
    if not found:
        raise MarginError("the netlist holds no MOS device")
    return found


def schematic_devices(design):
    """The devices to check, with their nets as the extraction names them (bias nets as xbias_NET)."""
    ports = {net.lower() for net in ("VDD", "VSS", "NBIAS", "PBIAS", "NCAS", "PCAS", "TRIM0", "TRIM1", "TRIM2")}
    kit = design.kit
    wanted = []
    for device in design.devices():
        if device.name in OTA:
            wanted.append((device.name, kit.model(device.kind).lower(), device.nets))
    for device in design.bias().devices():
        if device.name in BIAS:
            nets = {key: (net.lower() if net.lower() in ports else f"xbias_{net.lower()}")
                    for key, net in device.nets.items()}
            wanted.append((f"BIAS.{device.name}", kit.model(device.kind).lower(), nets))
    return [(name, model, nets["d"].lower(), nets["g"].lower(), nets["s"].lower()) for name, model, nets in wanted]


def match(extracted, wanted):
    """Schematic name -> extracted fingers, matched by model, gate and the unordered pair of diffusions."""
    keys = {}
    for name, model, drain, gate, source in wanted:
        key = (model, gate, frozenset((drain, source)))
        if key in keys:
            raise MarginError(f"{name} and {keys[key]} have the same nets, so the extraction cannot tell them apart")
        keys[key] = name
    fingers = {name: [] for name, *_ in wanted}
    for instance, model, drain, gate, source in extracted:
        owner = keys.get((model, gate, frozenset((drain, source))))
        if owner:
            fingers[owner].append(instance)
    missing = sorted(name for name, found in fingers.items() if not found)
    if missing:
        raise MarginError(f"no extracted device for {', '.join(missing)}")
    return fingers


def worst(values):
    """The least margin of each device over its fingers: {device: [margin, ...]} -> {device: margin}."""
    result = {}
    for name, margins in values.items():
        if not margins or not all(math.isfinite(value) for value in margins):
            raise MarginError(f"{name}: no finite margin")
        result[name] = min(margins)
    return result


def misses(margins, limit=LIMIT):
    return sorted((name, value) for name, value in margins.items() if value < limit)


def deck(kit, netlist, fingers, models, corner, temperature, code=7):
    lines = buffer(kit, netlist, corner, temperature, code, flat=True)
    labels = {}
    for name, instances in fingers.items():
        for instance in instances:
            label = f"m{len(labels)}"
            labels[label] = name
            probe = f"@m.xdut.{instance.lower()}.m{models[name]}"
            lines.append(f"let {label} = abs({probe}[vds]) - abs({probe}[vdsat])")
            lines.append(f"print {label}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), labels


def measure(design, netlist_path, folder):
    """VDS - VDSAT of every checked device at each corner of CORNERS, the least over its fingers."""
    kit = design.kit
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise MarginError(f"{netlist_path}: no extracted netlist")
    netlist = netlist_path.read_text()
    wanted = schematic_devices(design)
    models = {name: model for name, model, *_ in wanted}
    fingers = match(extracted_devices(netlist), wanted)
    table = {}
    for corner, temperature in CORNERS:
        text, labels = deck(kit, netlist, fingers, models, corner, temperature)
        figures = run(text, Path(folder) / f"{corner}_{temperature}", kit, name="margins.sp", expect=list(labels))
        values = {}
        for label, name in labels.items():
            values.setdefault(name, []).append(figures[label])
        table[(corner, temperature)] = worst(values)
    return table


def main(argv=None):
    from .blocks.fcota import FoldedCascode
    from .kits import Kit
    parser = argparse.ArgumentParser(prog="python3 -m empsize.margins")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--netlist", default="build/extracted/fcota.spice",
                        help="flat extracted netlist of fcota (signoff extract signoff/fcota.toml fcota)")
    parser.add_argument("--extract", action="store_true", help="run signoff extract first")
    parser.add_argument("--work", default="build/margins")
    parser.add_argument("--rst", help="the table as rst, for doc/fcota.rst")
    arguments = parser.parse_args(argv)
    try:
        if arguments.extract:
            done = subprocess.run(["signoff", "extract", "signoff/fcota.toml", "fcota"], capture_output=True, text=True)
            if done.returncode:
                raise MarginError(f"signoff extract failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
        design = FoldedCascode.from_design(Kit(arguments.kit))
        table = measure(design, arguments.netlist, arguments.work)
    except (MarginError, SizeError, SimulationError, OSError) as error:
        print(f"margins: FAIL {error}")
        return 1
    corners = list(table)
    print("| device | " + " | ".join(f"{corner}, {temperature} C (mV)" for corner, temperature in corners) + " |")
    print("|---|" + "---|" * len(corners))
    for name in table[corners[0]]:
        print(f"| {name} | " + " | ".join(f"{table[key][name] * 1e3:.0f}" for key in corners) + " |")
    if arguments.rst:
        from .results import list_table
        command = " ".join(["python3 -m empsize.margins", *(sys.argv[1:] if argv is None else argv)])
        rows = [(name, *(f"{table[key][name] * 1e3:.0f}" for key in corners)) for name in table[corners[0]]]
        header = ("Device", *(f"{corner}, {temperature} degC" for corner, temperature in corners))
        wires = re.search(r"^Rw", Path(arguments.netlist).read_text(), re.M | re.I)
        title = f"VDS - VDSAT on the extracted layout, {'with wire resistance' if wires else 'capacitance only'} (mV)"
        Path(arguments.rst).write_text(f".. generated by {command}\n\n" + list_table(header, rows, title))
    failed = [(key, name, value) for key in corners for name, value in misses(table[key])]
    if failed:
        print("margins: FAIL " + ", ".join(f"{name} {value * 1e3:.0f} mV at {key[0]}, {key[1]} C"
                                           for key, name, value in failed))
        return 1
    print(f"margins: PASS every current source, cascode and bias device keeps {LIMIT * 1e3:.0f} mV of VDS - VDSAT")
    return 0


if __name__ == "__main__":
    sys.exit(main())
