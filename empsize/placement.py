from dataclasses import dataclass, field

import numpy as np

from .spread import choose_code, gm_spread

LIMIT = 10.0                # bias_gm_spread, % peak to peak
STEPS = 400                 # trial unit shares between zero and a whole string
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

    def __post_init__(self):
        count = len(self.temperatures)
        if set(self.resistors) != set(SETS) or any(len(curves) != 3 for curves in self.resistors.values()):
            raise PlacementError(f"{self.name}: needs three resistor curves for each of the TC sets {SETS}")
        curves = [self.gm, self.sensitivity, *[curve for curves in self.resistors.values() for curve in curves]]
        if count < 3 or any(np.shape(curve) != (count,) for curve in curves):
            raise PlacementError(f"{self.name}: every curve needs one value per temperature")
        if not all(np.all(np.isfinite(curve)) for curve in curves) or np.min(self.gm) <= 0:
            raise PlacementError(f"{self.name}: a curve holds a value that is not finite, or gm is not positive")


def predicted_gm(corner, ratio):
    """gm of the core whose Rb moves by ratio(T) from its 27 C value."""
    return corner.gm * np.power(ratio, corner.sensitivity)


@dataclass(frozen=True)
class Placement:
    """The trim range as shares of Rb at 27 C: code c puts c units of the second material in the string."""
    bits: int
    step: float                 # share of one unit

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def top(self):
        return self.step * (self.codes - 1)

    def ratio(self, corner, share, tcs):
        """Rb(T) / Rb(27 C) at a share of the second material; past the range the first material's units go
        negative, which is only used to find an optimum outside it."""
        fixed, first, second = corner.resistors[tcs]
        return (1 - self.top) * fixed + (self.top - share) * first + share * second

    def spreads(self, corner, tcs):
        return [gm_spread(predicted_gm(corner, self.ratio(corner, code * self.step, tcs))) for code in range(self.codes)]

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
    low, high = placement.step, placement.step * (placement.codes - 2)
    if not low <= optimum["card"] <= high:
        faults.append(f"code to spare: the card optimum at {corner.name} ({optimum['card'] * 100:.2f} %) lies "
                      f"outside codes 1 to {placement.codes - 2} ({low * 100:.2f} to {high * 100:.2f} %)")
    for tcs in SETS:
        if spreads[tcs][code] > limit:
            faults.append(f"both TC sets: code {code}, chosen at {corner.name} on the simulated TCs, spreads "
                          f"{spreads[tcs][code]:.2f} % with the {tcs} TCs, over {limit:g} %")
    return Outcome(corner.name, optimum, spreads, code, faults)


def review(placement, corners, limit=LIMIT):
    """Every broken rule of a placement over a list of corners."""
    return [fault for corner in corners for fault in judge(placement, corner, limit).faults]


def place(corners, bits, limit=LIMIT, steps=STEPS):
    """The unit share whose range holds every card optimum with a code to spare and whose simulated choice meets
    the limit with both TC sets, nearest to the step that centres the card optima in the range (code 0 is all of
    the first material)."""
    if bits < 1:
        raise PlacementError(f"a trim needs at least one bit, not {bits}")
    if not corners:
        raise PlacementError("no corners to place the range for")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise PlacementError(f"corners given twice: {names}")
    codes = 2 ** bits
    trials = []
    for index in range(1, steps + 1):
        placement = Placement(bits, index / steps / (codes - 1))
        outcomes = [judge(placement, corner, limit, sets=("card",)) for corner in corners]
        optima = [outcome.optimum["card"] for outcome in outcomes]
        centred = (min(optima) + max(optima)) / (codes - 1)
        trials.append((placement, outcomes, abs(placement.step - centred)))
    good = [trial for trial in trials if not any(outcome.faults for outcome in trial[1])]
    if good:
        placement = min(good, key=lambda trial: (trial[2], trial[0].step))[0]
        return placement, [judge(placement, corner, limit) for corner in corners]
    spare = [trial for trial in trials if not any("code to spare" in fault for outcome in trial[1]
                                                      for fault in outcome.faults)]
    if not spare:
        optima = {outcome.corner: outcome.optimum["card"] for outcome in trials[-1][1]}
        low, high = min(optima, key=optima.get), max(optima, key=optima.get)
        raise PlacementError(f"code to spare: no step holds the card optima from {optima[low] * 100:.2f} % ({low}) "
                             f"to {optima[high] * 100:.2f} % ({high}) inside codes 1 to {codes - 2}")
    nearest = min(spare, key=lambda trial: trial[2])
    fault = next(fault for outcome in nearest[1] for fault in outcome.faults)
    raise PlacementError(f"{fault}; no step that keeps a code to spare meets it")
