import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .blocks.cgmbias import Mos
from .cell import SizeError
from .gmid import GridError, load
from .kits import KitError
from .lut import LutError
from .netlist import subckt
from .spice import model_header, run
from .trim import physical

SPEC_KEYS = {"block": str, "vdd": float, "load_pf": float, "common_mode": float, "temperatures": list,
             "corners": list, "trim_code": int}
TARGET_KEYS = ("ugf_mhz", "dc_gain_db", "fold_pole_ratio", "rout_ratio", "current_ua", "compliance_v")
CHOICE_KEYS = ("lengths", "input_gmid", "input_max_w", "cascode_gmid", "source_over_tail", "junction_ff_per_um")
TABLE_DEVICES = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}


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
    if missing:
        raise SizeError(f"{path}: incomplete specification, no {', '.join(missing)}")
    for key, kind in SPEC_KEYS.items():
        if kind is float and isinstance(data[key], int):
            data[key] = float(data[key])
        if not isinstance(data[key], kind):
            raise SizeError(f"{path}: {key} = {data[key]!r} is not a {kind.__name__}")
    numbers = [data["targets"][key] for key in TARGET_KEYS if key != "current_ua"]
    numbers += [data["choices"][key] for key in ("input_max_w", "source_over_tail", "junction_ff_per_um")]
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
    return data


# BIAS LEVELS
def bias_levels(kit, bias, corners, temperatures, code, folder):
    """Bias outputs, the top of Rb, the core current and the bias supply current, one ngspice process a corner."""
    cell = bias.cell()
    model = kit.model("nfet")
    folder = Path(folder)

    def one(corner):
        supply = kit.corner(corner).vdd
        trims = " ".join("VDD" if code >> bit & 1 else "0" for bit in range(3))
        lines = [f"cgmbias levels at {corner}", model_header(kit, corner), subckt(cell, kit), f"Vdd VDD 0 {supply}",
                 f"Xdut VDD 0 {trims} NBIAS PBIAS NCAS PCAS cgmbias",
                 f".nodeset v(NBIAS)=0.7 v(PBIAS)={supply - 1.25} v(NCAS)=0.88 v(PCAS)={supply - 1.4}",
                 ".control", "set num_threads=1"]
        names = []
        for index, temperature in enumerate(temperatures):
            lines += [f"option temp={temperature}", "op"]
            values = {"nbias": "v(NBIAS)", "pbias": "v(PBIAS)", "ncas": "v(NCAS)", "pcas": "v(PCAS)",
                      "rs": "v(xdut.RS)", "idd": "-i(vdd)", "ib": f"@m.xdut.xm1.m{model}[id]"}
            for name, vector in values.items():
                lines.append(f"let {name}_{index} = {vector}")
                names.append(f"{name}_{index}")
            lines.append("print " + " ".join(f"{name}_{index}" for name in values))
        lines += [".endc", ".end", ""]
        figures = run("\n".join(lines), folder / corner, kit, name="levels.sp", expect=names)
        result = {}
        for index, temperature in enumerate(temperatures):
            levels = {name: figures[f"{name}_{index}"] for name in ("nbias", "pbias", "ncas", "pcas", "rs", "idd", "ib")}
            levels["vdd"] = supply
            nodes = [levels[name] for name in ("nbias", "pbias", "ncas", "pcas", "rs")]
            if not physical([None, *nodes], supply) or levels["ib"] <= 0:
                raise SizeError(f"cgmbias at {corner}, {temperature} C has no physical operating point: {levels}")
            result[(corner, temperature)] = levels
        return result

    with ThreadPoolExecutor(min(len(corners), 8)) as pool:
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

    def table(self, kind, corner):
        section = self.kit.corner(corner).section
        key = (kind, section)
        if key not in self.tables:
            self.tables[key] = load(self.kit.name, TABLE_DEVICES[kind], section, self.folder)
        return self.tables[key]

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


# SIZING
@dataclass
class Point:
    corner: str
    temperature: float
    levels: dict
    scale: float             # bias current over its value at tt, 27 C
    vcm: float


