import argparse
import re
import sys
from pathlib import Path

from .cell import SizeError
from .files import OutputError, writable
from .kits import Kit, KitError
from .lut import LutError
from .spice import SimulationError
from .trim import TrimError

BLOCKS = ("cgmbias", "fcota")
LISTS = ("--temps", "--lengths")


def emit(arguments):
    kit = Kit(arguments.kit)
    from . import views
    from .blocks import generate
    writable(arguments.out)
    from . import nodeset
    from .blocks import design_class
    command = " ".join(["python3 -m empsize", *arguments.argv])
    design = design_class(arguments.block).from_design(kit)
    start = {nodeset.name(design): nodeset.generate(design, command)} if arguments.block in nodeset.BENCHES else {}
    written = views.emit(generate(arguments.block, kit), kit, Path(arguments.out), gds=not arguments.no_gds,
                         command=command, layout=not arguments.netlist_only, extra=start)
    for path in written:
        print(path)


def lut(arguments):
    from . import lut as tables
    writable(arguments.out)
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
    writable(arguments.work)
    if arguments.rst:
        writable(Path(arguments.rst).parent)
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
    from .blocks import design_class
    kit = Kit(arguments.kit)
    bias = design_class(arguments.block).from_design(kit)
    lines, folder, _ = trim.trim(bias, arguments.bits, arguments.out, arguments.work, arguments.jobs,
                                 progress=lambda text: print(f"trim: {text}", file=sys.stderr, flush=True))
    print("\n".join(lines))
    print(f"\nwritten to {folder}/cgmbias.txt and {folder}/cgmbias.json")


def verifying(arguments):
    from . import predict, verify
    kit = Kit(arguments.kit)
    corners = [corner for corner in arguments.corners.split(",") if corner] if arguments.corners else None
    from .blocks import design_class
    design = design_class(arguments.block).from_design(kit)
    result = verify.verify(design, corners, arguments.mc, arguments.seed, arguments.schematic, arguments.spec,
                           arguments.jobs, arguments.work)
    print(verify.report(result, kit, corners, arguments.mc, arguments.seed, arguments.schematic, predict.LIMIT,
                        " ".join(["python3 -m empsize", *arguments.argv])))
    return 1 if result.failed else 0


EXAMPLES = """examples:
  empsize lut --kit sky130A --dev nfet_01v8 --temps -55,27,125
  empsize size fcota --kit sky130A --spec specs/fcota.toml
  empsize trim cgmbias --kit sky130A --bits 3
  empsize emit fcota --kit sky130A --out build/fcota
  empsize verify fcota --corners tt,ss,ff --mc 30 --seed 7

'empsize COMMAND --help' explains the options of a command."""


