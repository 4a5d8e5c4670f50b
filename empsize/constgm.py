import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from .kits import Kit
from .netlist import sizes
from .spice import model_header, run

OVERDRIVE = (0.2, 0.5)              # VGS - VT0 of the square-law fit, V
PHI2F_RANGE = (0.05, 3.0)
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


class ConstGmError(ValueError):
    pass


# THESIS EQUATIONS
def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ConstGmError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ConstGmError(f"{name} is {value}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ConstGmError(f"{name} must be positive, not {value:g}")
    return value


def _ratio_term(w1, l1, w2, l2):
    """sqrt(L1/W1) - sqrt(L2/W2), which is positive only for K = (W2/L2) / (W1/L1) above 1."""
    w1, l1 = _positive(w1, "W1"), _positive(l1, "L1")
    w2, l2 = _positive(w2, "W2"), _positive(l2, "L2")
    ratio = (w2 / l2) / (w1 / l1)
    if ratio <= 1:
        raise ConstGmError(f"K = (W2/L2) / (W1/L1) = {ratio:g}; the beta multiplier needs K above 1")
    return math.sqrt(l1 / w1) - math.sqrt(l2 / w2)


def body_term(gamma, phi2f):
    """B = gamma / (2 sqrt(2 phiF)), the slope dVT/dVSB at VSB = 0.

    The thesis prints this term of equations 2.10 and 2.11 as gamma / (2 sqrt(2) phiF), but its linearised
    equation 2.9 gives gamma / (2 sqrt(2 phiF)), which is the dimensionally consistent form used here."""
    gamma = _number(gamma, "gamma")
    if gamma < 0:
        raise ConstGmError(f"gamma must not be negative, not {gamma:g}")
    return gamma / (2 * math.sqrt(_positive(phi2f, "2phiF")))


def gm_eq26(rb, w, l, w1, l1, w2, l2):
    """gm of an NMOS of size W/L on a copy of Ib, body effect neglected.

    Equation 2.6 of Wide-Temperature Range CMOS Interface Circuits for Capacitive MEMS Sensors, Section 2.2, as are
    the other equations here."""
    term = _ratio_term(w1, l1, w2, l2)
    return 2 / _positive(rb, "Rb") * math.sqrt(_positive(w, "W") / _positive(l, "L")) * term


def gm_eq211(rb, gamma, phi2f, w, l, w1, l1, w2, l2):
    """Equation 2.6 with the body effect of M2 (equation 2.11)."""
    return gm_eq26(rb, w, l, w1, l1, w2, l2) / (1 + body_term(gamma, phi2f))


def ib_eq25(rb, un_cox, w1, l1, w2, l2):
    """Bias current of the beta multiplier, body effect neglected (equation 2.5)."""
    term = _ratio_term(w1, l1, w2, l2)
    return 2 / (_positive(un_cox, "unCox") * _positive(rb, "Rb") ** 2) * term ** 2


def ib_eq210(rb, un_cox, gamma, phi2f, w1, l1, w2, l2):
    """Equation 2.5 with the body effect of M2 (equation 2.10)."""
    return ib_eq25(rb, un_cox, w1, l1, w2, l2) / (1 + body_term(gamma, phi2f)) ** 2


# FITS
def _series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ConstGmError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise ConstGmError(f"{name} must be one list of numbers")
    if not np.isfinite(array).all():
        raise ConstGmError(f"{name} holds a value that is not finite")
    return array


def fit_body(vsb, vt):
    """gamma, 2phiF and the rms residual in mV of VT - VT0 = gamma (sqrt(2phiF + VSB) - sqrt(2phiF)).

    VT0 is the first point, which must be at VSB = 0. gamma is linear for a given 2phiF, so 2phiF is found by a
    grid search and refined by a bounded search around the best grid point. A best fit on the edge of the range
    of 2phiF means the data do not follow the body-effect form, and fails."""
    vsb, vt = _series(vsb, "VSB"), _series(vt, "VT")
    if vsb.size != vt.size:
        raise ConstGmError(f"{vsb.size} VSB values against {vt.size} VT values")
    if vsb.size < 4:
        raise ConstGmError(f"{vsb.size} points are too few to fit gamma and 2phiF")
    if abs(vsb[0]) > 1e-9 or not (np.diff(vsb) > 0).all():
        raise ConstGmError("VSB must rise from 0")
    shift = vt - vt[0]

    def solve(phi2f):
        shape = np.sqrt(phi2f + vsb) - math.sqrt(phi2f)
        gamma = shape @ shift / (shape @ shape)
        return gamma, math.sqrt(np.mean((shift - gamma * shape) ** 2))

    low, high = PHI2F_RANGE
    grid = np.arange(low, high + 1e-9, 0.01)
    best = int(np.argmin([solve(value)[1] for value in grid]))
    if best in (0, grid.size - 1):
        raise ConstGmError(f"the body-effect fit has no optimum for 2phiF within {low:g} to {high:g} V")
    found = minimize_scalar(lambda value: solve(value)[1], bounds=(grid[best - 1], grid[best + 1]),
                            method="bounded", options={"xatol": 1e-7})
    phi2f = float(found.x)
    gamma, residual = solve(phi2f)
    if gamma <= 0:
        raise ConstGmError(f"the body-effect fit gives gamma = {gamma:g}, so VT does not rise with VSB")
    return float(gamma), phi2f, residual * 1e3


@dataclass(frozen=True)
class SquareLaw:
    un_cox: float           # A/V^2, intercept held at VT0
    error: float            # largest relative error in ID over the fit range
    un_cox_free: float      # A/V^2, free slope and intercept
    vt_free: float          # V, intercept of the free line


def fit_square(vgs, current, vt0, width, length):
    """muCox of ID = 1/2 muCox (W/L) (VGS - VT0)^2 over OVERDRIVE, and a free straight line for comparison."""
    vgs, current = _series(vgs, "VGS"), _series(current, "ID")
    if vgs.size != current.size:
        raise ConstGmError(f"{vgs.size} VGS values against {current.size} currents")
    vt0 = _number(vt0, "VT0")
    aspect = _positive(width, "W") / _positive(length, "L")
    overdrive = vgs - vt0
    chosen = (overdrive >= OVERDRIVE[0] - 1e-9) & (overdrive <= OVERDRIVE[1] + 1e-9)
    if chosen.sum() < 5:
        raise ConstGmError(f"only {chosen.sum()} points lie {OVERDRIVE[0]:g} to {OVERDRIVE[1]:g} V above VT0")
    if (current[chosen] <= 0).any():
        raise ConstGmError("the drain current is not positive over the fit range")
    x, y = overdrive[chosen], np.sqrt(current[chosen])
    slope = x @ y / (x @ x)
    un_cox = 2 * slope ** 2 / aspect
    error = np.max(np.abs(0.5 * un_cox * aspect * x ** 2 / current[chosen] - 1))
    free_slope, free_intercept = np.polyfit(vgs[chosen], y, 1)
    return SquareLaw(float(un_cox), float(error), float(2 * free_slope ** 2 / aspect),
                     float(-free_intercept / free_slope))


# SIMULATION
@dataclass(frozen=True)
class Parameters:
    temperature: float      # degC
    un_cox: float           # A/V^2
    vt0: float              # V
    gamma: float            # V^0.5
    phi2f: float            # V, 2phiF
    residual_mv: float      # rms of the body-effect fit
    square_error: float     # largest relative error of the square law over its fit range
    un_cox_free: float      # A/V^2, free square-law line
    vt_free: float          # V, intercept of that line


def _temperatures(values):
    values = [_number(value, "temperature") for value in values]
    if not values:
        raise ConstGmError("no temperature to extract")
    if not all(-273.15 < value <= 400 for value in values):
        raise ConstGmError(f"temperatures {values} are not in degC")
    if len({f"{value:g}" for value in values}) != len(values):
        raise ConstGmError(f"temperatures {values} repeat")
    return values


@dataclass(frozen=True)
class Sweeps:
    vt_vds: float           # V, VDS of the body sweep, where VT0 is read
    body_vgs: float         # V
    body_vsb: tuple         # V, start, stop, step
    square_vds: float       # V
    square_vgs: tuple       # V, start, stop, step


def _steps(start, stop, step):
    return np.round([start + index * step for index in range(int(round((stop - start) / step)) + 1)], 9)


def _sweep(entry, name, start=None):
    keys = {"stop", "step"} if start is not None else {"start", "stop", "step"}
    if not isinstance(entry, dict) or set(entry) != keys:
        raise ConstGmError(f"{name} must be a table of exactly {', '.join(sorted(keys))}")
    first = start if start is not None else _number(entry["start"], f"{name} start")
    stop, step = _number(entry["stop"], f"{name} stop"), _positive(entry["step"], f"{name} step")
    count = (stop - first) / step
    if count < 3 or abs(count - round(count)) > 1e-6:
        raise ConstGmError(f"{name}: {first:g} to {stop:g} V is not three or more whole steps of {step:g} V")
    return first, stop, step


def sweeps(kit):
    """Bias of M1 for the extraction, from the kit's [constgm] section.

    No two terminals may be further apart than the highest supply of the kit's corners, which keeps the sweeps of
    one kit off the devices of another."""
    entry = kit.data.get("constgm")
    if not isinstance(entry, dict):
        raise ConstGmError(f"kit {kit.name} has no [constgm] section with the bias of the extraction")
    names = ("vt_vds", "body_vgs", "body_vsb", "square_vds", "square_vgs")
    missing = [name for name in names if name not in entry]
    if missing or set(entry) - set(names):
        raise ConstGmError(f"kit {kit.name}: [constgm] must hold exactly {', '.join(names)}")
    found = Sweeps(_positive(entry["vt_vds"], "vt_vds"), _positive(entry["body_vgs"], "body_vgs"),
                   _sweep(entry["body_vsb"], "body_vsb", start=0.0), _positive(entry["square_vds"], "square_vds"),
                   _sweep(entry["square_vgs"], "square_vgs"))
    limit = max(corner.vdd for corner in kit.corners.values())
    reached = {"VGB": found.body_vgs + found.body_vsb[1], "VDB": found.vt_vds + found.body_vsb[1],
               "VDS": found.square_vds, "VGS": max(abs(found.square_vgs[0]), abs(found.square_vgs[1]))}
    over = [f"{name} = {value:g} V" for name, value in reached.items() if value > limit + 1e-9]
    if over:
        raise ConstGmError(f"kit {kit.name}: the extraction reaches {', '.join(over)}, above its highest supply "
                           f"of {limit:g} V")
    return found


def probe(kit, name):
    return kit.probe("xm1", "nfet", name)


def deck(kit, corner, temperatures, width, length, bias):
    _, body_stop, body_step = bias.body_vsb
    start, stop, step = bias.square_vgs
    words = " ".join(f"{value:g}" for value in temperatures)
    return "\n".join([
        f"empsize constant-gm parameters: nfet of {kit.name} at {corner}",
        model_header(kit, corner),
        f"Vd d 0 {bias.vt_vds:g}", f"Vg g 0 {bias.body_vgs:g}", "Vs s 0 0", "Vb b 0 0",
        f"XM1 d g s b {kit.model('nfet')} {sizes(kit, 'nfet', width, length)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(b) v(g) {probe(kit, 'vth')} {probe(kit, 'id')}",
        f"foreach temperature {words}",
        "  option temp=$temperature",
        f"  alter vd dc={bias.vt_vds:g}",
        f"  alter vg dc={bias.body_vgs:g}",
        f"  dc vb 0 {-body_stop:g} {-body_step:g}",
        f"  wrdata body_$temperature v(b) {probe(kit, 'vth')}",
        "  alter vb dc=0",
        f"  alter vd dc={bias.square_vds:g}",
        f"  dc vg {start:g} {stop:g} {step:g}",
        f"  wrdata square_$temperature v(g) {probe(kit, 'id')}",
        "  destroy all",
        "end",
        ".endc",
        ".end",
        ""])


def read_table(path, names, scale):
    """Columns of one wrdata file, checked against the vector names and the sweep that wrote them."""
    path = Path(path)
    if not path.is_file():
        raise ConstGmError(f"{path}: ngspice wrote no data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][1:] != list(names):
        raise ConstGmError(f"{path}: the header is not {' '.join(names)}")
    rows = lines[1:]
    if len(rows) != len(scale):
        raise ConstGmError(f"{path}: {len(rows)} rows, expected {len(scale)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ConstGmError(f"{path}: a row is not numbers") from None
    if table.shape[1] != len(names) + 1:
        raise ConstGmError(f"{path}: a row has the wrong number of columns")
    if not np.isfinite(table).all():
        raise ConstGmError(f"{path}: a value is not finite")
    # the first vector repeats the swept source, so the rows must follow the sweep
    if not np.allclose(table[:, 1], scale, atol=1e-6):
        raise ConstGmError(f"{path}: {names[0]} does not follow the sweep")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def extract(kit, corner, temperatures, folder, width, length):
    """Square-law and body-effect parameters of the NMOS of a kit at one corner, one record per temperature.

    The bias is that of the kit's [constgm] section. VT0 is the model's vth at VSB = 0 and VDS = vt_vds, and gamma
    and 2phiF are fitted to vth over the body_vsb sweep at VGS = body_vgs. muCox is fitted to sqrt(ID) against
    VGS - VT0 at VSB = 0 and VDS = square_vds over OVERDRIVE, so it is an effective value with mobility degradation
    included. The line is held through VT0 so that muCox and VT0 together reproduce ID in the square law of
    equation 2.3. A free straight line is kept for comparison (un_cox_free and vt_free), because the model's vth
    need not be the square-law intercept. BSIM4's vth on SKY130 lies about 40 mV above it at -55 degC, and a free
    slope then gives a muCox about 20 % lower."""
    kit = Kit(kit) if isinstance(kit, str) else kit
    temperatures = _temperatures(temperatures)
    width, length = _positive(width, "width"), _positive(length, "length")
    bias = sweeps(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for value in temperatures:
        for stem in ("body", "square"):
            (folder / f"{stem}_{value:g}").unlink(missing_ok=True)

    run(deck(kit, corner, temperatures, width, length, bias), folder, kit, name="constgm.sp")

    # every temperature must have run both sweeps, in order
    log = (folder / "run.log").read_text()
    ran = [float(value) for value in ANALYSIS.findall(log)]
    if len(ran) != 2 * len(temperatures) or not np.allclose(ran, np.repeat(temperatures, 2), atol=1e-6):
        raise ConstGmError(f"{folder / 'run.log'}: ngspice ran at {ran} degC, expected each of {temperatures} twice")

    vth, current = probe(kit, "vth"), probe(kit, "id")
    body_vsb = _steps(*bias.body_vsb)
    square_vgs = _steps(*bias.square_vgs)
    records = {}
    for value in temperatures:
        body = read_table(folder / f"body_{value:g}", ["v(b)", vth], -body_vsb)
        square = read_table(folder / f"square_{value:g}", ["v(g)", current], square_vgs)
        vt0 = float(body[vth][0])
        gamma, phi2f, residual = fit_body(body_vsb, body[vth])
        law = fit_square(square_vgs, square[current], vt0, width, length)
        records[value] = Parameters(value, law.un_cox, vt0, gamma, phi2f, residual, law.error, law.un_cox_free,
                                    law.vt_free)
    return records