def size(design, spec, tables=None, folder=None, progress=None):
    """Sizes every role of the folded cascode and fills design.mos and design.predicted; returns the report."""
    kit = design.kit
    say = progress or (lambda text: None)
    spec = read_spec(spec) if not isinstance(spec, dict) else spec
    if kit.name != "sky130A":
        raise KitError(f"the folded-cascode sizer has no rules for {kit.name} yet")
    if abs(spec["vdd"] - design.vdd) > 1e-9:
        raise SizeError(f"the specification is for {spec['vdd']:g} V, the design for {design.vdd:g} V")
    targets, choices = spec["targets"], spec["choices"]
    compliance = targets["compliance_v"]
    devices = Devices(kit, tables or "build/lut")
    folder = Path(folder or "build/size")
    bias = design.bias()
    core, mirror = bias.mos["core"], bias.mos["mirror"]
    if bias.k < 1:
        raise SizeError("the bias core ratio K must be 1 or more")

    # BIAS
    say("bias levels of cgmbias at every corner")
    levels = bias_levels(kit, bias, spec["corners"], spec["temperatures"], spec["trim_code"], folder / "bias")
    nominal = levels.get(("tt", 27))
    if nominal is None:
        raise SizeError("the specification must hold corner tt and 27 C")
    points = [Point(corner, temperature, levels[(corner, temperature)],
                    levels[(corner, temperature)]["ib"] / nominal["ib"], spec["common_mode"] * kit.corner(corner).vdd)
              for corner in spec["corners"] for temperature in spec["temperatures"]]
    reference = next(point for point in points if point.corner == "tt" and point.temperature == 27)
    ib = nominal["ib"]
    load_f = spec["load_pf"] * 1e-12
    junction = choices["junction_ff_per_um"] * 1e-15
    report = {"points": points, "rows": [], "checks": []}

    def lookup(kind, point, quantity, length, vds, vsb=0.0, **bias_point):
        try:
            return devices.at(kind, point.corner, point.temperature, quantity, length, vds, vsb, **bias_point)
        except (GridError, LutError) as error:
            raise SizeError(f"{kind} at {point.corner}, {point.temperature} C: {error}") from None

    # INPUT PAIR
    # In the unity-gain buffer OUT drives INN, so half the gate-source and all the gate-drain capacitance of the
    # input device load the output too. The current is raised until the weakest point meets the target.
    chosen = None
    tried = []
    # the longest L that fits, since the input pair's own gds loads the PMOS side of the output
    for gmid in choices["input_gmid"]:
        for length in sorted(choices["lengths"], reverse=True):
            try:
                density = lookup("nfet", reference, "id_w", length, 1.0, 0.3, gmid=gmid)
                gate = (lookup("nfet", reference, "cgs", length, 1.0, 0.3, gmid=gmid) / 2 +
                        lookup("nfet", reference, "cgd", length, 1.0, 0.3, gmid=gmid)) / 5.0
            except SizeError:
                continue
            current = 2 * math.pi * targets["ugf_mhz"] * 1e6 * load_f / gmid
            for _ in range(4):
                width = current / density
                gm_needed = 2 * math.pi * targets["ugf_mhz"] * 1e6 * (load_f + gate * width)
                worst_gm, worst_margin = math.inf, math.inf
                for point in points:
                    share = current * point.scale
                    vtail = 0.3
                    for _ in range(3):
                        vgs = lookup("nfet", point, "vgs", length, point.levels["vdd"] - 0.5 - vtail, vtail,
                                     density=share / width)
                        vtail = point.vcm - vgs
                    tail_density = point.levels["ib"] / core.w
                    vdsat = lookup("nfet", point, "vdsat", core.l, max(vtail, 0.05), 0.0, density=tail_density)
                    worst_margin = min(worst_margin, vtail - vdsat)
                    gm = share * lookup("nfet", point, "gmid", length, point.levels["vdd"] - 0.5 - vtail, vtail,
                                        density=share / width)
                    worst_gm = min(worst_gm, gm)
                current *= gm_needed / worst_gm
            width = current / density
            tried.append((gmid, length, width, worst_margin))
            if width <= choices["input_max_w"] and worst_margin >= compliance:
                chosen = (gmid, length, current, worst_margin)
                break
        if chosen:
            break
    if not chosen:
        fitting = [item for item in tried if item[2] <= choices["input_max_w"]]
        best = max(fitting, key=lambda item: item[3]) if fitting else None
        raise Unmet("tail headroom: no input gm/ID and L leaves the tail "
                    f"{compliance * 1e3:.0f} mV of VDS - VDSAT within {choices['input_max_w']:g} um"
                    + (f" (best {best[3] * 1e3:.0f} mV at gm/ID {best[0]:g}, L {best[1]:g} um)" if best else ""))
    gmid_in, length_in, current_in, headroom = chosen
    ratio_tail = max(1, math.ceil(2 * current_in / ib - 0.05))
    current_in = ratio_tail * ib / 2
    density_in = lookup("nfet", reference, "id_w", length_in, 1.0, 0.3, gmid=gmid_in)
    fingers_in = even(current_in / density_in / 10.0)
    width_in = kit_grid(kit, current_in / density_in / fingers_in) * fingers_in
    design.mos["tail"] = Mos(core.w / core.nf * ratio_tail * core.nf, core.l, core.nf * ratio_tail)
    design.mos["input"] = Mos(width_in, length_in, fingers_in)
    ratio_source = max(1, round(ratio_tail * choices["source_over_tail"]))
    design.mos["psource"] = Mos(mirror.w * ratio_source, mirror.l, mirror.nf * ratio_source)
    say(f"input pair: gm/ID {gmid_in:g} at L {length_in:g} um, tail {ratio_tail} x M1, sources {ratio_source} x M3")

    # CASCODES
    branch = ratio_source * ib - current_in

    def node_margins(role, length, width):
        """Worst VDS - VDSAT of the devices around one cascode, over every point."""
        worst = math.inf
        for point in points:
            vdd = point.levels["vdd"]
            share = branch * point.scale
            if role == "pcascode":
                vsb = 0.4
                for _ in range(3):
                    vsg = lookup("pfet", point, "vgs", length, vdd / 2, vsb, density=share / width)
                    fold = point.levels["pcas"] + vsg
                    vsb = vdd - fold
                source = design.mos["psource"]
                vdsat_source = lookup("pfet", point, "vdsat", source.l, vdd - fold, 0.0,
                                      vgs=vdd - point.levels["pbias"])
                vdsat_cascode = lookup("pfet", point, "vdsat", length, fold - point.vcm, vsb, density=share / width)
                worst = min(worst, vdd - fold - vdsat_source, fold - point.vcm - vdsat_cascode)
            else:
                mirror_size = design.mos.get("nmirror_trial")
                gate = lookup("nfet", point, "vgs", mirror_size.l, 0.3, 0.0, density=share / mirror_size.w)
                low = 0.2
                for _ in range(3):
                    vgs = lookup("nfet", point, "vgs", length, point.vcm - low, low, density=share / width)
                    low = point.levels["ncas"] - vgs
                vdsat_mirror = lookup("nfet", point, "vdsat", mirror_size.l, max(low, 0.05), 0.0,
                                      density=share / mirror_size.w)
                vdsat_cascode = lookup("nfet", point, "vdsat", length, gate - low, low, density=share / width)
                worst = min(worst, low - vdsat_mirror, gate - low - vdsat_cascode)
        return worst

    def cascode(role, kind, lengths):
        """The smallest cascode, lowest gm/ID first, that keeps half as much again as the compliance target at every
        point, since a wider one only loads its nodes and the tables only estimate the node voltages; failing that,
        the one with the most margin."""
        best = None
        for length in lengths:
            for gmid in sorted(choices["cascode_gmid"]):
                try:
                    density = lookup(kind, reference, "id_w", length, 0.5, 0.2, gmid=gmid)
                except SizeError:
                    continue
                fingers = max(1, math.ceil(branch / density / 10.0))
                width = kit_grid(kit, branch / density / fingers) * fingers
                try:
                    margin = node_margins(role, length, width)
                except SizeError:
                    continue
                if margin >= 1.5 * compliance:
                    return margin, length, gmid, width, fingers
                if best is None or margin > best[0]:
                    best = (margin, length, gmid, width, fingers)
            if best and best[0] >= compliance:
                return best
        raise Unmet(f"{role} compliance: no gm/ID and L gives {compliance * 1e3:.0f} mV of VDS - VDSAT at every point"
                    + (f" (best {best[0] * 1e3:.0f} mV)" if best else ""))

    margin_p, length_cp, gmid_cp, width_cp, fingers_cp = cascode("pcascode", "pfet", sorted(choices["lengths"]))
    design.mos["pcascode"] = Mos(width_cp, length_cp, fingers_cp)
    say(f"PMOS cascode: gm/ID {gmid_cp:g} at L {length_cp:g} um, worst margin {margin_p * 1e3:.0f} mV")

    # NMOS side: the longest L that still leaves the PMOS side the larger output resistance
    candidates = []
    for length in sorted(choices["lengths"]):
        for gmid_mirror in choices["cascode_gmid"]:
            try:
                density = lookup("nfet", reference, "id_w", length, 0.3, 0.0, gmid=gmid_mirror)
            except SizeError:
                continue
            fingers = even(branch / density / 10.0)
            design.mos["nmirror_trial"] = Mos(kit_grid(kit, branch / density / fingers) * fingers, length, fingers)
            try:
                margin, _, gmid_cn, width_cn, fingers_cn = cascode("ncascode", "nfet", [length])
            except Unmet:
                continue
            design.mos["ncascode"] = Mos(width_cn, length, fingers_cn)
            design.mos["nmirror"] = design.mos["nmirror_trial"]
            figures = small_signal(design, devices, points, branch, current_in, load_f, junction, lookup)
            candidates.append((length, gmid_mirror, gmid_cn, margin, figures, Mos(width_cn, length, fingers_cn),
                               design.mos["nmirror_trial"]))
    design.mos.pop("nmirror_trial", None)
    for item in candidates:
        say(f"  NMOS side L {item[0]:g}, mirror gm/ID {item[1]:g}, cascode gm/ID {item[2]:g}: "
            f"{item[4]['gain_db']:.1f} dB worst, output resistance ratio {item[4]['rout_ratio']:.2f}, "
            f"margin {item[3] * 1e3:.0f} mV")
    if not candidates:
        raise Unmet(f"ncascode compliance: no gm/ID and L gives {compliance * 1e3:.0f} mV of VDS - VDSAT")
    meeting = [item for item in candidates if item[4]["rout_ratio"] >= targets["rout_ratio"]
               and item[4]["gain_db"] >= targets["dc_gain_db"]]
    if not meeting:
        best = max(candidates, key=lambda item: min(item[4]["rout_ratio"] / targets["rout_ratio"],
                                                    item[4]["gain_db"] / targets["dc_gain_db"]))
        raise Unmet(f"output resistance: no NMOS side gives both {targets['dc_gain_db']:g} dB and a PMOS side "
                    f"{targets['rout_ratio']:g} times larger (best {best[4]['gain_db']:.1f} dB, ratio "
                    f"{best[4]['rout_ratio']:.2f})")
    length_n, gmid_mirror, gmid_cn, margin_n, figures, ncascode, nmirror = max(
        meeting, key=lambda item: (item[4]["gain_db"], item[3]))
    design.mos["ncascode"], design.mos["nmirror"] = ncascode, nmirror
    say(f"NMOS side: L {length_n:g} um, mirror gm/ID {gmid_mirror:g}, cascode gm/ID {gmid_cn:g}")

    # CHECKS
    total = 2 * ratio_source * ib + nominal["idd"]
    checks = [
        ("unity-gain frequency, worst (MHz)", figures["ugf_mhz"], ">=", targets["ugf_mhz"]),
        ("DC gain, worst (dB)", figures["gain_db"], ">=", targets["dc_gain_db"]),
        ("folding pole over unity-gain frequency, worst", figures["fold_ratio"], ">=", targets["fold_pole_ratio"]),
        ("PMOS-side over NMOS-side output resistance, tt 27 C", figures["rout_ratio"], ">=", targets["rout_ratio"]),
        ("supply current at tt, 27 C (uA)", total * 1e6, ">=", targets["current_ua"][0]),
        ("supply current at tt, 27 C (uA)", total * 1e6, "<=", targets["current_ua"][1]),
        ("tail VDS - VDSAT, worst (V)", headroom, ">=", compliance),
        ("PMOS source and cascode VDS - VDSAT, worst (V)", margin_p, ">=", compliance),
        ("NMOS mirror and cascode VDS - VDSAT, worst (V)", margin_n, ">=", compliance),
    ]
    report["checks"] = checks
    report["figures"] = figures
    judge(checks)

    # PREDICTIONS
    design.predicted = predictions(design, devices, reference, bias, nominal, branch, current_in, ratio_source * ib,
                                   lookup)
    sources = devices.sources()
    design.header = ["# generated by {command}", f"# tables: {sources}"]
    report["currents"] = {"bias_core": ib, "input": current_in, "branch": branch, "total": total}
    return report


