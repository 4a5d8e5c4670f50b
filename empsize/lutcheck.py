import math
from pathlib import Path

import numpy as np

from . import lut
from .lut import LutError
from .spice import run

COMPARED = ("id", "gm", "gds")
LIMIT = 0.02
FLOOR = 0.2                 # V under the nearest grid point's vth where the drawn VGS starts
STEP = 0.001                # degC, the rounding of a drawn temperature

# gm/ID bands in 1/V, taken from the fresh operating point
REGIONS = (("weak", 20.0, math.inf), ("moderate", 10.0, 20.0), ("strong", 0.0, 10.0))


def region(gmid):
    for name, low, high in REGIONS:
        if low <= gmid < high:
            return name
    raise LutError(f"gm/ID = {gmid:g} /V is in no region")


# POINTS
def temperature(table, share, between):
    """A temperature from a uniform share of the axis. A table that does not interpolate in temperature gets one of
    its own, each as likely. Between keeps the draw at least STEP inside the interval it falls in."""
    nodes = table.axes["temp"]
    if between:
        if nodes.size < 2:
            raise LutError(f"the table holds {nodes[0]:g} degC alone, so no temperature lies between")
        value = round(float(nodes[0] + share * (nodes[-1] - nodes[0])), 3)
        interval = int(np.clip(np.searchsorted(nodes, value) - 1, 0, nodes.size - 2))
        return round(min(max(value, nodes[interval] + STEP), nodes[interval + 1] - STEP), 3)
    if not table.between:
        return float(nodes[min(int(share * nodes.size), nodes.size - 1)])
    return round(float(nodes[0] + share * (nodes[-1] - nodes[0])), 3)


def draw(table, count, seed, between=False):
    """Points inside the grid: the temperature as temperature() draws it, uniform in VSB, VDS and VGS, log-uniform
    in L. VGS starts FLOOR under the vth of the nearest grid point, so that deep subthreshold leakage takes no share
    of the points."""
    if count < 1:
        raise LutError(f"--points {count}: at least one point is needed")
    generator = np.random.default_rng(seed)
    axes = table.axes
    points = []
    for _ in range(count):
        temp = temperature(table, generator.uniform(), between)
        length = math.exp(generator.uniform(math.log(axes["length"][0]), math.log(axes["length"][-1])))
        vsb = generator.uniform(axes["vsb"][0], axes["vsb"][-1])
        vds = generator.uniform(axes["vds"][0], axes["vds"][-1])
        share = generator.uniform()
        nearest = tuple(int(np.abs(axes[name] - value).argmin())
                        for name, value in (("temp", temp), ("length", length), ("vsb", vsb), ("vds", vds)))
        vth = float(np.median(table.data["vth"][nearest]))
        low = min(max(axes["vgs"][0], vth - FLOOR), axes["vgs"][-1])
        vgs = float(low + share * (axes["vgs"][-1] - low))
        points.append({"temp": temp, "length": round(length, 5), "vsb": round(vsb, 5),
                       "vds": round(vds, 5), "vgs": round(vgs, 5)})
    return points


# FRESH OPERATING POINTS
def deck(job, points):
    """One model load, then for each point: the length by alterparam and reset, the temperature, the sources
    and one .op, with id, gm and gds read from the device as the table build reads them."""
    settings = job.kit.data["lut"]
    model = job.kit.model(lut.device_kind(job.kit, job.device))
    probes = job.probes()
    sign = job.sign
    lines = [f"empsize fresh operating points: {job.device} of {job.kit.name} at {job.corner}",
             f".lib {job.library()} {job.section()}", f".param length={points[0]['length']:g}",
             "Vd d 0 0", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0",
             settings["instance"].format(model=model, width=settings["width"]),
             ".control", "set num_threads=1"]
    for index, point in enumerate(points):
        lines += [f"alterparam length={point['length']:g}", "reset", f"option temp={point['temp']:g}",
                  f"alter vb dc={-sign * point['vsb']:g}", f"alter vd dc={sign * point['vds']:g}",
                  f"alter vg dc={sign * point['vgs']:g}", "op"]
        for quantity in COMPARED:
            terms = " + ".join(f"{'-' if term.startswith('-') else ''}{probes[term.lstrip('-')]}"
                               for term in settings["vectors"][quantity])
            lines.append(f"let {quantity}_{index} = abs({terms})")
        lines.append("print " + " ".join(f"{quantity}_{index}" for quantity in COMPARED))
    return "\n".join(lines + [".endc", ".end", ""])


def fresh(kit, device, corner, points, folder):
    job = lut.Job(kit, device, corner, None, Path(folder))
    expect = [f"{quantity}_{index}" for index in range(len(points)) for quantity in COMPARED]
    figures = run(deck(job, points), folder, kit, name="op.sp", expect=expect)
    return [{quantity: figures[f"{quantity}_{index}"] for quantity in COMPARED} for index in range(len(points))]


