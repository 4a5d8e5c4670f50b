import cmath
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..cell import Array, Cell, Device, Instance, Port, Row, SizeError
from ..gmid import GridError, TemperatureError
from ..kits import Kit
from ..lut import LutError
from ..netlist import regions
from ..sizing import Devices, Point, Unmet, bias_levels, even, judge, kit_grid, read_spec
from ..units import unit
from .cgmbias import PORTS as BIAS_PORTS
from .cgmbias import ConstantGmBias, Mos

DESIGNS = Path(__file__).resolve().parents[2] / "designs"
PASSES = 4
LISTED_OPTIONS = 12          # PMOS cascodes tried where their compliance is a listed miss
CURRENT_HELP = "a higher current bound (targets.current_ua), a lower unity-gain target or a lighter load would help"
BOOSTER_ROLES = ("booster", "boostload")
ROLES = ("tail", "input", "psource", "pcascode", "ncascode", "nmirror")
BOOSTED_ROLES = (*ROLES, "booster", "boostload")
MIRROR_AREA = 4.0            # largest NMOS mirror for targets.offset_mv, over the area that the NMOS side chose
MIRROR_STEP = 0.01           # step of the factor on the mirror's W and L
PAIR_NAMES = {"input": "input pair", "psource": "PMOS sources", "nmirror": "NMOS mirror"}
OFFSET_CHECK = "input offset sigma from the Pelgrom table (mV)"

PORTS = [
    Port("VDD", "inout", "supply"),
    Port("VSS", "inout", "ground"),
    Port("INP", "input", "non-inverting input"),
    Port("INN", "input", "inverting input"),
    Port("OUT", "output", "single-ended output"),
    Port("TRIM0", "input", "trim code of the bias, bit 0"),
    Port("TRIM1", "input", "trim code of the bias, bit 1"),
    Port("TRIM2", "input", "trim code of the bias, bit 2"),
]

# role, name, (drain, gate, source)
TOPOLOGY = [
    ("tail", "MT", ("TAIL", "NBIAS", "VSS")),
    ("input", "M1", ("FN", "INP", "TAIL")),
    ("input", "M2", ("FP", "INN", "TAIL")),
    ("psource", "MP1", ("FN", "PBIAS", "VDD")),
    ("psource", "MP2", ("FP", "PBIAS", "VDD")),
    ("pcascode", "MCP1", ("X", "PCAS", "FN")),
    ("pcascode", "MCP2", ("OUT", "PCAS", "FP")),
    ("ncascode", "MCN1", ("X", "NCAS", "Y1")),
    ("ncascode", "MCN2", ("OUT", "NCAS", "Y2")),
    ("nmirror", "MN1", ("Y1", "X", "VSS")),
    ("nmirror", "MN2", ("Y2", "X", "VSS")),
]
# The boosted output cascode takes its gate from a common-source booster on the output mirror drain. The diode side
# of the mirror has no cascode, so MCP1 drains onto the diode and both mirror drains sit at the mirror VGS.
BOOSTED_TOPOLOGY = [
    *(entry for entry in TOPOLOGY if entry[0] not in ("ncascode", "nmirror")),
    ("ncascode", "MCN2", ("OUT", "G2", "Y2")),
    ("nmirror", "MN1", ("X", "X", "VSS")),
    ("nmirror", "MN2", ("Y2", "X", "VSS")),
    ("booster", "MB", ("G2", "Y2", "VSS")),
    ("boostload", "MBL", ("G2", "PBIAS", "VDD")),
]
KINDS = {"tail": "nfet", "input": "nfet", "psource": "pfet", "pcascode": "pfet", "ncascode": "nfet", "nmirror": "nfet",
         "booster": "nfet", "boostload": "pfet"}


