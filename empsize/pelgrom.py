import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kits import FOLDER, Kit, KitError
from .lut import device_kind
from .netlist import sizes
from .spice import SimulationError, model_header, run

LENGTHS = (0.5, 1.0, 2.0)           # um, one fit each
WIDTHS = (4.0, 8.0, 16.0, 32.0)     # um, one finger
GM_ID = (10.0, 5.0)                 # S/A, the two bias points of every size
STEP = 0.005                        # V, VGS step of the nominal sweep
TOLERANCE = 0.2                     # largest departure of one size from its fit
BETA_FLOOR = 0.2                    # %um; the size check of A_beta starts here
MAX_JOBS = 2


class PelgromError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    coefficient: float      # A, in the unit of sigma times um
    departure: float        # largest |sigma/fit - 1| over the sizes
    floor: float = 0.0      # C, the part that no area takes away, in the unit of sigma

    def check(self, what, tolerance=TOLERANCE):
        if not (math.isfinite(self.coefficient) and math.isfinite(self.floor)) or self.coefficient < 0:
            raise PelgromError(f"{what}: the fit gives no coefficient ({self.coefficient})")
        if self.departure > tolerance:
            raise PelgromError(f"{what}: one size departs {100 * self.departure:.1f} % from the fit, more than "
                               f"{100 * tolerance:.0f} %")
        return self

    def sigma(self, area):
        return math.sqrt(self.coefficient ** 2 / area + self.floor ** 2)


def fit(areas, sigmas, floor=False):
    """sigma = A/sqrt(WL) by least squares through the origin, or sigma^2 = A^2/(WL) + C^2 with floor, each size
    weighted by its own sigma."""
    areas, sigmas = np.asarray(areas, float), np.asarray(sigmas, float)
    if areas.size < 2 or areas.shape != sigmas.shape:
        raise PelgromError(f"a fit needs two sizes or more with one sigma each, not {areas.size} and {sigmas.size}")
    if not (np.all(np.isfinite(areas)) and np.all(np.isfinite(sigmas))) or np.any(areas <= 0) or np.any(sigmas <= 0):
        raise PelgromError("a fit needs positive areas and positive finite sigmas")
    x = 1 / areas
    square, constant = float(np.sum(x / sigmas ** 2) / np.sum(x * x / sigmas ** 4)), 0.0
    if floor:
        rows = np.column_stack([x, np.ones_like(x)]) / sigmas[:, None] ** 2
        (square_both, constant_both), *_ = np.linalg.lstsq(rows, np.ones_like(x), rcond=None)
        if constant_both > 0 and square_both >= 0:
            square, constant = square_both, constant_both
    found = Fit(math.sqrt(square), 0.0, math.sqrt(constant))
    model = np.array([found.sigma(area) for area in areas])
    return Fit(found.coefficient, float(np.max(np.abs(sigmas / model - 1))), found.floor)


