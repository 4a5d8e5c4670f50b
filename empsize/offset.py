import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .blocks.fcota import KINDS, TOPOLOGY, FoldedCascode
from .cell import SizeError
from .kits import Kit, KitError
from .netlist import junctions, number
from .pelgrom import MAX_JOBS, PelgromError, pair_sigma, read_table
from .matching import PAIRS, OffsetError, largest, scaled, table_device, total
from .matching import budget as matching_budget
from .matching import inject_gate
from .matching import sample_folders as matching_samples
from .spice import FIGURE, ROOT, SimulationError, assemble, model_header, run

STEP = 1e-3                 # V, gate injection of the sensitivity runs
BENCH = ROOT / "benches" / "offset.sp"
LOOP = ROOT / "benches" / "loop.sp"
LOOP_FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg")
NETLIST = ROOT / "build" / "fcota" / "fcota.spice"
REPRODUCED = 1e-6           # mV, a copy of a sample must print the offset that signoff read


# CALCULATION
def budget(design, fits):
    """The offset budget of fcota (matching.budget with the device kinds of its topology)."""
    return matching_budget(design, fits, KINDS)


def mirror_for(design, fits, target_mv, step=0.01, limit=4.0):
    """The least scale of the NMOS mirror that brings the calculated total to target_mv."""
    original = design.mos["nmirror"]
    factor = 1.0
    while factor <= limit + 1e-9:
        design.mos["nmirror"] = scaled(original, factor, design.kit.grid)
        try:
            shares = budget(design, fits)
        finally:
            candidate, design.mos["nmirror"] = design.mos["nmirror"], original
        if total(shares) <= target_mv:
            return candidate, shares
        factor = round(factor + step, 6)
    raise OffsetError(f"no mirror up to {limit:g} times the area in each dimension reaches {target_mv:g} mV")


# SIMULATION
def subckt_lines(text, name="fcota"):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise OffsetError(f"the netlist has no subcircuit {name}")
    return match.start(), match.end()


def injected(text, device, volts):
    """The netlist with a source of volts in series with the gate of one device of the OTA."""
    found = inject_gate(text, f"X{device}", device, volts, cell="fcota")
    if found is None:
        raise OffsetError(f"the OTA has no device {device}")
    return found


def resized(text, device, w, l, nf, diffusion):
    start, end = subckt_lines(text)
    body = text[start:end].splitlines()
    found = False
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() == f"x{device.lower()}":
            body[index] = " ".join([*words[:6], f"W={number(w)} L={number(l)} nf={nf}", junctions(w, nf, diffusion)])
            found = True
    if not found:
        raise OffsetError(f"the OTA has no device {device}")
    return text[:start] + "\n".join(body) + text[end:]


def bench_run(kit, netlist, folder, corner="tt", temperature=27, extra=()):
    vdd = kit.corner(corner).vdd
    deck = assemble(BENCH, model_header(kit, corner), netlist, vdd=vdd, temperature=temperature)
    if extra:
        head, tail = deck.rsplit(".endc", 1)
        deck = head + "\n".join(extra) + "\n.endc" + tail
    names = [line.split()[1] for line in extra if line.startswith("print ")]
    return run(deck, folder, kit, name="offset.sp", expect=("vos_mv", *names))


def sensitivities(kit, netlist, work, jobs=1):
    """dVos/dVT of every device of the OTA at tt, by a gate source stepped to either side."""
    devices = [name for _, name, _ in TOPOLOGY]
    tasks = [(device, sign) for device in devices for sign in (1, -1)]

    def one(task):
        device, sign = task
        folder = Path(work) / "sensitivity" / f"{device}_{'plus' if sign > 0 else 'minus'}"
        return bench_run(kit, injected(netlist, device, sign * STEP), folder)["vos_mv"]

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        values = dict(zip(tasks, pool.map(one, tasks)))
    # a VT raised by d acts as the gate lowered by d
    return {device: -(values[(device, 1)] - values[(device, -1)]) / (2 * STEP * 1e3) for device in devices}


def signoff_offset(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise OffsetError(f"{folder}: no run.log of signoff")
    found = [float(value) for key, value in FIGURE.findall(log.read_text()) if key == "vos_mv"]
    if len(found) != 1:
        raise OffsetError(f"{log}: {len(found)} values of vos_mv, not one")
    return found[0]


def sample_folders(runs):
    folders = matching_samples(runs)
    if not folders:
        raise OffsetError(f"{runs}: no tt_sample_* folders of a signoff offset run")
    return folders


def drawn_shifts(kit, source, folder, nominal=False):
    """Each OTA device's delvto (V) and the offset (mV) of a copy of one signoff sample."""
    deck = (Path(source) / "run.sp").read_text() if (Path(source) / "run.sp").is_file() else None
    cells = Path(source) / "cells.spice"
    if deck is None or not cells.is_file():
        raise OffsetError(f"{source}: no run.sp and cells.spice of signoff")
    if nominal:
        if ".param MC_MM_SWITCH=1" not in deck:
            raise OffsetError(f"{source}/run.sp: no mismatch switch to turn off")
        deck = deck.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    lines = []
    for _, device, _ in TOPOLOGY:
        kind = KINDS[next(role for role, name, _ in TOPOLOGY if name == device)]
        lines += [f"let dvt_{device.lower()} = {kit.probe(f'xdut.x{device.lower()}', kind, 'delvto')}",
                  f"print dvt_{device.lower()}"]
    head, tail = deck.rsplit(".endc", 1)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells.read_text())
    figures = run(head + "\n".join(lines) + "\n.endc" + tail, folder, kit, name="run.sp",
                  expect=("vos_mv", *(f"dvt_{name.lower()}" for _, name, _ in TOPOLOGY)))
    return figures["vos_mv"], {name: figures[f"dvt_{name.lower()}"] for _, name, _ in TOPOLOGY}