@dataclass
class FoldedCascode:
    """Single-ended folded cascode with an NMOS input pair and its constant-gm bias inside."""
    kit: Kit
    vdd: float = unit("V")
    mos: dict = field(default_factory=dict)          # role -> Mos
    predicted: dict = field(default_factory=dict)    # device -> {"id": A, "gm": S}
    header: list = field(default_factory=list)       # first lines of the design point
    booster: bool = False                            # gain-boosted output cascode

    @classmethod
    def from_design(cls, kit, path=None):
        path = Path(path or DESIGNS / kit.name / "fcota.toml")
        if not path.is_file():
            raise SizeError(f"no design point for fcota on {kit.name} ({path})")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SizeError(f"{path}: not a TOML file ({error})") from None
        booster = data.get("booster", False)
        if type(booster) is not bool:
            raise SizeError(f"{path}: booster must be true or false, not {booster!r}")
        roles = BOOSTED_ROLES if booster else ROLES
        try:
            mos = {role: Mos(**data["mos"][role]) for role in roles}
            predicted = {entry["device"]: {"id": entry["id"], "gm": entry["gm"]} for entry in data.get("predicted", {}).values()}
            return cls(kit=kit, vdd=data["vdd"], mos=mos, predicted=predicted, booster=booster)
        except (KeyError, TypeError) as error:
            raise SizeError(f"{path}: incomplete design point ({error})") from error

    def roles(self):
        return BOOSTED_ROLES if self.booster else ROLES

    def topology(self):
        """(role, name, (drain, gate, source)) of every MOS device of the OTA."""
        return BOOSTED_TOPOLOGY if self.booster else TOPOLOGY

    def bias(self):
        return ConstantGmBias.from_design(self.kit)

    def size(self, spec, tables=None, folder=None, progress=None, jobs=None):
        """Sizes every role from the transistor tables and returns the sizer's report; jobs limits the ngspice
        processes of the bias levels."""
        return size_design(self, spec, tables=tables, folder=folder, progress=progress, jobs=jobs)

    # SCHEMATIC
    def devices(self):
        devices = []
        for role, name, (drain, gate, source) in self.topology():
            kind = KINDS[role]
            size = self.mos[role]
            body = "VSS" if kind == "nfet" else "VDD"
            devices.append(Device(name, kind, {"d": drain, "g": gate, "s": source, "b": body}, size.w, size.l, size.nf,
                                  role=role))
        return devices

    def cell(self):
        missing = [role for role in self.roles() if role not in self.mos]
        if missing:
            raise SizeError(f"fcota has no size for {', '.join(missing)}")
        nets = {port.name: port.name for port in BIAS_PORTS}
        # the boosted topology has no layout yet, and its netlist needs no rows
        rows = [] if self.booster else self.rows()
        return Cell("fcota", PORTS, self.devices(), rows=rows, instances=[Instance("BIAS", "cgmbias", nets)])

    # LAYOUT
    def rows(self):
        """The output mirror, its cascodes and the tail at the bottom, the input pair in two rows, and the PMOS
        sources with their cascodes on top. Every pair is mirrored about its centre, with a dummy at each end."""
        if self.booster:
            raise SizeError("fcota: the boosted output cascode has no layout yet; emit its netlist alone with "
                            "--netlist-only")
        mos = self.mos

        def halves(role):
            fingers = mos[role].nf
            if fingers % 2:
                raise SizeError(f"fcota: the {role} needs an even finger count to share two rows, not {fingers}")
            return fingers // 2

        pair = halves("input")
        upper = "".join("ABBA"[index % 4] for index in range(2 * pair))
        lower = "".join("BAAB"[index % 4] for index in range(2 * pair))
        if upper.count("A") != pair or lower.count("A") != pair:
            raise SizeError(f"fcota: the input pair of {mos['input'].nf} fingers a device does not split into "
                            "ABBA and BAAB rows; give it a finger count that is a multiple of 4")
        sources = "".join("ABBA"[index % 4] for index in range(2 * mos["psource"].nf))
        if sources.count("A") != mos["psource"].nf:
            raise SizeError(f"fcota: {mos['psource'].nf} fingers of a PMOS source do not interdigitate as ABBA")
        input_devices, source_devices = {"A": "M1", "B": "M2"}, {"A": "MP1", "B": "MP2"}
        mirror = "D" + "".join("ABBA"[index % 4] for index in range(2 * mos["nmirror"].nf)) + "D"
        ncascode = "D" + "A" * mos["ncascode"].nf + "D|D" + "B" * mos["ncascode"].nf + "D"
        pcascode = "D" + "A" * mos["pcascode"].nf + "D|D" + "B" * mos["pcascode"].nf + "D"
        return [
            Row("output", "nfet", [Array("nmirror", mirror, {"A": "MN1", "B": "MN2"}),
                                   Array("ncascode", ncascode, {"A": "MCN1", "B": "MCN2"}),
                                   Array("tail", "D" + "A" * mos["tail"].nf + "D", {"A": "MT"})]),
            Row("pair_lower", "nfet", [Array("pair_lower", "D" + lower + "D", input_devices)]),
            Row("pair_upper", "nfet", [Array("pair_upper", "D" + upper + "D", input_devices)]),
            Row("pmos", "pfet", [Array("sources", "D" + sources + "D", source_devices),
                                 Array("pcascode", pcascode, {"A": "MCP1", "B": "MCP2"})]),
        ]

    def cells(self):
        return [self.bias().cell(), self.cell()]

    # STEPS
    def emit(self, out, gds=True, command="python3 -m empsize emit fcota"):
        """Netlist, GDS and LEF of fcota with its bias in out, and the nodeset of the benches from its operating
        point; returns their paths. Where there is no layout (SG13G2, the boosted topology) gds=False writes the
        netlist and nodeset alone, and gds=True is refused."""
        from .. import nodeset
        from ..views import emit, layout_refusal
        drawn = not self.booster
        refusal = layout_refusal("fcota", self.kit, drawn)
        if refusal and gds:
            raise SizeError(refusal)
        start = {nodeset.name(self): nodeset.generate(self, command)}
        return emit(self.cells(), self.kit, out, gds=gds, command=command, layout=not refusal, extra=start)

    def verify(self, corners=None, mc=None, seed=None, schematic=False, spec=None, jobs=None, work="build/verify",
               progress=None):
        """signoff sim on the benches of the built design; returns signoff's rows, the unmet list and the
        prediction check (empsize.verify.Result)."""
        from ..verify import verify
        return verify(self, corners, mc, seed, schematic, spec, jobs, work, progress)

    # DESIGN POINT
    def design_text(self):
        lines = [*self.header, f"vdd = {self.vdd:g}", *(["booster = true"] if self.booster else []), ""]
        for role in self.roles():
            size = self.mos[role]
            lines += [f"[mos.{role}]", f"w = {size.w:g}", f"l = {size.l:g}", f"nf = {size.nf}"]
        lines.append("")
        for name, values in self.predicted.items():
            lines.append(f"[predicted.{name.replace('.', '_')}]")
            lines += [f'device = "{name}"', f"id = {values['id']:.4g}", f"gm = {values['gm']:.4g}"]
        return "\n".join(lines) + "\n"


# SIZING
def tail_copies(current, ib):
    """Copies of the bias device M1 in the tail for an input device current; a need up to 5 % of a copy over a
    whole number is rounded down, since the first pass sizes for the load alone."""
    return max(1, math.ceil(2 * current / ib - 0.05))


def booster_choice(spec):
    booster = spec["choices"].get("booster", False)
    if not isinstance(booster, bool):
        raise SizeError(f"choices.booster = {booster!r} is not true or false")
    return booster


def bias_points(design, spec, folder, jobs):
    """The bias levels of cgmbias at every corner and temperature, as points with the core current's scale."""
    kit = design.kit
    levels = bias_levels(kit, design.bias(), spec["corners"], spec["temperatures"], spec["trim_code"], folder / "bias",
                         jobs=jobs)
    nominal = levels.get(("tt", 27))
    if nominal is None:
        raise SizeError("the specification must hold corner tt and 27 C")
    points = [Point(corner, temperature, levels[(corner, temperature)],
                    levels[(corner, temperature)]["ib"] / nominal["ib"], spec["common_mode"] * kit.corner(corner).vdd)
              for corner in spec["corners"] for temperature in spec["temperatures"]]
    reference = next(point for point in points if point.corner == "tt" and point.temperature == 27)
    return nominal, points, reference


def table_lookup(devices):
    def lookup(kind, point, quantity, length, vds, vsb=0.0, **bias_point):
        try:
            return devices.at(kind, point.corner, point.temperature, quantity, length, vds, vsb, **bias_point)
        except TemperatureError:
            raise
        except (GridError, LutError) as error:
            raise SizeError(f"{kind} at {point.corner}, {point.temperature} C: {error}") from None
    return lookup


def most_margin(options, count=LISTED_OPTIONS):
    """Cascode options (margin, L, gm/ID, width, fingers), most margin first, the first count of them."""
    return sorted(options, key=lambda item: -item[0])[:count]


def boostload_size(bias):
    """One finger of the bias device M3."""
    mirror = bias.mos["mirror"]
    return Mos(round(mirror.w / mirror.nf, 6), mirror.l, 1)


