from dataclasses import dataclass, field

import numpy as np

from .spread import choose_code, gm_spread

LIMIT = 10.0                # bias_gm_spread, % peak to peak
RB_LIMIT = 1.0              # % that Rb at 27 C may move over the codes
STEPS = 400                 # trial unit shares between zero and a whole string
FIXED_UNITS = 16            # most units of the second material that a placement keeps out of the trim
SETS = ("simulated", "card")


class PlacementError(ValueError):
    pass


@dataclass
class Corner:
    """What the trim needs of one corner, every curve over the same temperatures and relative to 27 C.

    gm is the replica gm with an ideal zero-TC Rb, and sensitivity is d ln gm / d ln Rb at each temperature."""
    name: str
    temperatures: np.ndarray
    gm: np.ndarray
    sensitivity: np.ndarray
    resistors: dict = field(default_factory=dict)   # TC set -> (fixed segment, first unit, second unit)
    scale: tuple = (1.0, 1.0, 1.0)                  # the same three at 27 C over their values at the typical corner

    def __post_init__(self):
        count = len(self.temperatures)
        if set(self.resistors) != set(SETS) or any(len(curves) != 3 for curves in self.resistors.values()):
            raise PlacementError(f"{self.name}: needs three resistor curves for each of the TC sets {SETS}")
        curves = [self.gm, self.sensitivity, *[curve for curves in self.resistors.values() for curve in curves]]
        if count < 3 or any(np.shape(curve) != (count,) for curve in curves):
            raise PlacementError(f"{self.name}: every curve needs one value per temperature")
        if not all(np.all(np.isfinite(curve)) for curve in curves) or np.min(self.gm) <= 0:
            raise PlacementError(f"{self.name}: a curve holds a value that is not finite, or gm is not positive")
        if len(self.scale) != 3 or not all(np.isfinite(value) and value > 0 for value in self.scale):
            raise PlacementError(f"{self.name}: the scale of the three resistors must be three positive numbers")


def predicted_gm(corner, ratio):
    """gm of the core whose Rb moves by ratio(T) from its 27 C value."""
    return corner.gm * np.power(ratio, corner.sensitivity)


@dataclass(frozen=True)
class Placement:
    """The trim range as shares of Rb at 27 C at the typical corner: code c puts fixed + c units of the second
    material in the string."""
    bits: int
    step: float                 # share of one unit
    fixed: int = 0              # units of the second material that no code moves

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def top(self):
        return self.step * (self.codes - 1)

    @property
    def offset(self):
        return self.step * self.fixed

    def share(self, code):
        """Share of the second material at a code."""
        return self.offset + code * self.step

    def ratio(self, corner, share, tcs):
        """Rb(T) / Rb(27 C) at a share of the second material; past the range the first material's units go
        negative, which is only used to find an optimum outside it. The shares are those of the typical corner, and
        each part keeps its own 27 C value at this corner."""
        fixed, first, second = corner.resistors[tcs]
        weights = [(1 - self.top - self.offset) * corner.scale[0], (self.top + self.offset - share) * corner.scale[1],
                   share * corner.scale[2]]
        return (weights[0] * fixed + weights[1] * first + weights[2] * second) / sum(weights)

    def spreads(self, corner, tcs):
        return [gm_spread(predicted_gm(corner, self.ratio(corner, self.share(code), tcs))) for code in range(self.codes)]

    def rb_moved(self, corner):
        """How far Rb at 27 C moves over the codes at a corner, in % of the least."""
        fixed, first, second = corner.scale
        values = [(1 - self.top - self.offset) * fixed + (self.top + self.offset - share) * first + share * second
                  for share in map(self.share, range(self.codes))]
        return (max(values) - min(values)) / min(values) * 100

    def optimum(self, corner, tcs):
        """The share of the second material with the least spread; an optimum at 0 or 100 % is past reach."""
        def costs(shares):
            return gm_spread(predicted_gm(corner, self.ratio(corner, np.asarray(shares, float)[:, None], tcs)))
        grid = np.linspace(0, 1, 201)
        best = int(np.argmin(costs(grid)))
        if best in (0, len(grid) - 1):
            end = "0 %" if best == 0 else "100 %"
            raise PlacementError(f"whole range: the drift at {corner.name} needs a share of the second material "
                                 f"past {end} of Rb with the {tcs} TCs")
        fine = np.linspace(grid[best - 1], grid[best + 1], 401)
        return float(fine[int(np.argmin(costs(fine)))])


@dataclass
class Outcome:
    """Everything a placement does at one corner."""
    corner: str
    optimum: dict               # TC set -> optimum share
    spreads: dict               # TC set -> spread of each code
    code: int                   # chosen on the simulated TCs
    faults: list                # broken rules, empty when the corner holds


