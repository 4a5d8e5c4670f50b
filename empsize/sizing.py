import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .cell import SizeError
from .gmid import GridError, load
from .lut import LutError
from .netlist import subckt
from .nodeset import bias_start
from .spice import model_header, run
from .trim import physical

SPEC_KEYS = {"block": str, "vdd": float, "load_pf": float, "common_mode": float, "temperatures": list,
             "corners": list, "trim_code": int}
TARGET_KEYS = ("ugf_mhz", "dc_gain_db", "fold_pole_ratio", "rout_ratio", "current_ua", "compliance_v")
CHOICE_KEYS = ("lengths", "input_gmid", "input_max_w", "cascode_gmid", "source_over_tail", "junction_ff_per_um")
# targets that a specification may list as a miss, each under a row of signoff/pending, and the check it names
MISS_CHECKS = {"gain_var_db": "DC gain variation at tt",
               "tail_compliance": "tail VDS - VDSAT",
               "pcascode_compliance": "PMOS source and cascode VDS - VDSAT",
               "ncascode_compliance": "NMOS mirror"}
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
LEVEL_KEYS = ("input_vds", "input_vsb", "tail", "fold_drop", "fold_start", "tail_drop", "cascode_vds", "cascode_vsb",
              "pcascode_vsb", "mirror_vds", "mirror_drain")


class Unmet(SizeError):
    """A specification that no choice meets: the message names the constraint that binds."""


# SPECIFICATION
def read_spec(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no specification file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not a TOML file ({error})") from None
    missing = [key for key in SPEC_KEYS if key not in data]
    missing += [f"targets.{key}" for key in TARGET_KEYS if key not in data.get("targets", {})]
    missing += [f"choices.{key}" for key in CHOICE_KEYS if key not in data.get("choices", {})]
    missing += [f"levels.{key}" for key in LEVEL_KEYS if key not in data.get("levels", {})]
    if missing:
        raise SizeError(f"{path}: incomplete specification, no {', '.join(missing)}")
    for key, kind in SPEC_KEYS.items():
        if kind is float and isinstance(data[key], int):
            data[key] = float(data[key])
        if not isinstance(data[key], kind):
            raise SizeError(f"{path}: {key} = {data[key]!r} is not a {kind.__name__}")
    numbers = [data["targets"][key] for key in TARGET_KEYS if key != "current_ua"]
    numbers += [data["choices"][key] for key in ("input_max_w", "source_over_tail", "junction_ff_per_um")]
    numbers += [data["levels"][key] for key in LEVEL_KEYS]
    lists = [data["targets"]["current_ua"], data["choices"]["lengths"], data["choices"]["input_gmid"],
             data["choices"]["cascode_gmid"], data["temperatures"]]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in numbers) or \
            not all(isinstance(items, list) and items and all(isinstance(value, (int, float)) for value in items)
                    for items in lists):
        raise SizeError(f"{path}: a target or choice is not a number or a list of numbers")
    if len(data["targets"]["current_ua"]) != 2:
        raise SizeError(f"{path}: targets.current_ua must give a lower and an upper bound")
    if not 0 < data["common_mode"] < 1:
        raise SizeError(f"{path}: common_mode is a fraction of VDD")
    wrong = [key for key in LEVEL_KEYS if isinstance(data["levels"][key], (int, float))
             and not 0 <= data["levels"][key] < data["vdd"]]
    if wrong:
        raise SizeError(f"{path}: levels.{wrong[0]} = {data['levels'][wrong[0]]:g} V is outside the supply")
    if not data["load_pf"] > 0:
        raise SizeError(f"{path}: load_pf = {data['load_pf']:g}, but the load must be above 0 pF")

    # OPTIONAL KEYS
    booster = data["choices"].get("booster", False)
    if not isinstance(booster, bool):
        raise SizeError(f"{path}: choices.booster = {booster!r} is not true or false")
    drift = data["targets"].get("gain_var_db")
    if drift is not None and (isinstance(drift, bool) or not isinstance(drift, (int, float)) or not drift > 0):
        raise SizeError(f"{path}: targets.gain_var_db = {drift!r} is not a number of dB above 0")
    offset = data["targets"].get("offset_mv")
    if offset is not None and (isinstance(offset, bool) or not isinstance(offset, (int, float)) or
                               not 0 < offset < math.inf):
        raise SizeError(f"{path}: targets.offset_mv = {offset!r} is not a number of mV above 0")
    misses = data.setdefault("misses", {})
    if not isinstance(misses, dict):
        raise SizeError(f"{path}: misses must be a table of target = pending row")
    for key, row in misses.items():
        if key not in MISS_CHECKS:
            raise SizeError(f"{path}: misses.{key} is not a target that may be listed ({', '.join(MISS_CHECKS)})")
        if not isinstance(row, str) or not row.strip() or " " in row.strip():
            raise SizeError(f"{path}: misses.{key} = {row!r} is not the name of a row of signoff/pending")
    return data


