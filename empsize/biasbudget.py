import argparse
import itertools
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .blocks.cgmbias import ConstantGmBias
from .cell import SizeError
from .kits import Kit, KitError
from .netlist import subckt
from .matching import inject_gate, scaled, table_device
from .matching import sample_folders as matching_samples
from .offset import rst_table
from .pelgrom import MAX_JOBS, PelgromError, pair_sigma, read_table
from .spice import SimulationError, model_header, run
from .spread import TrimError, gm_spread
from .trim import STEP as REPLICA_STEP, bias_deck, read_spreads, replica_current

# Devices whose VT moves the replica gm. The cascode generator only loads NBIAS and PBIAS, so it is run to show
# that it stays out of the budget. XR is the replica of the bench, one copy of M1.
PAIRS = (("core", ("M1", "M2")), ("mirror", ("M3", "M4")), ("ncas", ("MC1", "MC2")), ("pcas", ("MC3", "MC4")),
         ("replica", ("XR",)))
RESIZABLE = {"core": "core", "mirror": "mirror", "ncas": None, "pcas": None, "replica": None}
FOLLOWS = {"replica": "core"}       # the replica is drawn as M1 wherever the core is scaled
REPLICA_LINE = re.compile(r"^(XR\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+)\s.*$", re.M | re.I)
STEP = 1e-3                 # V, gate injection
BITS = 3
LIMIT = 5.0                 # %, aim for the worst of the samples
SAMPLES = 30
SETS = 2000                 # draws of SAMPLES each for the expected worst
SEED = 19
REPRODUCED = 1e-4           # a sample run again must give signoff's figure
GRIDS = {"core": (1.0, 1.25, 1.5, 2.0), "mirror": (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0)}  # scales of W and L
CORNERS = ("tt", "ss", "ff", "ss_rlow", "ff_rhigh", "ss_rlow_lv")


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    nf: int


# CELL
def core_devices(bias):
    """W, L and nf of every device of PAIRS, from the design point and the bench's replica."""
    cell = {item.name: Device(item.name, item.kind, item.w, item.l, item.nf) for item in bias.cell().devices}
    missing = [name for _, names in PAIRS for name in names if name not in cell and name != "XR"]
    if missing:
        raise BudgetError(f"the cell has no device {', '.join(missing)}")
    core = cell["M1"]
    cell["XR"] = Device("XR", core.kind, core.w, core.l, core.nf)
    return {name: cell[name] for _, names in PAIRS for name in names}


def device_sigmas(kit, fits, devices):
    """VT sigma of each device alone (mV), the pair sigma of two such devices over sqrt 2."""
    return {name: pair_sigma(fits, table_device(kit, device.kind), device.w, device.l)[0] / math.sqrt(2)
            for name, device in devices.items()}


def resized(bias, scales):
    for role, factor in scales.items():
        if factor != 1.0:
            bias = scaled_design(bias, RESIZABLE[role], factor)
    return bias


def scaled_design(bias, role, factor):
    return replace(bias, mos={**bias.mos, role: scaled(bias.mos[role], factor, bias.kit.grid)})


# DECKS
def injected(deck, device, volts):
    """The assembled bias deck with a source of volts in series with the gate of one device; the replica XR sits
    in the bench, outside the cell."""
    outside = device == "XR"
    found = inject_gate(deck, device if outside else f"X{device}", device, volts, cell=None if outside else "cgmbias")
    if found is None:
        raise BudgetError(f"the bias deck has no device {device}")
    return found


def with_replica(deck, mos):
    """The deck with its replica drawn as one M1 of the design; a replica that is not M1 reads another gm."""
    text, count = REPLICA_LINE.subn(lambda match: f"{match[1]} W={mos.w:g} L={mos.l:g} nf={mos.nf}", deck)
    if count != 1:
        raise BudgetError(f"the bias deck has {count} replica lines XR, not one")
    return text


def gm_curves(folder, vdd, bits=BITS):
    """Replica gm (S) of every code at every temperature of the sweep, as the post script reads it."""
    table = []
    for code in range(2 ** bits):
        plus = replica_current(folder, "plus", code, vdd)
        minus = replica_current(folder, "minus", code, vdd)
        table.append([(high - low) / (2 * REPLICA_STEP) for high, low in zip(plus, minus)])
    return np.array(table)


