import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import signal

from .cell import SizeError
from .kits import Kit, KitError
from .netlist import subckt
from .spice import ROOT, SimulationError, assemble, inline, model_header, run

CODES = range(8)
CODE_LOOP = "foreach code 0 1 2 3 4 5 6 7"
BAND = 1e-3
MOST_POINTS = 2_000_000


class CheckError(RuntimeError):
    pass


# TWO-POLE MODEL
def predict(ugf_hz, pm_deg):
    """Settling time to the band (s) and overshoot (%) of the unity-gain buffer whose loop gain is an integrator
    with one more pole, placed to give the loop's own unity-gain frequency and phase margin."""
    if not (math.isfinite(ugf_hz) and math.isfinite(pm_deg)):
        raise CheckError(f"no finite loop figures (ugf {ugf_hz} Hz, phase margin {pm_deg} deg)")
    if ugf_hz <= 0:
        raise CheckError(f"unity-gain frequency {ugf_hz:g} Hz is not positive")
    if not 0 < pm_deg <= 90:
        raise CheckError(f"phase margin {pm_deg:g} deg is outside the two-pole model's range above 0 and up to 90")
    crossing = 2 * math.pi * ugf_hz
    ratio = math.tan(math.radians(90 - pm_deg))     # crossing over the second pole
    if ratio < 1e-9:
        return math.log(1 / BAND) / crossing, 0.0

    # Time runs in units of 1/crossing. The grid spans 25 time constants of the slower decay, with at least 100
    # points a period of the ringing.
    integrator = math.sqrt(1 + ratio ** 2)
    second = 1 / ratio
    natural = integrator * second
    damping = second / (2 * math.sqrt(natural))
    decay = min(-np.roots([1, second, natural]).real)
    points = 200001 if damping >= 1 else max(200001, int(400 / damping) + 1)
    if points > MOST_POINTS:
        raise CheckError(f"the model at {pm_deg:g} deg rings too long to settle on a grid of {MOST_POINTS} points")
    time = np.linspace(0, 25 / decay, points)
    _, response = signal.step(([natural], [1, second, natural]), T=time)
    outside = np.flatnonzero(np.abs(response - 1) > BAND)
    last = outside[-1]
    if last + 1 >= len(time):
        raise CheckError(f"the model at {pm_deg:g} deg does not settle on its grid")
    before, after = abs(response[last] - 1), abs(response[last + 1] - 1)
    entry = time[last] + (before - BAND) / (before - after) * (time[last + 1] - time[last])
    return entry / crossing, max(0.0, (response.max() - 1) * 100)


# BENCHES
def deck(kit, name):
    path = ROOT / "benches" / (f"{name}.sp" if kit.name == "sky130A" else f"{kit.name}/{name}.sp")
    if not path.is_file():
        raise CheckError(f"{kit.name} has no {name} bench ({path.relative_to(ROOT)})")
    return path


def simulate(kit, corner, temperature, work, jobs):
    """Per code: the step bench's settling time (ns) and overshoot (%), and the loop bench's unity-gain frequency
    (MHz) and phase margin (deg)."""
    from .blocks import generate
    step_deck, loop_bench = deck(kit, "step"), deck(kit, "loop")
    looped = "\n".join(inline(loop_bench.read_text().splitlines())) + "\n"
    if looped.count(CODE_LOOP) != 1:
        raise CheckError(f"{loop_bench} has no line '{CODE_LOOP}' to set the trim code on")
    netlist = "\n".join(subckt(cell, kit) for cell in generate("fcota", kit))
    header = model_header(kit, corner)
    supply = kit.corner(corner).vdd
    work = Path(work) / f"{corner}_{temperature:g}"
    work.mkdir(parents=True, exist_ok=True)

    def step():
        text = assemble(step_deck, header, netlist, supply, temperature)
        names = [f"{figure}_code{code}" for code in CODES for figure in ("settling_ns", "overshoot_pct")]
        return run(text, work / "step", kit, name="step.sp", expect=names)

    def loop(code):
        single = work / "loop" / f"code{code}.sp"
        single.parent.mkdir(parents=True, exist_ok=True)
        single.write_text(looped.replace(CODE_LOOP, f"foreach code {code}"))
        return run(assemble(single, header, netlist, supply, temperature), work / "loop" / f"code{code}", kit,
                   name="loop.sp", expect=["ugf_mhz", "pm_deg"])

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        stepped = pool.submit(step)
        loops = list(pool.map(loop, CODES))
        figures = stepped.result()
    return [{"settling_ns": figures[f"settling_ns_code{code}"], "overshoot_pct": figures[f"overshoot_pct_code{code}"],
             "ugf_mhz": each["ugf_mhz"], "pm_deg": each["pm_deg"]} for code, each in zip(CODES, loops)]


def rows(each):
    """Per code, the bench figures beside the single-pole and two-pole predictions from the loop figures."""
    out = []
    for code, figures in zip(CODES, each):
        single = math.log(1 / BAND) / (2 * math.pi * figures["ugf_mhz"] * 1e6)
        settling, overshoot = predict(figures["ugf_mhz"] * 1e6, figures["pm_deg"])
        out.append((code, figures["ugf_mhz"], figures["pm_deg"], figures["settling_ns"], single * 1e9,
                    settling * 1e9, figures["overshoot_pct"], overshoot))
    return out


def table(found):
    lines = ["| code | ugf (MHz) | pm (deg) | settling (ns) | one pole (ns) | two poles (ns) | overshoot (%) | "
             "two poles (%) |", "|---|---|---|---|---|---|---|---|"]
    for code, ugf, pm, settling, single, double, overshoot, predicted in found:
        lines.append(f"| {code} | {ugf:.4g} | {pm:.4g} | {settling:.4g} | {single:.4g} | {double:.4g} | "
                     f"{overshoot:.2g} | {predicted:.2g} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.stepcheck",
                                     description="The step bench of fcota on its schematic at every trim code, "
                                                 "against the settling that the loop bench predicts.")
    parser.add_argument("--kit", required=True, help="kit name, as in kits/")
    parser.add_argument("--corner", default="tt", help="corner (default: tt)")
    parser.add_argument("--temp", type=float, default=27, help="temperature in degC (default: 27)")
    parser.add_argument("--work", default="build/stepcheck", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default: 2)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        print(f"stepcheck: --jobs {arguments.jobs}: at least one", file=sys.stderr)
        return 2
    try:
        kit = Kit(arguments.kit)
        found = rows(simulate(kit, arguments.corner, arguments.temp, arguments.work, arguments.jobs))
    except (SizeError, KitError, SimulationError, CheckError, OSError) as failure:
        print(f"stepcheck: {failure}", file=sys.stderr)
        return 2
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
