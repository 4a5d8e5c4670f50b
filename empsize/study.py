import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .blocks import generate
from .cell import SizeError
from .constgm import ConstGmError
from .kits import Kit, KitError
from .spice import SimulationError
from .trim import TrimError


def core_drift(kit, width, length, folder, k=4, rb=10e3, corner="tt"):
    """gm of a replica of M1 over temperature, with an ideal zero-TC Rb in the core; -55, 25 and 125 C in uS."""
    import dataclasses
    from .blocks.cgmbias import ConstantGmBias, Mos
    from .trim import gm_spread, run_core
    bias = ConstantGmBias.from_design(kit)
    bias = dataclasses.replace(bias, k=k, mos={**bias.mos, "core": Mos(width, length, 1)})
    temperatures, (core,) = run_core(kit, bias, corner, [f"RB0 rs0 rb0 {rb}"], folder)
    gm = dict(zip(np.round(temperatures).astype(int).tolist(), core["gm"]))
    return {"gm_cold": gm[-55] * 1e6, "gm_room": gm[25] * 1e6, "gm_hot": gm[125] * 1e6,
            "drift_pct": (gm[125] - gm[-55]) / gm[25] * 100, "spread_pct": gm_spread(core["gm"])}


def first_sizing(kit, folder, gm_target=100e-6, k=4):
    """Rb from thesis equation 2.6 for a target gm, then corrected by one run of the core with that Rb."""
    rb = 2 * (1 - 1 / k ** 0.5) / gm_target
    cell = generate("cgmbias", kit)[0]
    core = next(item for item in cell.devices if item.name == "M1")
    figures = core_drift(kit, core.w, core.l, folder, k=k, rb=rb)
    corrected = rb * figures["gm_room"] * 1e-6 / gm_target
    return rb, figures["gm_room"] * 1e-6, corrected


def resistor_tc(kit, kind, width, length, folder, corner="tt"):
    """One unit swept over temperature at 10 mV: resistance at -55, 25 and 125 C and the mean TC over 25 C."""
    from .resistors import Unit, sweep
    (item,), _ = sweep(kit, corner, [Unit(kind, kind, width, length)], folder)
    ohms = dict(zip(np.round(item.temperatures).astype(int).tolist(), item.ohms))
    return {"cold": ohms[-55], "room": ohms[25], "hot": ohms[125],
            "tc_ppm": (ohms[125] - ohms[-55]) / (180 * ohms[25]) * 1e6}


RESISTOR_WIDTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
RESISTOR_SQUARES = (2.0, 8.0)       # of the second material and of the first, as in the string


def resistor_corners(kit, folder, widths=RESISTOR_WIDTHS, corners=("ss", "ff")):
    """How far each of the trim's two materials moves at 27 C from the typical corner to each corner, for units of
    several widths: {width: {corner: (first, second)}} as fractions."""
    from .resistors import Unit, sweep
    from .trim import materials
    first, second = materials(kit)
    units = [Unit(f"{kind} {width:g}", kind, width, width * squares)
             for width in widths for kind, squares in ((second, RESISTOR_SQUARES[0]), (first, RESISTOR_SQUARES[1]))]
    rooms = {}
    for corner in ("tt", *corners):
        found, _ = sweep(kit, corner, units, Path(folder) / corner)
        rooms[corner] = {item.unit.name: item.room for item in found}
    return {width: {corner: tuple(rooms[corner][f"{kind} {width:g}"] / rooms["tt"][f"{kind} {width:g}"] - 1
                                  for kind in (first, second)) for corner in corners} for width in widths}


def bias_points(kit, folder, code=7, temperatures=(-55, 27, 125), jobs=None):
    """Output voltages of the schematic at each corner and temperature, one ngspice process a corner."""
    from .blocks.cgmbias import ConstantGmBias
    from .sizing import bias_levels
    levels = bias_levels(kit, ConstantGmBias.from_design(kit), list(kit.corners), list(temperatures), code, folder,
                         jobs)
    return [(corner, temperature, levels[(corner.name, temperature)])
            for corner in kit.corners.values() for temperature in temperatures]