def bias_run(kit, design, folder, corner="tt", device=None, volts=0.0):
    vdd = kit.corner(corner).vdd
    deck = with_replica(bias_deck(model_header(kit, corner), subckt(design.cell(), kit), vdd), design.mos["core"])
    if device:
        deck = injected(deck, device, volts)
    run(deck, folder, kit, name="bias.sp")
    return gm_curves(folder, vdd)


# BUDGET
def row_figure(curves):
    """The figure of the row: the least spread over the codes (%), and its code."""
    spreads = gm_spread(np.asarray(curves))
    code = int(np.argmin(spreads))
    return float(spreads[code]), code


def sensitivities(nominal, plus, minus, step=STEP):
    """Per device: d gm / d VT (S/V) of every code and temperature, and d spread / d VT (%/mV) at the nominal
    code. A VT raised by d acts as the gate lowered by d."""
    _, code = row_figure(nominal)
    found = {}
    for name in plus:
        slope = -(plus[name] - minus[name]) / (2 * step)
        change = -(gm_spread(plus[name][code]) - gm_spread(minus[name][code])) / (2 * step * 1e3)
        if not (np.all(np.isfinite(slope)) and math.isfinite(change)):
            raise BudgetError(f"{name}: the sensitivity is not finite")
        found[name] = (slope, change)
    return found


def shares(slopes, sigmas, pairs=PAIRS):
    """sigma of the spread (points of %) from each pair, d spread / d VT times the device's VT sigma."""
    found = {}
    for role, names in pairs:
        missing = [name for name in names if name not in slopes or name not in sigmas]
        if missing:
            raise BudgetError(f"no sensitivity or sigma of {', '.join(missing)}")
        terms = [slopes[name] * sigmas[name] for name in names]
        if not all(math.isfinite(term) for term in terms) or any(sigmas[name] < 0 for name in names):
            raise BudgetError(f"{role}: a sensitivity or sigma is not a finite number")
        found[role] = math.sqrt(sum(term ** 2 for term in terms))
    return found


def total(found):
    return math.sqrt(sum(value ** 2 for value in found.values()))


def largest(found):
    if not found:
        raise BudgetError("no shares to compare")
    return max(found, key=lambda role: (found[role], role))


def draw(nominal, slopes, sigmas, samples=SAMPLES, sets=SETS, seed=SEED):
    """Row figures of the linear model: gm of every code and temperature moved by each device's slope times a
    Gaussian VT shift, the least spread over the codes. Returns an array of sets by samples."""
    names = sorted(slopes)
    generator = np.random.default_rng(seed)
    shifts = generator.standard_normal((sets, samples, len(names))) * np.array([sigmas[name] for name in names]) * 1e-3
    stack = np.stack([slopes[name] for name in names])          # devices, codes, temperatures
    curves = np.asarray(nominal)[None, None] + np.einsum("abd,dct->abct", shifts, stack)
    if np.any(curves <= 0):
        raise BudgetError("a drawn sample turns the core off; the linear model does not hold")
    return np.min(gm_spread(curves), axis=-1)


def expected_worst(figures):
    return float(np.median(np.max(figures, axis=-1)))


def scaled_sigmas(sigmas, scales):
    """VT sigmas with W and L of each pair in scales multiplied by its factor, the replica following the core."""
    scales = {**{role: scales[leader] for role, leader in FOLLOWS.items() if leader in scales}, **scales}
    factor = {name: scales.get(role, 1.0) for role, names in PAIRS for name in names}
    return {name: sigma / factor.get(name, 1.0) for name, sigma in sigmas.items()}


def candidates(areas, grids=GRIDS):
    """Every combination of the scales of GRIDS, least added gate area first."""
    found = [dict(zip(grids, values)) for values in itertools.product(*grids.values())]
    return sorted(found, key=lambda scales: (sum(areas[role] * scales[role] ** 2 for role in scales),
                                             tuple(scales.values())))


