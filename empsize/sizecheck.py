import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .cell import SizeError
from .files import OutputError, writable
from .kits import Kit, KitError
from .lut import LutError
from .netlist import subckt
from .nodeset import text as nodeset_text
from .sizing import read_spec
from .spice import ROOT, SimulationError, assemble, inline, model_header, run

LIMIT = 0.05
LOOP = ROOT / "benches" / "loop.sp"
CODES = "foreach code 0 1 2 3 4 5 6 7"
LOAD = ".param cload=2p"

# figure, key of the sizer, the sense that makes a point the worst, unit
FIGURES = (("DC gain", "gain_db", min, "dB"), ("unity-gain frequency", "ugf_mhz", min, "MHz"),
           ("folding pole", "fold_pole_mhz", min, "MHz"), ("supply current", "supply_ua", max, "uA"))

# The folding node on the output side (FP) takes an AC current while OUT and both inputs are held at the common
# mode. The current that reaches OUT, over its value at 1 kHz, is H = (1 + jf/fz)/(1 + jf/fp), with the pole of
# FP and a zero from the feedforward through the cascode's capacitances, which lifts the 3 dB point above the
# pole. At the 3 dB point H gives fp = f Im(H)/(Re(H) - 1). The impedance of FP is no measure of the pole, since
# its cascode's gate (PCAS) and the sources' gate (PBIAS) are bias nodes that move with FP.
FOLD_DECK = """fcota folding pole: AC current into FP with OUT held
.param vdd=1.8
.param vcm={vcm_fraction}*vdd
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vt0 TRIM0 0 {trim0}
Vt1 TRIM1 0 {trim1}
Vt2 TRIM2 0 {trim2}
Vinp INP 0 {{vcm}}
Vinn INN 0 {{vcm}}
Vout OUT 0 {{vcm}}
Xdut VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2 fcota
Ifold 0 xdut.fp dc 0 ac 1
.include $ROOT/build/fcota/fcota_nodeset.spice
.options nodedamping keepopinfo
.control
set num_threads=1
ac dec 50 1e3 1e10
set transfer_plot = $curplot
setplot previous
let inside = v(xdut.nbias) gt 0 and v(xdut.nbias) lt v(vdd) and v(xdut.pbias) gt 0 and v(xdut.pbias) lt v(vdd)
let inside = inside and v(xdut.xbias.rs) gt 0 and v(xdut.xbias.rs) lt v(vdd)
if not inside
  echo Error: no operating point with the bias inside the supply
end
setplot $transfer_plot
let transfer = i(vout)/i(vout)[0]
let drop = db(transfer)
meas ac fold_hz when drop=-3.0103
let real_part = real(transfer)
let imaginary_part = imag(transfer)
meas ac real_at find real_part at=$&fold_hz
meas ac imaginary_at find imaginary_part at=$&fold_hz
let fold_pole_mhz = imaginary_at/(real_at - 1)*fold_hz/1e6
let fold_drop_mhz = fold_hz/1e6
print fold_pole_mhz fold_drop_mhz
.endc
.end
"""


class CheckError(RuntimeError):
    pass


# BENCHES
def loop_deck(code, load_pf):
    """The loop bench of signoff at one trim code and load."""
    text = "\n".join(inline(LOOP.read_text().splitlines())) + "\n"
    for line in (CODES, LOAD):
        if text.count(line) != 1:
            raise CheckError(f"{LOOP} has no line '{line}' to set the trim code and load on")
    return text.replace(CODES, f"foreach code {code}").replace(LOAD, f".param cload={load_pf:g}p")


def simulate(design, spec, corner, temperature, folder, start):
    """DC gain, unity-gain frequency and supply current of the loop bench, and the folding pole, at one point, from
    the design's nodeset file start."""
    kit = design.kit
    netlist = "\n".join(subckt(cell, kit) for cell in design.cells())
    supply = kit.corner(corner).vdd
    header = model_header(kit, corner)
    folder = Path(folder) / f"{corner}_{temperature:g}"
    folder.mkdir(parents=True, exist_ok=True)
    loop_file = folder / "loop_code.sp"
    loop_file.write_text(loop_deck(spec["trim_code"], spec["load_pf"]))
    loop = run(assemble(loop_file, header, netlist, supply, temperature, start), folder / "loop", kit,
               name="loop.sp", expect=["dc_gain_db", "ugf_mhz", "idd_ua"])
    code = spec["trim_code"]
    fold_file = folder / "fold.sp"
    fold_file.write_text(FOLD_DECK.format(vcm_fraction=spec["common_mode"],
                                          **{f"trim{bit}": supply * (code >> bit & 1) for bit in range(3)}))
    fold = run(assemble(fold_file, header, netlist, supply, temperature, start), folder / "fold", kit, name="fold.sp",
               expect=["fold_pole_mhz"])
    return {"gain_db": loop["dc_gain_db"], "ugf_mhz": loop["ugf_mhz"], "supply_ua": loop["idd_ua"],
            "fold_pole_mhz": fold["fold_pole_mhz"]}


# COMPARISON
def worst_points(each):
    """tt at 27 C, then the worst point of each figure by the sizer's own figures."""
    chosen = {("tt", 27): ["tt"]}
    for name, key, pick, _ in FIGURES:
        point = pick(each, key=lambda item: each[item][key])
        chosen.setdefault(point, []).append(f"worst {name}")
    return chosen