# HEADROOM
HEADROOM_POINTS = (("ss_rlow_lv", 125), ("ff_rhigh", -55), ("ss", -55))
HEADROOM_DEVICES = ("M1", "M2", "M3", "M4", "MC1", "MC2", "MC3", "MC4")


def headroom_deck(kit, bias, corner, temperature, code=7):
    from .netlist import subckt
    from .nodeset import bias_start
    from .spice import model_header
    supply = kit.corner(corner).vdd
    trims = " ".join("VDD" if code >> bit & 1 else "0" for bit in range(3))
    cell = bias.cell()
    kinds = {item.name: item.kind for item in cell.devices}
    start = " ".join(f"v({name})={value:g}" for name, value in bias_start(supply, kit).items())
    lines = [f"cgmbias headroom at {corner}, {temperature} C", model_header(kit, corner).strip(), subckt(cell, kit),
             f"Vdd VDD 0 {supply}", f"Xdut VDD 0 {trims} NBIAS PBIAS NCAS PCAS cgmbias", f".nodeset {start}",
             f".temp {temperature}", ".options nodedamping", ".control", "set num_threads=1", "op"]
    for name in HEADROOM_DEVICES:
        path = f"xdut.x{name.lower()}"
        vds, vdsat = kit.probe(path, kinds[name], "vds"), kit.probe(path, kinds[name], "vdsat")
        lines += [f"let vds_{name} = abs({vds})", f"let vdsat_{name} = abs({vdsat})",
                  f"print vds_{name} vdsat_{name}"]
    lines += ["let level_nbias = v(NBIAS)", "let level_pbias = v(PBIAS)", "let level_ncas = v(NCAS)",
              "let level_pcas = v(PCAS)", "let level_rs = v(xdut.RS)",
              "print level_nbias level_pbias level_ncas level_pcas level_rs", ".endc", ".end", ""]
    return "\n".join(lines)


def headroom(kit, folder, points=HEADROOM_POINTS, code=7, jobs=2):
    """VDS, VDSAT and their difference of every core and cascode-generator device, one .op a point."""
    from .blocks.cgmbias import ConstantGmBias
    from .spice import run
    bias = ConstantGmBias.from_design(kit)
    expect = [f"{quantity}_{name.lower()}" for name in HEADROOM_DEVICES for quantity in ("vds", "vdsat")]

    def one(point):
        corner, temperature = point
        figures = run(headroom_deck(kit, bias, corner, temperature, code), Path(folder) / f"{corner}_{temperature}",
                      kit, name="headroom.sp", expect=expect + ["level_nbias"])
        return {name: (figures[f"vds_{name.lower()}"], figures[f"vdsat_{name.lower()}"]) for name in HEADROOM_DEVICES}, \
            {name: figures[f"level_{name}"] for name in ("nbias", "pbias", "ncas", "pcas", "rs")}

    with ThreadPoolExecutor(jobs) as pool:
        return list(zip(points, pool.map(one, points)))


def headroom_misses(results, limit=None):
    """(margin, device, corner, temperature) of every device under the limit of design review T3."""
    from .margins import LIMIT
    limit = LIMIT if limit is None else limit
    return sorted((vds - vdsat, name, *point) for point, (devices, _) in results
                  for name, (vds, vdsat) in devices.items() if vds - vdsat < limit)


# CONSTANT-GM STUDY
STUDY_TEMPERATURES = list(range(-55, 126, 20))


def code_string(kit, bias, kinds, code, index, bits):
    """Rb of one code as the units that stay in the string, from rs<index> to rb<index>; the shorted units and the
    switches are left out."""
    from .netlist import sizes
    from .trim import fixed_second, string_units
    units, fixed_count = string_units(bias, kinds)
    fixed, first, second = units[:3]
    parts = ([second] * (fixed_second(bias, kinds) + code) + [first] * (2 ** bits - 1 - code)
             + [fixed] * fixed_count)
    nodes = [f"rs{index}"] + [f"s{index}_{number}" for number in range(len(parts) - 1)] + [f"rb{index}"]
    return "\n".join(f"XS{index}_{number} {nodes[number]} {nodes[number + 1]} 0 {kit.model(part.kind, part.width)} "
                     f"{sizes(kit, part.kind, part.width, part.length)}" for number, part in enumerate(parts))


