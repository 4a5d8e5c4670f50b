import argparse
import math
import os
import re
import sys
from pathlib import Path

SPREADS = "spreads.txt"


class TrimError(ValueError):
    pass


def read_spreads(path, bits=3):
    """Per-code peak-to-peak gm spread in %, as the bias bench writes it: one 'code spread' pair a line."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no spread file")
    spreads = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\d+)\s+([-+0-9.eE]+|nan|inf)\s*", line, re.I)
        if not match:
            raise TrimError(f"{path}:{number}: cannot read '{line.strip()}'")
        code, value = int(match[1]), float(match[2])
        if code in spreads:
            raise TrimError(f"{path}:{number}: code {code} given twice")
        if not math.isfinite(value) or value < 0:
            raise TrimError(f"{path}:{number}: spread {value} of code {code} is not a finite percentage")
        spreads[code] = value
    expected = set(range(2 ** bits))
    if set(spreads) != expected:
        missing = sorted(expected - set(spreads))
        extra = sorted(set(spreads) - expected)
        raise TrimError(f"{path}: codes missing {missing}, unexpected {extra}")
    return spreads


def choose_code(spreads):
    """The code with the least spread; a tie goes to the lower code."""
    if not spreads:
        raise TrimError("no spreads to choose from")
    return min(sorted(spreads), key=lambda code: spreads[code])


def pick(folder, bits=3):
    spreads = read_spreads(Path(folder) / SPREADS, bits)
    code = choose_code(spreads)
    return code, spreads[code]


def audit(path, bits=3):
    """Runs the bench's post script on a spread file and checks its choice without choose_code."""
    import subprocess
    spreads = read_spreads(path, bits)
    least = spreads[0]
    for value in spreads.values():
        if value < least:
            least = value
    folder = Path(path).parent
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "empsize.trim", "pick", "--spreads", str(path)],
                          capture_output=True, text=True, env=environment)
    if done.returncode:
        raise TrimError(f"pick failed: {done.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if "trim_code" not in figures or "gm_spread_pct" not in figures:
        raise TrimError(f"pick printed no trim_code or gm_spread_pct: {done.stdout!r}")
    code, spread = int(figures["trim_code"]), float(figures["gm_spread_pct"])
    if spreads.get(code) != least or not math.isclose(spread, least, rel_tol=1e-5):
        raise TrimError(f"pick chose code {code} with {spread:g} %, but the least spread is {least:g} %")
    return code, spread


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    picker = commands.add_parser("pick", help="choose the trim code of one bias run (the bench's post script)")
    picker.add_argument("--spreads", help=f"spread file (default: $SIGNOFF_DIR/{SPREADS})")
    picker.add_argument("--bits", type=int, default=3)
    checker = commands.add_parser("audit", help="check pick's choice on spread files of bias runs")
    checker.add_argument("files", nargs="+")
    checker.add_argument("--bits", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "pick":
            path = arguments.spreads or Path(os.environ.get("SIGNOFF_DIR", ".")) / SPREADS
            spreads = read_spreads(path, arguments.bits)
            code = choose_code(spreads)
            print(f"gm_spread_pct = {spreads[code]:.6g}")
            print(f"trim_code = {code}")
        else:
            for path in arguments.files:
                code, spread = audit(path, arguments.bits)
                print(f"{path}: code {code}, {spread:g} %, the least spread")
    except TrimError as error:
        print(f"empsize.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
