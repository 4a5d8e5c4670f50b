import argparse
import math
import os
import re
import sys
from pathlib import Path

from .spice import SimulationError

SPREADS = "spreads.txt"
STEP = 1e-3                 # gate step of the replica, each way
TEMPERATURES = [-55 + 5 * index for index in range(37)]
COLUMNS = ["temp-sweep", "-i(edrain)", "v(xdut.RS)", "v(xdut.RX)", "v(NBIAS)", "v(PBIAS)"]
ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias.sp"
XHIGH = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\w+)\s+l=(\S+)(.*)$", re.I | re.M)

# The model card's TC of res_xhigh_po, which ngspice drops because the body is an expression resistor.
CARD_MODEL = ".model cardtc_xhigh r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=27"


class TrimError(ValueError):
    pass


def read_spreads(path, bits=3):
    """Per-code peak-to-peak gm spread in %, as the bias bench writes it: one 'code spread' pair a line."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no spread file")
    spreads = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\d+)\s+(\S+)\s*", line)
        try:
            code, value = int(match[1]), float(match[2])
        except (TypeError, ValueError):
            raise TrimError(f"{path}:{number}: cannot read '{line.strip()}'") from None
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


def read_sweep(path):
    """A wrdata file of the bias bench: a header, then temperature, drain current and node voltages."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no sweep file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split()[0] != "temp-sweep":
        raise TrimError(f"{path}: no header line")
    width = len(lines[0].split())
    if width != len(COLUMNS) or lines[0].split()[1:] != COLUMNS[1:]:
        raise TrimError(f"{path}: columns are {lines[0].split()}, not {COLUMNS}")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise TrimError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise TrimError(f"{path}:{number}: expected {width} finite numbers")
        rows[round(values[0], 6)] = values[1:]
    if sorted(rows) != TEMPERATURES:
        raise TrimError(f"{path}: temperatures are not -55 to 125 C in 5 C steps")
    return rows


def physical(values, vdd):
    """Every probed node inside the supply, with a 50 mV margin."""
    return all(-0.05 <= volts <= vdd + 0.05 for volts in values[1:])


def replica_current(folder, side, code, vdd):
    """Drain current of the replica at each temperature, from whichever sweep stayed physical."""
    sweeps = [read_sweep(Path(folder) / f"{side}_{direction}_{code}") for direction in ("up", "down")]
    currents = []
    for temperature in TEMPERATURES:
        found = [sweep[temperature] for sweep in sweeps if physical(sweep[temperature], vdd)]
        if not found:
            raise TrimError(f"code {code}, {side} 1 mV: no physical operating point at {temperature} C")
        if len(found) == 2 and not math.isclose(found[0][0], found[1][0], rel_tol=1e-3):
            raise TrimError(f"code {code}, {side} 1 mV: the sweeps disagree at {temperature} C "
                            f"({found[0][0]:.4g} and {found[1][0]:.4g} A)")
        currents.append(found[0][0])
    return currents


def gm_spread(gm):
    """Peak-to-peak over the mid value, in %."""
    if min(gm) <= 0:
        raise TrimError(f"gm of {min(gm):.3g} S is not positive: the gate steps are swapped or the core is off")
    return (max(gm) - min(gm)) / ((max(gm) + min(gm)) / 2) * 100


def spreads_from_sweeps(folder, vdd, bits=3):
    """gm from the replica's +1 mV and -1 mV sweeps of each code; the spreads are written beside them."""
    folder = Path(folder)
    spreads = {}
    for code in range(2 ** bits):
        plus = replica_current(folder, "plus", code, vdd)
        minus = replica_current(folder, "minus", code, vdd)
        spreads[code] = gm_spread([(high - low) / (2 * STEP) for high, low in zip(plus, minus)])
    (folder / SPREADS).write_text("".join(f"{code} {value:.6g}\n" for code, value in spreads.items()))
    return spreads


def choose_code(spreads):
    """The code with the least spread; a tie goes to the lower code."""
    if not spreads:
        raise TrimError("no spreads to choose from")
    return min(sorted(spreads), key=lambda code: spreads[code])