def pending_rows(path=None):
    """The names of the rows of signoff/pending."""
    path = Path(path or PENDING)
    if not path.is_file():
        raise SizeError(f"{path}: no pending list")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


# BIAS LEVELS
def bias_levels(kit, bias, corners, temperatures, code, folder, jobs=None):
    """Bias outputs, the top of Rb, the core current and the bias supply current, one ngspice process a corner."""
    cell = bias.cell()
    folder = Path(folder)

    def one(corner):
        supply = kit.corner(corner).vdd
        trims = " ".join("VDD" if code >> bit & 1 else "0" for bit in range(3))
        lines = [f"cgmbias levels at {corner}", model_header(kit, corner), subckt(cell, kit), f"Vdd VDD 0 {supply}",
                 f"Xdut VDD 0 {trims} NBIAS PBIAS NCAS PCAS cgmbias",
                 ".nodeset " + " ".join(f"v({net})={volts:.3f}" for net, volts in bias_start(supply, kit).items()),
                 ".control", "set num_threads=1"]
        names = []
        for index, temperature in enumerate(temperatures):
            lines += [f"option temp={temperature}", "op"]
            values = {"nbias": "v(NBIAS)", "pbias": "v(PBIAS)", "ncas": "v(NCAS)", "pcas": "v(PCAS)",
                      "rs": "v(xdut.RS)", "idd": "-i(vdd)", "ib": kit.probe("xdut.xm1", "nfet", "id"),
                      "ib3": f"abs({kit.probe('xdut.xm3', 'pfet', 'id')})"}
            for name, vector in values.items():
                lines.append(f"let {name}_{index} = {vector}")
                names.append(f"{name}_{index}")
            lines.append("print " + " ".join(f"{name}_{index}" for name in values))
        lines += [".endc", ".end", ""]
        figures = run("\n".join(lines), folder / corner, kit, name="levels.sp", expect=names)
        result = {}
        for index, temperature in enumerate(temperatures):
            levels = {name: figures[f"{name}_{index}"]
                      for name in ("nbias", "pbias", "ncas", "pcas", "rs", "idd", "ib", "ib3")}
            levels["vdd"] = supply
            nodes = [levels[name] for name in ("nbias", "pbias", "ncas", "pcas", "rs")]
            if not physical([None, *nodes], supply) or levels["ib"] <= 0 or levels["ib3"] <= 0:
                raise SizeError(f"cgmbias at {corner}, {temperature} C has no physical operating point: {levels}")
            result[(corner, temperature)] = levels
        return result

    if jobs is not None and jobs < 1:
        raise SizeError(f"jobs = {jobs}: at least one ngspice process is needed")
    with ThreadPoolExecutor(min(len(corners), jobs or 8)) as pool:
        found = {}
        for part in pool.map(one, corners):
            found.update(part)
    return found


