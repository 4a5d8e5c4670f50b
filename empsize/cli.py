import argparse
import re
import sys
from pathlib import Path

from .cell import SizeError
from .kits import Kit, KitError
from .lut import LutError
from .spice import SimulationError
from .trim import TrimError

BLOCKS = ("cgmbias", "fcota")
LISTS = ("--temps", "--lengths")


def emit(arguments):
    kit = Kit(arguments.kit)
    from . import views
    written = views.emit(arguments.block, kit, Path(arguments.out), gds=not arguments.no_gds,
                         command=" ".join(["python3 -m empsize", *arguments.argv]), layout=not arguments.netlist_only)
    for path in written:
        print(path)


def lut(arguments):
    from . import lut as tables
    for path in tables.main(arguments, " ".join(["python3 -m empsize", *arguments.argv])):
        print(path)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def sizing(arguments):
    from . import size
    command = " ".join(["python3 -m empsize", *arguments.argv])
    # the design point names the sizing alone; --rst only writes a report of it
    words = [word for index, word in enumerate(arguments.argv)
             if word != "--rst" and not word.startswith("--rst=") and (index == 0 or arguments.argv[index - 1] != "--rst")]
    design, report = size.main(arguments, " ".join(["python3 -m empsize", *words]))
    misses = None
    if not arguments.no_predict:
        from . import predict
        misses = predict.report(design, arguments.work)
    if arguments.rst:
        Path(arguments.rst).write_text(size.rst(design, report, command, misses))


def predicting(arguments):
    from . import predict
    from .blocks.fcota import FoldedCascode
    predict.report(FoldedCascode.from_design(Kit(arguments.kit)), arguments.work)


def trimming(arguments):
    from . import trim
    kit = Kit(arguments.kit)
    lines, folder = trim.trim(kit, arguments.bits, arguments.out, arguments.work, arguments.jobs,
                              progress=lambda text: print(f"trim: {text}", file=sys.stderr, flush=True))
    print("\n".join(lines))
    print(f"\nwritten to {folder}/cgmbias.txt and {folder}/cgmbias.json")


def verifying(arguments):
    from . import predict, verify
    kit = Kit(arguments.kit)
    corners = [corner for corner in arguments.corners.split(",") if corner] if arguments.corners else None
    result = verify.verify(kit, corners, arguments.mc, arguments.seed, arguments.schematic, arguments.spec,
                           arguments.jobs, arguments.work)
    print(verify.report(result, kit, corners, arguments.mc, arguments.seed, arguments.schematic, predict.LIMIT,
                        " ".join(["python3 -m empsize", *arguments.argv])))
    return 1 if result.binding_missed else 0


def parser():
    top = Parser(prog="empsize", description="gm/ID sizing of op-amps with a constant-gm bias")
    commands = top.add_subparsers(dest="command", required=True)
    emitter = commands.add_parser("emit", help="write the SPICE netlist, GDS and LEF of a block")
    emitter.add_argument("block", choices=BLOCKS)
    emitter.add_argument("--kit", required=True)
    emitter.add_argument("--out", required=True)
    emitter.add_argument("--no-gds", action="store_true", help="netlist and LEF only")
    emitter.add_argument("--netlist-only", action="store_true", help="the SPICE netlist alone")
    emitter.set_defaults(action=emit)
    tables = commands.add_parser("lut", help="build gm/ID tables of one device from ngspice sweeps")
    tables.add_argument("--kit", required=True)
    tables.add_argument("--dev", required=True, help="device, e.g. nfet_01v8 or sg13_lv_pmos")
    tables.add_argument("--temps", help="temperatures in degC, comma-separated (default: the kit's)")
    tables.add_argument("--corners", help="process corners, comma-separated (default: the kit's)")
    tables.add_argument("--lengths", help="channel lengths in um, comma-separated (default: the kit's grid)")
    tables.add_argument("--short", action="store_true", help="the short grid for tests and CI")
    tables.add_argument("--out", default="build/lut")
    tables.add_argument("--jobs", type=int, help="parallel ngspice processes (default: one a core)")
    tables.set_defaults(action=lut)
    sizer = commands.add_parser("size", help="size a block from the transistor tables and write its design point")
    sizer.add_argument("block", choices=("fcota",))
    sizer.add_argument("--kit", required=True)
    sizer.add_argument("--spec", required=True)
    sizer.add_argument("--tables", default="build/lut", help="folder of the transistor tables")
    sizer.add_argument("--out", help="design point to write (default: designs/KIT/BLOCK.toml)")
    sizer.add_argument("--work", default="build/size", help="run folders")
    sizer.add_argument("--no-predict", action="store_true", help="skip the operating-point comparison")
    sizer.add_argument("--rst", help="the sizing tables of doc/fcota.rst, written after the design point")
    sizer.set_defaults(action=sizing)
    checker = commands.add_parser("predict", help="compare the design point's predicted gm and ID with an .op")
    checker.add_argument("block", choices=("fcota",))
    checker.add_argument("--kit", required=True)
    checker.add_argument("--work", default="build/size", help="run folders")
    checker.set_defaults(action=predicting)
    trimmer = commands.add_parser("trim", help="place the trim range of the bias resistor and write its code table")
    trimmer.add_argument("block", choices=("cgmbias",))
    trimmer.add_argument("--kit", required=True)
    trimmer.add_argument("--bits", type=int, default=3)
    trimmer.add_argument("--out", default="build/trim", help="folder of the code table")
    trimmer.add_argument("--work", default="build/trim/work", help="run folders")
    trimmer.add_argument("--jobs", type=int, help="parallel ngspice processes (default: one a corner, at most one a core)")
    trimmer.set_defaults(action=trimming)
    verifier = commands.add_parser("verify", help="run the benches of a block through signoff sim, with its rows and "
                                                 "the prediction check")
    verifier.add_argument("block", choices=("fcota",))
    verifier.add_argument("--kit", default="sky130A")
    verifier.add_argument("--corners", help="corners, comma-separated (default: each row's own)")
    verifier.add_argument("--mc", type=int, help="mismatch samples for the rows that have any (default: each row's own)")
    verifier.add_argument("--seed", type=int, help="another draw of the mismatch samples")
    verifier.add_argument("--schematic", action="store_true", help="the schematic even where there is a layout")
    verifier.add_argument("--spec", help="specification file whose load the OTA benches take (default: specs/fcota.toml "
                                        "on SKY130)")
    verifier.add_argument("--jobs", type=int, help="cores for signoff (default: all)")
    verifier.add_argument("--work", default="build/verify", help="folders of signoff's runs")
    verifier.set_defaults(action=verifying)
    return top


def joined(argv):
    """argparse takes '-55,27,125' for an option, so a list that starts with a minus is joined to its flag."""
    words = []
    for word in argv:
        if words and words[-1] in LISTS and re.match(r"-[\d.]", word):
            words[-1] = f"{words[-1]}={word}"
        else:
            words.append(word)
    return words


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(joined(argv))
    arguments.argv = argv
    from .verify import VerifyError
    try:
        status = arguments.action(arguments)
    except (KitError, SizeError, LutError, SimulationError, TrimError, VerifyError) as error:
        print(f"empsize: {error}", file=sys.stderr)
        return 2
    return status or 0