def study_corner(kit, bias, kinds, name, folder, bits, typical=None):
    """The trim's prediction, the core at every code with the kit's resistors, and the MOS parameters. The string is
    placed from the units at the typical corner (sweeps, Rb) as the trim places it, and each unit keeps its own value
    at this corner."""
    from . import constgm
    from .placement import judge, predicted_gm
    from .trim import choose_code, drawn_placement, fixed_second, gm_spread, measure_corner, run_core
    folder = Path(folder)
    corner, sweeps, rb, _ = measure_corner(kit, bias, name, kinds, folder / "trim")
    base, base_rb = typical or (sweeps, rb)
    corner.scale = tuple(item.room / start.room for item, start in zip(sweeps[:3], base[:3]))
    drawn = drawn_placement(base, base_rb, bits, fixed_second(bias, kinds))
    predicted = judge(drawn, corner)
    curves = {tcs: [predicted_gm(corner, drawn.ratio(corner, drawn.share(code), tcs)) for code in range(2 ** bits)]
              for tcs in ("simulated", "card")}
    strings = [code_string(kit, bias, kinds, code, code, bits) for code in range(2 ** bits)]
    temperatures, cores = run_core(kit, bias, name, strings, folder / "codes")
    spreads = {code: gm_spread(core["gm"]) for code, core in enumerate(cores)}
    code = choose_code(spreads)
    parameters = constgm.extract(kit, name, STUDY_TEMPERATURES, folder / "parameters",
                                 width=bias.mos["core"].w, length=bias.mos["core"].l)
    return {"corner": name, "predicted": predicted, "curves": curves, "temperatures": temperatures, "cores": cores,
            "spreads": spreads, "code": code, "parameters": parameters}


def equations(bias, core, parameters, temperatures):
    """Equations 2.6 and 2.11 (gm) and 2.5 and 2.10 (Ib) at each study temperature against the core."""
    from . import constgm
    device = bias.mos["core"]
    w1, l1, w2, l2 = device.w, device.l, device.w * bias.k, device.l
    rows = []
    for temperature in STUDY_TEMPERATURES:
        index = int(np.argmin(np.abs(np.asarray(temperatures) - temperature)))
        if abs(temperatures[index] - temperature) > 1e-6:
            raise SimulationError(f"the core sweep has no point at {temperature} C")
        values = parameters[temperature]
        rb = core["rs"][index] / core["ir"][index]
        rows.append({"temperature": temperature, "rb": rb, "vsb": core["rs"][index], "gm": core["gm"][index],
                     "ib": core["ir"][index], "un_cox": values.un_cox, "vt0": values.vt0, "gamma": values.gamma,
                     "phi2f": values.phi2f, "residual_mv": values.residual_mv,
                     "gm26": constgm.gm_eq26(rb, w1, l1, w1, l1, w2, l2),
                     "gm211": constgm.gm_eq211(rb, values.gamma, values.phi2f, w1, l1, w1, l1, w2, l2),
                     "ib25": constgm.ib_eq25(rb, values.un_cox, w1, l1, w2, l2),
                     "ib210": constgm.ib_eq210(rb, values.un_cox, values.gamma, values.phi2f, w1, l1, w2, l2)})
    return rows


# TERMS OF THE GAP
GAP_TEMPERATURES = (-55, 25, 125)
GAP_VARIANTS = {"as drawn": (False, False), "M2 bulk on source": (True, False), "ideal mirror": (False, True),
                "both": (True, True)}


def core_variant(deck, count, body=False, mirror=False):
    """The trim's core deck with the bulk of every M2 on its own source, or every M4 replaced by a CCCS that copies
    the current of M3 exactly, or both."""
    lines, found = [], {"XM2": 0, "XM3": 0, "XM4": 0}
    for line in deck.splitlines():
        words = line.split()
        stem, _, index = (words[0] if words else "").partition("_")
        if stem in found and index.isdigit():
            found[stem] += 1
            if body and stem == "XM2":
                words[4] = words[3]
            elif mirror and stem == "XM3":
                lines.append(f"VS3_{index} {words[3]} vs3_{index} 0")
                words[3] = f"vs3_{index}"
            elif mirror and stem == "XM4":
                words = [f"F4_{index}", words[3], words[1], f"VS3_{index}", "1"]
            line = " ".join(words)
        lines.append(line)
    if any(value != count for value in found.values()):
        raise SimulationError(f"the core deck holds {found} core devices, expected {count} of each")
    return "\n".join(lines)