def even(fingers):
    """A finger count of at least two and even, so that the two devices of a pair interleave about a centre."""
    return 2 * max(1, math.ceil(fingers / 2 - 1e-9))


def judge(checks):
    """Raises Unmet for the first (name, value, sense, bound) that misses its bound."""
    for name, value, sense, bound in checks:
        if sense not in (">=", "<="):
            raise SizeError(f"{name}: unknown sense {sense!r}")
        if not math.isfinite(value) or (sense == ">=" and value < bound) or (sense == "<=" and value > bound):
            raise Unmet(f"{name}: {value:.4g} against {sense} {bound:g}")


def kit_grid(kit, width):
    """A finger width rounded down to the grid, never under the kit's minimum."""
    steps = math.floor(width / kit.grid + 1e-9)
    return round(max(steps * kit.grid, kit.device("nfet")["min_w"]), 6)


def small_signal(design, devices, points, branch, current_in, load_f, junction, lookup):
    """Unity-gain frequency, DC gain, folding pole and the two output resistances from the tables, with the drain
    junctions, which the tables leave out, as a capacitance per um of drain width."""
    mos = design.mos
    worst = {"ugf_mhz": math.inf, "gain_db": math.inf, "fold_ratio": math.inf}
    rout = {}
    for point in points:
        vdd, scale = point.levels["vdd"], point.scale
        share_in, share_branch = current_in * scale, branch * scale
        share_source = share_in + share_branch
        fold = vdd - 0.4
        tail = point.vcm - lookup("nfet", point, "vgs", mos["input"].l, fold - 0.3, 0.3,
                                  density=share_in / mos["input"].w)
        gm_in = share_in * lookup("nfet", point, "gmid", mos["input"].l, fold - tail, tail,
                                  density=share_in / mos["input"].w)
        gds_in = gm_in / lookup("nfet", point, "gm_gds", mos["input"].l, fold - tail, tail,
                                density=share_in / mos["input"].w)
        cgd_in = lookup("nfet", point, "cgd", mos["input"].l, fold - tail, tail,
                        density=share_in / mos["input"].w) * mos["input"].w / 5.0
        source = mos["psource"]
        gds_source = share_source * lookup("pfet", point, "gmid", source.l, vdd - fold, 0.0,
                                           vgs=vdd - point.levels["pbias"]) / \
            lookup("pfet", point, "gm_gds", source.l, vdd - fold, 0.0, vgs=vdd - point.levels["pbias"])
        cgd_source = lookup("pfet", point, "cgd", source.l, vdd - fold, 0.0, vgs=vdd - point.levels["pbias"]) * \
            source.w / 5.0
        cascode = mos["pcascode"]
        density = share_branch / cascode.w
        gm_cp = share_branch * lookup("pfet", point, "gmid", cascode.l, fold - point.vcm, vdd - fold, density=density)
        gain_cp = lookup("pfet", point, "gm_gds", cascode.l, fold - point.vcm, vdd - fold, density=density)
        cgs_cp = lookup("pfet", point, "cgs", cascode.l, fold - point.vcm, vdd - fold, density=density) * cascode.w / 5.0
        cgd_cp = lookup("pfet", point, "cgd", cascode.l, fold - point.vcm, vdd - fold, density=density) * cascode.w / 5.0
        mirror, ncascode = mos["nmirror"], mos["ncascode"]
        low = point.levels["ncas"] - lookup("nfet", point, "vgs", ncascode.l, point.vcm - 0.2, 0.2,
                                            density=share_branch / ncascode.w)
        gds_mirror = share_branch * lookup("nfet", point, "gmid", mirror.l, low, 0.0, density=share_branch / mirror.w) / \
            lookup("nfet", point, "gm_gds", mirror.l, low, 0.0, density=share_branch / mirror.w)
        gain_cn = lookup("nfet", point, "gm_gds", ncascode.l, point.vcm - low, low, density=share_branch / ncascode.w)
        cgd_cn = lookup("nfet", point, "cgd", ncascode.l, point.vcm - low, low,
                        density=share_branch / ncascode.w) * ncascode.w / 5.0
        rout_p = gain_cp / (gds_source + gds_in)
        rout_n = gain_cn / gds_mirror
        parallel = rout_p * rout_n / (rout_p + rout_n)
        gain = 20 * math.log10(gm_in * parallel)
        cgs_in = lookup("nfet", point, "cgs", mos["input"].l, fold - tail, tail,
                        density=share_in / mos["input"].w) * mos["input"].w / 5.0
        output = load_f + cgd_cp + cgd_cn + cgs_in / 2 + cgd_in + junction * (cascode.w + ncascode.w)
        folding = cgs_cp + cgd_source + cgd_in + junction * (mos["input"].w + source.w + cascode.w)
        ugf = gm_in / (2 * math.pi * output)
        fold_pole = gm_cp / (2 * math.pi * folding)
        worst["ugf_mhz"] = min(worst["ugf_mhz"], ugf / 1e6)
        worst["gain_db"] = min(worst["gain_db"], gain)
        worst["fold_ratio"] = min(worst["fold_ratio"], fold_pole / ugf)
        if point.corner == "tt" and point.temperature == 27:
            rout = {"rout_p": rout_p, "rout_n": rout_n, "gain_tt_db": gain, "ugf_tt_mhz": ugf / 1e6,
                    "fold_pole_tt_mhz": fold_pole / 1e6, "fold_capacitance_tt_ff": folding * 1e15,
                    "output_capacitance_tt_pf": output * 1e12,
                    "gm_cp_tt": gm_cp, "gm_in_tt": gm_in}
    worst.update(rout)
    worst["rout_ratio"] = rout["rout_p"] / rout["rout_n"]
    return worst