# COMPARISON
def compare(table, points, references):
    if len(points) != len(references):
        raise LutError(f"{len(points)} points but {len(references)} operating points")
    rows = []
    for point, reference in zip(points, references):
        if not all(math.isfinite(reference[name]) and reference[name] > 0 for name in COMPARED):
            raise LutError(f"the operating point at {point} has no positive id, gm and gds")
        looked = {name: table.at(name, point["length"], point["vds"], point["vsb"], point["temp"], vgs=point["vgs"])
                  for name in COMPARED}
        errors = {name: abs(looked[name] / reference[name] - 1) for name in COMPARED}
        rows.append({"point": point, "table": looked, "op": reference, "errors": errors,
                     "region": region(reference["gm"] / reference["id"])})
    return rows


def worst(rows):
    """The largest error of each quantity in each region, with its row; a region without points has none."""
    found = {}
    for row in rows:
        for name, error in row["errors"].items():
            key = (name, row["region"])
            if not math.isfinite(error):
                raise LutError(f"{name} error at {row['point']} is not finite")
            if key not in found or error > found[key][0]:
                found[key] = (error, row)
    return found


def misses(found, limit=LIMIT):
    return sorted(key for key, (error, _) in found.items() if error > limit)


def report(found, rows, title, refused=()):
    counts = {name: sum(row["region"] == name for row in rows) for name, _, _ in REGIONS}
    lines = [title, "", "| Region | gm/ID (1/V) | Points | id | gm | gds |", "| --- | --- | --- | --- | --- | --- |"]
    for name, low, high in REGIONS:
        band = f"> {low:g}" if high == math.inf else (f"< {high:g}" if low == 0 else f"{low:g} to {high:g}")
        cells = [f"{100 * found[(quantity, name)][0]:.2f} %" if (quantity, name) in found else "none"
                 for quantity in COMPARED]
        lines.append(f"| {name} | {band} | {counts[name]} | " + " | ".join(cells) + " |")
    if refused:
        lines += ["", f"refused: {len(refused)} of {len(refused) + len(rows)} points, the first with: {refused[0][1]}"]
    return "\n".join(lines) + "\n"


def check(kit, device, corner, count, seed, tables, work, linear=False, between=False):
    """Rows and worst errors of the points that the table answers, and (point, refusal) of those it refuses."""
    from .gmid import load
    table = load(kit.name, device, corner, tables, linear)
    if table.meta.get("kit") != kit.name or table.meta.get("device") != device:
        raise LutError(f"table {tables}/{kit.name}/{device}/{corner}.npz holds {table.meta.get('kit')} "
                       f"{table.meta.get('device')}")
    points = draw(table, count, seed, between)
    held = [point for point in points if table.holds(point["temp"])]
    refused = [(point, str(table.refusal(point["temp"]))) for point in points if not table.holds(point["temp"])]
    rows = []
    if held:
        rows = compare(table, held, fresh(kit, device, corner, held, Path(work) / kit.name / device / corner))
    return rows, worst(rows), refused


def main(argv=None):
    import argparse
    import shlex
    import sys
    from .files import OutputError, writable
    from .kits import Kit, KitError
    from .spice import SimulationError
    parser = argparse.ArgumentParser(prog="python3 -m empsize.lutcheck",
                                     description="lookups between grid points against fresh operating points")
    parser.add_argument("--kit", required=True, help="process kit: sky130A or ihp-sg13g2")
    parser.add_argument("--dev", required=True, help="device, e.g. nfet_01v8 or sg13_lv_pmos")
    parser.add_argument("--corner", default="tt", help="process corner (default: tt)")
    parser.add_argument("--points", type=int, default=200, help="random points inside the grid (default: 200)")
    parser.add_argument("--seed", type=int, default=11, help="seed of the draw (default: 11)")
    parser.add_argument("--tables", default="build/lut", help="folder of the tables (default: build/lut)")
    parser.add_argument("--work", default="build/check", help="folder of the ngspice runs (default: build/check)")
    parser.add_argument("--out", help="also write the table of worst errors to this file")
    parser.add_argument("--linear", action="store_true", help="the plain linear lookup of earlier versions")
    parser.add_argument("--between", action="store_true", help="draw every temperature strictly between two "
                        "built ones")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "empsize.lutcheck", *(sys.argv[1:] if argv is None else argv)])
    try:
        kit = Kit(arguments.kit)
        writable(arguments.work)
        if arguments.out:
            writable(Path(arguments.out).parent)
        rows, found, refused = check(kit, arguments.dev, arguments.corner, arguments.points, arguments.seed,
                                     arguments.tables, arguments.work, arguments.linear, arguments.between)
    except (KitError, LutError, OutputError, SimulationError) as error:
        print(f"empsize.lutcheck: {error}", file=sys.stderr)
        return 2
    text = report(found, rows, f"Written by {command}", refused)
    print(text, end="")
    if arguments.out:
        Path(arguments.out).write_text(text)
    missed = misses(found)
    for quantity, name in missed:
        error, row = found[(quantity, name)]
        print(f"miss: {quantity} in {name} inversion is {100 * error:.2f} % off at {row['point']}, "
              f"over {100 * LIMIT:g} %")
    return 1 if missed else 0


if __name__ == "__main__":
    raise SystemExit(main())