def gap_corner(kit, bias, kinds, name, folder, bits):
    """gm Rb of M1's replica at the code of least spread, for each variant of the core, and I(M1) / I(M2)."""
    from .resistors import ResistorError, read_table
    from .spice import run
    from .trim import CORE_COLUMNS, check_core, choose_code, core_deck, gm_spread
    corner = kit.corner(name)
    strings = [code_string(kit, bias, kinds, code, code, bits) for code in range(2 ** bits)]
    deck = core_deck(kit, bias, corner, strings)
    variants = {}
    for label, (body, mirror) in GAP_VARIANTS.items():
        path = Path(folder) / label.replace(" ", "_")
        run(core_variant(deck, len(strings), body, mirror), path, kit, name="core.sp")
        try:
            values = read_table(path / "core.txt", len(CORE_COLUMNS) * len(strings))
        except ResistorError as error:
            raise TrimError(str(error)) from None
        width = len(CORE_COLUMNS)
        variants[label] = [check_core(dict(zip(CORE_COLUMNS, values[:, 1 + width * index:1 + width * (index + 1)].T)),
                                      corner.vdd, f"{name}: {label}, core {index}") for index in range(len(strings))]
    temperatures = np.asarray(values[:, 0])
    code = choose_code({index: gm_spread(core["gm"]) for index, core in enumerate(variants["as drawn"])})
    rows = []
    for temperature in GAP_TEMPERATURES:
        index = int(np.argmin(np.abs(temperatures - temperature)))
        if abs(temperatures[index] - temperature) > 1e-6:
            raise SimulationError(f"the core sweep has no point at {temperature} C")
        drawn = variants["as drawn"][code]
        rows.append({"temperature": temperature, "ratio": drawn["ib"][index] / drawn["ir"][index],
                     **{label: cores[code]["gm"][index] * cores[code]["rs"][index] / cores[code]["ir"][index]
                        for label, cores in variants.items()}})
    return {"corner": name, "code": code, "rows": rows}


def gm_gap(kit, folder, jobs=None):
    from .blocks.cgmbias import BITS, ConstantGmBias
    from .trim import materials
    kinds = materials(kit)
    bias = ConstantGmBias.from_design(kit)
    with ThreadPoolExecutor(jobs or 1) as pool:
        return list(pool.map(lambda name: gap_corner(kit, bias, kinds, name, Path(folder) / name, BITS),
                             list(kit.corners)))


def constant_gm(kit, folder, jobs=None, progress=None):
    from concurrent.futures import ThreadPoolExecutor
    from .blocks.cgmbias import BITS, ConstantGmBias
    from .trim import materials
    from .trim import measure_corner
    kinds = materials(kit)
    bias = ConstantGmBias.from_design(kit)
    typical = "tt" if "tt" in kit.corners else list(kit.corners)[0]
    _, sweeps, rb, _ = measure_corner(kit, bias, typical, kinds, Path(folder) / typical / "trim")

    def one(name):
        result = study_corner(kit, bias, kinds, name, Path(folder) / name, BITS, (sweeps, rb))
        result["rows"] = equations(bias, result["cores"][result["code"]], result["parameters"], result["temperatures"])
        if progress:
            progress(f"{name} done")
        return result

    with ThreadPoolExecutor(jobs or min(len(kit.corners), os.cpu_count() or 1)) as pool:
        return bias, list(pool.map(one, list(kit.corners)))