def predictions(design, devices, point, bias, levels, branch, current_in, current_source, lookup):
    """ID and gm of every MOS device in saturation at tt, 27 C, from the tables and the bias levels."""
    vdd = levels["vdd"]
    vcm = point.vcm
    mos = design.mos
    found = {}

    def predict(name, kind, size, vgs, vds, vsb=0.0):
        density = lookup(kind, point, "id_w", size.l, vds, vsb, vgs=vgs)
        current = density * size.w
        found[name] = {"id": current, "gm": current * lookup(kind, point, "gmid", size.l, vds, vsb, vgs=vgs)}

    def from_current(name, kind, size, current, vds, vsb=0.0):
        density = current / size.w
        found[name] = {"id": current, "gm": current * lookup(kind, point, "gmid", size.l, vds, vsb, density=density)}
        return lookup(kind, point, "vgs", size.l, vds, vsb, density=density)

    # OTA
    tail = vcm - lookup("nfet", point, "vgs", mos["input"].l, 1.0, 0.3, density=current_in / mos["input"].w)
    fold = vdd - 0.4
    predict("MT", "nfet", mos["tail"], levels["nbias"], tail)
    for name in ("M1", "M2"):
        from_current(name, "nfet", mos["input"], current_in, fold - tail, tail)
    for name in ("MP1", "MP2"):
        predict(name, "pfet", mos["psource"], vdd - levels["pbias"], vdd - fold)
    for name, drain in (("MCP1", vcm), ("MCP2", vcm)):
        from_current(name, "pfet", mos["pcascode"], branch, fold - drain, vdd - fold)
    gate = lookup("nfet", point, "vgs", mos["nmirror"].l, 0.3, 0.0, density=branch / mos["nmirror"].w)
    low = levels["ncas"] - lookup("nfet", point, "vgs", mos["ncascode"].l, vcm - 0.2, 0.2,
                                  density=branch / mos["ncascode"].w)
    for name, drain in (("MCN1", gate), ("MCN2", vcm)):
        from_current(name, "nfet", mos["ncascode"], branch, drain - low, low)
    for name in ("MN1", "MN2"):
        from_current(name, "nfet", mos["nmirror"], branch, low)

    # BIAS
    sizes = {name: item for name, item in ((device.name, device) for device in bias.devices())}
    nbias, pbias, ncas, pcas, rs = (levels[name] for name in ("nbias", "pbias", "ncas", "pcas", "rs"))
    plan = [("M1", "nfet", nbias, nbias, 0.0), ("M2", "nfet", nbias - rs, pbias - rs, rs),
            ("M3", "pfet", vdd - pbias, vdd - pbias, 0.0), ("M4", "pfet", vdd - pbias, vdd - nbias, 0.0),
            ("MC1", "pfet", vdd - pbias, vdd - ncas, 0.0), ("MC2", "nfet", ncas, ncas, 0.0),
            ("MC3", "nfet", nbias, pcas, 0.0), ("MC4", "pfet", vdd - pcas, vdd - pcas, 0.0)]
    for name, kind, vgs, vds, vsb in plan:
        device = sizes[name]
        predict(f"BIAS.{name}", kind, Mos(device.w, device.l, device.nf), vgs, vds, vsb)
    return found


