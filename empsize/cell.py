from dataclasses import dataclass, field

from .units import on_grid, um


class SizeError(ValueError):
    pass


@dataclass
class Port:
    name: str
    direction: str
    function: str = ""


@dataclass
class Device:
    name: str
    kind: str               # key of the kit's [devices]
    nets: dict
    w: float = um()         # MOS: total width; resistor: drawn width
    l: float = um()
    nf: int = 1
    m: int = 1
    role: str = ""
    bends: int = 0          # resistor: bends of the body, as the PCell counts them

    @property
    def finger_w(self):
        return self.w / self.nf

    def check(self, kit):
        spec = kit.device(self.kind)
        if list(self.nets) != spec["terminals"]:
            raise SizeError(f"{self.name}: terminals {list(self.nets)} are not {spec['terminals']}")
        if self.nf < 1 or self.m < 1:
            raise SizeError(f"{self.name}: nf and m must be 1 or more")
        if self.bends < 0:
            raise SizeError(f"{self.name}: bends = {self.bends}, but a body has 0 or more")
        values = {"l": self.l, "w": self.w}
        if spec["kind"] != "resistor":
            values["w per finger"] = self.finger_w
        for name, value in values.items():
            if not on_grid(value, kit.grid):
                raise SizeError(f"{self.name}: {name} = {value:g} um is off the {kit.grid:g} um grid of {kit.name}")
        if self.l < spec["min_l"] - 1e-9:
            raise SizeError(f"{self.name}: l = {self.l:g} um is under the minimum {spec['min_l']:g} um of {kit.name}")
        if spec["kind"] == "resistor":
            if spec["widths"] and not any(abs(self.w - width) < 1e-9 for width in spec["widths"]):
                raise SizeError(f"{self.name}: w = {self.w:g} um is not one of the widths {spec['widths']} of {spec['material']}")
            if not spec["widths"] and self.w < spec["min_w"] - 1e-9:
                raise SizeError(f"{self.name}: w = {self.w:g} um is under the minimum {spec['min_w']:g} um")
        elif self.finger_w < spec["min_w"] - 1e-9:
            raise SizeError(f"{self.name}: w per finger = {self.finger_w:g} um is under the minimum {spec['min_w']:g} um of {kit.name}")


@dataclass
class Array:
    """Fingers of one or more devices on a shared diffusion, left to right; D is a dummy."""
    name: str
    pattern: str
    devices: dict           # letter -> device name


@dataclass
class Row:
    name: str
    kind: str               # nfet, pfet or res
    groups: list            # Array objects, or resistor device names
    exit: str = "top"


@dataclass
class Instance:
    """A cell placed inside another, with its ports in order."""
    name: str
    cell: str
    nets: dict              # port -> net


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    rows: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def device(self, name):
        for item in self.devices:
            if item.name == name:
                return item
        raise KeyError(f"{self.name} has no device {name}")

    def check(self, kit):
        names = [item.name for item in self.devices + self.instances]
        duplicates = {name for name in names if names.count(name) > 1}
        if duplicates:
            raise SizeError(f"{self.name}: devices named twice: {', '.join(sorted(duplicates))}")
        for item in self.devices:
            item.check(kit)
        return self