def smallest_scale(nominal_of, slopes, sigmas, choices, limit=LIMIT):
    """The first scales of choices whose expected worst meets limit, or None. The nominal curves are those of the
    scaled design, because the drift moves with the sizes, and the slopes stay those of the committed design.
    Also returns (scales, nominal figure, expected worst) of every choice tried."""
    tried = []
    for scales in choices:
        nominal = nominal_of(scales)
        worst = expected_worst(draw(nominal, slopes, scaled_sigmas(sigmas, scales)))
        tried.append((scales, row_figure(nominal)[0], worst))
        if worst <= limit:
            return scales, tried
    return None, tried


# SIGNOFF SAMPLES
def sample_folders(runs):
    folders = matching_samples(runs)
    if not folders:
        raise BudgetError(f"{runs}: no tt_sample_* folders of a signoff bias run")
    return folders


def sample_figures(runs):
    """The row figure of every sample of a signoff run, from the spread file that its post script wrote."""
    try:
        return np.array([min(read_spreads(folder / "spreads.txt", BITS).values()) for folder in sample_folders(runs)])
    except TrimError as error:
        raise BudgetError(str(error)) from None


def rerun_samples(kit, runs, design, work, jobs):
    """Each signoff sample run again with another cell. ngspice draws the same normalised shifts in deck order,
    so only the sizes move the samples."""
    vdd = kit.corner("tt").vdd

    def one(source):
        folder = Path(work) / source.name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        deck = with_replica((source / "run.sp").read_text(), design.mos["core"])
        if ".include cells.spice" not in deck:
            raise BudgetError(f"{source}/run.sp: no include of cells.spice")
        (folder / "cells.spice").write_text(subckt(design.cell(), kit))
        run(deck, folder, kit, name="run.sp")
        return row_figure(gm_curves(folder, vdd))[0]

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        return np.array(list(pool.map(one, sample_folders(runs))))


def summary(values):
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BudgetError("a summary needs two finite figures or more")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)), "worst": float(values.max()),
            "count": int(values.size)}


# COMMAND
def measure(kit, bias, work, jobs):
    names = [name for _, group in PAIRS for name in group]
    tasks = [(None, 0.0)] + [(name, sign * STEP) for name in names for sign in (1, -1)]

    def one(task):
        name, volts = task
        label = "nominal" if name is None else f"{name}_{'plus' if volts > 0 else 'minus'}"
        return bias_run(kit, bias, Path(work) / "sensitivity" / label, device=name, volts=volts)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        found = dict(zip(tasks, pool.map(one, tasks)))
    nominal = found[(None, 0.0)]
    plus = {name: found[(name, STEP)] for name in names}
    minus = {name: found[(name, -STEP)] for name in names}
    return nominal, sensitivities(nominal, plus, minus)


def corners_and_headroom(kit, designs, work, jobs):
    """Row figure at every corner (27 degC trim, -55 to 125 degC) and the least VDS - VDSAT of the core."""
    from .study import HEADROOM_POINTS, headroom_deck
    tasks = [(label, corner) for label in designs for corner in CORNERS]

    def one(task):
        label, corner = task
        folder = Path(work) / "corners" / f"{folder_name(label)}_{corner}"
        return row_figure(bias_run(kit, designs[label], folder, corner))

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        rows = dict(zip(tasks, pool.map(one, tasks)))
    rooms = {}
    for label, design in designs.items():
        least = None
        for corner, temperature in HEADROOM_POINTS:
            figures = run(headroom_deck(kit, design, corner, temperature), Path(work) / "headroom" /
                          f"{folder_name(label)}_{corner}_{temperature}", kit, name="headroom.sp",
                          expect=[f"{quantity}_{name.lower()}" for name in ("M1", "M2", "M3", "M4")
                                  for quantity in ("vds", "vdsat")])
            for name in ("M1", "M2", "M3", "M4"):
                margin = figures[f"vds_{name.lower()}"] - figures[f"vdsat_{name.lower()}"]
                if least is None or margin < least[0]:
                    least = (margin, name, corner, temperature)
        rooms[label] = least
    return rows, rooms


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.biasbudget")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--runs", help="the bias folder of a signoff mismatch run at tt (spec/bias)")
    parser.add_argument("--work", default="build/bias-budget")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--rst", help="write the tables as reStructuredText")
    parser.add_argument("--also", type=scales_of, action="append", default=[],
                        help="scales of core and mirror W and L to run as well, as CORExMIRROR (2x4)")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit(arguments.kit)
        fits = read_table(kit.name)
        bias = ConstantGmBias.from_design(kit)
        lines = report(kit, bias, fits, arguments)
    except (BudgetError, PelgromError, KitError, SimulationError, SizeError, TrimError) as error:
        print(f"biasbudget: {error}", file=sys.stderr)
        return 1
    if arguments.rst:
        command = " ".join(["python3 -m empsize.biasbudget", *(sys.argv[1:] if argv is None else argv)])
        Path(arguments.rst).write_text(f".. generated by {command}\n\n" + "\n".join(lines))
        print(arguments.rst)
    return 0


