import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .netlist import sizes
from .spice import model_header, run

TEMPERATURES = [-55 + 5 * index for index in range(37)]
ROOM = 27.0
PROBE = 10e-3                # volts across each unit in the sweep


class ResistorError(ValueError):
    pass


# MODEL CARDS
@dataclass(frozen=True)
class Card:
    """A model card whose TC ngspice does not apply, as written in the kit's model file."""
    element: str
    model: str
    tc1: str
    tc2: str
    tnom: float


def statements(text):
    """SPICE lines with continuations joined and comments removed."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subckt_body(path, name):
    path = Path(path)
    if not path.is_file():
        raise ResistorError(f"model file {path} is missing")
    lines = statements(path.read_text())
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}\s", line + " ", re.I)), None)
    if start is None:
        raise ResistorError(f"{path} defines no subcircuit {name}")
    end = next((index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ResistorError(f"{path}: subcircuit {name} has no .ends")
    return lines[start + 1:end]


def card_value(card, name):
    match = re.search(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|'[^']*'|\S+)", card, re.I)
    if not match:
        return None
    return match[1].strip("{}'").strip()


def dropped_cards(path, name):
    """Cards of the resistors whose value depends on a node voltage.

    ngspice turns such a resistor into a behavioural element and ignores tc1 and tc2 of its model card, so the
    card is the only record of the TC that silicon has (the body of res_xhigh_po)."""
    body = subckt_body(path, name)
    models = {}
    for line in body:
        match = re.match(r"\.model\s+(\S+)\s+r\b(.*)$", line, re.I)
        if match:
            models[match[1].lower()] = match[2]
    cards = []
    for line in body:
        match = re.match(r"(r\S*)\s+\S+\s+\S+\s+(\S+)\s+(.*)$", line, re.I)
        if not match or not re.search(r"\bv\s*\(", match[3], re.I):
            continue
        element, model = match[1].lower(), match[2].lower()
        if model not in models:
            raise ResistorError(f"{path}: {name} uses model {model} for {element}, and the subcircuit has no such card")
        text = models[model]
        tc1, tc2, tnom = (card_value(text, key) for key in ("tc1", "tc2", "tnom"))
        if tc1 is None or tc2 is None:
            raise ResistorError(f"{path}: the card {model} of {name} has no tc1 or tc2")
        try:
            tnom = float(tnom) if tnom is not None else ROOM
        except ValueError:
            raise ResistorError(f"{path}: cannot read tnom '{tnom}' of the card {model}") from None
        cards.append(Card(element, model, tc1, tc2, tnom))
    return cards


# UNIT SWEEPS
@dataclass(frozen=True)
class Unit:
    name: str               # role in the string: xhigh, high, fixed
    kind: str               # kit device
    width: float
    length: float


def fit_tc(temperatures, ohms, reference=ROOM):
    """tc1 and tc2 of R(T) = R0 (1 + tc1 (T - T0) + tc2 (T - T0)^2), least squares, T0 = reference."""
    temperatures, ohms = np.asarray(temperatures, float), np.asarray(ohms, float)
    if len(temperatures) != len(ohms) or len(ohms) < 3:
        raise ResistorError(f"a TC fit needs at least three points, got {len(ohms)}")
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise ResistorError("a swept resistance is not a positive finite number")
    delta = temperatures - reference
    second, first, zero = np.polyfit(delta, ohms, 2)
    return zero, first / zero, second / zero


def relative(tc1, tc2, temperatures, reference=ROOM):
    delta = np.asarray(temperatures, float) - reference
    return 1 + tc1 * delta + tc2 * delta ** 2


def card_curve(card_tc1, card_tc2, tnom, temperatures):
    """R(T) / R(27 C) of a card referred to its own tnom."""
    return relative(card_tc1, card_tc2, temperatures, tnom) / relative(card_tc1, card_tc2, [ROOM], tnom)[0]


@dataclass
class Sweep:
    """One unit at one corner: the simulated curve, and the curve with the dropped card TC put back."""
    unit: Unit
    corner: str
    temperatures: list
    ohms: np.ndarray            # simulated
    kept: float                 # ohms of the elements whose TC ngspice applies, at 27 C
    cards: list                 # (Card, tc1, tc2) evaluated at the corner

    @property
    def room(self):
        return float(np.interp(ROOM, self.temperatures, self.ohms))

    def simulated(self):
        return self.ohms / self.room

    def card(self):
        """The body follows its card; the kept elements are already right in the simulated curve."""
        if not self.cards:
            return self.simulated()
        if len(self.cards) > 1:
            raise ResistorError(f"{self.unit.kind}: more than one element drops its TC")
        (card, tc1, tc2), = self.cards
        body = self.room - self.kept
        if body <= 0:
            raise ResistorError(f"{self.unit.kind}: the kept elements ({self.kept:.4g} ohm) exceed the unit "
                                f"({self.room:.4g} ohm)")
        curve = card_curve(tc1, tc2, card.tnom, self.temperatures)
        return (self.ohms + body * (curve - 1)) / self.room

    def tcs(self):
        """(tc1, tc2) about 27 C, simulated and with the card."""
        return fit_tc(self.temperatures, self.simulated())[1:], fit_tc(self.temperatures, self.card())[1:]


def sweep_deck(kit, corner, units, cards, plain=None, header=None):
    """Every unit at PROBE volts in one temperature sweep, the card expressions as B sources, and an .op at 27 C
    that lists the linear resistors inside the units."""
    lines = [f"resistor units at {corner}", (header or model_header(kit, corner)).strip()]
    for index, unit in enumerate(units):
        lines += [f"VU{index} u{index} 0 {PROBE}", f"XU{index} u{index} 0 0 {kit.model(unit.kind, unit.width)} "
                  f"{sizes(kit, unit.kind, unit.width, unit.length)}"]
    for index, (_, card) in enumerate(cards):
        lines += [f"BT{index}A t{index}a 0 V={{{card.tc1}}}", f"BT{index}B t{index}b 0 V={{{card.tc2}}}"]
    if plain:
        lines += [f"VP p 0 {PROBE}", f"RP p 0 {plain[0]} tc1={plain[1]} tc2={plain[2]}"]
    currents = [f"{PROBE}/abs(i(vu{index}))" for index in range(len(units))] + ([f"{PROBE}/abs(i(vp))"] if plain else [])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", "show r : resistance"]
    for index in range(len(cards)):
        lines += [f"let card{index}_tc1 = v(t{index}a)", f"let card{index}_tc2 = v(t{index}b)",
                  f"print card{index}_tc1 card{index}_tc2"]
    lines += [f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {TEMPERATURES[1] - TEMPERATURES[0]}",
              f"wrdata units.txt {' '.join(currents)}", "echo sweep done", ".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ResistorError(f"{path}: no sweep output")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ResistorError(f"{path}: no rows")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ResistorError(f"{path}: cannot read the sweep") from None
    if values.shape != (len(TEMPERATURES), columns + 1) or not np.all(np.isfinite(values)):
        raise ResistorError(f"{path}: expected {len(TEMPERATURES)} rows of {columns + 1} finite numbers")
    if not np.allclose(values[:, 0], TEMPERATURES):
        raise ResistorError(f"{path}: temperatures are not {TEMPERATURES[0]} to {TEMPERATURES[-1]} C")
    return values


def kept_resistance(log, index):
    """Sum of the linear resistors that ngspice lists inside unit XU<index> at 27 C."""
    total, found = 0.0, False
    if not re.search(r"^\s*Resistor:", log, re.M):
        raise ResistorError("ngspice listed no linear resistors (show r)")
    blocks = re.findall(r"^\s*device\s+(.*)\n(?:.*\n)*?^\s*resistance\s+(.*)$", log, re.M)
    for names, values in blocks:
        for name, value in zip(names.split(), values.split()):
            if name.lower().startswith(f"r.xu{index}."):
                total += float(value)
                found = True
    return total if found else 0.0


def sweep(kit, corner, units, folder, plain=None, header=None):
    """Simulated curves of every unit at one corner, with the dropped cards of each kind evaluated there; header
    replaces the kit's model lines of the corner (signoff's header in a command bench)."""
    cards = []
    for unit in units:
        entry = kit.device(unit.kind)
        if "model_file" in entry:
            for card in dropped_cards(kit.path(entry["model_file"]), entry["subckt"]):
                cards.append((unit.kind, card))
    cards = list({(kind, card.element): (kind, card) for kind, card in cards}.values())
    figures = run(sweep_deck(kit, corner, units, cards, plain, header), folder, kit, name="units.sp",
                  expect=[name for index in range(len(cards)) for name in (f"card{index}_tc1", f"card{index}_tc2")])
    log = (Path(folder) / "run.log").read_text()
    values = read_table(Path(folder) / "units.txt", len(units) + (1 if plain else 0))
    temperatures = values[:, 0].tolist()
    sweeps = []
    for index, unit in enumerate(units):
        evaluated = [(card, figures[f"card{number}_tc1"], figures[f"card{number}_tc2"])
                     for number, (kind, card) in enumerate(cards) if kind == unit.kind]
        sweeps.append(Sweep(unit, corner, temperatures, values[:, index + 1],
                            kept_resistance(log, index) if evaluated else 0.0, evaluated))
    reference = values[:, -1] if plain else None
    return sweeps, reference


def mean_tc(curve, temperatures):
    """(R(125) - R(-55)) / (180 K R(27)), in 1/K."""
    return (curve[-1] - curve[0]) / ((temperatures[-1] - temperatures[0]) * float(np.interp(ROOM, temperatures, curve)))

