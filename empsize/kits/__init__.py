import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

FOLDER = Path(__file__).parent


class KitError(ValueError):
    pass


def known_kits():
    return sorted(path.stem for path in FOLDER.glob("*.toml"))


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    res: str


class Kit:
    def __init__(self, name):
        path = FOLDER / f"{name}.toml"
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", str(name)) or not path.is_file():
            raise KitError(f"unknown kit '{name}'; the known kits are {', '.join(known_kits())}")
        self.name = name
        self.data = tomllib.loads(path.read_text())
        self.grid = self.data["grid_um"]
        self.vdd = self.data["vdd"]
        self.signoff_kit = self.data["signoff_kit"]
        self.devices = self.data["devices"]
        self.corners = {key: Corner(key, **value) for key, value in self.data["corners"].items()}

    def __repr__(self):
        return f"Kit({self.name!r})"

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name} has no device '{kind}'; it has {', '.join(self.devices)}")
        return self.devices[kind]

    def model(self, kind, width=None):
        entry = self.device(kind)
        if "{width}" in entry["model"]:
            if width not in entry["widths"]:
                raise KitError(f"{entry['material']} is drawn only at widths {entry['widths']} um, not {width}")
            return entry["model"].format(width=f"{width:.2f}".replace(".", "p"))
        return entry["model"]

    def probe(self, path, kind, quantity):
        """The ngspice vector of one operating-point quantity of a MOS instance at path (xdut.xm1)."""
        form = self.data.get("netlist", {})
        if "probe" not in form:
            raise KitError(f"kit {self.name} has no [netlist] probe for the operating point of a MOS instance")
        name = form.get("names", {}).get(quantity, quantity)
        return form["probe"].format(path=path, model=self.model(kind), name=name)

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"kit {self.name} has no corner '{name}'; it has {', '.join(self.corners)}")
        return self.corners[name]

    def path(self, text):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return Path(text.replace("$PDK_ROOT", root))