def booster_size(kit, mirror, branch, current):
    """The booster at the NMOS mirror's length and current density."""
    width = current * mirror.w / branch
    fingers = max(1, math.ceil(width / 10.0))
    return Mos(round(kit_grid(kit, width / fingers) * fingers, 6), mirror.l, fingers)


def matching_table(kit):
    from ..pelgrom import PelgromError, read_table
    try:
        return read_table(kit.name)
    except PelgromError as error:
        raise SizeError(f"targets.offset_mv: {error}") from None


def offset_mirror(design, fits, target, predict, resize):
    """The least NMOS mirror, W and L scaled together from the chosen one, whose offset budget from the sizer's own
    predictions meets target. Fills design.mos and design.predicted and returns the budget before and after."""
    from ..matching import budget, scaled, total
    chosen = design.mos["nmirror"]
    limit = math.sqrt(MIRROR_AREA)
    factor, before, kept = 1.0, None, None
    while True:
        mirror = scaled(chosen, factor, design.kit.grid)
        design.mos["nmirror"] = mirror
        resize(mirror)
        try:
            design.predicted = predict()
        except SizeError as error:
            if before is None:
                raise
            raise offset_unmet(shares, kept, target, f"a larger one ({mirror.w:g}/{mirror.l:g} um) leaves the "
                               f"tables ({error})") from None
        shares, kept = budget(design, fits, KINDS), mirror
        before = before or shares
        if total(shares) <= target:
            return {"target_mv": target, "before": before, "shares": shares, "chosen": chosen, "mirror": mirror,
                    "before_mv": total(before), "total_mv": total(shares)}
        if factor >= limit - 1e-9:
            raise offset_unmet(shares, mirror, target, f"{MIRROR_AREA:g} times the area of the one chosen")
        factor = min(round(factor + MIRROR_STEP, 6), limit)


def offset_unmet(shares, mirror, target, reason):
    """The Unmet line of an offset target that no mirror meets, naming the pair with the largest share."""
    from ..matching import largest, total
    worst = largest(shares)
    line = (f"{OFFSET_CHECK}: {total(shares):.3g} against <= {target:g} with the NMOS mirror at {mirror.w:g}/"
            f"{mirror.l:g} um, {reason}")
    if worst.role == "nmirror":
        return Unmet(f"{line}; the mirror ({' '.join(worst.devices)}) still carries the largest share, "
                     f"{worst.sigma_mv:.3g} mV")
    return Unmet(f"{line}; the {PAIR_NAMES[worst.role]} ({' '.join(worst.devices)}) carry the largest share, "
                 f"{worst.sigma_mv:.3g} mV, and the sizer resizes only the mirror for offset")


def figures(design, spec, tables=None, folder=None, jobs=None):
    """The sizer's figures of the design's sizes as they stand, at every corner and temperature of the
    specification."""
    spec = read_spec(spec) if not isinstance(spec, dict) else spec
    design.booster = booster_choice(spec)
    missing = [role for role in ROLES + (BOOSTER_ROLES if design.booster else ()) if role not in design.mos]
    if missing:
        raise SizeError(f"fcota has no size for {', '.join(missing)}")
    devices = Devices(design.kit, tables or "build/lut")
    devices.require(spec["corners"], spec["temperatures"])
    _, points, _ = bias_points(design, spec, Path(folder or "build/size"), jobs)
    return small_signal(design, devices, points, None, None, spec["load_pf"] * 1e-12,
                        spec["choices"]["junction_ff_per_um"] * 1e-15, table_lookup(devices), spec["levels"])


