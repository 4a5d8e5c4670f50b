import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..cell import Array, Cell, Device, Port, Row, SizeError
from ..kits import Kit
from ..units import unit, um

DESIGNS = Path(__file__).resolve().parents[2] / "designs"
BITS = 3

PORTS = [
    Port("VDD", "inout", "supply"),
    Port("VSS", "inout", "ground"),
    Port("TRIM0", "input", "trim code, bit 0"),
    Port("TRIM1", "input", "trim code, bit 1"),
    Port("TRIM2", "input", "trim code, bit 2"),
    Port("NBIAS", "output", "gate of NMOS current sources"),
    Port("PBIAS", "output", "gate of PMOS current sources"),
    Port("NCAS", "output", "gate of NMOS cascodes"),
    Port("PCAS", "output", "gate of PMOS cascodes"),
]


@dataclass
class Mos:
    w: float = um()         # total width
    l: float = um()
    nf: int = 1


@dataclass
class String:
    """One resistor material of Rb: fixed units, then binary units 1, 2, 4 that a switch can short."""
    kind: str
    width: float = um()
    unit_l: float = um()    # drawn body length of one unit
    fixed: int = 0          # units that are never shorted


@dataclass
class ConstantGmBias:
    kit: Kit
    vdd: float = unit("V")
    k: int = 4
    mos: dict = field(default_factory=dict)      # role -> Mos
    high: String = None
    xhigh: String = None
    patterns: dict = field(default_factory=dict)

    @classmethod
    def from_design(cls, kit, path=None):
        path = Path(path or DESIGNS / kit.name / "cgmbias.toml")
        if not path.is_file():
            raise SizeError(f"no design point for cgmbias on {kit.name} ({path})")
        data = tomllib.loads(path.read_text())
        try:
            return cls(kit=kit, vdd=data["vdd"], k=data["k"],
                       mos={role: Mos(**values) for role, values in data["mos"].items()},
                       high=String("res_high", **data["string"]["high"]),
                       xhigh=String("res_xhigh", **data["string"]["xhigh"]),
                       patterns=data.get("patterns", {}))
        except (KeyError, TypeError) as error:
            raise SizeError(f"{path}: incomplete design point ({error})") from error

    # SCHEMATIC
    def devices(self):
        mos = self.mos
        nfet = lambda name, role, d, g, s, **extra: Device(name, "nfet", {"d": d, "g": g, "s": s, "b": "VSS"},
                                                            mos[role].w * extra.get("scale", 1), mos[role].l,
                                                            mos[role].nf * extra.get("scale", 1), role=role)
        pfet = lambda name, role, d, g, s: Device(name, "pfet", {"d": d, "g": g, "s": s, "b": "VDD"},
                                                   mos[role].w, mos[role].l, mos[role].nf, role=role)
        devices = [
            nfet("M1", "core", "NBIAS", "NBIAS", "VSS"),
            nfet("M2", "core", "PBIAS", "NBIAS", "RB0", scale=self.k),
            pfet("M3", "mirror", "PBIAS", "PBIAS", "VDD"),
            pfet("M4", "mirror", "NBIAS", "PBIAS", "VDD"),
            pfet("MC1", "mirror", "NCAS", "PBIAS", "VDD"),
            nfet("MC2", "ncas", "NCAS", "NCAS", "VSS"),
            nfet("MC3", "core", "PCAS", "NBIAS", "VSS"),
            pfet("MC4", "pcas", "PCAS", "PCAS", "VDD"),
            pfet("MS1", "startup_pullup", "SU", "VSS", "VDD"),
            nfet("MS2", "startup_sense", "SU", "NBIAS", "VSS"),
            nfet("MS3", "startup_kick", "PBIAS", "SU", "NBIAS"),
        ]
        for bit in range(BITS):
            devices += [nfet(f"MI{bit}N", "inverter_n", f"TRIMB{bit}", f"TRIM{bit}", "VSS"),
                        pfet(f"MI{bit}P", "inverter_p", f"TRIMB{bit}", f"TRIM{bit}", "VDD")]
        devices += self.string(self.high, "RB0", "RM", "H", lambda bit: f"TRIM{bit}")
        devices += self.string(self.xhigh, "RM", "VSS", "X", lambda bit: f"TRIMB{bit}")
        return devices

    def string(self, string, top, bottom, tag, gate):
        """Resistor units from top to bottom; switch k shorts the 2**k units of bit k when its gate is high."""
        devices, node, index = [], top, 0

        def unit_to(net):
            nonlocal index
            devices.append(Device(f"R{tag}{index}", string.kind, {"p": node, "n": net, "b": "VSS"},
                                  string.width, string.unit_l, role=f"{string.kind} unit"))
            index += 1
            return net

        for number in range(string.fixed):
            node = unit_to(f"R{tag}F{number}" if number < string.fixed - 1 else f"R{tag}B0")
        if string.fixed == 0:
            node = top
        for bit in range(BITS):
            start = node
            end = f"R{tag}B{bit + 1}" if bit < BITS - 1 else bottom
            for step in range(2 ** bit):
                node = unit_to(end if step == 2 ** bit - 1 else f"R{tag}B{bit}S{step}")
            devices.append(Device(f"MS{tag}{bit}", "nfet", {"d": start, "g": gate(bit), "s": end, "b": "VSS"},
                                  self.mos["switch"].w, self.mos["switch"].l, self.mos["switch"].nf,
                                  role=f"trim switch, bit {bit}"))
        return devices

    # LAYOUT
    def rows(self, devices):
        names = {item.name for item in devices}
        resistors = [item.name for item in devices if item.kind.startswith("res")]
        groups = {"nfet": [], "pfet": []}
        for name, entry in self.patterns.items():
            kind = entry["kind"]
            groups[kind].append(Array(name, entry["pattern"], entry["devices"]))
        placed = {name for group in groups.values() for array in group for name in array.devices.values()}
        for item in devices:
            if item.kind in groups and item.name not in placed:
                groups[item.kind].append(Array(item.name, "D" + "A" * item.nf + "D", {"A": item.name}))
        unknown = placed - names
        if unknown:
            raise SizeError(f"cgmbias patterns name unknown devices: {', '.join(sorted(unknown))}")
        return [Row("resistors", "res", resistors), Row("nmos", "nfet", groups["nfet"]),
                Row("pmos", "pfet", groups["pfet"])]

    def cell(self):
        devices = self.devices()
        return Cell("cgmbias", PORTS, devices, rows=self.rows(devices))