def audit(path, bits=3):
    """Runs the bench's post script on a spread file and checks its choice without choose_code."""
    import subprocess
    spreads = read_spreads(path, bits)
    least = spreads[0]
    for value in spreads.values():
        if value < least:
            least = value
    done = subprocess.run([sys.executable, "-m", "empsize.trim", "pick", "--spreads", str(path)],
                          capture_output=True, text=True)
    if done.returncode:
        raise TrimError(f"pick failed: {done.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if "trim_code" not in figures or "gm_spread_pct" not in figures:
        raise TrimError(f"pick printed no trim_code or gm_spread_pct: {done.stdout!r}")
    code, spread = int(figures["trim_code"]), float(figures["gm_spread_pct"])
    if spreads.get(code) != least or not math.isclose(spread, least, rel_tol=1e-5):
        raise TrimError(f"pick chose code {code} with {spread:g} %, but the least spread is {least:g} %")
    return code, spread


# BIAS RUNS OUTSIDE SIGNOFF
def bias_deck(header, netlist, vdd):
    """The bias bench with its cells and models in place, as signoff would assemble it."""
    body = BENCH.read_text().splitlines()
    title, body = body[0], [line for line in body[1:] if line.strip().lower() != ".end"]
    return "\n".join([title, header.strip(), netlist.strip(), *body, f".param vdd={vdd}", ".end", ""])


def run_bias(header, netlist, vdd, folder, bits=3):
    from . import spice
    folder = Path(folder)
    (folder / SPREADS).unlink(missing_ok=True)
    spice.run(bias_deck(header, netlist, vdd), folder, None, name="bias.sp")
    return spreads_from_sweeps(folder, vdd, bits)


def unit_resistance(header, width, length, folder):
    """Resistance of one res_xhigh_po unit at 27 C, 10 mV across it."""
    from . import spice
    deck = "\n".join(["res_xhigh_po unit at 27 C", header.strip(), ".temp 27", "V1 a 0 10m",
                      f"X1 a 0 0 sky130_fd_pr__res_xhigh_po_{width} l={length}", ".control", "set num_threads=1", "op",
                      "let ohms = 10m / abs(i(v1))", "print ohms", ".endc", ".end", ""])
    return spice.run(deck, folder, None, name="unit.sp", expect=["ohms"])["ohms"]


def restore_card_tc(header, netlist, folder):
    """Each res_xhigh_po unit becomes a plain resistor of its 27 C value with the model card's TC."""
    values, count = {}, 0

    def replace(match):
        nonlocal count
        name, a, b, width, length, rest = match.groups()
        if rest.strip():
            raise TrimError(f"unexpected parameters on {name}: {rest.strip()}")
        key = (width.lower(), length)
        if key not in values:
            values[key] = unit_resistance(header, *key, Path(folder) / f"unit{len(values)}")
        count += 1
        return f"R{name} {a} {b} {values[key]:.6g} cardtc_xhigh"

    text = XHIGH.sub(replace, netlist)
    if not count:
        raise TrimError("the netlist has no res_xhigh_po unit")
    return CARD_MODEL + "\n" + text, count


def cardtc(folder, header, netlist, vdd, bits=3):
    """The code trimmed on the simulated TCs, and its spread once res_xhigh_po has the model card's TC."""
    folder = Path(folder)
    simulated = run_bias(header, netlist, vdd, folder / "simulated", bits)
    code = choose_code(simulated)
    restored, _ = restore_card_tc(header, netlist, folder / "units")
    card = run_bias(header, restored, vdd, folder / "card", bits)
    return code, simulated, card


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    picker = commands.add_parser("pick", help="choose the trim code of one bias run (the bench's post script)")
    picker.add_argument("--spreads", help=f"a spread file to choose from, in place of the currents in $SIGNOFF_DIR")
    picker.add_argument("--bits", type=int, default=3)
    commands.add_parser("cardtc", help="signoff command bench: the trimmed code with res_xhigh_po's card TC restored")
    checker = commands.add_parser("audit", help="check pick's choice on spread files of bias runs")
    checker.add_argument("files", nargs="+")
    checker.add_argument("--bits", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "pick":
            if arguments.spreads:
                spreads = read_spreads(arguments.spreads, arguments.bits)
            elif os.environ.get("SIGNOFF_DIR") and os.environ.get("SIGNOFF_VDD"):
                spreads = spreads_from_sweeps(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), arguments.bits)
            else:
                raise TrimError("no --spreads, and SIGNOFF_DIR or SIGNOFF_VDD is unset")
            code = choose_code(spreads)
            print(f"gm_spread_pct = {spreads[code]:.6g}")
            print(f"trim_code = {code}")
        elif arguments.command == "cardtc":
            environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist", "vdd")}
            missing = [name for name, value in environment.items() if not value]
            if missing:
                raise TrimError(f"not run by signoff: SIGNOFF_{', SIGNOFF_'.join(name.upper() for name in missing)} unset")
            header, netlist = Path(environment["header"]).read_text(), Path(environment["netlist"]).read_text()
            code, simulated, card = cardtc(environment["dir"], header, netlist, float(environment["vdd"]))
            print(f"trim_code = {code}")
            print(f"gm_spread_simulated_pct = {simulated[code]:.6g}")
            print(f"gm_spread_pct = {card[code]:.6g}")
        else:
            for path in arguments.files:
                code, spread = audit(path, arguments.bits)
                print(f"{path}: code {code}, {spread:g} %, the least spread")
    except (TrimError, OSError, SimulationError) as error:
        print(f"empsize.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