def size_design(design, spec, tables=None, folder=None, progress=None, jobs=None, pending=None):
    """Sizes every role of the folded cascode and fills design.mos and design.predicted; returns the report."""
    kit = design.kit
    say = progress or (lambda text: None)
    spec = read_spec(spec) if not isinstance(spec, dict) else spec
    if abs(spec["vdd"] - design.vdd) > 1e-9:
        raise SizeError(f"the specification is for {spec['vdd']:g} V, the design for {design.vdd:g} V")
    targets, choices, guess = spec["targets"], spec["choices"], spec["levels"]
    compliance = targets["compliance_v"]
    booster = booster_choice(spec)
    drift_bound = targets.get("gain_var_db")
    listed = spec.get("misses", {})
    offset_target = targets.get("offset_mv")
    fits = matching_table(kit) if offset_target is not None else None
    design.booster = booster
    devices = Devices(kit, tables or "build/lut")
    devices.require(spec["corners"], spec["temperatures"])
    folder = Path(folder or "build/size")
    bias = design.bias()
    core, mirror = bias.mos["core"], bias.mos["mirror"]
    if bias.k < 1:
        raise SizeError("the bias core ratio K must be 1 or more")

    # BIAS
    say("bias levels of cgmbias at every corner")
    nominal, points, reference = bias_points(design, spec, folder, jobs)
    if drift_bound is not None and len({point.temperature for point in points if point.corner == "tt"}) < 2:
        raise SizeError("targets.gain_var_db needs corner tt at two temperatures or more")
    ib = nominal["ib"]
    load_f = spec["load_pf"] * 1e-12
    junction = choices["junction_ff_per_um"] * 1e-15
    report = {"points": points, "rows": [], "checks": []}
    lookup = table_lookup(devices)
    for role in BOOSTER_ROLES:
        design.mos.pop(role, None)
    if booster:
        design.mos["boostload"] = boostload_size(bias)
        boost_current = nominal["ib3"] * design.mos["boostload"].w / mirror.w

    # The input pair is first sized for the load alone; the pass is repeated with a higher target while the
    # figures with every capacitance and the folding pole fall short of it. A pass that comes back to an input
    # gm/ID and L that fell short takes at least the next tail copy, so that every pass changes the design.
    boost = 1.0
    input_vds, input_vsb = guess["input_vds"], guess["input_vsb"]
    short = {}                # (input gm/ID, L) -> the most tail copies that fell short of the unity-gain target
    sized = None              # the sizes of the pass before
    shortfall = None          # how the pass before fell short of the unity-gain target
    for attempt in range(PASSES):
        # INPUT PAIR
        # In the unity-gain buffer OUT drives INN, so half the gate-source and all the gate-drain capacitance of the
        # input device load the output too. The current is raised until the weakest point meets the target.
        chosen = None
        tried = []
        # the longest L that fits, since the input pair's own gds loads the PMOS side of the output
        for gmid in choices["input_gmid"]:
            for length in sorted(choices["lengths"], reverse=True):
                try:
                    density = lookup("nfet", reference, "id_w", length, input_vds, input_vsb, gmid=gmid)
                    gate = (lookup("nfet", reference, "cgg", length, input_vds, input_vsb, gmid=gmid) -
                            lookup("nfet", reference, "cgs", length, input_vds, input_vsb, gmid=gmid) / 2) / devices.width
                except SizeError:
                    continue
                current = 2 * math.pi * targets["ugf_mhz"] * boost * 1e6 * load_f / gmid
                for _ in range(4):
                    width = current / density
                    gm_needed = 2 * math.pi * targets["ugf_mhz"] * boost * 1e6 * (load_f + gate * width)
                    worst_gm, worst_margin = math.inf, math.inf
                    for point in points:
                        share = current * point.scale
                        vtail = guess["tail"]
                        for _ in range(3):
                            vgs = lookup("nfet", point, "vgs", length, point.levels["vdd"] - guess["fold_drop"] - vtail,
                                         vtail,
                                         density=share / width)
                            vtail = point.vcm - vgs
                        tail_density = point.levels["ib"] / core.w
                        vdsat = lookup("nfet", point, "vdsat", core.l, max(vtail, 0.05), 0.0, density=tail_density)
                        worst_margin = min(worst_margin, vtail - vdsat)
                        gm = share * lookup("nfet", point, "gmid", length,
                                            point.levels["vdd"] - guess["fold_drop"] - vtail, vtail,
                                            density=share / width)
                        worst_gm = min(worst_gm, gm)
                    current *= gm_needed / worst_gm
                if (gmid, length) in short and tail_copies(current, ib) <= short[(gmid, length)]:
                    current = (short[(gmid, length)] + 1) * ib / 2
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
        ratio_tail = tail_copies(current_in, ib)
        current_in = ratio_tail * ib / 2
        density_in = lookup("nfet", reference, "id_w", length_in, input_vds, input_vsb, gmid=gmid_in)
        fingers_in = even(current_in / density_in / 10.0)
        width_in = round(kit_grid(kit, current_in / density_in / fingers_in) * fingers_in, 6)
        design.mos["tail"] = Mos(round(core.w * ratio_tail, 6), core.l, core.nf * ratio_tail)
        design.mos["input"] = Mos(width_in, length_in, fingers_in)
        ratio_source = max(1, round(ratio_tail * choices["source_over_tail"]))
        design.mos["psource"] = Mos(round(mirror.w * ratio_source, 6), mirror.l, mirror.nf * ratio_source)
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
                    vsb = guess["pcascode_vsb"]
                    for _ in range(3):
                        vsg = lookup("pfet", point, "vgs", length, vdd / 2, vsb, density=share / width)
                        fold = point.levels["pcas"] + vsg
                        vsb = vdd - fold
                    source = design.mos["psource"]
                    vdsat_source = lookup("pfet", point, "vdsat", source.l, vdd - fold, 0.0,
                                          vgs=vdd - point.levels["pbias"])
                    vdsat_cascode = lookup("pfet", point, "vdsat", length, fold - point.vcm, vsb, density=share / width)
                    worst = min(worst, vdd - fold - vdsat_source, fold - point.vcm - vdsat_cascode)
                elif booster:
                    worst = min(worst, boosted_margins(point, length, width, share))
                else:
                    mirror_size = design.mos.get("nmirror_trial")
                    gate = lookup("nfet", point, "vgs", mirror_size.l, guess["mirror_vds"], 0.0,
                                  density=share / mirror_size.w)
                    low = guess["mirror_drain"]
                    for _ in range(3):
                        vgs = lookup("nfet", point, "vgs", length, point.vcm - low, low, density=share / width)
                        low = point.levels["ncas"] - vgs
                    vdsat_mirror = lookup("nfet", point, "vdsat", mirror_size.l, max(low, 0.05), 0.0,
                                          density=share / mirror_size.w)
                    vdsat_cascode = lookup("nfet", point, "vdsat", length, gate - low, low, density=share / width)
                    worst = min(worst, low - vdsat_mirror, gate - low - vdsat_cascode)
            return worst

        def boosted_margins(point, length, width, share):
            """The diode of the mirror at its own VGS, the output mirror drain at the booster's VGS, and the booster
            and its load around the cascode's gate."""
            vdd, vcm = point.levels["vdd"], point.vcm
            mirror_size, booster_mos = design.mos["nmirror_trial"], design.mos["booster"]
            load = design.mos["boostload"]
            gate = guess["mirror_vds"]
            for _ in range(3):
                gate = lookup("nfet", point, "vgs", mirror_size.l, gate, 0.0, density=share / mirror_size.w)
            boost_share = boost_current * point.scale
            low, drive = gate, gate + guess["cascode_vds"]
            for _ in range(3):
                low = lookup("nfet", point, "vgs", booster_mos.l, drive, 0.0, density=boost_share / booster_mos.w)
                drive = low + lookup("nfet", point, "vgs", length, vcm - low, low, density=share / width)
            vdsat = [lookup("nfet", point, "vdsat", mirror_size.l, gate, 0.0, density=share / mirror_size.w),
                     lookup("nfet", point, "vdsat", mirror_size.l, max(low, 0.05), 0.0, density=share / mirror_size.w),
                     lookup("nfet", point, "vdsat", length, vcm - low, low, density=share / width),
                     lookup("nfet", point, "vdsat", booster_mos.l, drive, 0.0, density=boost_share / booster_mos.w),
                     lookup("pfet", point, "vdsat", load.l, vdd - drive, 0.0, vgs=vdd - point.levels["pbias"])]
            return min(gate - vdsat[0], low - vdsat[1], vcm - low - vdsat[2], drive - vdsat[3],
                       vdd - drive - vdsat[4])

        def cascode_options(role, kind, lengths):
            """Every cascode that the tables answer, as (margin, L, gm/ID, width, fingers), in the order tried."""
            found = []
            for length in lengths:
                for gmid in sorted(choices["cascode_gmid"]):
                    try:
                        density = lookup(kind, reference, "id_w", length, guess["cascode_vds"], guess["cascode_vsb"],
                                         gmid=gmid)
                    except SizeError:
                        continue
                    fingers = max(1, math.ceil(branch / density / 10.0))
                    width = round(kit_grid(kit, branch / density / fingers) * fingers, 6)
                    try:
                        margin = node_margins(role, length, width)
                    except SizeError:
                        continue
                    found.append((margin, length, gmid, width, fingers))
            return found

        def cascode(role, kind, lengths):
            """The smallest cascode, lowest gm/ID first, that keeps half as much again as the compliance target at every
            point, since a wider one only loads its nodes and the tables only estimate the node voltages; failing that,
            the one with the most margin. Where the spec lists the role's compliance as a miss and no cascode meets
            it, every cascode comes back, most margin first, for the caller to choose by the other targets."""
            options = cascode_options(role, kind, lengths)
            best = None
            for length in lengths:
                for item in (option for option in options if option[1] == length):
                    if item[0] >= 1.5 * compliance:
                        return [item]
                    if best is None or item[0] > best[0]:
                        best = item
                if best and best[0] >= compliance:
                    return [best]
            if best and f"{role}_compliance" in listed:
                return most_margin(options)
            raise Unmet(f"{role} compliance: no gm/ID and L gives {compliance * 1e3:.0f} mV of VDS - VDSAT at every point"
                        + (f" (best {best[0] * 1e3:.0f} mV)" if best else ""))

        def nmos_side():
            """Every NMOS side that keeps the compliance target, with its figures; the longest L that still leaves
            the PMOS side the larger output resistance wins later."""
            found = []
            for length in sorted(choices["lengths"]):
                for gmid_mirror in choices["cascode_gmid"]:
                    try:
                        density = lookup("nfet", reference, "id_w", length, guess["mirror_vds"], 0.0, gmid=gmid_mirror)
                    except SizeError:
                        continue
                    fingers = even(branch / density / 10.0)
                    design.mos["nmirror_trial"] = Mos(round(kit_grid(kit, branch / density / fingers) * fingers, 6), length, fingers)
                    if booster:
                        design.mos["booster"] = booster_size(kit, design.mos["nmirror_trial"], branch, boost_current)
                    try:
                        margin, _, gmid_cn, width_cn, fingers_cn = cascode("ncascode", "nfet", [length])[0]
                    except Unmet:
                        continue
                    design.mos["ncascode"] = Mos(width_cn, length, fingers_cn)
                    design.mos["nmirror"] = design.mos["nmirror_trial"]
                    figures = small_signal(design, devices, points, branch, current_in, load_f, junction, lookup, guess)
                    found.append((length, gmid_mirror, gmid_cn, margin, figures, Mos(width_cn, length, fingers_cn),
                                  design.mos["nmirror_trial"], design.mos.get("booster")))
            design.mos.pop("nmirror_trial", None)
            return found

        # The PMOS cascode with the most margin may load the folding node too much, so where its compliance is a
        # listed miss the next one is tried until the folding pole holds.
        tried = []
        for option in cascode("pcascode", "pfet", sorted(choices["lengths"])):
            design.mos["pcascode"] = Mos(option[3], option[1], option[4])
            say(f"PMOS cascode: gm/ID {option[2]:g} at L {option[1]:g} um, worst margin {option[0] * 1e3:.0f} mV")
            candidates = nmos_side()
            holding = [item for item in candidates if item[4]["fold_ratio"] >= targets["fold_pole_ratio"]]
            tried.append((option, holding or candidates))
            if holding:
                break
        option, candidates = tried[-1] if holding else max(
            tried, key=lambda entry: max((item[4]["fold_ratio"] for item in entry[1]), default=-math.inf))
        margin_p, length_cp, gmid_cp, width_cp, fingers_cp = option
        design.mos["pcascode"] = Mos(width_cp, length_cp, fingers_cp)
        for item in candidates:
            say(f"  NMOS side L {item[0]:g}, mirror gm/ID {item[1]:g}, cascode gm/ID {item[2]:g}: "
                f"{item[4]['gain_db']:.1f} dB worst, output resistance ratio {item[4]['rout_ratio']:.2f}, "
                f"margin {item[3] * 1e3:.0f} mV")
        if not candidates:
            raise Unmet(f"ncascode compliance: no gm/ID and L gives {compliance * 1e3:.0f} mV of VDS - VDSAT")
        # The drift comes first, since it rests on the bias and the PMOS side and no NMOS side can mend it.
        if drift_bound is not None and "gain_var_db" not in listed:
            steady = [item for item in candidates if item[4]["gain_var_db"] <= drift_bound]
            if not steady:
                raise Unmet(drift_line(min(candidates, key=lambda item: item[4]["gain_var_db"])[4], drift_bound))
            candidates = steady
        meeting = [item for item in candidates if item[4]["rout_ratio"] >= targets["rout_ratio"]
                   and item[4]["gain_db"] >= targets["dc_gain_db"]]
        if not meeting:
            best = max(candidates, key=lambda item: min(item[4]["rout_ratio"] / targets["rout_ratio"],
                                                        item[4]["gain_db"] / targets["dc_gain_db"]))
            wanted = (f"{targets['rout_ratio']:g} times the output resistance of the PMOS side" if booster else
                      f"a PMOS side {targets['rout_ratio']:g} times larger")
            raise Unmet(f"output resistance: no NMOS side gives both {targets['dc_gain_db']:g} dB and {wanted} "
                        f"(best {best[4]['gain_db']:.1f} dB, ratio {best[4]['rout_ratio']:.2f})")
        # where the NMOS compliance is a listed miss, the most margin wins, since the gain target already holds
        rank = ((lambda item: (item[3], item[4]["gain_db"])) if "ncascode_compliance" in listed else
                (lambda item: (item[4]["gain_db"], item[3])))
        length_n, gmid_mirror, gmid_cn, margin_n, figures, ncascode, nmirror, booster_mos = max(meeting, key=rank)
        design.mos["ncascode"], design.mos["nmirror"] = ncascode, nmirror
        if booster:
            design.mos["booster"] = booster_mos
        say(f"NMOS side: L {length_n:g} um, mirror gm/ID {gmid_mirror:g}, cascode gm/ID {gmid_cn:g}")
        if booster:
            say(f"booster: {booster_mos.w:g}/{booster_mos.l:g} um at the mirror's density, load one finger of M3, "
                f"gain {figures['points'][('tt', 27)]['booster_gain']:.1f} at tt, 27 C")

        # OFFSET
        # The booster is scaled along with the mirror, so that it keeps the mirror's L and current density.
        if offset_target is not None:
            def resize(size):
                if booster:
                    design.mos["booster"] = booster_size(kit, size, branch, boost_current)

            report["offset"] = offset_mirror(
                design, fits, offset_target, lambda: predictions(design, devices, reference, bias, nominal, branch,
                                                                 current_in, ratio_source * ib, lookup, guess), resize)
            enlarged = report["offset"]["mirror"]
            say(f"offset: {report['offset']['before_mv']:.2f} mV with the mirror {nmirror.w:g}/{nmirror.l:g} um, "
                f"{report['offset']['total_mv']:.2f} mV with {enlarged.w:g}/{enlarged.l:g} um")
            if enlarged != nmirror:
                design.mos["nmirror_trial"] = enlarged
                margin_n = node_margins("ncascode", ncascode.l, ncascode.w)
                design.mos.pop("nmirror_trial")
                figures = small_signal(design, devices, points, branch, current_in, load_f, junction, lookup, guess)
        # Short of the unity-gain target, the next pass takes more current; the loop stops with the reason where
        # no more current can help or a pass changed nothing.
        supply, bound = figures["supply_tt_ua"], targets["current_ua"][1]
        if shortfall and supply > bound:
            raise Unmet(f"supply current at tt, 27 C (uA): {supply:.4g} against <= {bound:g} with tail {ratio_tail} "
                        f"x M1, sized again since the {shortfall}: {CURRENT_HELP}")
        if figures["ugf_mhz"] >= targets["ugf_mhz"]:
            break
        shortfall = (f"unity-gain frequency, worst (MHz): {figures['ugf_mhz']:.4g} against >= {targets['ugf_mhz']:g} "
                     f"with tail {ratio_tail} x M1 and input gm/ID {gmid_in:g} at L {length_in:g} um")
        if supply > bound:
            raise Unmet(f"{shortfall}, and the supply current at tt, 27 C is already {supply:.4g} uA against "
                        f"<= {bound:g}: {CURRENT_HELP}")
        if dict(design.mos) == sized:
            raise Unmet(f"{shortfall}: pass {attempt + 1} sized the same design as pass {attempt}, so sizing again "
                        "cannot reach it; a lower input gm/ID, a wider input pair (choices.input_max_w) or a lower "
                        "unity-gain target would help")
        if attempt == PASSES - 1:
            raise Unmet(f"{shortfall} after {PASSES} passes: a lower unity-gain target or a lighter load would help")
        sized = dict(design.mos)
        short[(gmid_in, length_in)] = max(short.get((gmid_in, length_in), 0), ratio_tail)
        boost *= targets["ugf_mhz"] / figures["ugf_mhz"] * 1.005
        say(f"unity-gain frequency {figures['ugf_mhz']:.2f} MHz with every capacitance; sizing again for "
            f"{targets['ugf_mhz'] * boost:.2f} MHz, with at least {ratio_tail + 1} x M1 at gm/ID {gmid_in:g}, "
            f"L {length_in:g} um")

    # CHECKS
    total = figures["supply_tt_ua"] * 1e-6
    checks = [
        ("unity-gain frequency, worst (MHz)", figures["ugf_mhz"], ">=", targets["ugf_mhz"]),
        ("DC gain, worst (dB)", figures["gain_db"], ">=", targets["dc_gain_db"]),
        ("folding pole over unity-gain frequency, worst", figures["fold_ratio"], ">=", targets["fold_pole_ratio"]),
        ("NMOS-side over PMOS-side output resistance, tt 27 C" if booster else
         "PMOS-side over NMOS-side output resistance, tt 27 C", figures["rout_ratio"], ">=", targets["rout_ratio"]),
        ("supply current at tt, 27 C (uA)", total * 1e6, ">=", targets["current_ua"][0]),
        ("supply current at tt, 27 C (uA)", total * 1e6, "<=", targets["current_ua"][1]),
        ("tail VDS - VDSAT, worst (V)", headroom, ">=", compliance),
        ("PMOS source and cascode VDS - VDSAT, worst (V)", margin_p, ">=", compliance),
        ("NMOS mirror, cascode and booster VDS - VDSAT, worst (V)" if booster else
         "NMOS mirror and cascode VDS - VDSAT, worst (V)", margin_n, ">=", compliance),
    ]
    if offset_target is not None:
        checks.append((OFFSET_CHECK, report["offset"]["total_mv"], "<=", offset_target))
    if drift_bound is not None:
        checks.append((f"DC gain variation at tt, {figures['gain_span'][0]:g} to {figures['gain_span'][1]:g} C (dB)",
                       figures["gain_var_db"], "<=", drift_bound))
    report["checks"] = checks
    report["figures"] = figures
    report["misses"] = judge(checks, listed, pending)

    # PREDICTIONS
    design.predicted = predictions(design, devices, reference, bias, nominal, branch, current_in, ratio_source * ib,
                                   lookup, guess)
    sources = devices.sources()
    design.header = ["# generated by {command}", f"# tables: {sources}",
                     *(f"# {line}" for line in report["misses"])]
    report["currents"] = {"bias_core": ib, "input": current_in, "branch": branch, "total": total}
    if booster:
        report["currents"]["booster"] = boost_current
    return report