# TABLE LOOKUPS
class Devices:
    """The nfet and pfet tables of the kit, keyed by the device section of each corner."""

    def __init__(self, kit, folder):
        self.kit = kit
        self.tables = {}
        self.folder = folder
        self.names = {kind: device for device, kind in kit.data["lut"]["devices"].items()}
        self.width = kit.data["lut"]["width"]

    def table(self, kind, corner):
        section = self.kit.corner(corner).section
        key = (kind, section)
        if key not in self.tables:
            self.tables[key] = load(self.kit.name, self.names[kind], section, self.folder)
        return self.tables[key]

    def require(self, corners, temperatures=()):
        """Reads every table that the corners need and checks that each holds every temperature, so that a missing
        table or temperature is named before any run."""
        for corner in corners:
            for kind, device in self.names.items():
                try:
                    table = self.table(kind, corner)
                except LutError as error:
                    raise SizeError(f"{error}; build it with 'empsize lut --kit {self.kit.name} --dev {device}' "
                                    "(make lut)") from None
                for temperature in temperatures:
                    if not table.holds(temperature):
                        try:
                            table.check("temp", float(temperature))
                        except GridError as error:
                            raise SizeError(f"{device} {corner}: {error}") from None
                        raise SizeError(str(table.refusal(temperature)))

    def clamp(self, kind, corner, axis, value):
        values = self.table(kind, corner).axes[axis]
        return min(max(value, values[0]), values[-1])

    def at(self, kind, corner, temperature, quantity, length, vds, vsb=0.0, **bias):
        """A lookup with VDS and VSB held inside the grid, since node estimates can stray past its ends."""
        vds = self.clamp(kind, corner, "vds", vds)
        vsb = self.clamp(kind, corner, "vsb", vsb)
        table = self.table(kind, corner)
        if "density" in bias:
            return at_density(table, quantity, length, vds, vsb, temperature, bias["density"])
        return table.at(quantity, length, vds, vsb, temperature, **bias)

    def sources(self):
        """The tables read, by device and corner, with the hash of the model files they came from."""
        devices = {}
        for (kind, section), table in sorted(self.tables.items()):
            devices.setdefault(table.meta["device"], []).append(section)
        hashes = sorted({table.meta["model_sha256"][:12] for table in self.tables.values()})
        read = ", ".join(f"{device} {' '.join(sorted(sections))}" for device, sections in devices.items())
        return f"{Path(self.folder).as_posix()}/{self.kit.name} ({read}), model files sha256 {' '.join(hashes)}"


def at_density(table, quantity, length, vds, vsb, temperature, density):
    """A quantity at a drain current per um of width (A/um)."""
    curves = table.curves(length, vds, vsb, temperature)
    volts, current = table.axes["vgs"], curves["id_w"]
    if not current[0] <= density <= current[-1]:
        raise GridError(f"ID/W = {density:.3g} A/um is outside the table at L = {length:g} um, which spans "
                        f"{current[0]:.3g} to {current[-1]:.3g} A/um")
    above = int(next(index for index, value in enumerate(current) if value >= density))
    if above == 0:
        vgs = volts[0]
    else:
        low, high = current[above - 1], current[above]
        vgs = volts[above - 1] + (math.log(density) - math.log(low)) / (math.log(high) - math.log(low)) * \
            (volts[above] - volts[above - 1]) if low > 0 else volts[above]
    if quantity == "vgs":
        return float(vgs)
    return float(table.at(quantity, length, vds, vsb, temperature, vgs=float(vgs)))


# OPERATING POINTS
@dataclass
class Point:
    corner: str
    temperature: float
    levels: dict
    scale: float             # bias current over its value at tt, 27 C
    vcm: float


# RULES
def even(fingers):
    """A finger count of at least two and even, so that the two devices of a pair interleave about a centre."""
    return 2 * max(1, math.ceil(fingers / 2 - 1e-9))


def judge(checks, misses=None, pending=None):
    """Raises Unmet for the first (name, value, sense, bound) that misses its bound. A check that misses (target:
    pending row) lists may miss, if its row stands on signoff/pending, and must miss; returns the lines of the listed
    misses."""
    misses = misses or {}
    listed = {MISS_CHECKS[key]: (key, row) for key, row in misses.items()}
    lines, seen = [], set()
    for name, value, sense, bound in checks:
        if sense not in (">=", "<="):
            raise SizeError(f"{name}: unknown sense {sense!r}")
        missed = not math.isfinite(value) or (sense == ">=" and value < bound) or (sense == "<=" and value > bound)
        entry = next((item for prefix, item in listed.items() if name.startswith(prefix)), None)
        if entry:
            seen.add(entry[0])
        if missed and entry and math.isfinite(value):
            key, row = entry
            if row not in pending_rows(pending):
                raise Unmet(f"{name}: {value:.4g} against {sense} {bound:g}, listed as misses.{key}, but "
                            f"signoff/pending has no {row}")
            lines.append(f"MISS: {name}: {value:.4g} against {sense} {bound:g}, listed in signoff/pending as {row}")
        elif missed:
            raise Unmet(f"{name}: {value:.4g} against {sense} {bound:g}")
        elif entry:
            raise Unmet(f"{name}: {value:.4g} meets {sense} {bound:g}, so remove misses.{entry[0]} from the "
                        "specification")
    unused = sorted(set(misses) - seen)
    if unused:
        raise SizeError(f"misses.{unused[0]} names no check of this design")
    return lines


def kit_grid(kit, width):
    """A finger width rounded down to the grid, never under the kit's minimum."""
    steps = math.floor(width / kit.grid + 1e-9)
    return round(max(steps * kit.grid, kit.device("nfet")["min_w"]), 6)