def decompose(kit, runs, work, slopes, jobs=1):
    """Each sample's offset split into each device's drawn VT shift times its sensitivity."""
    folders = sample_folders(runs)
    _, nominal = drawn_shifts(kit, folders[0], Path(work) / "samples" / "nominal", nominal=True)

    def one(source):
        offset, shifts = drawn_shifts(kit, source, Path(work) / "samples" / source.name)
        expected = signoff_offset(source)
        if abs(offset - expected) > REPRODUCED + 1e-6 * abs(expected):
            raise OffsetError(f"{source.name}: the copy gives {offset} mV, signoff read {expected} mV")
        return offset, {name: slopes[name] * (shifts[name] - nominal[name]) * 1e3 for name in shifts}

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        found = list(pool.map(one, folders))
    offsets = np.array([offset for offset, _ in found])
    parts = {name: np.array([part[name] for _, part in found]) for _, name, _ in TOPOLOGY}
    return offsets, parts


def spread(values):
    return float(np.std(values, ddof=1))


# COMMAND
def rst_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" if cell != "" else "     -" for cell in row[1:])]
    return lines + [""]


def pelgrom_rows(fits):
    return [[entry["device"], f"{entry['l']:g}", f"{entry['a_vt']:.2f}", f"{entry['a_beta']:.3f}",
             f"{entry['c_beta']:.3f}", f"{100 * entry['vt_departure']:.1f}"] for entry in fits]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.offset")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--runs", help="the offset folder of a signoff mismatch run (spec/offset)")
    parser.add_argument("--work", default="build/offset")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--target", type=float, default=1.8, help="mV, total for the mirror suggestion")
    parser.add_argument("--rst", help="write the tables as reStructuredText")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit(arguments.kit)
        fits = read_table(kit.name)
        design = FoldedCascode.from_design(kit)
        shares = budget(design, fits)
        text = report(kit, design, fits, shares, arguments)
    except (OffsetError, PelgromError, KitError, SimulationError, SizeError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    if arguments.rst:
        command = " ".join(["python3 -m empsize.offset", *(sys.argv[1:] if argv is None else argv)])
        Path(arguments.rst).write_text(f".. generated by {command}\n\n" + "\n".join(text))
        print(arguments.rst)
    return 0


def report(kit, design, fits, shares, arguments):
    whole = total(shares)
    for share in shares:
        note = "" if share.counted else "  (not counted)"
        print(f"{share.role:10s} {share.sigma_mv:8.3f} mV {100 * share.sigma_mv ** 2 / whole ** 2:5.1f} %{note}")
    print(f"total      {whole:8.3f} mV; largest {largest(shares).role}")
    simulated = None
    if arguments.runs:
        if not NETLIST.is_file():
            raise OffsetError(f"{NETLIST}: no schematic (make all builds it)")
        slopes = sensitivities(kit, NETLIST.read_text(), arguments.work, arguments.jobs)
        offsets, parts = decompose(kit, arguments.runs, arguments.work, slopes, arguments.jobs)
        simulated = simulation(kit, design, fits, slopes, offsets, parts)
        for role, entry in simulated.items():
            print(f"{role:10s} sensitivity x table {entry['from_slopes']:.3f} mV, samples {entry['samples']:.3f} mV")
    mirror, after = mirror_for(design, fits, arguments.target)
    print(f"mirror for {arguments.target:g} mV: {mirror.w:g}/{mirror.l:g} um, nf = {mirror.nf}, "
          f"total {total(after):.3f} mV")
    headroom = margins(kit, mirror, arguments.work) if arguments.runs else None
    return rst_text(fits, shares, simulated, mirror, after, headroom)


def simulation(kit, design, fits, slopes, offsets, parts):
    """Per pair: the sensitivities, their product with the table's sigma, and the spread over the samples."""
    found = {}
    linear = sum(parts.values())
    for role, *names in PAIRS:
        mos = design.mos[role]
        vt_mv, _ = pair_sigma(fits, table_device(kit, KINDS[role]), mos.w, mos.l)
        device_mv = vt_mv / math.sqrt(2)
        found[role] = {"slopes": [slopes[name] for name in names],
                       "from_slopes": math.sqrt(sum((slopes[name] * device_mv) ** 2 for name in names)),
                       "samples": spread(parts[names[0]] + parts[names[1]])}
    found["total"] = {"from_slopes": math.sqrt(sum(entry["from_slopes"] ** 2 for entry in found.values())),
                      "samples": spread(offsets), "linear": spread(linear), "rest": spread(offsets - linear),
                      "count": len(offsets)}
    return found


def margins(kit, mirror, work):
    """VDS - VDSAT (mV) of the mirror and its cascode at tt and 27 degC, and at ff_rhigh and -55 degC, where the
    mirror has the least room."""
    netlist = NETLIST.read_text()
    diffusion = kit.data.get("netlist", {}).get("diffusion_um", 0.29)
    suggested = netlist
    for device in ("MN1", "MN2"):
        suggested = resized(suggested, device, mirror.w, mirror.l, mirror.nf, diffusion)
    extra = []
    for device, kind in (("MN2", "nfet"), ("MCN2", "nfet")):
        vds, vdsat = (kit.probe(f"xdut.x{device.lower()}", kind, quantity) for quantity in ("vds", "vdsat"))
        extra += [f"let margin_{device.lower()} = ({vds} - {vdsat})*1e3", f"print margin_{device.lower()}"]
    found = {}
    for label, text in (("committed", netlist), ("suggested", suggested)):
        for corner, temperature in (("tt", 27), ("ff_rhigh", -55)):
            figures = bench_run(kit, text, Path(work) / "margins" / f"{label}_{corner}", corner, temperature, extra)
            found[(label, corner)] = figures
        deck = assemble(LOOP, model_header(kit, "tt"), text, vdd=kit.corner("tt").vdd, temperature=27)
        found[(label, "loop")] = run(deck, Path(work) / "margins" / f"{label}_loop", kit, name="loop.sp",
                                     expect=LOOP_FIGURES)
    return found


def rst_text(fits, shares, simulated, mirror, after, headroom):
    lines = rst_table("Pelgrom coefficients of the pair difference", ["Device", "L (um)", "A_VT (mV um)",
                      "A_beta (% um)", "C_beta (%)", "worst size off the VT fit (%)"], pelgrom_rows(fits))
    whole = total(shares)
    header = ["Pair", "Devices", "calculated (mV)", "share (%)"]
    if simulated:
        header += ["dVos/dVT", "sensitivity x table (mV)", f"{simulated['total']['count']} samples (mV)",
                   "share (%)"]
        spread_total = simulated["total"]["samples"]
    rows = []
    for share in shares:
        row = [share.role, " ".join(share.devices), f"{share.sigma_mv:.2f}" if share.counted else "not counted",
               f"{100 * share.sigma_mv ** 2 / whole ** 2:.0f}" if share.counted else ""]
        if simulated:
            entry = simulated[share.role]
            row += [" ".join(f"{slope:+.3f}" for slope in entry["slopes"]), f"{entry['from_slopes']:.2f}",
                    f"{entry['samples']:.2f}", f"{100 * entry['samples'] ** 2 / spread_total ** 2:.0f}"]
        rows.append(row)
    row = ["total", "", f"{whole:.2f}", "100"]
    if simulated:
        entry = simulated["total"]
        row += ["", f"{entry['from_slopes']:.2f}", f"{entry['samples']:.2f}", "100"]
        rows += [row, ["sum of the device terms", "", "", "", "", "", f"{entry['linear']:.2f}", ""],
                 ["rest (bias, second order)", "", "", "", "", "", f"{entry['rest']:.2f}", ""]]
    else:
        rows.append(row)
    lines += rst_table("Input offset sigma of each pair", header, rows)
    mirror_rows = [[share.role, f"{share.sigma_mv:.2f}" if share.counted else "not counted"] for share in after]
    mirror_rows.append(["total", f"{total(after):.2f}"])
    lines += rst_table(f"Calculated budget with a mirror of {mirror.w:g}/{mirror.l:g} um, nf = {mirror.nf}",
                       ["Pair", "sigma (mV)"], mirror_rows)
    if headroom:
        rows = []
        for label in ("committed", "suggested"):
            rows += [[label, corner, f"{headroom[(label, corner)]['margin_mn2']:.0f}",
                      f"{headroom[(label, corner)]['margin_mcn2']:.0f}", f"{headroom[(label, corner)]['vos_mv']:.3f}"]
                     for corner in ("tt", "ff_rhigh")]
        lines += rst_table("Headroom of the mirror on the schematic (tt at 27 degC, ff_rhigh at -55 degC)",
                           ["Mirror", "Corner", "MN2 VDS - VDSAT (mV)", "MCN2 VDS - VDSAT (mV)",
                            "offset without mismatch (mV)"], rows)
        rows = [[label, *(f"{headroom[(label, 'loop')][name]:.2f}" for name in LOOP_FIGURES)]
                for label in ("committed", "suggested")]
        lines += rst_table("Loop bench on the schematic at tt and 27 degC, worst over the trim codes",
                           ["Mirror", "DC gain (dB)", "unity gain (MHz)", "phase margin (deg)"], rows)
    return lines


if __name__ == "__main__":
    sys.exit(main())