def small_signal(design, devices, points, branch, current_in, load_f, junction, lookup, guess):
    """Unity-gain frequency, DC gain, folding pole, supply current and the two output resistances from the tables,
    at the currents that the mirrors give at their own VDS. A node takes the self-capacitance (cdd, css) of each
    device terminal on it, since the other terminals stay still. The junctions, which the tables leave out, are a
    capacitance per um of diffusion width, with the diffusions counted as the schematic counts them."""
    mos = design.mos
    bias = design.bias()
    core, reference = bias.mos["core"], bias.mos["mirror"]
    boosted = "booster" in mos
    worst = {"ugf_mhz": math.inf, "gain_db": math.inf, "fold_ratio": math.inf}
    if boosted:
        worst.update(phase_margin_deg=math.inf, booster_over_ugf=math.inf)
    rout = {}
    each = {}

    def at(kind, point, quantity, size, vds, vsb, current):
        return lookup(kind, point, quantity, size.l, vds, vsb, density=current / size.w)

    def diffusion(role, side):
        size = mos[role]
        return regions(size.nf)[side] * size.w / size.nf

    for point in points:
        levels, vdd, vcm = point.levels, point.levels["vdd"], point.vcm
        tail_size, source, cascode = mos["tail"], mos["psource"], mos["pcascode"]
        ncascode, mirror, pair = mos["ncascode"], mos["nmirror"], mos["input"]

        # CURRENTS AND NODES
        tail, fold = vcm - guess["tail_drop"], vdd - guess["fold_start"]
        for _ in range(3):
            tail_current = levels["ib"] * tail_size.w / core.w * \
                lookup("nfet", point, "id_w", core.l, max(tail, 0.05), 0.0, vgs=levels["nbias"]) / \
                lookup("nfet", point, "id_w", core.l, levels["nbias"], 0.0, vgs=levels["nbias"])
            source_current = levels["ib3"] * source.w / reference.w * \
                lookup("pfet", point, "id_w", reference.l, vdd - fold, 0.0, vgs=vdd - levels["pbias"]) / \
                lookup("pfet", point, "id_w", reference.l, vdd - levels["pbias"], 0.0, vgs=vdd - levels["pbias"])
            share_in = tail_current / 2
            share_branch = source_current - share_in
            tail = vcm - at("nfet", point, "vgs", pair, fold - tail, tail, share_in)
            fold = levels["pcas"] + at("pfet", point, "vgs", cascode, fold - vcm, vdd - fold, share_branch)
        if boosted:
            booster, load = mos["booster"], mos["boostload"]
            gate = guess["mirror_vds"]
            for _ in range(3):
                gate = at("nfet", point, "vgs", mirror, gate, 0.0, share_branch)
            low, drive = gate, gate + guess["cascode_vds"]
            for _ in range(3):
                boost_current = levels["ib3"] * load.w / reference.w * \
                    lookup("pfet", point, "id_w", load.l, vdd - drive, 0.0, vgs=vdd - levels["pbias"]) / \
                    lookup("pfet", point, "id_w", reference.l, vdd - levels["pbias"], 0.0, vgs=vdd - levels["pbias"])
                low = at("nfet", point, "vgs", booster, drive, 0.0, boost_current)
                drive = low + at("nfet", point, "vgs", ncascode, vcm - low, low, share_branch)
        else:
            boost_current = 0.0
            low = guess["mirror_drain"]
            for _ in range(3):
                low = levels["ncas"] - at("nfet", point, "vgs", ncascode, vcm - low, low, share_branch)

        # INPUT PAIR
        gm_in = at("nfet", point, "gm", pair, fold - tail, tail, share_in) * pair.w / devices.width
        gds_in = at("nfet", point, "gds", pair, fold - tail, tail, share_in) * pair.w / devices.width
        cgg_in, cgs_in, cdd_in = (at("nfet", point, name, pair, fold - tail, tail, share_in) * pair.w / devices.width
                                  for name in ("cgg", "cgs", "cdd"))

        # PMOS SIDE
        gds_source = at("pfet", point, "gds", source, vdd - fold, 0.0, source_current) * source.w / devices.width
        cdd_source = at("pfet", point, "cdd", source, vdd - fold, 0.0, source_current) * source.w / devices.width
        gm_cp, gmb_cp, gds_cp, css_cp, cdd_cp = (
            at("pfet", point, name, cascode, fold - vcm, vdd - fold, share_branch) * cascode.w / devices.width
            for name in ("gm", "gmbs", "gds", "css", "cdd"))

        # NMOS SIDE
        gm_cn, gmb_cn, gds_cn, cdd_cn = (at("nfet", point, name, ncascode, vcm - low, low, share_branch) *
                                         ncascode.w / devices.width for name in ("gm", "gmbs", "gds", "cdd"))
        gds_mirror = at("nfet", point, "gds", mirror, low, 0.0, share_branch) * mirror.w / devices.width

        # BOOSTER
        # G2 takes the gate of the cascode and both drains. The booster's gain rolls off at the pole of G2, so the
        # cascode's gm is boosted by A(f) = A0/(1 + jf/fb); the capacitance of Y2 is left out.
        if boosted:
            gm_b, gds_b, cdd_b = (at("nfet", point, name, booster, drive, 0.0, boost_current) * booster.w /
                                  devices.width for name in ("gm", "gds", "cdd"))
            gds_load, cdd_load = (at("pfet", point, name, load, vdd - drive, 0.0, boost_current) * load.w /
                                  devices.width for name in ("gds", "cdd"))
            cgg_cn = at("nfet", point, "cgg", ncascode, vcm - low, low, share_branch) * ncascode.w / devices.width
            boost_gain = gm_b / (gds_b + gds_load)
            boost_node = cgg_cn + cdd_b + cdd_load + junction * (diffusion("booster", 0) + diffusion("boostload", 0))
            boost_pole = (gds_b + gds_load) / (2 * math.pi * boost_node)
        else:
            boost_gain, boost_pole = 0.0, math.inf

        # FIGURES
        below_p = 1 / (gds_source + gds_in)
        rout_p = 1 / gds_cp + below_p + (gm_cp + gmb_cp) / gds_cp * below_p
        plain_n = 1 / gds_cn + 1 / gds_mirror + (gm_cn + gmb_cn) / gds_cn / gds_mirror
        rout_n = 1 / gds_cn + 1 / gds_mirror + ((1 + boost_gain) * gm_cn + gmb_cn) / gds_cn / gds_mirror
        parallel = rout_p * rout_n / (rout_p + rout_n)
        gain = 20 * math.log10(gm_in * parallel)
        # OUT drives INN: the tail follows half its swing, and the drain FP and the bulk stay still
        output = load_f + cdd_cp + cdd_cn + cgg_in - cgs_in / 2 + \
            junction * (diffusion("pcascode", 0) + diffusion("ncascode", 0))
        folding = css_cp + cdd_source + cdd_in + \
            junction * (diffusion("input", 0) + diffusion("psource", 0) + diffusion("pcascode", 1))
        fold_pole = (gm_cp + gmb_cp + gds_cp) / (2 * math.pi * folding)
        single = gm_in / (2 * math.pi * output)
        if boosted:
            def loop(frequency):
                boost = boost_gain / (1 + 1j * frequency / boost_pole)
                side_n = 1 / gds_cn + 1 / gds_mirror + ((1 + boost) * gm_cn + gmb_cn) / gds_cn / gds_mirror
                node = 1 / rout_p + 1 / side_n + 2j * math.pi * frequency * output
                return gm_in / node / (1 + 1j * frequency / fold_pole)

            ugf = crossing(loop)
            margin = 180 + math.degrees(cmath.phase(loop(ugf)))
            worst["phase_margin_deg"] = min(worst["phase_margin_deg"], margin)
            worst["booster_over_ugf"] = min(worst["booster_over_ugf"], boost_gain * boost_pole / ugf)
        else:
            # the folding pole takes its share of the loop gain's magnitude at the crossing
            ugf = fold_pole * math.sqrt((math.sqrt(1 + 4 * single ** 2 / fold_pole ** 2) - 1) / 2)
        worst["ugf_mhz"] = min(worst["ugf_mhz"], ugf / 1e6)
        worst["gain_db"] = min(worst["gain_db"], gain)
        worst["fold_ratio"] = min(worst["fold_ratio"], fold_pole / ugf)
        each[(point.corner, point.temperature)] = {
            "ugf_mhz": ugf / 1e6, "gain_db": gain, "fold_pole_mhz": fold_pole / 1e6,
            "supply_ua": (2 * source_current + boost_current + levels["idd"]) * 1e6,
            "rout_p": rout_p, "rout_n": rout_n, "gm_in": gm_in, "core_ua": levels["ib"] * 1e6,
            "branch_ua": share_branch * 1e6}
        if boosted:
            each[(point.corner, point.temperature)].update(
                phase_margin_deg=margin, booster_gain=boost_gain, booster_pole_khz=boost_pole / 1e3,
                booster_ua=boost_current * 1e6, rout_n_plain=plain_n, y2=low, g2=drive, x=gate)
        if point.corner == "tt" and point.temperature == 27:
            rout = {"rout_p": rout_p, "rout_n": rout_n, "gain_tt_db": gain, "ugf_tt_mhz": ugf / 1e6,
                    "fold_pole_tt_mhz": fold_pole / 1e6, "fold_capacitance_tt_ff": folding * 1e15,
                    "output_capacitance_tt_pf": output * 1e12, "gm_cp_tt": gm_cp, "gm_in_tt": gm_in,
                    "supply_tt_ua": each[(point.corner, point.temperature)]["supply_ua"]}
    worst.update(rout)
    worst["points"] = each
    worst["rout_ratio"] = rout["rout_n"] / rout["rout_p"] if boosted else rout["rout_p"] / rout["rout_n"]

    # GAIN DRIFT AT TT
    tt = sorted((temperature, values) for (corner, temperature), values in each.items() if corner == "tt")
    if len(tt) >= 2:
        gains = [values["gain_db"] for _, values in tt]
        worst["gain_var_db"] = max(gains) - min(gains)
        worst["gain_span"] = (tt[0][0], tt[-1][0])
        cold, hot = tt[0][1], tt[-1][1]
        worst["gain_drift"] = {
            "gain_db": (cold["gain_db"], hot["gain_db"]),
            "rout_p_db": 20 * math.log10(hot["rout_p"] / cold["rout_p"]),
            "rout_n_db": 20 * math.log10(hot["rout_n"] / cold["rout_n"]),
            "gm_in_db": 20 * math.log10(hot["gm_in"] / cold["gm_in"]),
            "core": hot["core_ua"] / cold["core_ua"]}
    return worst