def parser():
    top = Parser(prog="empsize", description="gm/ID sizing of op-amps with a constant-gm bias, on sky130A and "
                 "ihp-sg13g2", epilog=EXAMPLES, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    def command(name, text, action):
        found = commands.add_parser(name, help=text, description=text[0].upper() + text[1:] + ".")
        found.set_defaults(action=action)
        return found

    def kit(found, required=True):
        found.add_argument("--kit", required=required, default=None if required else "sky130A",
                           help="process kit: sky130A or ihp-sg13g2" + ("" if required else " (default: sky130A)"))

    emitter = command("emit", "write the SPICE netlist, GDS and LEF of a block from its design point", emit)
    emitter.add_argument("block", choices=BLOCKS, help="the block: cgmbias, or fcota with its bias")
    kit(emitter)
    emitter.add_argument("--out", required=True, help="folder of the views, made if missing")
    emitter.add_argument("--no-gds", action="store_true", help="netlist and LEF only")
    emitter.add_argument("--netlist-only", action="store_true", help="the SPICE netlist alone")

    tables = command("lut", "build gm/ID tables of one device from ngspice sweeps", lut)
    kit(tables)
    tables.add_argument("--dev", required=True, help="device, e.g. nfet_01v8 or sg13_lv_pmos")
    tables.add_argument("--temps", help="temperatures in degC, comma-separated (default: the kit's); a table "
                        "coarser than the default answers at these alone")
    tables.add_argument("--corners", help="process corners, comma-separated (default: the kit's)")
    tables.add_argument("--lengths", help="channel lengths in um, comma-separated (default: the kit's grid)")
    tables.add_argument("--short", action="store_true", help="the short grid for tests and CI")
    tables.add_argument("--out", default="build/lut", help="folder of the tables (default: build/lut)")
    tables.add_argument("--jobs", type=int, help="parallel ngspice processes (default: one a core)")

    sizer = command("size", "size a block from the transistor tables and write its design point", sizing)
    sizer.add_argument("block", choices=("fcota",), help="the block to size")
    kit(sizer)
    sizer.add_argument("--spec", required=True, help="specification file with supply, load, targets and choices "
                       "(e.g. specs/fcota.toml)")
    sizer.add_argument("--tables", default="build/lut", help="folder of the transistor tables, built by "
                       "'empsize lut' (default: build/lut)")
    sizer.add_argument("--out", help="design point to write (default: designs/KIT/BLOCK.toml)")
    sizer.add_argument("--work", default="build/size", help="folder of the ngspice runs (default: build/size)")
    sizer.add_argument("--no-predict", action="store_true", help="skip the comparison of the predicted gm and ID "
                       "with an .op of the schematic")
    sizer.add_argument("--rst", help="also write the sizing tables of doc/fcota.rst to this file")
    sizer.add_argument("--jobs", type=int, help="parallel ngspice processes of the bias levels (default: one a "
                       "corner, at most 8)")

    checker = command("predict", "compare the design point's predicted gm and ID with an .op of its schematic",
                      predicting)
    checker.add_argument("block", choices=("fcota",), help="the block to check")
    kit(checker)
    checker.add_argument("--work", default="build/size", help="folder of the ngspice run (default: build/size)")

    trimmer = command("trim", "place the trim range of the bias resistor from simulated TCs and write its code "
                      "table", trimming)
    trimmer.add_argument("block", choices=("cgmbias",), help="the bias cell")
    kit(trimmer)
    trimmer.add_argument("--bits", type=int, default=3, help="trim bits, as many as the cell has trim pins "
                         "(default: 3)")
    trimmer.add_argument("--out", default="build/trim", help="folder of the code table (default: build/trim)")
    trimmer.add_argument("--work", default="build/trim/work", help="folder of the ngspice runs "
                         "(default: build/trim/work)")
    trimmer.add_argument("--jobs", type=int, help="parallel ngspice processes (default: one a corner, at most one "
                         "a core)")

    verifier = command("verify", "run the benches of a built block through signoff sim, with its rows and the "
                       "prediction check", verifying)
    verifier.add_argument("block", choices=("fcota",), help="the block, as built by make")
    kit(verifier, required=False)
    verifier.add_argument("--corners", help="corners, comma-separated (default: each row's own)")
    verifier.add_argument("--mc", type=int, help="mismatch samples at every chosen corner (default: each row's own)")
    verifier.add_argument("--seed", type=int, help="another draw of the mismatch samples (default: signoff's "
                          "fixed seeds)")
    verifier.add_argument("--schematic", action="store_true", help="the schematic even where there is a layout (a kit without layout takes it "
                          "anyway)")
    verifier.add_argument("--spec", help="specification file whose load the OTA benches take (default: "
                          "specs/fcota.toml on sky130A, specs/fcota_sg13g2.toml on ihp-sg13g2)")
    verifier.add_argument("--jobs", type=int, help="cores for signoff (default: all)")
    verifier.add_argument("--work", default="build/verify", help="folder of signoff's runs, under the project root "
                          "(default: build/verify)")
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
    except (KitError, SizeError, LutError, SimulationError, TrimError, VerifyError, OutputError, OSError) as error:
        print(f"empsize: {error}", file=sys.stderr)
        return 2
    return status or 0
