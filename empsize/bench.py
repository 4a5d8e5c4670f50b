import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import lut
from .cli import joined
from .kits import Kit, KitError


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


MODES = {"corner": "one process per corner", "length": "one process per length",
         "point": "one process per bias point"}
SMALL = {"temperatures": (27.0,), "lengths": (0.5, 1.0), "vsb": (0.0,), "vds": (0.2, 0.9)}
SMALL_STEP = 0.2            # V of VGS, so that the run per bias point stays a few minutes long


def timed(jobs, mode, workers):
    start, busy = time.perf_counter(), children_seconds()
    written = lut.build(jobs, "python3 -m empsize.bench lut", workers, per_length=mode == "length",
                        per_point=mode == "point")
    return time.perf_counter() - start, children_seconds() - busy, written


def side_by_side(plans, workers):
    """Builds the same tables in each mode, checks that they agree and prints the ratios to one per corner."""
    results = {}
    for mode, jobs in plans.items():
        seconds, busy, written = timed(jobs, mode, workers)
        processes = len(lut.split_points(jobs[0]) if mode == "point" else lut.split(jobs[0]) if mode == "length"
                        else [jobs[0]]) * len(jobs)
        results[mode] = (seconds, busy, written)
        print(f"{MODES[mode]}: {processes} ngspice processes, {seconds:.1f} s elapsed, {busy:.1f} s of processor "
              "time", flush=True)
    fast, fast_busy, ours = results["corner"]
    for mode, (slow, slow_busy, theirs) in results.items():
        if mode == "corner":
            continue
        for mine, other in zip(ours, theirs):
            with np.load(mine) as first, np.load(other) as second:
                # a lone operating point starts from its own guess, so its last digits may differ from a sweep's
                same = np.array_equal if mode == "length" else lambda a, b: np.allclose(a, b, rtol=1e-4, atol=0)
                if any(not same(first[name], second[name]) for name in lut.QUANTITIES):
                    raise lut.LutError(f"{mine.name}: {MODES[mode]} gave a different table")
        print(f"ratio ({MODES[mode]} over one per corner) = {slow / fast:.2f} elapsed, "
              f"{slow_busy / fast_busy:.2f} in processor time")
    print(f"the ways gave equal tables; {workers} workers on {len(os.sched_getaffinity(0))} cores", flush=True)


def lookup_tables(args):
    kit = Kit(args.kit)
    corners = [word.strip() for word in args.corners.split(",")]
    temperatures = lut.parse_list(args.temps, "temperature") if args.temps else None
    workers = args.jobs or os.cpu_count() or 1
    out = Path(args.out)

    # DEFAULT GRID
    print(f"{kit.name} {args.dev}, corners {', '.join(corners)}, {'short' if args.short else 'default'} grid",
          flush=True)
    side_by_side({mode: lut.plan(kit, args.dev, corners, temperatures, None, args.short, out / f"per_{mode}")
                  for mode in ("corner", "length")}, workers)

    # SMALL GRID, ALSO ONE RUN PER BIAS POINT
    small = []
    for job in lut.plan(kit, args.dev, corners[:1], SMALL["temperatures"], SMALL["lengths"], True, out):
        stop = job.grid.vgs[-1]
        vgs = lut.axis({"start": 0.0, "stop": stop, "step": SMALL_STEP}, "VGS")
        small.append(lut.Grid(SMALL["temperatures"], SMALL["lengths"], SMALL["vsb"], SMALL["vds"], vgs))
    print(f"small grid: {corners[0]}, {SMALL['temperatures'][0]:g} degC, L {SMALL['lengths']}, VSB {SMALL['vsb']}, "
          f"VDS {SMALL['vds']}, VGS 0 to {small[0].vgs[-1]:g} by {SMALL_STEP:g} V ({small[0].count() * len(small[0].vgs)} "
          "bias points)", flush=True)
    side_by_side({mode: [lut.Job(kit, args.dev, corners[0], small[0], out / "small" / mode / kit.name / args.dev / "run"
                                 / corners[0])] for mode in ("corner", "length", "point")}, workers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("lut", help="one model load per corner against one per length, side by side")
    tables.add_argument("--kit", default="sky130A")
    tables.add_argument("--dev", default="nfet_01v8")
    tables.add_argument("--corners", default="tt,ss,ff")
    tables.add_argument("--temps", help="temperatures in degC (default: the kit's)")
    tables.add_argument("--short", action="store_true")
    tables.add_argument("--jobs", type=int)
    tables.add_argument("--out", default="build/bench/lut")
    arguments = parser.parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        lookup_tables(arguments)
    except (KitError, lut.LutError) as error:
        print(f"empsize.bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