def judge(placement, corner, limit=LIMIT, sets=SETS):
    """The rules at one corner; the optimum is found for the TC sets asked for."""
    optimum = {tcs: placement.optimum(corner, tcs) for tcs in sets}
    spreads = {tcs: placement.spreads(corner, tcs) for tcs in SETS}
    code = choose_code(dict(enumerate(spreads["simulated"])))
    faults = []
    low, high = placement.share(1), placement.share(placement.codes - 2)
    if not low <= optimum["card"] <= high:
        faults.append(f"code to spare: the card optimum at {corner.name} ({optimum['card'] * 100:.2f} %) lies "
                      f"outside codes 1 to {placement.codes - 2} ({low * 100:.2f} to {high * 100:.2f} %)")
    for tcs in SETS:
        if spreads[tcs][code] > limit:
            faults.append(f"both TC sets: code {code}, chosen at {corner.name} on the simulated TCs, spreads "
                          f"{spreads[tcs][code]:.2f} % with the {tcs} TCs, over {limit:g} %")
    moved = placement.rb_moved(corner)
    if moved > RB_LIMIT:
        faults.append(f"Rb over the codes: Rb at 27 C moves by {moved:.2f} % over the codes at {corner.name}, over "
                      f"{RB_LIMIT:g} %")
    return Outcome(corner.name, optimum, spreads, code, faults)


def review(placement, corners, limit=LIMIT):
    """Every broken rule of a placement over a list of corners."""
    return [fault for corner in corners for fault in judge(placement, corner, limit).faults]


def trials(corners, bits, limit, steps, fixed):
    """(placement, outcomes, distance from the step that centres the card optima) for each trial unit share."""
    codes = 2 ** bits
    found = []
    for index in range(1, steps + 1):
        placement = Placement(bits, index / steps / (codes - 1), fixed)
        if placement.top + placement.offset >= 1:
            break
        outcomes = [judge(placement, corner, limit, sets=("card",)) for corner in corners]
        optima = [outcome.optimum["card"] for outcome in outcomes]
        centred = (min(optima) + max(optima)) / (codes - 1 + 2 * fixed)
        found.append((placement, outcomes, abs(placement.step - centred)))
    return found


def rb_faults(outcome):
    return [fault for fault in outcome.faults if fault.startswith("Rb over the codes")]


def place(corners, bits, limit=LIMIT, steps=STEPS, most_fixed=FIXED_UNITS):
    """The unit share whose range holds every card optimum with a code to spare, whose simulated choice meets the
    limit with both TC sets and over which Rb holds its value, nearest to the step that centres the card optima in
    the range. Code 0 is all of the first material where such a range exists. Otherwise units of the second material
    are kept out of the trim, as few as hold the rules. Where Rb cannot hold its value at every corner with any
    number of them, the range that keeps the other rules with the least move of Rb is returned, and its outcomes
    carry that rule's faults."""
    if bits < 1:
        raise PlacementError(f"a trim needs at least one bit, not {bits}")
    if not corners:
        raise PlacementError("no corners to place the range for")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise PlacementError(f"corners given twice: {names}")
    codes = 2 ** bits
    first = trials(corners, bits, limit, steps, 0)
    rest = []
    for fixed in range(most_fixed + 1):
        found = first if fixed == 0 else trials(corners, bits, limit, steps, fixed)
        good = [trial for trial in found if not any(outcome.faults for outcome in trial[1])]
        if good:
            placement = min(good, key=lambda trial: (trial[2], trial[0].step))[0]
            return placement, [judge(placement, corner, limit) for corner in corners]
        rest += found

    # Rb alone breaks: the least move of Rb, then the most centred range
    near = [trial for trial in rest if not any(len(outcome.faults) > len(rb_faults(outcome)) for outcome in trial[1])]
    if near:
        def moved(trial):
            return round(max(trial[0].rb_moved(corner) for corner in corners), 1)
        placement = min(near, key=lambda trial: (moved(trial), trial[2], trial[0].fixed))[0]
        return placement, [judge(placement, corner, limit) for corner in corners]
    spare = [trial for trial in first if not any("code to spare" in fault for outcome in trial[1]
                                                     for fault in outcome.faults)]
    if not spare:
        optima = {outcome.corner: outcome.optimum["card"] for outcome in first[-1][1]}
        low, high = min(optima, key=optima.get), max(optima, key=optima.get)
        raise PlacementError(f"code to spare: no step holds the card optima from {optima[low] * 100:.2f} % ({low}) "
                             f"to {optima[high] * 100:.2f} % ({high}) inside codes 1 to {codes - 2}")
    nearest = min(spare, key=lambda trial: trial[2])
    fault = next(fault for outcome in nearest[1] for fault in outcome.faults if not fault.startswith("Rb over"))
    raise PlacementError(f"{fault}; no step that keeps a code to spare meets it")