def error(key, predicted, simulated):
    """Relative error of the prediction; the gain is compared as a ratio, not in dB."""
    if not all(math.isfinite(value) for value in (predicted, simulated)):
        raise CheckError(f"{key}: no finite value (predicted {predicted}, simulated {simulated})")
    if key == "gain_db":
        return 10 ** ((predicted - simulated) / 20) - 1
    if simulated <= 0:
        raise CheckError(f"{key}: simulated {simulated:g} is not positive")
    return predicted / simulated - 1


def compare(each, simulated):
    """Rows of (figure, point, predicted, simulated, error) for tt and every figure's worst point."""
    rows = []
    for point, reasons in worst_points(each).items():
        for name, key, _, unit in FIGURES:
            if point != ("tt", 27) and f"worst {name}" not in reasons:
                continue
            if point not in simulated or key not in simulated[point]:
                raise CheckError(f"no simulated {name} at {point[0]}, {point[1]:g} C")
            rows.append((name, unit, point, each[point][key], simulated[point][key],
                         error(key, each[point][key], simulated[point][key])))
    return rows


def check(kit, spec_path, tables, work, jobs, progress=print):
    from .blocks.fcota import FoldedCascode
    spec = read_spec(spec_path)
    design = FoldedCascode(kit=kit, vdd=spec["vdd"])
    work = Path(work) / Path(spec_path).stem
    report = design.size(spec, tables=tables, folder=work / "size", jobs=jobs, progress=lambda text: None)
    if getattr(design, "booster", False) and "MB" not in {device.name for device in design.devices()}:
        raise CheckError("the fcota schematic has no booster (MB), so the loop bench would check another circuit")
    each = report["figures"]["points"]
    points = list(worst_points(each))
    progress(f"{Path(spec_path).name}: sized, loop and folding-pole runs at "
             + ", ".join(f"{corner} {temperature:g} C" for corner, temperature in points))
    start = work / "bench" / "nodeset.spice"
    start.parent.mkdir(parents=True, exist_ok=True)
    start.write_text(nodeset_text(design, work / "bench" / "nodeset", "python3 -m empsize.sizecheck"))
    with ThreadPoolExecutor(max(1, min(jobs, len(points)))) as pool:
        found = dict(zip(points, pool.map(lambda point: simulate(design, spec, *point, work / "bench", start),
                                          points)))
    return design, compare(each, found)


def table(rows):
    lines = ["| figure | point | predicted | loop bench | error |", "|---|---|---|---|---|"]
    for name, unit, (corner, temperature), predicted, simulated, miss in rows:
        mark = " (miss)" if abs(miss) > LIMIT else ""
        lines.append(f"| {name} ({unit}) | {corner}, {temperature:g} C | {predicted:.4g} | {simulated:.4g} | "
                     f"{miss:+.1%}{mark} |")
    return "\n".join(lines)


def rst(results, command):
    """The comparison tables for doc/fcota.rst."""
    from .results import list_table
    parts = [f".. generated by {command}", ""]
    for spec, rows in results:
        body = [(f"{name} ({unit})", f"{corner}, {temperature:g} degC", f"{predicted:.4g}", f"{simulated:.4g}",
                 f"**{miss:+.1%}**" if abs(miss) > LIMIT else f"{miss:+.1%}")
                for name, unit, (corner, temperature), predicted, simulated, miss in rows]
        parts.append(list_table(("Figure", "Point", "Sizer", "Loop bench", "Error"), body,
                                f"{Path(spec).as_posix()}, misses over {LIMIT:.0%} in bold"))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.sizecheck",
                                     description="The folded-cascode sizer's figures against the loop bench.")
    parser.add_argument("--kit", required=True, help="kit name, as in kits/")
    parser.add_argument("--spec", action="append", required=True, help="a sizing specification; may be repeated")
    parser.add_argument("--tables", default="build/lut", help="folder of the transistor tables")
    parser.add_argument("--work", default="build/sizecheck", help="run folder")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at a time")
    parser.add_argument("--rst", help="also write the comparison tables to this file")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        print(f"sizecheck: --jobs {arguments.jobs}: at least one", file=sys.stderr)
        return 2
    try:
        if arguments.rst:
            writable(Path(arguments.rst).parent)
        kit = Kit(arguments.kit)
        results = [(spec, check(kit, spec, arguments.tables, arguments.work, arguments.jobs)[1])
                   for spec in arguments.spec]
    except (SizeError, KitError, LutError, SimulationError, CheckError, OutputError, OSError) as failure:
        print(f"sizecheck: {failure}", file=sys.stderr)
        return 2
    missed = 0
    for spec, rows in results:
        print(f"\n{spec}\n")
        print(table(rows))
        missed += sum(abs(row[5]) > LIMIT for row in rows)
    print(f"\n{missed} figures miss the loop bench by more than {LIMIT:.0%}")
    if arguments.rst:
        command = " ".join(["python3 -m empsize.sizecheck", *(argv if argv is not None else sys.argv[1:])])
        Path(arguments.rst).write_text(rst(results, command))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