# COMMAND
def device_table(design, bias_cell):
    """Rows of the sizing table: every device of the OTA and of its bias."""
    named = [(device.name, device) for device in design.devices()]
    named += [(f"BIAS.{device.name}", device) for device in bias_cell.devices]
    return [(name, device.role or device.kind, device.w, device.l, device.nf, device.m, design.predicted.get(name))
            for name, device in named]


def main(arguments, command, progress=None):
    from .blocks.fcota import FoldedCascode
    from .kits import Kit
    kit = Kit(arguments.kit)
    spec = read_spec(arguments.spec)
    if spec["block"] != arguments.block:
        raise SizeError(f"{arguments.spec} specifies {spec['block']}, not {arguments.block}")
    design = FoldedCascode(kit=kit, vdd=spec["vdd"])
    say = progress or (lambda text: print(text, flush=True))
    report = design.size(spec, tables=arguments.tables, folder=Path(arguments.work), progress=say)
    design.header = [line.replace("{command}", command) for line in design.header]
    out = Path(arguments.out or f"designs/{kit.name}/fcota.toml")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design.design_text())

    print()
    print("| device | role | W (um) | L (um) | nf | m | ID (uA) | gm/ID (1/V) | gm (uS) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, role, width, length, fingers, multiplier, predicted in device_table(design, design.bias().cell()):
        if predicted:
            figures = f"{predicted['id'] * 1e6:.2f} | {predicted['gm'] / predicted['id']:.1f} | {predicted['gm'] * 1e6:.1f}"
        else:
            figures = "- | - | -"
        print(f"| {name} | {role} | {width:g} | {length:g} | {fingers} | {multiplier} | {figures} |")
    print()
    print("| constraint | value | bound |")
    print("|---|---|---|")
    for name, value, sense, bound in report["checks"]:
        print(f"| {name} | {value:.3g} | {sense} {bound:g} |")
    figures = report["figures"]
    print()
    print(f"predicted at tt, 27 C: DC gain {figures['gain_tt_db']:.1f} dB, unity-gain frequency "
          f"{figures['ugf_tt_mhz']:.1f} MHz, folding pole {figures['fold_pole_tt_mhz']:.1f} MHz "
          f"({figures['fold_capacitance_tt_ff']:.0f} fF), output resistance {figures['rout_n'] / 1e6:.1f} Mohm "
          f"(NMOS side) and {figures['rout_p'] / 1e6:.1f} Mohm (PMOS side)")
    print(f"design point written to {out}")
    return design, report


def rst(design, report, command, misses=None):
    """The device, constraint and prediction tables of a sizing run, for doc/fcota.rst."""
    from .tables import list_table
    rows = []
    for name, role, width, length, fingers, _, predicted in device_table(design, design.bias().cell()):
        if predicted:
            rows.append((name, role, f"{width:g}/{length:g}", fingers, f"{predicted['id'] * 1e6:.2f}",
                         f"{predicted['gm'] / predicted['id']:.1f}", f"{predicted['gm'] * 1e6:.1f}"))
    parts = [f".. generated by {command}", "",
             list_table(("Device", "Role", "W/L (um)", "nf", "ID (uA)", "gm/ID (1/V)", "gm (uS)"), rows,
                        "Devices with predictions, at tt and 27 degC"),
             list_table(("Constraint", "Value", "Bound"),
                        [(name, f"{value:.3g}", f"{sense} {bound:g}") for name, value, sense, bound in report["checks"]],
                        "Constraints as the sizer printed them")]
    figures = report["figures"]
    parts.append(f"At tt and 27 degC the sizer predicts {figures['gain_tt_db']:.1f} dB, "
                 f"{figures['ugf_tt_mhz']:.1f} MHz, a folding pole at {figures['fold_pole_tt_mhz']:.1f} MHz on "
                 f"{figures['fold_capacitance_tt_ff']:.0f} fF, and output resistances of {figures['rout_n'] / 1e6:.1f} Mohm "
                 f"(NMOS side) and {figures['rout_p'] / 1e6:.1f} Mohm (PMOS side).\n")
    if misses is not None:
        parts.append(list_table(("Device", "Quantity", "Predicted", "Operating point", "Miss"),
                                [(name, quantity, f"{value:.4g}", f"{actual:.4g}", f"{error:+.1%}")
                                 for name, quantity, value, actual, error in misses],
                                "Predictions that miss the operating point by more than 20 %"))
    return "\n".join(parts)