def crossing(transfer, low=1.0, high=1e12, steps=120):
    """The frequency at which |transfer| falls through 1: the first step of a log scan past it, then bisection."""
    if abs(transfer(low)) <= 1:
        raise SizeError(f"the loop gain is under 1 at {low:g} Hz, so it has no unity-gain crossing")
    ratio = (high / low) ** (1 / steps)
    below = low
    for _ in range(steps):
        above = below * ratio
        if abs(transfer(above)) <= 1:
            break
        below = above
    else:
        raise SizeError(f"the loop gain is still over 1 at {high:g} Hz")
    for _ in range(60):
        middle = math.sqrt(below * above)
        if abs(transfer(middle)) > 1:
            below = middle
        else:
            above = middle
    return math.sqrt(below * above)


def drift_line(figures, bound):
    """One line on a gain drift at tt past its bound, with the share of each side and of the input pair."""
    drift = figures["gain_drift"]
    low, high = figures["gain_span"]
    setting = ", which sets the gain," if "phase_margin_deg" in figures else ""
    return (f"DC gain variation at tt, {low:g} to {high:g} C (dB): {figures['gain_var_db']:.2f} against <= {bound:g} "
            f"(gain {drift['gain_db'][0]:.1f} dB cold, {drift['gain_db'][1]:.1f} dB hot); as the core current of "
            f"cgmbias rises {drift['core']:.2f} times, the output resistance of the PMOS side{setting} moves "
            f"{drift['rout_p_db']:+.1f} dB, that of the NMOS side {drift['rout_n_db']:+.1f} dB and the input gm "
            f"{drift['gm_in_db']:+.1f} dB: a bias whose current holds over temperature, or a PMOS side whose output "
            "resistance does not fall with the current, would help")