# ASCII RAW FILE
def read_raw(path):
    """{vector name: array} of an ASCII rawfile of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"{path}: no such rawfile")
    lines = path.read_text().splitlines()
    try:
        header = {}
        index = 0
        while not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[index + 1 + row].split()[1] for row in range(count)]
        index += 1 + count
        if lines[index].strip() != "Values:":
            raise ValueError("no Values line")
        words = " ".join(lines[index + 1:]).split()
    except (IndexError, KeyError, ValueError) as error:
        raise PelgromError(f"{path}: not an ASCII rawfile ({error})") from None
    if len(words) != points * (count + 1):
        raise PelgromError(f"{path}: {len(words)} words for {points} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise PelgromError(f"{path}: a value is not a number") from None
    if not np.allclose(table[:, 0], np.arange(points)):
        raise PelgromError(f"{path}: the point numbers do not count up from 0")
    return {name.lower(): table[:, column + 1] for column, name in enumerate(names)}


# DECKS
def polarity(kit, kind):
    return 1 if kit.device(kind)["kind"] == "nmos" else -1


def terminals(kit, kind, vdd):
    """Source and drain voltages of a bench device in saturation at VDS = VDD/2."""
    return (0.0, vdd / 2) if polarity(kit, kind) > 0 else (vdd, vdd / 2)


def header(kit, mismatch, seed=None):
    lines = [model_header(kit, "tt", mismatch=mismatch).strip()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def nominal_deck(kit, kind, shapes, vdd):
    """One device of each size without mismatch, with VGS swept from 0 to VDD."""
    source, drain = terminals(kit, kind, vdd)
    sign = polarity(kit, kind)
    model = kit.model(kind)
    lines = ["* pelgrom nominal sweep", header(kit, False), f"Vs S 0 {source}", f"Vd D 0 {drain}",
             f"Bg G 0 V={source} + {sign}*v(t)", "Vt t 0 0"]
    for index, (w, l, nf) in enumerate(shapes):
        lines += [f"Vm{index} D d{index} 0", f"X{index} d{index} G S S {model} {sizes(kit, kind, w, l, nf)}"]
    lines += [".control", "set num_threads=1", "set filetype=ascii", f"dc vt 0 {vdd} {STEP}", "write nominal.raw",
              "echo sweep done", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_points(raw, count, targets=GM_ID):
    """VGS and gm/ID of each size where gm/ID of its nominal device falls through each target."""
    vgs = raw.get("v(t)")
    if vgs is None:
        raise PelgromError("the nominal sweep holds no v(t)")
    points = []
    for index in range(count):
        current = raw.get(f"i(vm{index})", raw.get(f"vm{index}#branch"))
        if current is None:
            raise PelgromError(f"the nominal sweep holds no current of size {index}")
        current = np.abs(current)
        inside = current > 1e-12
        gm_id = np.gradient(np.log(np.where(inside, current, 1e-12)), vgs)
        found = []
        for target in targets:
            # from the top of the sweep down, so that the weak-inversion plateau is never taken
            above = np.nonzero((gm_id[:-1] >= target) & (gm_id[1:] < target) & inside[:-1])[0]
            if not above.size:
                raise PelgromError(f"size {index}: gm/ID never falls through {target:g} S/A up to VGS = {vgs[-1]:g} V")
            at = above[-1]
            fraction = (gm_id[at] - target) / (gm_id[at] - gm_id[at + 1])
            found.append(float(vgs[at] + fraction * (vgs[at + 1] - vgs[at])))
        points.append(tuple(found))
    return points


def mismatch_deck(kit, kind, shapes, points, pairs, seed, vdd):
    """2 x pairs devices of each size, each with its own ammeter, at both bias points of its size."""
    source, drain = terminals(kit, kind, vdd)
    sign = polarity(kit, kind)
    model = kit.model(kind)
    lines = ["* pelgrom mismatch pairs", header(kit, True, seed), f"Vs S 0 {source}", f"Vd D 0 {drain}", "Vt t 0 0"]
    for index, ((w, l, nf), (low, high)) in enumerate(zip(shapes, points)):
        lines.append(f"Bg{index} G{index} 0 V={source} + {sign}*({low:.6f} + v(t)*{high - low:.6f})")
        for device in range(2 * pairs):
            name = f"{index}_{device}"
            lines += [f"Vm{name} D d{name} 0", f"X{name} d{name} G{index} S S {model} {sizes(kit, kind, w, l, nf)}"]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "dc vt 0 1 1", "write pairs.raw",
              "echo sweep done", ".endc", ".end", ""]
    return "\n".join(lines)


def pair_shifts(first, second, targets=GM_ID):
    """Delta VT (V) and delta beta/beta of each pair from its two currents at both bias points.

    dI/I = dbeta/beta - (gm/ID) dVT at each point, two equations for the two unknowns."""
    first, second = np.abs(np.asarray(first, float)), np.abs(np.asarray(second, float))
    if first.shape != second.shape or first.ndim != 2 or first.shape[1] != 2:
        raise PelgromError("each device needs its current at both bias points")
    if np.any(first <= 0) or np.any(second <= 0):
        raise PelgromError("a device carries no current")
    ratio = (first - second) / ((first + second) / 2)
    low, high = targets
    vt = (ratio[:, 0] - ratio[:, 1]) / (high - low)
    beta = ratio[:, 0] + low * vt
    return vt, beta


def currents(raw, index, pairs):
    columns = []
    for device in range(2 * pairs):
        name = f"{index}_{device}"
        vector = raw.get(f"i(vm{name})", raw.get(f"vm{name}#branch"))
        if vector is None or vector.size != 2:
            raise PelgromError(f"the mismatch run holds no current of device {name} at both points")
        columns.append(vector)
    table = np.array(columns)
    return table[0::2], table[1::2]


# EXTRACTION
def shapes_of(length, widths=WIDTHS):
    return [(w, length, 1) for w in widths]


def extract_length(kit, kind, length, pairs, seed, folder, widths=WIDTHS):
    """sigma of delta VT (mV) and of delta beta/beta (%) of each width at one length."""
    shapes = shapes_of(length, widths)
    folder = Path(folder)
    run(nominal_deck(kit, kind, shapes, kit.vdd), folder, kit, name="nominal.sp")
    points = bias_points(read_raw(folder / "nominal.raw"), len(shapes))
    run(mismatch_deck(kit, kind, shapes, points, pairs, seed, kit.vdd), folder, kit, name="pairs.sp")
    raw = read_raw(folder / "pairs.raw")
    rows = []
    for index, (w, l, _) in enumerate(shapes):
        vt, beta = pair_shifts(*currents(raw, index, pairs))
        rows.append({"w": w, "l": l, "vgs": list(points[index]), "sigma_vt_mv": float(np.std(vt, ddof=1) * 1e3),
                     "sigma_beta_pct": float(np.std(beta, ddof=1) * 100)})
    return rows


def extract(kit, device, pairs=200, seed=1, jobs=1, work="build/pelgrom", lengths=LENGTHS):
    kind = device_kind(kit, device)
    if pairs < 10:
        raise PelgromError(f"{pairs} pairs are too few for a sigma")
    folders = [Path(work) / kit.name / device / f"l{length:g}" for length in lengths]
    seeds = [seed + index for index in range(len(lengths))]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        found = list(pool.map(lambda item: extract_length(kit, kind, item[0], pairs, item[1], item[2]),
                              zip(lengths, seeds, folders)))
    results = []
    for length, rows in zip(lengths, found):
        areas = [row["w"] * row["l"] for row in rows]
        vt = fit(areas, [row["sigma_vt_mv"] for row in rows]).check(f"{device} L = {length:g} um, delta VT")
        # A current factor that the models do not draw still shows as a small A_beta, because the VT shift also
        # moves the mobility degradation. Such a coefficient is kept but not held to the size check. Spreads of W
        # and L that do not scale with the area (SG13G2 draws them) leave the floor C_beta.
        beta = fit(areas, [row["sigma_beta_pct"] for row in rows], floor=True)
        if beta.sigma(min(areas)) >= BETA_FLOOR / math.sqrt(min(areas)):
            beta.check(f"{device} L = {length:g} um, delta beta")
        results.append({"device": device, "l": length, "a_vt": round(vt.coefficient, 3),
                        "vt_departure": round(vt.departure, 3), "a_beta": round(beta.coefficient, 4),
                        "c_beta": round(beta.floor, 4), "beta_departure": round(beta.departure, 3), "sizes": rows})
    return results


# DIRECT CHECK
def diode_deck(kit, kind, w, l, nf, current, vdd, seed):
    """One pair of diodes at the same current; the difference of their VGS."""
    model = kit.model(kind)
    source, _ = terminals(kit, kind, vdd)
    feed = [f"I1 0 g1 {current:.6e}", f"I2 0 g2 {current:.6e}"] if polarity(kit, kind) > 0 else \
        [f"I1 g1 0 {current:.6e}", f"I2 g2 0 {current:.6e}"]
    lines = ["* pelgrom diode pair", header(kit, True, seed), f"Vs S 0 {source}",
             f"X1 g1 g1 S S {model} {sizes(kit, kind, w, l, nf)}", f"X2 g2 g2 S S {model} {sizes(kit, kind, w, l, nf)}",
             *feed, ".control", "set num_threads=1", "op", "let dvgs_mv = (v(g1) - v(g2))*1e3", "print dvgs_mv",
             ".endc", ".end", ""]
    return "\n".join(lines)


def direct(kit, device, w, l, nf, runs=100, seed=1, jobs=1, work="build/pelgrom"):
    """sigma of delta VGS of a diode pair at the current of gm/ID = 10, one ngspice run a sample."""
    kind = device_kind(kit, device)
    folder = Path(work) / kit.name / device / f"direct_{w:g}_{l:g}_{nf}"
    run(nominal_deck(kit, kind, [(w, l, nf)], kit.vdd), folder, kit, name="nominal.sp")
    raw = read_raw(folder / "nominal.raw")
    (vgs, _), = bias_points(raw, 1)
    sweep, current = raw["v(t)"], np.abs(raw.get("i(vm0)", raw.get("vm0#branch")))
    current = float(np.exp(np.interp(vgs, sweep, np.log(np.maximum(current, 1e-15)))))

    def sample(number):
        figures = run(diode_deck(kit, kind, w, l, nf, current, kit.vdd, number), folder / f"sample_{number}", kit,
                      expect=("dvgs_mv",))
        return figures["dvgs_mv"]

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        values = np.array(list(pool.map(sample, range(seed, seed + runs))))
    return {"current": current, "sigma_mv": float(np.std(values, ddof=1)), "runs": runs}


# TABLE
def table_path(kit_name):
    return FOLDER / "pelgrom" / f"{kit_name}.toml"


def write_table(path, command, kit, results):
    lines = [f"# generated by {command}",
             "# Pair differences, W and L in um: sigma(dVT) = A_VT/sqrt(W L) in mV with A_VT in mV um,",
             "# sigma(dbeta/beta) = sqrt(A_beta^2/(W L) + C_beta^2) in % with A_beta in % um and C_beta in %",
             f'kit = "{kit.name}"', f"gm_id = {list(GM_ID)}", ""]
    for entry in results:
        lines += ["[[fit]]", f'device = "{entry["device"]}"', f"l = {entry['l']:g}", f"a_vt = {entry['a_vt']}",
                  f"a_beta = {entry['a_beta']}", f"c_beta = {entry['c_beta']}",
                  f"vt_departure = {entry['vt_departure']}", f"beta_departure = {entry['beta_departure']}"]
        for row in entry["sizes"]:
            lines.append(f"sizes.w{row['w']:g} = {{sigma_vt_mv = {row['sigma_vt_mv']:.4f}, "
                         f"sigma_beta_pct = {row['sigma_beta_pct']:.4f}}}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def read_table(kit_name, path=None):
    path = Path(path or table_path(kit_name))
    if not path.is_file():
        raise PelgromError(f"{path}: no Pelgrom table for {kit_name} (python3 -m empsize.pelgrom writes it)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PelgromError(f"{path}: not a TOML file ({error})") from None
    if data.get("kit") != kit_name:
        raise PelgromError(f"{path}: a table for {data.get('kit')!r}, not {kit_name}")
    fits = data.get("fit")
    if not fits:
        raise PelgromError(f"{path}: no fit")
    for entry in fits:
        for key in ("device", "l", "a_vt", "a_beta", "c_beta"):
            if key not in entry:
                raise PelgromError(f"{path}: a fit without {key}")
        if not (entry["a_vt"] > 0 and entry["a_beta"] >= 0 and entry["c_beta"] >= 0 and entry["l"] > 0):
            raise PelgromError(f"{path}: {entry['device']} L = {entry['l']}: coefficients out of range")
    return fits


def coefficients(fits, device, length):
    """A_VT (mV um), A_beta (% um) and C_beta (%) of the fit whose length is nearest to length, on a log scale."""
    rows = [entry for entry in fits if entry["device"] == device]
    if not rows:
        raise PelgromError(f"the Pelgrom table has no {device}")
    nearest = min(rows, key=lambda entry: abs(math.log(entry["l"] / length)))
    return nearest["a_vt"], nearest["a_beta"], nearest["c_beta"]


def pair_sigma(fits, device, w, l):
    """sigma of delta VT (mV) and of delta beta/beta (%) of a pair of devices W x L um each."""
    a_vt, a_beta, c_beta = coefficients(fits, device, l)
    return a_vt / math.sqrt(w * l), math.sqrt(a_beta ** 2 / (w * l) + c_beta ** 2)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empsize.pelgrom")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--dev", action="append", help="table device of the kit; every one if left out")
    parser.add_argument("--samples", type=int, default=200, help="pairs of each size")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--work", default="build/pelgrom")
    parser.add_argument("--write", help="the TOML table to write")
    parser.add_argument("--direct", help="W/L/nf of one size to compare with a run of diode pairs, one a sample")
    parser.add_argument("--runs", type=int, default=100, help="samples of the direct run")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit(arguments.kit)
        devices = arguments.dev or list(kit.data.get("lut", {}).get("devices", {}))
        if arguments.direct:
            return check_direct(kit, devices, arguments)
        results = []
        for device in devices:
            found = extract(kit, device, arguments.samples, arguments.seed, arguments.jobs, arguments.work)
            for entry in found:
                print(f"{device} L = {entry['l']:g} um: A_VT = {entry['a_vt']:.3f} mV um "
                      f"(sizes within {100 * entry['vt_departure']:.1f} %), A_beta = {entry['a_beta']:.4f} % um, "
                      f"C_beta = {entry['c_beta']:.4f} % (sizes within {100 * entry['beta_departure']:.1f} %)")
            results += found
        if arguments.write:
            words = ["python3 -m empsize.pelgrom", *(sys.argv[1:] if argv is None else argv)]
            write_table(arguments.write, " ".join(words), kit, results)
            print(arguments.write)
    except (PelgromError, KitError, SimulationError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    return 0


DIRECT = re.compile(r"^(\d+\.?\d*)/(\d+\.?\d*)/(\d+)$")


def check_direct(kit, devices, arguments):
    match = DIRECT.match(arguments.direct)
    if not match or len(devices) != 1:
        raise PelgromError("--direct takes W/L/nf (4.44/0.5/2) and exactly one --dev")
    w, l, nf = float(match[1]), float(match[2]), int(match[3])
    device = devices[0]
    fits = read_table(kit.name)
    vt, beta = pair_sigma(fits, device, w, l)
    predicted = math.hypot(vt, beta / 100 / GM_ID[0] * 1e3)
    found = direct(kit, device, w, l, nf, arguments.runs, arguments.seed, arguments.jobs, arguments.work)
    print(f"{device} {w:g}/{l:g} um, nf = {nf}: sigma of delta VGS at gm/ID = {GM_ID[0]:g}, "
          f"fit {predicted:.3f} mV, direct {found['sigma_mv']:.3f} mV over {found['runs']} runs "
          f"(ratio {found['sigma_mv'] / predicted:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
