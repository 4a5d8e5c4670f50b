import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .files import writable
from .kits import KitError
from .placement import RB_LIMIT
from .resistors import TEMPERATURES
from .spice import SimulationError
from .spread import TrimError, choose_code, gm_spread

SPREADS = "spreads.txt"
STEP = 1e-3                 # gate step of the replica, each way
RESOLVE_STEP = 0.5          # degC, sweep that follows the physical branch to a temperature both sweeps lost
COLUMNS = ["temp-sweep", "-i(edrain)", "v(xdut.RS)", "v(xdut.RX)", "v(NBIAS)", "v(PBIAS)"]
ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias.sp"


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


def read_rows(path):
    """A wrdata file of the bias bench: a header, then temperature, drain current and node voltages, by temperature."""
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
    return rows


def read_sweep(path):
    """A temperature sweep of the bias bench, -55 to 125 C in 5 C steps."""
    rows = read_rows(path)
    if sorted(rows) != TEMPERATURES:
        raise TrimError(f"{path}: temperatures are not -55 to 125 C in 5 C steps")
    return rows


def physical(values, vdd):
    """Every probed node inside the supply, with a 50 mV margin."""
    return all(-0.05 <= volts <= vdd + 0.05 for volts in values[1:])


def resolve(folder, side, code, start, target, vdd):
    """The bias bench's deck of the folder run again for one code and step, as a DC sweep of temperature from a
    physical neighbour to the temperature that both sweeps lost, in RESOLVE_STEP steps, so that each Newton solve
    starts next to the physical branch. Returns the rows at start and target."""
    import subprocess
    from .spice import FATAL
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise TrimError(f"{deck}: no bias bench deck to solve again")
    text = deck.read_text()
    # the netlist without its control section and .end; elements after the section (the replica) stay
    head, count = re.subn(r"^\.control\s*$.*?^\.endc\s*$\n?", "", text, count=1, flags=re.M | re.I | re.S)
    if not count:
        raise TrimError(f"{deck}: no control section")
    head = re.sub(r"^\.end\s*$", "", head, flags=re.M | re.I)
    name = f"resolve_{side}_{code}_{target:g}"
    step = RESOLVE_STEP if target > start else -RESOLVE_STEP
    lines = [head.rstrip(), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             *(f"alter vt{bit} dc = {vdd * (code >> bit & 1):g}" for bit in range(3)),
             f"alter vstep dc = {STEP if side == 'plus' else -STEP:g}", f"dc temp {start:g} {target:g} {step:g}",
             f"wrdata {name} {' '.join(COLUMNS[1:])}", ".endc", ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = [match[0].strip() for match in FATAL.finditer(log) if "warning" not in match[0].lower()]
    if done.returncode or fatal:
        raise TrimError(f"{folder / name}.sp: ngspice failed ({done.returncode}): "
                        f"{fatal[0] if fatal else log.strip()[-200:]}")
    rows = read_rows(folder / name)
    if round(start, 6) not in rows or round(target, 6) not in rows:
        raise TrimError(f"{folder / name}: no rows at {start:g} and {target:g} C")
    return rows[round(start, 6)], rows[round(target, 6)]


def replica_current(folder, side, code, vdd, resolver=resolve):
    """Drain current of the replica at each temperature, from whichever sweep stayed physical. A temperature that
    neither sweep holds is solved again from its nearest physical neighbour, whose own value must come back."""
    sweeps = [read_sweep(Path(folder) / f"{side}_{direction}_{code}") for direction in ("up", "down")]
    held = {temperature: [sweep[temperature] for sweep in sweeps if physical(sweep[temperature], vdd)]
            for temperature in TEMPERATURES}
    if not any(held.values()):
        raise TrimError(f"code {code}, {side} 1 mV: no physical operating point at any temperature")
    currents = []
    for temperature in TEMPERATURES:
        found = held[temperature]
        if not found:
            start = min((item for item in TEMPERATURES if held[item]),
                        key=lambda item: (abs(item - temperature), item))
            again, row = resolver(folder, side, code, start, temperature, vdd)
            if not math.isclose(again[0], held[start][0][0], rel_tol=1e-3):
                raise TrimError(f"code {code}, {side} 1 mV: solved again from {start:g} C, the replica carries "
                                f"{again[0]:.4g} A there, not {held[start][0][0]:.4g} A")
            if not physical(row, vdd):
                raise TrimError(f"code {code}, {side} 1 mV: no physical operating point at {temperature} C, also "
                                f"when solved again from {start:g} C")
            found = [row]
        if len(found) == 2 and not math.isclose(found[0][0], found[1][0], rel_tol=1e-3):
            raise TrimError(f"code {code}, {side} 1 mV: the sweeps disagree at {temperature} C "
                            f"({found[0][0]:.4g} and {found[1][0]:.4g} A)")
        currents.append(found[0][0])
    return currents


def spreads_from_sweeps(folder, vdd, bits=3, resolver=resolve):
    """gm from the replica's +1 mV and -1 mV sweeps of each code; the spreads are written beside them."""
    folder = Path(folder)
    spreads = {}
    for code in range(2 ** bits):
        plus = replica_current(folder, "plus", code, vdd, resolver)
        minus = replica_current(folder, "minus", code, vdd, resolver)
        spreads[code] = gm_spread([(high - low) / (2 * STEP) for high, low in zip(plus, minus)])
    (folder / SPREADS).write_text("".join(f"{code} {value:.6g}\n" for code, value in spreads.items()))
    return spreads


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
def bias_deck(header, netlist, vdd, nodeset=None):
    """The bias bench with its cells and models in place, as signoff would assemble it, from the built nodeset or
    the given one."""
    from .spice import assemble
    return assemble(BENCH, header, netlist, vdd, nodeset=nodeset)


def run_bias(header, netlist, vdd, folder, bits=3):
    from . import spice
    folder = Path(folder)
    (folder / SPREADS).unlink(missing_ok=True)
    spice.run(bias_deck(header, netlist, vdd), folder, None, name="bias.sp")
    return spreads_from_sweeps(folder, vdd, bits)


def restore_card_tc(kit, header, netlist, folder):
    """Each unit whose body drops its card TC becomes a plain resistor of the unit's 27 C value with the card's
    tc1, tc2 and tnom, as parsed from the kit's model file.

    The whole unit takes the body's TC, which overstates the drift a little, because the heads keep their own
    smaller TC in ngspice."""
    from .resistors import ROOM, ResistorError, Unit, dropped_cards, relative, sweep
    values, count, cards = {}, 0, []
    for kind in materials(kit):
        entry = kit.device(kind)
        try:
            found = dropped_cards(kit.path(entry["model_file"]), entry["subckt"])
        except ResistorError as error:
            raise TrimError(str(error)) from None
        if len(found) > 1:
            raise TrimError(f"{kind}: more than one element drops its TC")
        if found:
            cards.append((kind, entry["model"], found[0]))
    if not cards:
        raise TrimError(f"no resistor of kit {kit.name} drops a card TC")
    text, lines = netlist, []
    for kind, model, card in cards:
        name = f"cardtc_{kind}"
        pattern = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(" + re.escape(model).replace(r"\{width\}", r"\w+")
                             + r")\s+l=(\S+)(.*)$", re.I | re.M)

        def replace(match):
            nonlocal count
            element, a, b, unit, length, rest = match.groups()
            if rest.strip():
                raise TrimError(f"unexpected parameters on {element}: {rest.strip()}")
            key = (unit.lower(), length)
            if key not in values:
                width = next((value for value in kit.device(kind).get("widths", []) if
                              kit.model(kind, value).lower() == key[0]), None)
                if width is None:
                    raise TrimError(f"{element}: {unit} is drawn at no width of {kind}")
                try:
                    (item,), _ = sweep(kit, "signoff", [Unit(element, kind, width, float(length))],
                                       Path(folder) / f"unit{len(values)}", header=header)
                except ResistorError as error:
                    raise TrimError(str(error)) from None
                (_, tc1, tc2), = item.cards
                values[key] = item.room / relative(tc1, tc2, [ROOM], card.tnom)[0]
            count += 1
            return f"R{element} {a} {b} {values[key]:.6g} {name}"

        before = count
        text = pattern.sub(replace, text)
        if count > before:
            lines.append(f".model {name} r tc1={{{card.tc1}}} tc2={{{card.tc2}}} tnom={card.tnom:g}")
    if not count:
        raise TrimError("the netlist has no unit whose body drops a card TC")
    return "\n".join(lines) + "\n" + text, count


def cardtc(kit, folder, header, netlist, vdd, bits=3):
    """The code trimmed on the simulated TCs, and its spread once every unit has its model card's TC."""
    folder = Path(folder)
    simulated = run_bias(header, netlist, vdd, folder / "simulated", bits)
    code = choose_code(simulated)
    restored, _ = restore_card_tc(kit, header, netlist, folder / "units")
    card = run_bias(header, restored, vdd, folder / "card", bits)
    return code, simulated, card


# TRIM COMMAND
SENSITIVITY_STEP = 0.02     # Rb moved by 2 % for d ln gm / d ln Rb
PENDING = ROOT / "signoff" / "pending"
CORE_COLUMNS = ("gm", "ib", "ir", "rs", "nbias", "pbias")   # ib into M1, ir through Rb
CORE_CURRENT = 1e-7         # A, least current of a core that runs


def materials(kit):
    """The two resistor kinds of Rb; the first also holds the fixed part."""
    kinds = kit.data.get("trim", {}).get("materials", [])
    found = [kind for kind in kinds if kind in kit.devices and kit.devices[kind].get("kind") == "resistor"]
    names = {kit.devices[kind].get("material") for kind in found}
    if len(found) != 2 or len(names) != 2:
        raise TrimError(f"kit {kit.name} has no second resistor material for the trim "
                        f"([trim] materials names {kinds or 'none'})")
    for kind in found:
        entry = kit.devices[kind]
        if "model_file" not in entry or "subckt" not in entry:
            raise TrimError(f"kit {kit.name}: {kind} names no model_file and subckt")
        if not kit.path(entry["model_file"]).is_file():
            raise TrimError(f"model file {kit.path(entry['model_file'])} of {kind} is missing")
    return found


def strings(bias, kinds):
    """The string of each material, first the one that holds the fixed segments."""
    first, second = (bias.high, bias.xhigh) if bias.high.kind == kinds[0] else (bias.xhigh, bias.high)
    if first.kind != kinds[0] or second.kind != kinds[1]:
        raise TrimError(f"the design's strings are {bias.high.kind} and {bias.xhigh.kind}, not {kinds}")
    return first, second


def fixed_second(bias, kinds):
    """Units of the second material that no code moves: fixed segments drawn exactly as its unit."""
    _, second = strings(bias, kinds)
    if second.fixed and (second.fixed_width != second.width or second.fixed_l != second.unit_l
                         or second.fixed_bends != second.bends):
        raise TrimError(f"the fixed part of {kinds[1]} must be whole units of it "
                        f"({second.width:g} x {second.unit_l:g} um), not {second.fixed_width:g} x {second.fixed_l:g} um")
    return second.fixed


def string_units(bias, kinds):
    """Unit of each material, the fixed segment, and each unit again at twice its length for the slope."""
    from .resistors import Unit
    first, second = strings(bias, kinds)
    if not first.fixed:
        raise TrimError(f"the fixed segments of Rb must be {kinds[0]}")
    fixed_second(bias, kinds)
    return [Unit("fixed", first.kind, first.fixed_width, first.fixed_l),
            Unit("first", first.kind, first.width, first.unit_l),
            Unit("second", second.kind, second.width, second.unit_l),
            Unit("first long", first.kind, first.width, 2 * first.unit_l),
            Unit("second long", second.kind, second.width, 2 * second.unit_l),
            Unit("fixed long", first.kind, first.fixed_width, 2 * first.fixed_l)], first.fixed


def core_deck(kit, bias, corner, strings):
    """One beta-multiplier core for each Rb netlist (from node rs<i> to rb<i>, which a 0 V source ties to ground),
    each with a replica of M1 whose gate sits 1 mV above and 1 mV below NBIAS, swept over temperature."""
    from .netlist import sizes
    from .nodeset import bias_start
    from .spice import model_header
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    core, mirror = bias.mos["core"], bias.mos["mirror"]
    nfet, pfet = kit.model("nfet"), kit.model("pfet")
    start = bias_start(corner.vdd, kit)
    lines = [f"cgmbias core at {corner.name}", model_header(kit, corner).strip(), f"Vdd vdd 0 {corner.vdd}"]
    columns = []
    for index, string in enumerate(strings):
        replica = f"{nfet} {sizes(kit, 'nfet', core.w, core.l, core.nf)}"
        mirrored = f"{pfet} {sizes(kit, 'pfet', mirror.w, mirror.l, mirror.nf)}"
        lines += [f"XM1_{index} nb{index} nb{index} 0 0 {replica}",
                  f"XM2_{index} pb{index} nb{index} rs{index} 0 {nfet} "
                  f"{sizes(kit, 'nfet', core.w * bias.k, core.l, core.nf * bias.k)}",
                  f"XM3_{index} pb{index} pb{index} vdd vdd {mirrored}",
                  f"XM4_{index} n{index} pb{index} vdd vdd {mirrored}",
                  f"VI{index} n{index} nb{index} 0",
                  string.strip(), f"VR{index} rb{index} 0 0",
                  f"EP{index} dp{index} 0 nb{index} 0 1", f"EM{index} dm{index} 0 nb{index} 0 1",
                  f"EG{index} g{index} 0 nb{index} 0 1",
                  f"VP{index} gp{index} g{index} {STEP}", f"VM{index} gm{index} g{index} {-STEP}",
                  f"XRP{index} dp{index} gp{index} 0 0 {replica}", f"XRM{index} dm{index} gm{index} 0 0 {replica}",
                  f".nodeset v(nb{index})={start['NBIAS']} v(pb{index})={start['PBIAS']}"]
        columns += [f"(i(em{index})-i(ep{index}))/{2 * STEP}", f"i(vi{index})", f"i(vr{index})", f"v(rs{index})",
                    f"v(nb{index})", f"v(pb{index})"]
    # the 1 mV step moves the replica current by about 4 %, so the default reltol would show in gm
    lines += [".option reltol=1e-6", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {TEMPERATURES[1] - TEMPERATURES[0]}",
              f"wrdata core.txt {' '.join(columns)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_core(kit, bias, corner, strings, folder):
    """gm, Ib, RS, NBIAS and PBIAS of each core over temperature; a core off or outside the supply fails."""
    from .resistors import ResistorError, read_table
    from .spice import run
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    run(core_deck(kit, bias, corner, strings), folder, kit, name="core.sp")
    try:
        values = read_table(Path(folder) / "core.txt", len(CORE_COLUMNS) * len(strings))
    except ResistorError as error:
        raise TrimError(str(error)) from None
    cores = []
    for index in range(len(strings)):
        block = values[:, 1 + len(CORE_COLUMNS) * index:1 + len(CORE_COLUMNS) * (index + 1)]
        cores.append(check_core(dict(zip(CORE_COLUMNS, block.T)), corner.vdd, f"{corner.name}: core {index}"))
    return values[:, 0], cores


def check_core(figures, vdd, label):
    """A core that carries under 0.1 uA, or has a node more than 50 mV outside the supply, fails."""
    current = min(min(figures["ib"]), min(figures["ir"]))
    if current < CORE_CURRENT or min(figures["gm"]) <= 0:
        raise TrimError(f"{label} is off ({current:.3g} A)")
    nodes = np.concatenate([figures["rs"], figures["nbias"], figures["pbias"]])
    if nodes.min() < -0.05 or nodes.max() > vdd + 0.05:
        raise TrimError(f"{label} has a node outside the supply ({nodes.min():.3f} to {nodes.max():.3f} V)")
    return figures


def measure_corner(kit, bias, corner, kinds, folder, progress=None):
    """Unit sweeps and the ideal-Rb core at one corner."""
    from .placement import Corner
    from .resistors import sweep
    folder = Path(folder)
    units, fixed_count = string_units(bias, kinds)
    sweeps, _ = sweep(kit, corner, units, folder / "units")
    if progress:
        progress(f"{corner}: resistor units swept")
    fixed, first, second = sweeps[:3]
    rb = (fixed_count * fixed.room + (2 ** bias.bits - 1) * (first.room + second.room) / 2
          + fixed_second(bias, kinds) * second.room)
    strings = [f"RB{index} rs{index} rb{index} {rb * scale:.6g}" for index, scale in enumerate((1, 1 + SENSITIVITY_STEP))]
    temperatures, (plain, moved) = run_core(kit, bias, corner, strings, folder / "core")
    if progress:
        progress(f"{corner}: core with an ideal Rb swept")
    sensitivity = np.log(moved["gm"] / plain["gm"]) / np.log(1 + SENSITIVITY_STEP)
    resistors = {"simulated": (fixed.simulated(), first.simulated(), second.simulated()),
                 "card": (fixed.card(), first.card(), second.card())}
    return Corner(corner, np.asarray(temperatures), plain["gm"], sensitivity, resistors), sweeps, rb, plain


def line(sweeps, name):
    """Resistance at 27 C against drawn length, from the unit swept at two lengths: (length, ohms, ohms per um)."""
    units = {item.unit.name: item for item in sweeps}
    short, long = units[name], units[f"{name} long"]
    return short.unit.length, short.room, (long.room - short.room) / (long.unit.length - short.unit.length)


def unit_length(sweeps, name, target, grid):
    """Drawn length of a unit for a target resistance at 27 C, on the grid."""
    length, ohms, slope = line(sweeps, name)
    return round(round((length + (target - ohms) / slope) / grid) * grid, 6)


def resistance(sweeps, name, drawn):
    """Resistance at 27 C of a unit drawn at another length."""
    length, ohms, slope = line(sweeps, name)
    return ohms + slope * (drawn - length)


def drawn_placement(sweeps, rb, bits, fixed=0):
    """The placement of the committed string: a unit the mean of the two materials' units at 27 C."""
    from .placement import Placement
    units = {item.unit.name: item for item in sweeps}
    return Placement(bits, (units["first"].room + units["second"].room) / 2 / rb, fixed)


def summarize(sweeps, names=("fixed", "first", "second")):
    """tc1 and tc2 about 27 C of each unit, simulated and with the card, at one corner."""
    rows = {}
    for item in sweeps:
        if item.unit.name in names:
            rows[item.unit.name] = (item, *item.tcs())
    return rows


def drawn_string(sweeps, step, rb, grid, fixed_count, bits, second_fixed=0):
    """Unit and fixed lengths that give a unit of step * Rb in both materials and keep Rb at 27 C."""
    target = step * rb
    fixed = (rb - (2 ** bits - 1 + second_fixed) * target) / fixed_count
    if fixed <= 0:
        raise TrimError(f"a unit of {target:.1f} ohm leaves no fixed part in {rb:.1f} ohm")
    return {"first": unit_length(sweeps, "first", target, grid), "second": unit_length(sweeps, "second", target, grid),
            "fixed": unit_length(sweeps, "fixed", fixed, grid), "unit_ohms": target, "fixed_ohms": fixed}


def rb_by_code(sweeps, lengths, fixed_count, bits, second_fixed=0):
    """Rb at 27 C of every code with the drawn lengths."""
    fixed = resistance(sweeps, "fixed", lengths["fixed"]) * fixed_count
    first, second = resistance(sweeps, "first", lengths["first"]), resistance(sweeps, "second", lengths["second"])
    units = 2 ** bits - 1
    return [fixed + (units - code) * first + (second_fixed + code) * second for code in range(2 ** bits)]


def rb_moved(values, corner):
    """How far Rb at 27 C moves over the codes, in % of the least."""
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise TrimError(f"{corner}: Rb of the codes is not a list of positive resistances: {values}")
    return (max(values) - min(values)) / min(values) * 100


def rb_misses(label, values, misses, limit=RB_LIMIT):
    """How far Rb moves over the codes; past the limit it joins misses as (label, move)."""
    moved = rb_moved(values, label)
    if moved > limit:
        misses.append((label, moved))
    return moved


PENDING_KEY = "empsize:trim:cgmbias"


def pending_row(kit, path=None):
    """The reason of the trim's row in signoff/pending for a kit, whose reason begins with the kit's name, or None
    without one."""
    path = Path(path or PENDING)
    if not path.is_file():
        raise TrimError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == PENDING_KEY:
            if len(words) < 2 or not words[1].strip():
                raise TrimError(f"{path}: {PENDING_KEY} gives no reason")
            kit_name, _, reason = words[1].strip().partition(":")
            if kit_name == kit.name:
                if not reason.strip():
                    raise TrimError(f"{path}: {PENDING_KEY} gives no reason for {kit.name}")
                return reason.strip()
    return None


def rb_verdict(kit, misses, path=None):
    """Lines on Rb over the codes: a miss fails unless the kit's pending row lists it, and a row with no miss
    under it fails."""
    key, reason = f"{PENDING_KEY} ({kit.name})", pending_row(kit, path)
    worst = max(misses, key=lambda miss: miss[1]) if misses else None
    if not misses:
        if reason is not None:
            raise TrimError(f"Rb holds {RB_LIMIT:g} % over the codes at every corner, so remove {key} from signoff/pending")
        return [f"Rb at 27 C holds {RB_LIMIT:g} % over the codes at every corner."]
    text = (f"Rb at 27 C moves by more than {RB_LIMIT:g} % over the codes at {len(misses)} corner(s) of the placement "
            f"and the committed string, worst {worst[1]:.2f} % ({worst[0]})")
    if reason is None:
        raise TrimError(f"{text}, and signoff/pending has no {key}")
    return [f"MISS: {text}. Listed in signoff/pending as {key}: {reason}"]


def trim(bias, bits, out="build/trim", work="build/trim/work", jobs=None, progress=None):
    """Measures every corner, places the range of the bias cell, and writes the code table; returns the report's
    lines, the folder of the table and its record."""
    from concurrent.futures import ThreadPoolExecutor
    from .placement import PlacementError, judge, place, predicted_gm
    from .resistors import ResistorError, mean_tc

    kit = bias.kit
    if not isinstance(bits, int) or not 1 <= bits <= 8:
        raise TrimError(f"--bits must be 1 to 8, not {bits}")
    if bits != bias.bits:
        raise TrimError(f"cgmbias has {bias.bits} trim pins (TRIM0 to TRIM{bias.bits - 1}), so --bits must be "
                        f"{bias.bits}, not {bits}")
    kinds = materials(kit)
    writable(out)
    writable(work)
    _, fixed_count = string_units(bias, kinds)
    drawn_fixed = fixed_second(bias, kinds)
    pending_row(kit)
    corners = list(kit.corners)
    total, done = 2 * len(corners), [0]

    def step(text):
        done[0] += 1
        if progress:
            progress(f"{text} ({done[0]} of {total})")

    try:
        with ThreadPoolExecutor(jobs or min(len(corners), os.cpu_count() or 1)) as pool:
            measured = list(pool.map(lambda name: measure_corner(kit, bias, name, kinds, Path(work) / kit.name / name, step),
                                     corners))
    except ResistorError as error:
        raise TrimError(str(error)) from None
    data = {item[0].name: item for item in measured}
    typical = "tt" if "tt" in data else corners[0]
    _, sweeps, rb, _ = data[typical]
    rooms = {name: [item.room for item in data[name][1][:3]] for name in corners}
    for name in corners:
        data[name][0].scale = tuple(value / base for value, base in zip(rooms[name], rooms[typical]))
    try:
        placement, outcomes = place([item[0] for item in measured], bits)
        drawn = drawn_placement(sweeps, rb, bias.bits, drawn_fixed)
        committed = [judge(drawn, item[0]) for item in measured]
    except PlacementError as error:
        raise TrimError(str(error)) from None
    lengths = drawn_string(sweeps, placement.step, rb, kit.grid, fixed_count, bits, placement.fixed)

    # REPORT
    lines = [f"cgmbias trim on {kit.name}, {bits} bits, {kinds[0]} and {kinds[1]}", ""]
    lines += ["Resistor TCs about 27 C (tc1 in ppm/K, tc2 in ppm/K2), simulated and with the model card:", "",
              "| corner | unit | W x L (um) | R 27 C (ohm) | tc1 sim | tc2 sim | tc1 card | tc2 card |",
              "|---|---|---|---|---|---|---|---|"]
    cards = []
    for name in corners:
        for role, (item, simulated, card) in summarize(data[name][1]).items():
            lines.append(f"| {name} | {kit.model(item.unit.kind, item.unit.width)} ({role}) | {item.unit.width:g} x "
                         f"{item.unit.length:g} | {item.room:.1f} | {simulated[0] * 1e6:+.1f} | {simulated[1] * 1e6:+.3f} "
                         f"| {card[0] * 1e6:+.1f} | {card[1] * 1e6:+.3f} |")
            cards += [(name, item.unit.kind, card_, tc1, tc2) for card_, tc1, tc2 in item.cards]
    lines += ["", "Model cards whose TC ngspice drops, as parsed from the kit's model file and evaluated at each corner:", ""]
    for name, kind, card, tc1, tc2 in cards:
        lines.append(f"- {name}: {kind} element {card.element}, card {card.model}: tc1 = {{{card.tc1}}} = {tc1:.6g}/K, "
                     f"tc2 = {card.tc2} = {tc2:.6g}/K2, tnom = {card.tnom:g} C")
    if not cards:
        lines.append("- none")
    lines += ["", "Ideal zero-TC Rb (the string's value at 27 C at each corner):", "",
              "| corner | Rb (ohm) | gm 27 C (uS) | gm spread (%) | d ln gm / d ln Rb at 27 C |", "|---|---|---|---|---|"]
    for name in corners:
        corner = data[name][0]
        room = int(np.argmin(np.abs(corner.temperatures - 27)))
        lines.append(f"| {name} | {data[name][2]:.1f} | {corner.gm[room] * 1e6:.2f} | {gm_spread(corner.gm):.2f} | "
                     f"{corner.sensitivity[room]:.3f} |")

    # CODE TABLE
    codes = 2 ** bits
    corner = data[typical][0]
    rbs = rb_by_code(sweeps, lengths, fixed_count, bits, placement.fixed)
    start = (f"code 0 all {kinds[0]}" if not placement.fixed else
             f"{placement.fixed} units of {kinds[1]} outside the trim, so code 0 puts {placement.offset * 100:.2f} % of "
             f"Rb in {kinds[1]}")
    lines += ["", f"Placement: a unit of {placement.step * 100:.3f} % of Rb ({lengths['unit_ohms']:.1f} ohm), {start}, "
              f"code {codes - 1} puts {placement.share(codes - 1) * 100:.2f} % of Rb in {kinds[1]}. Drawn: {kinds[0]} unit "
              f"L = {lengths['first']:g} um, {kinds[1]} unit L = {lengths['second']:g} um, {fixed_count} fixed segments "
              f"L = {lengths['fixed']:g} um.", "",
              f"| code | {kinds[1]} share | {kinds[0]} share | Rb 27 C {typical} (ohm) | TC of Rb sim (ppm/K) | "
              f"TC of Rb card (ppm/K) | gm spread {typical} sim (%) | gm spread {typical} card (%) |",
              "|---|---|---|---|---|---|---|---|"]
    table = []
    for code in range(codes):
        share = placement.share(code)
        ratios = {tcs: placement.ratio(corner, share, tcs) for tcs in ("simulated", "card")}
        row = {"code": code, "second_share": share, "first_share": 1 - share, "rb_ohms": rbs[code],
               "tc_simulated": mean_tc(ratios["simulated"], corner.temperatures),
               "tc_card": mean_tc(ratios["card"], corner.temperatures),
               "spread_simulated": gm_spread(predicted_gm(corner, ratios["simulated"])),
               "spread_card": gm_spread(predicted_gm(corner, ratios["card"]))}
        table.append(row)
        lines.append(f"| {code} | {share * 100:.2f} % | {(1 - share) * 100:.2f} % | {rbs[code]:.1f} | "
                     f"{row['tc_simulated'] * 1e6:+.0f} | {row['tc_card'] * 1e6:+.0f} | {row['spread_simulated']:.2f} | "
                     f"{row['spread_card']:.2f} |")
    lines += ["", "| corner | optimum share sim | optimum share card | chosen code (sim) | spread sim (%) | "
              "spread card (%) | best code card | Rb 27 C over codes (%) |", "|---|---|---|---|---|---|---|---|"]
    ends, misses = [], []
    for name, outcome in zip(corners, outcomes):
        rb_spread = rb_misses(f"placement, {name}", rb_by_code(data[name][1], lengths, fixed_count, bits,
                                                                placement.fixed), misses)
        best = min(range(codes), key=lambda code: outcome.spreads["card"][code])
        lines.append(f"| {name} | {outcome.optimum['simulated'] * 100:.2f} % | {outcome.optimum['card'] * 100:.2f} % | "
                     f"{outcome.code} | {outcome.spreads['simulated'][outcome.code]:.2f} | "
                     f"{outcome.spreads['card'][outcome.code]:.2f} | {best} | {rb_spread:.2f} |")
        if outcome.code in (0, codes - 1):
            ends.append(f"{name} (code {outcome.code})")
    lines.append("")
    if ends:
        lines.append(f"The simulated choice sits at an end of the range at {', '.join(ends)}: the simulated optimum lies "
                     f"outside it, and the range is placed for the card TC.")
    else:
        lines.append("The simulated choice lies inside the range at every corner.")

    # COMMITTED STRING
    apart = (placement.share(codes - 1) - drawn.share(codes - 1)) / drawn.step
    lines += ["", f"Committed string (designs/{kit.name}/cgmbias.toml): a unit of {drawn.step * 100:.3f} % of Rb, "
              f"{drawn.fixed} fixed units of {kinds[1]}, range {drawn.share(0) * 100:.2f} to "
              f"{drawn.share(codes - 1) * 100:.2f} %; the placement's range ends {apart:+.2f} units from it."]
    reproduced = abs(apart) <= 1 and drawn.fixed == placement.fixed
    lines.append("The placement reproduces the committed string within one unit, with the same fixed units."
                 if reproduced else
                 "THE PLACEMENT DOES NOT REPRODUCE THE COMMITTED STRING within one unit; regenerate the design point.")
    faults = [fault for outcome in committed for fault in outcome.faults if not fault.startswith("Rb over the codes")]
    lines.append("The committed string keeps every rule." if not faults else
                 "The committed string breaks: " + "; ".join(faults))
    drawn_lengths = {item.unit.name: item.unit.length for item in sweeps}
    lines += ["", "| corner | chosen code (sim) | spread sim (%) | spread card (%) | best code card | "
              "Rb 27 C over codes (%) |", "|---|---|---|---|---|---|"]
    for name, outcome in zip(corners, committed):
        moved = rb_misses(f"committed, {name}", rb_by_code(data[name][1], drawn_lengths, fixed_count, bits,
                                                            drawn_fixed), misses)
        best = min(range(codes), key=lambda code: outcome.spreads["card"][code])
        lines.append(f"| {name} | {outcome.code} | {outcome.spreads['simulated'][outcome.code]:.2f} | "
                     f"{outcome.spreads['card'][outcome.code]:.2f} | {best} | {moved:.2f} |")

    # FILES
    try:
        lines += [""] + rb_verdict(kit, misses)
        failure = None
    except TrimError as error:
        lines += ["", f"FAIL: {error}"]
        failure = error
    folder = Path(out) / kit.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cgmbias.txt").write_text("\n".join(lines) + "\n")
    record = {"kit": kit.name, "bits": bits, "materials": kinds, "step": placement.step, "fixed": placement.fixed,
              "rb_ohms": rb, "rb_misses": misses,
              "lengths": lengths, "codes": table, "reproduced": reproduced,
              "corners": {name: {"optimum": outcome.optimum, "code": outcome.code, "spreads": outcome.spreads}
                          for name, outcome in zip(corners, outcomes)},
              "committed": {"step": drawn.step, "fixed": drawn.fixed,
                            "corners": {name: {"optimum": outcome.optimum, "code": outcome.code,
                                               "spreads": outcome.spreads} for name, outcome in zip(corners, committed)}}}
    (folder / "cgmbias.json").write_text(json.dumps(record, indent=1) + "\n")
    if failure:
        raise TrimError(f"{failure} (table in {folder / 'cgmbias.txt'})")
    return lines, folder, record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    picker = commands.add_parser("pick", help="choose the trim code of one bias run (the bench's post script)")
    picker.add_argument("--spreads", help=f"a spread file to choose from, in place of the currents in $SIGNOFF_DIR")
    picker.add_argument("--bits", type=int, default=3)
    carder = commands.add_parser("cardtc", help="signoff command bench: the trimmed code with the card TCs restored")
    carder.add_argument("--kit", required=True)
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
            from .kits import Kit
            code, simulated, card = cardtc(Kit(arguments.kit), environment["dir"], header, netlist,
                                           float(environment["vdd"]))
            print(f"trim_code = {code}")
            print(f"gm_spread_simulated_pct = {simulated[code]:.6g}")
            print(f"gm_spread_pct = {card[code]:.6g}")
        else:
            for path in arguments.files:
                code, spread = audit(path, arguments.bits)
                print(f"{path}: code {code}, {spread:g} %, the least spread")
    except (TrimError, OSError, SimulationError, KitError) as error:
        print(f"empsize.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
