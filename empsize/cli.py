import argparse
import sys
from pathlib import Path

from .cell import SizeError
from .kits import Kit, KitError

BLOCKS = ("cgmbias",)


def emit(arguments):
    kit = Kit(arguments.kit)
    from . import views
    written = views.emit(arguments.block, kit, Path(arguments.out), gds=not arguments.no_gds,
                         command=" ".join(["python3 -m empsize", *arguments.argv]))
    for path in written:
        print(path)


def parser():
    top = argparse.ArgumentParser(prog="empsize", description="gm/ID sizing of op-amps with a constant-gm bias")
    commands = top.add_subparsers(dest="command", required=True)
    emitter = commands.add_parser("emit", help="write the SPICE netlist, GDS and LEF of a block")
    emitter.add_argument("block", choices=BLOCKS)
    emitter.add_argument("--kit", required=True)
    emitter.add_argument("--out", required=True)
    emitter.add_argument("--no-gds", action="store_true", help="netlist and LEF only")
    emitter.set_defaults(action=emit)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(argv)
    arguments.argv = argv
    try:
        arguments.action(arguments)
    except (KitError, SizeError) as error:
        print(f"empsize: {error}", file=sys.stderr)
        return 2
    return 0
