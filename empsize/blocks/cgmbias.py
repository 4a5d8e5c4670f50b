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
    """One resistor material of Rb: binary units 1, 2, 4 that a switch can short, and a fixed part."""
    kind: str
    width: float = um()
    unit_l: float = um()    # drawn body length of one unit
    fixed: int = 0          # segments that are never shorted
    fixed_width: float = um(0.0)
    fixed_l: float = um(0.0)
    bends: int = 0
    fixed_bends: int = 0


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

        def fet(kind, name, role, d, g, s, scale=1):
            size = mos[role]
            return Device(name, kind, {"d": d, "g": g, "s": s, "b": "VSS" if kind == "nfet" else "VDD"},
                          size.w * scale, size.l, size.nf * scale, role=role)

        devices = [
            fet("nfet", "M1", "core", "NBIAS", "NBIAS", "VSS"),
            fet("nfet", "M2", "core", "PBIAS", "NBIAS", "RS", scale=self.k),
            fet("pfet", "M3", "mirror", "PBIAS", "PBIAS", "VDD"),
            fet("pfet", "M4", "mirror", "NBIAS", "PBIAS", "VDD"),
        ]
        devices += self.string(self.xhigh, "RS", "RX", "X", lambda bit: f"TRIMB{bit}")
        devices += self.string(self.high, "RX", "VSS", "H", lambda bit: f"TRIM{bit}")
        for bit in range(BITS):
            devices += [fet("nfet", f"MI{bit}N", "inverter_n", f"TRIMB{bit}", f"TRIM{bit}", "VSS"),
                        fet("pfet", f"MI{bit}P", "inverter_p", f"TRIMB{bit}", f"TRIM{bit}", "VDD")]
        devices += [
            fet("nfet", "MS1", "startup_inject", "PBIAS", "SU", "VSS"),
            fet("nfet", "MS2", "startup_sense", "SU", "NBIAS", "VSS"),
            fet("pfet", "MS3", "startup_pullup", "SP", "NCAS", "VDD"),
            fet("pfet", "MS4", "startup_pullup", "SU", "NCAS", "SP"),
            fet("pfet", "MC1", "ncas_source", "NCAS", "PBIAS", "VDD"),
            fet("nfet", "MC2", "ncas_diode", "NCAS", "NCAS", "VSS"),
            fet("nfet", "MC3", "pcas_source", "PCAS", "NBIAS", "VSS"),
            fet("pfet", "MC4", "pcas_diode", "PCAS", "PCAS", "VDD"),
        ]
        return devices

    def string(self, string, top, bottom, tag, gate):
        """Binary units from the top, each bit shorted by a switch whose gate is high, then the fixed part."""
        devices, node, index = [], top, 0
        switch = self.mos["switch"]

        def resistor(net, width, length, role, bends):
            nonlocal index, node
            devices.append(Device(f"R{tag}{index}", string.kind, {"p": node, "n": net, "b": "VSS"}, width, length,
                                  role=role, bends=bends))
            index += 1
            node = net

        for bit in range(BITS):
            start = node
            end = f"R{tag}B{bit + 1}" if bit < BITS - 1 or string.fixed else bottom
            for step in range(2 ** bit):
                resistor(end if step == 2 ** bit - 1 else f"R{tag}B{bit}S{step}", string.width, string.unit_l,
                         f"{string.kind} unit, bit {bit}", string.bends)
            devices.append(Device(f"MS{tag}{bit}", "nfet", {"d": start, "g": gate(bit), "s": end, "b": "VSS"},
                                  switch.w, switch.l, switch.nf, role=f"trim switch, bit {bit}"))
        for number in range(string.fixed):
            resistor(bottom if number == string.fixed - 1 else f"R{tag}F{number}", string.fixed_width, string.fixed_l,
                     f"{string.kind} fixed", string.fixed_bends)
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
        rows = [Row("resistors", "res", resistors), Row("nmos", "nfet", groups["nfet"])]
        upper = [array for array in groups["pfet"] if self.patterns.get(array.name, {}).get("row") == 2]
        rows.append(Row("pmos", "pfet", [array for array in groups["pfet"] if array not in upper]))
        if upper:
            rows.append(Row("pmos2", "pfet", upper))
        return rows

    def cell(self):
        devices = self.devices()
        return Cell("cgmbias", PORTS, devices, rows=self.rows(devices))

    def cells(self):
        return [self.cell()]

    @property
    def bits(self):
        return BITS

    # STEPS
    def emit(self, out, gds=True, command="python3 -m empsize emit cgmbias"):
        """Netlist, GDS and LEF in out, and the nodeset of the benches from its operating point; returns their
        paths. On a kit without layout gds=False writes the netlist and nodeset alone, and gds=True is refused."""
        from .. import nodeset
        from ..views import emit, layout_refusal
        refusal = layout_refusal("cgmbias", self.kit)
        if refusal and gds:
            raise SizeError(refusal)
        start = {nodeset.name(self): nodeset.generate(self, command)}
        return emit(self.cells(), self.kit, out, gds=gds, command=command, layout=not refusal, extra=start)

    def trim(self, bits=BITS, out="build/trim", work="build/trim/work", jobs=None, progress=None):
        """Places the trim range from simulated resistor TCs; returns the record of the code table."""
        from ..trim import trim
        return trim(self, bits, out, work, jobs, progress)[2]
