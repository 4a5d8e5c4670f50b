import math
import re
from pathlib import Path

from .cell import SizeError
from .spice import model_header, run

LIMIT = 0.20                # relative miss of a prediction against the operating point
NODESET = Path(__file__).resolve().parent.parent / "build" / "fcota" / "fcota_nodeset.spice"
QUANTITIES = ("id", "gm")
LINE = re.compile(r"^(\S+)\s+(id|gm)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class PredictError(SizeError):
    pass


def vector(kit, name, kind, quantity):
    """The ngspice vector of one device of the OTA (MT) or of its bias (BIAS.M1) inside Xdut."""
    path = ".".join(f"x{part.lower()}" for part in name.split("."))
    return kit.probe(f"xdut.{path}", kind, quantity)


def nodeset(flat=False, path=NODESET):
    """The start of every .op of the OTA benches, as the build wrote it for the built design. A flat extracted
    netlist names the bias nets xbias_NET, as signoff writes them for the benches."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"{path}: no nodeset of the benches (make all writes it)")
    text = path.read_text()
    if ".nodeset" not in text:
        raise PredictError(f"{path}: no .nodeset line")
    return text.replace("xdut.xbias.", "xdut.xbias_") if flat else text


def buffer(kit, netlist, corner="tt", temperature=27, code=7, flat=False, start=None):
    """Lines of an .op of fcota in the unity-gain buffer with 2 pF, up to the op, for any netlist of the cell,
    from the built nodeset or the given one."""
    supply = kit.corner(corner).vdd
    trims = " ".join("VDD" if code >> bit & 1 else "0" for bit in range(3))
    return [f"fcota operating point at {corner}, {temperature} C", model_header(kit, corner), netlist,
            f".temp {temperature}", f".param vdd={supply}", "Vdd VDD 0 {vdd}", "Vin INP 0 {vdd/2}", "CL OUT 0 2p",
            f"Xdut VDD 0 INP OUT OUT {trims} fcota", (start or nodeset(flat)).strip(),
            # the bias core has roots outside the supply, which undamped Newton steps can reach
            ".options nodedamping klu", ".control", "set num_threads=1", "op"]


def kinds_of(design):
    """The device kind of every predicted device; a name that the schematic does not have fails."""
    kinds = {item.name: item.kind for item in design.devices()}
    kinds.update({f"BIAS.{item.name}": item.kind for item in design.bias().devices()})
    unknown = sorted(set(design.predicted) - set(kinds))
    if unknown:
        raise PredictError(f"predicted devices that the schematic does not have: {', '.join(unknown)}")
    return kinds


def deck(design, corner="tt", temperature=27, code=7, start=None):
    from .netlist import subckt
    kit = design.kit
    kinds = kinds_of(design)
    lines = buffer(kit, "\n".join(subckt(cell, kit) for cell in design.cells()), corner, temperature, code,
                   start=start)
    names = {}
    for index, name in enumerate(design.predicted):
        for quantity in QUANTITIES:
            label = f"{quantity}_{index}"
            names[label] = (name, quantity)
            lines += [f"let {label} = abs({vector(kit, name, kinds[name], quantity)})", f"print {label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def operating_point(design, folder, corner="tt", temperature=27, code=7):
    """ID and gm of every predicted device from an .op of the schematic, written to op.txt in the run folder. The
    .op starts from the design's own nodeset."""
    from .nodeset import text as nodeset_text
    kinds_of(design)
    start = nodeset_text(design, Path(folder) / "nodeset", "empsize.predict")
    text, names = deck(design, corner, temperature, code, start)
    figures = run(text, folder, design.kit, name="op.sp", expect=list(names))
    path = Path(folder) / "op.txt"
    path.write_text("".join(f"{names[label][0]} {names[label][1]} {figures[label]:.6e}\n" for label in names))
    return path


def read_op(path):
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"{path}: no operating-point file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise PredictError(f"{path}:{number}: cannot read '{line.strip()}'")
        value = float(match[3])
        if not math.isfinite(value):
            raise PredictError(f"{path}:{number}: {value} is not a finite number")
        values.setdefault(match[1], {})[match[2]] = value
    return values


def predictions(predicted, measured):
    """Every device and quantity: (device, quantity, predicted, operating point, relative miss)."""
    missing = sorted(name for name in predicted if any(quantity not in measured.get(name, {}) for quantity in QUANTITIES))
    if missing:
        raise PredictError(f"no operating-point value for {', '.join(missing)}")
    rows = []
    for name, values in predicted.items():
        for quantity in QUANTITIES:
            actual = measured[name][quantity]
            if actual <= 0:
                raise PredictError(f"{name}: {quantity} of the operating point is {actual:g}, not positive")
            rows.append((name, quantity, values[quantity], actual, (values[quantity] - actual) / actual))
    return rows


def compare(predicted, measured, limit=LIMIT):
    """Every device and quantity whose prediction misses the operating point by more than the limit."""
    return [row for row in predictions(predicted, measured) if abs(row[4]) > limit]


def report(design, folder, limit=LIMIT):
    if not design.predicted:
        raise PredictError("the design point holds no predictions")
    path = operating_point(design, Path(folder) / "predict")
    misses = compare(design.predicted, read_op(path), limit)
    print()
    print(f"prediction check at tt, 27 C: {len(design.predicted)} devices, "
          f"{len(misses)} predictions miss the operating point by more than {limit:.0%}")
    if misses:
        print("| device | quantity | predicted | operating point | miss |")
        print("|---|---|---|---|---|")
        for name, quantity, value, actual, error in misses:
            print(f"| {name} | {quantity} | {value:.4g} | {actual:.4g} | {error:+.1%} |")
    return misses