def report(kit, bias, fits, arguments):
    devices = core_devices(bias)
    sigmas = device_sigmas(kit, fits, devices)
    nominal, found = measure(kit, bias, arguments.work, arguments.jobs)
    figure, code = row_figure(nominal)
    spread_slopes = {name: change for name, (_, change) in found.items()}
    gm_slopes = {name: slope for name, (slope, _) in found.items()}
    parts = shares(spread_slopes, sigmas)
    whole = total(parts)
    print(f"nominal spread {figure:.3f} % at code {code}")
    for role, names in PAIRS:
        print(f"{role:8s} {' '.join(f'{spread_slopes[name]:+.3f}' for name in names):16s} %/mV  "
              f"{parts[role]:.3f} points  {100 * parts[role] ** 2 / whole ** 2:5.1f} %")
    print(f"total    {whole:.3f} points; largest {largest(parts)}")
    spread_model = draw(nominal, gm_slopes, sigmas)
    model = summary(spread_model.ravel())
    worst = expected_worst(spread_model)
    print(f"linear model: mean {model['mean']:.2f} %, sigma {model['sigma']:.2f} %, expected worst of {SAMPLES} "
          f"{worst:.2f} %")
    samples = None
    reruns = {}
    if arguments.runs:
        recorded = sample_figures(arguments.runs)
        again = rerun_samples(kit, arguments.runs, bias, Path(arguments.work) / "again",
                              arguments.jobs)
        if not np.allclose(again, recorded, rtol=REPRODUCED, atol=0):
            raise BudgetError(f"the samples run again give {np.max(np.abs(again / recorded - 1)):.2g} off signoff's "
                              "figures")
        samples = summary(recorded)
        print(f"signoff samples: mean {samples['mean']:.2f} %, sigma {samples['sigma']:.2f} %, "
              f"worst {samples['worst']:.2f} %")
    cache = {}

    def nominal_of(scales):
        key = tuple(sorted(scales.items()))
        if key not in cache:
            label = "_".join(f"{role}{factor:g}" for role, factor in key)
            cache[key] = nominal if all(factor == 1.0 for _, factor in key) else \
                bias_run(kit, resized(bias, scales), Path(arguments.work) / "scaled" / label)
        return cache[key]

    areas = {role: sum(devices[name].w * devices[name].l for name in names)
             for role, names in PAIRS if role in GRIDS}
    # The fixed seed's worst sits above the model's median worst; the target takes the same ratio.
    target = LIMIT * min(1.0, worst / samples["worst"]) if samples else LIMIT
    print(f"target of the expected worst {target:.2f} %")
    chosen, tried = smallest_scale(nominal_of, gm_slopes, sigmas, candidates(areas), target)
    for scales, figure_scaled, expected in tried:
        print(f"{scale_text(scales)}: nominal {figure_scaled:.2f} %, expected worst {expected:.2f} %")
    designs = {"committed": bias}
    if chosen:
        designs[f"suggested ({scale_text(chosen)})"] = resized(bias, chosen)
    for scales in arguments.also:
        designs[scale_text(scales)] = resized(bias, scales)
    if arguments.runs:
        for label, design in list(designs.items())[1:]:
            folder = Path(arguments.work) / "rerun" / folder_name(label)
            reruns[label] = summary(rerun_samples(kit, arguments.runs, design, folder, arguments.jobs))
            found = reruns[label]
            print(f"signoff samples, {label}: mean {found['mean']:.2f} %, sigma {found['sigma']:.2f} %, "
                  f"worst {found['worst']:.2f} %")
    rows, rooms = corners_and_headroom(kit, designs, Path(arguments.work), arguments.jobs)
    for (label, corner), (value, best) in rows.items():
        print(f"{label:9s} {corner:10s} {value:.3f} % at code {best}")
    for label, (margin, name, corner, temperature) in rooms.items():
        print(f"{label:9s} least VDS - VDSAT {margin * 1e3:.0f} mV ({name} at {corner}, {temperature} C)")
    return rst_text(devices, sigmas, spread_slopes, parts, model, worst, samples, tried, target, designs, reruns,
                    rows, rooms, figure, code)