def study_report(results):
    lines = ["Trim prediction against the core with the kit's resistors (gm spread in %, simulated TCs):", "",
             "| corner | chosen code, predicted | chosen code, core | worst difference over the codes (points) |",
             "|---|---|---|---|"]
    for result in results:
        difference = max(abs(result["predicted"].spreads["simulated"][code] - value)
                         for code, value in result["spreads"].items())
        lines.append(f"| {result['corner']} | {result['predicted'].code} | {result['code']} | {difference:.2f} |")
    lines += ["", "MOS parameters of M1 from ngspice:", "",
              "| corner | T (C) | muCox (uA/V2) | VT0 (V) | gamma (V^0.5) | 2phiF (V) | VSB of M2 (mV) |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        for row in result["rows"]:
            lines.append(f"| {result['corner']} | {row['temperature']} | {row['un_cox'] * 1e6:.1f} | {row['vt0']:.3f} | "
                         f"{row['gamma']:.3f} | {row['phi2f']:.3f} | {row['vsb'] * 1e3:.1f} |")
    lines += ["", "Equations against the core at the chosen code:", "",
              "| corner | code | T (C) | Rb (kohm) | gm sim (uS) | gm 2.6 (uS) | gap 2.6 | gm 2.11 (uS) | gap 2.11 | "
              "Ib sim (uA) | Ib 2.5 (uA) | Ib 2.10 (uA) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for row in result["rows"]:
            lines.append(f"| {result['corner']} | {result['code']} | {row['temperature']} | {row['rb'] / 1e3:.3f} | "
                         f"{row['gm'] * 1e6:.2f} | {row['gm26'] * 1e6:.2f} | {(row['gm26'] / row['gm'] - 1) * 100:+.1f} % | "
                         f"{row['gm211'] * 1e6:.2f} | {(row['gm211'] / row['gm'] - 1) * 100:+.1f} % | "
                         f"{row['ib'] * 1e6:.2f} | {row['ib25'] * 1e6:.2f} | {row['ib210'] * 1e6:.2f} |")
    return lines


def simple_table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def study_tables(results, command):
    """The study's tables for doc/constant_gm_study.rst, behind a first line that names the generator."""
    lines = [f".. generated by {command}", ""]
    rows = []
    for result in results:
        for row in result["rows"]:
            rows.append([result["corner"], row["temperature"], f"{row['un_cox'] * 1e6:.1f}", f"{row['vt0']:.3f}",
                         f"{row['gamma']:.3f}", f"{row['phi2f']:.3f}", f"{row['residual_mv']:.2f}",
                         f"{row['rb'] / 1e3:.3f}", f"{row['gm'] * 1e6:.2f}",
                         f"{row['gm26'] * 1e6:.2f}", f"{(row['gm26'] / row['gm'] - 1) * 100:+.1f}",
                         f"{row['gm211'] * 1e6:.2f}", f"{(row['gm211'] / row['gm'] - 1) * 100:+.1f}"])
    lines += simple_table(["corner", "T (C)", "muCox (uA/V2)", "VT0 (V)", "gamma (V^0.5)", "2phiF (V)",
                           "fit rms (mV)", "Rb (kohm)",
                           "gm sim (uS)", "eq. 2.6 (uS)", "gap (%)", "eq. 2.11 (uS)", "gap (%)"], rows)
    lines += ["", ".. table of currents", ""]
    rows = [[result["corner"], row["temperature"], f"{row['vsb'] * 1e3:.1f}", f"{row['ib'] * 1e6:.2f}",
             f"{row['ib25'] * 1e6:.2f}", f"{row['ib210'] * 1e6:.2f}"]
            for result in results if result["corner"] == "tt" for row in result["rows"]]
    lines += simple_table(["corner", "T (C)", "VSB of M2 (mV)", "Ib sim (uA)", "eq. 2.5 (uA)", "eq. 2.10 (uA)"], rows)
    lines += ["", ".. table of codes", ""]
    rows = []
    for result in results:
        predicted = result["predicted"].spreads["simulated"]
        rows.append([result["corner"], " ".join(f"{result['spreads'][code]:.2f}" for code in sorted(result["spreads"])),
                     result["code"], result["predicted"].code,
                     f"{max(abs(predicted[code] - value) for code, value in result['spreads'].items()):.2f}"])
    lines += simple_table(["corner", "gm spread of codes 0 to 7, core (%)", "chosen, core", "chosen, trim",
                           "worst gap to the trim (points)"], rows)
    return lines


def plot_codes(results, path, corner="tt"):
    """gm against temperature for every code at one corner, simulated and predicted with the card TC."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    result = next((item for item in results if item["corner"] == corner), None)
    if result is None:
        raise SimulationError(f"no study results at {corner}")
    temperatures = np.asarray(result["temperatures"])
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(result["cores"])))
    for code, core in enumerate(result["cores"]):
        axes[0].plot(temperatures, core["gm"] * 1e6, color=colours[code], label=f"{code}")
        axes[0].plot(temperatures, result["curves"]["simulated"][code] * 1e6, color=colours[code], linestyle=":")
        axes[1].plot(temperatures, result["curves"]["card"][code] * 1e6, color=colours[code])
    axes[0].set_title(f"{corner}, kit resistors (solid ngspice, dotted predicted)", fontsize=9)
    axes[1].set_title(f"{corner}, card TC restored (predicted)", fontsize=9)
    for axis in axes:
        axis.set_xlabel("temperature (degC)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("replica gm (uS)")
    axes[0].legend(title="code", fontsize=7, title_fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.study")
    parser.add_argument("what", choices=("first-sizing", "core-length", "resistor-tc", "resistor-corners",
                                         "bias-points", "headroom", "constant-gm", "gm-gap"))
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--sizes", default="5/0.5,10/1,20/2,5/1,5/2", help="W/L of M1 in um, for core-length")
    parser.add_argument("--plot", help="PNG of gm against temperature for every code at tt, for constant-gm")
    parser.add_argument("--rst", help="the tables of doc/constant_gm_study.rst, for constant-gm")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default: 4, and for constant-gm one a "
                        "corner up to the number of CPUs)")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit(arguments.kit)
        out = Path(arguments.out) / arguments.what
        if arguments.jobs is not None and arguments.jobs < 1:
            raise SizeError(f"jobs = {arguments.jobs}: at least one ngspice process is needed")
        jobs = arguments.jobs or 4
        if arguments.what == "core-length":
            sizes = [tuple(float(value) for value in size.split("/")) for size in arguments.sizes.split(",")]
            with ThreadPoolExecutor(jobs) as pool:
                results = list(pool.map(lambda size: core_drift(kit, *size, out / f"{size[0]:g}_{size[1]:g}"), sizes))
            print("| M1 W/L (um) | gm -55 C (uS) | gm 25 C (uS) | gm 125 C (uS) | drift (%) | peak to peak (%) |")
            print("|---|---|---|---|---|---|")
            for (width, length), figures in zip(sizes, results):
                print(f"| {width:g}/{length:g} | {figures['gm_cold']:.2f} | {figures['gm_room']:.2f} | {figures['gm_hot']:.2f} "
                      f"| {figures['drift_pct']:+.2f} | {figures['spread_pct']:.2f} |")
        elif arguments.what == "constant-gm":
            _, results = constant_gm(kit, out, jobs=arguments.jobs,
                                     progress=lambda text: print(f"study: {text}", file=sys.stderr))
            print("\n".join(study_report(results)))
            if arguments.plot:
                plot_codes(results, arguments.plot)
            if arguments.rst:
                command = " ".join(["python3 -m empsize.study", *(sys.argv[1:] if argv is None else argv)])
                Path(arguments.rst).write_text("\n".join(study_tables(results, command)) + "\n")
        elif arguments.what == "gm-gap":
            print("gm Rb of M1's replica at the code of least spread (equation 2.6 gives 2 (1 - 1/sqrt(K)), "
                  "1 for K = 4):")
            print("")
            print("| corner | code | T (C) | " + " | ".join(GAP_VARIANTS) + " | I(M1) / I(M2) as drawn |")
            print("|---|---|---|" + "---|" * (len(GAP_VARIANTS) + 1))
            for result in gm_gap(kit, out, jobs=jobs):
                for row in result["rows"]:
                    print(f"| {result['corner']} | {result['code']} | {row['temperature']} | "
                          + " | ".join(f"{row[label]:.3f}" for label in GAP_VARIANTS) + f" | {row['ratio']:.4f} |")
        elif arguments.what == "first-sizing":
            rb, gm, corrected = first_sizing(kit, out)
            print(f"Rb from equation 2.6 for 100 uS, K = 4: {rb / 1e3:.3f} kohm")
            print(f"gm of the core with that ideal Rb at tt and 25 C: {gm * 1e6:.2f} uS")
            print(f"Rb corrected to 100 uS: {corrected / 1e3:.3f} kohm")
        elif arguments.what == "resistor-corners":
            print("Move of each material at 27 C from tt, the second at 2 squares and the first at 8 (%):")
            print("")
            print("| W (um) | corner | first | second | second - first (points) |")
            print("|---|---|---|---|---|")
            for width, moves in resistor_corners(kit, out).items():
                for corner, (first, second) in moves.items():
                    print(f"| {width:g} | {corner} | {first * 100:+.2f} | {second * 100:+.2f} | "
                          f"{(second - first) * 100:+.2f} |")
        elif arguments.what == "headroom":
            results = headroom(kit, out, jobs=jobs)
            print("| device | " + " | ".join(f"{corner}, {temperature} C: VDS / VDSAT / margin (mV)"
                                           for (corner, temperature), _ in results) + " |")
            print("|---|" + "---|" * len(results))
            for name in HEADROOM_DEVICES:
                cells = [f"{devices[name][0] * 1e3:.0f} / {devices[name][1] * 1e3:.0f} / "
                         f"{(devices[name][0] - devices[name][1]) * 1e3:.0f}" for _, (devices, _) in results]
                print(f"| {name} | " + " | ".join(cells) + " |")
            for (corner, temperature), (_, levels) in results:
                print(f"{corner}, {temperature} C: " + ", ".join(f"{name.upper()} {value:.3f} V"
                                                               for name, value in levels.items()))
            least = min((devices[name][0] - devices[name][1], name, point) for point, (devices, _) in results
                        for name in HEADROOM_DEVICES)
            print(f"least margin {least[0] * 1e3:.0f} mV ({least[1]} at {least[2][0]}, {least[2][1]} C)")
            missed = headroom_misses(results)
            if missed:
                print("headroom: FAIL " + ", ".join(f"{name} {margin * 1e3:.0f} mV at {corner}, {temperature} C"
                                                    for margin, name, corner, temperature in missed))
                return 1
        elif arguments.what == "bias-points":
            print("| corner | T (C) | VDD | RS | NBIAS | PBIAS | NCAS | PCAS | NCAS - NBIAS | PBIAS - PCAS | IDD (uA) |")
            print("|---|---|---|---|---|---|---|---|---|---|---|")
            for corner, temperature, figures in bias_points(kit, out, jobs=jobs):
                print(f"| {corner.name} | {temperature} | {corner.vdd:.2f} | {figures['rs']:.3f} | {figures['nbias']:.3f} | {figures['pbias']:.3f} | "
                      f"{figures['ncas']:.3f} | {figures['pcas']:.3f} | {figures['ncas'] - figures['nbias']:+.3f} | "
                      f"{figures['pbias'] - figures['pcas']:+.3f} | {figures['idd'] * 1e6:.2f} |")
        else:
            cell = generate("cgmbias", kit)[0]
            units = {}
            for item in cell.devices:
                if item.kind.startswith("res"):
                    units.setdefault((item.kind, item.w, item.l), item.role)
            print("| resistor | W x L (um) | R -55 C | R 25 C | R 125 C | mean TC (ppm/K) |")
            print("|---|---|---|---|---|---|")
            for index, ((kind, width, length), role) in enumerate(sorted(units.items())):
                figures = resistor_tc(kit, kind, width, length, out / f"unit{index}")
                print(f"| {kit.model(kind, width)} ({role}) | {width:g} x {length:g} | {figures['cold']:.1f} | "
                      f"{figures['room']:.1f} | {figures['hot']:.1f} | {figures['tc_ppm']:+.0f} |")
    except (KitError, SimulationError, SizeError, TrimError, ConstGmError) as error:
        print(f"empsize.study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