def predictions(design, devices, point, bias, levels, branch, current_in, current_source, lookup, guess):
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
    tail = vcm - lookup("nfet", point, "vgs", mos["input"].l, guess["input_vds"], guess["input_vsb"],
                        density=current_in / mos["input"].w)
    fold = vdd - guess["fold_start"]
    predict("MT", "nfet", mos["tail"], levels["nbias"], tail)
    for name in ("M1", "M2"):
        from_current(name, "nfet", mos["input"], current_in, fold - tail, tail)
    for name in ("MP1", "MP2"):
        predict(name, "pfet", mos["psource"], vdd - levels["pbias"], vdd - fold)
    for name, drain in (("MCP1", vcm), ("MCP2", vcm)):
        from_current(name, "pfet", mos["pcascode"], branch, fold - drain, vdd - fold)
    gate = lookup("nfet", point, "vgs", mos["nmirror"].l, guess["mirror_vds"], 0.0, density=branch / mos["nmirror"].w)
    if "booster" in mos:
        # the diode side has no cascode, and the booster holds the output mirror drain at its own VGS
        for _ in range(3):
            gate = lookup("nfet", point, "vgs", mos["nmirror"].l, gate, 0.0, density=branch / mos["nmirror"].w)
        low = gate
        for _ in range(3):
            drive = low + lookup("nfet", point, "vgs", mos["ncascode"].l, vcm - low, low,
                                 density=branch / mos["ncascode"].w)
            predict("MBL", "pfet", mos["boostload"], vdd - levels["pbias"], vdd - drive)
            low = from_current("MB", "nfet", mos["booster"], found["MBL"]["id"], drive)
        from_current("MCN2", "nfet", mos["ncascode"], branch, vcm - low, low)
        from_current("MN1", "nfet", mos["nmirror"], branch, gate)
        from_current("MN2", "nfet", mos["nmirror"], branch, low)
    else:
        low = levels["ncas"] - lookup("nfet", point, "vgs", mos["ncascode"].l, vcm - guess["mirror_drain"],
                                      guess["mirror_drain"],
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