def folder_name(label):
    return re.sub(r"\W+", "_", label).strip("_")


def scales_of(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)x(\d+(?:\.\d+)?)", text.strip())
    if not match or not all(1.0 <= float(value) <= 10.0 for value in match.groups()):
        raise argparse.ArgumentTypeError(f"'{text}' is not CORExMIRROR with scales from 1 to 10")
    return {"core": float(match[1]), "mirror": float(match[2])}


def scale_text(scales):
    return ", ".join(f"{role} x{factor:g}" for role, factor in scales.items())


def rst_text(devices, sigmas, slopes, parts, model, worst, samples, tried, target, designs, reruns, rows, rooms,
             figure, code):
    whole = total(parts)
    lines = [f"Nominal spread of the schematic at tt {figure:.2f} % (code {code}).", ""]
    table = []
    for role, names in PAIRS:
        for index, name in enumerate(names):
            device = devices[name]
            table.append([role if index == 0 else "", name, f"{device.w:g}/{device.l:g}", str(device.nf),
                          f"{sigmas[name]:.3f}", f"{slopes[name]:+.3f}" if abs(slopes[name]) >= 5e-4 else "0",
                          f"{parts[role]:.3f}" if index == 0 else "",
                          f"{100 * parts[role] ** 2 / whole ** 2:.1f}" if index == 0 else ""])
    table.append(["total", "", "", "", "", "", f"{whole:.3f}", "100"])
    lines += rst_table("Spread sigma of each pair at tt, schematic",
                       ["Pair", "Device", "W/L (um)", "nf", "VT sigma (mV)", "d spread / d VT (%/mV)",
                        "spread sigma (points)", "share of variance (%)"], table)
    compare = [["linear model", f"{model['mean']:.2f}", f"{model['sigma']:.2f}", f"{worst:.2f}"]]
    if samples:
        compare.append([f"signoff, {samples['count']} samples", f"{samples['mean']:.2f}", f"{samples['sigma']:.2f}",
                        f"{samples['worst']:.2f}"])
    for label, rerun in reruns.items():
        compare.append([f"the same samples, {label}", f"{rerun['mean']:.2f}", f"{rerun['sigma']:.2f}",
                        f"{rerun['worst']:.2f}"])
    lines += rst_table("Row figure over the mismatch samples at tt, schematic",
                       ["Source", "mean (%)", "sigma (%)", f"worst of {SAMPLES} (%)"], compare)
    scale_rows = [[*(f"{scales[role]:g}" for role in GRIDS), f"{nominal:.2f}", f"{expected:.2f}"]
                  for scales, nominal, expected in tried]
    lines += rst_table(f"Scales of W and L, least area first, tried until the expected worst meets {target:.2f} %",
                       [*(f"{role} scale" for role in GRIDS), "nominal spread (%)",
                        f"expected worst of {SAMPLES} (%)"], scale_rows)
    size_rows = []
    for label, design in designs.items():
        size_rows.append([label, *(f"{design.mos[role].w:g}/{design.mos[role].l:g}" for role in ("core", "mirror")),
                          *(f"{rows[(label, corner)][0]:.2f} ({rows[(label, corner)][1]})" for corner in CORNERS),
                          f"{rooms[label][0] * 1e3:.0f} ({rooms[label][1]}, {rooms[label][2]}, {rooms[label][3]} C)"])
    lines += rst_table("Corner spreads (code chosen) and least headroom of M1 to M4, schematic",
                       ["Design", "M1 W/L (um)", "M3 W/L (um)", *CORNERS, "least VDS - VDSAT (mV)"], size_rows)
    return [line.rstrip() for line in lines]


if __name__ == "__main__":
    sys.exit(main())
