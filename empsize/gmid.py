import json
import math
from pathlib import Path

import numpy as np

from .lut import AXES, QUANTITIES, LutError

DERIVED = ("gmid", "gm_gds", "id_w", "ft")
UNITS = {"temp": "degC", "length": "um", "vsb": "V", "vds": "V", "vgs": "V", "gmid": "/V"}
NAMES = {"temp": "temperature", "length": "L", "vsb": "VSB", "vds": "VDS", "vgs": "VGS", "gmid": "gm/ID"}
KELVIN = 273.15
SURFACE = 0.8               # V, about 2 phiF of both kits, under the square root of the body effect
TINY = 1e-30                # floor of a logarithm, so that an exact zero stays finite

# Positive quantities that go as exp(VGS/(n UT)) in weak inversion are interpolated in their logarithm. The axes
# are interpolated in 1/T (the exponent goes as (VGS - VT(T))/T), in 1/L (the current goes as W/L), in
# sqrt(2 phiF + VSB) (the body effect on VT) and in log(VDS) (id and gm rise as VDS in the linear region); each
# map rises with its axis. gds falls steeply towards saturation, where log(VDS) squeezes the nodes together, so it
# takes VDS itself.
LOGARITHMIC = ("id", "gm", "gds", "gmbs", "gmid", "gm_gds", "id_w", "ft")
COORDINATES = {"temp": lambda values: -1 / (np.asarray(values, dtype=float) + KELVIN),
               "length": lambda values: -1 / np.asarray(values, dtype=float),
               "vsb": lambda values: np.sqrt(SURFACE + np.asarray(values, dtype=float)),
               "vds": lambda values: np.log(np.asarray(values, dtype=float))}
PLAIN_VDS = ("gds",)
EDGE = 1.02                 # a length within 2 % above the one before marks a bin edge of the models
SPAN = 1.5                  # the widest step in L that a cubic may span
HELD = 1e-6                 # degC, how near a built temperature a lookup on a coarse table must come


class GridError(LutError):
    """A lookup outside the table: the tables are never extrapolated."""


class TemperatureError(LutError):
    """A temperature between the built ones of a table that does not interpolate in temperature. It is not a
    GridError, because the sizer takes a GridError as a choice to pass over."""


# Nodes of the Lagrange polynomial on each axis, fewer where the axis has fewer. The SKY130 models are binned in
# L with a jump or a kink at each bin edge, and the grid places a second node just above every edge. A polynomial
# in L stays between two such edges, so it never crosses one. Steps in L wider than SPAN are treated as edges too,
# because the short-channel effects change on the scale of L itself and a cubic over the short test grid rings.
ORDER = {"temp": 4, "length": 4, "vsb": 4, "vds": 4}


def neighbours(nodes, value, order, edges=()):
    """Indices and Lagrange weights of the nodes nearest value: with two nodes this is linear interpolation, with
    four a cubic through the interval and one node either side, shifted inwards at the ends of the axis and at the
    edges (intervals given by their first node). An edge interval itself takes its own two nodes."""
    last = len(nodes) - 1
    interval = int(np.clip(np.searchsorted(nodes, value) - 1, 0, max(last - 1, 0)))
    if interval in edges:
        low, high = interval, interval + 1
    else:
        low = max((edge + 1 for edge in edges if edge < interval), default=0)
        high = min((edge for edge in edges if edge > interval), default=last)
    count = min(order, high - low + 1)
    start = int(np.clip(interval - (count // 2 - 1), low, high - count + 1))
    chosen = np.arange(start, start + count)
    weights = np.ones(count)
    for index in range(count):
        for other in range(count):
            if other != index:
                weights[index] *= (value - nodes[chosen[other]]) / (nodes[chosen[index]] - nodes[chosen[other]])
    return chosen, weights


def fine_in_temperature(temperatures, kit_name):
    """Whether a temperature axis is as fine as the default grid of its kit, where the lookup holds 2 % between
    the nodes: at least as many temperatures and no step wider than the widest default step."""
    from .kits import Kit, KitError
    try:
        default = np.sort(np.asarray(Kit(kit_name).data["lut"]["temperatures"], dtype=float))
    except (KitError, KeyError, TypeError, ValueError):
        return False
    if default.size < 2 or len(temperatures) < default.size:
        return False
    return bool(np.diff(temperatures).max() <= np.diff(default).max() + 1e-9)


def degrees(value):
    return np.format_float_positional(float(value), trim="-")


def outside(axis, value, low, high):
    unit = UNITS[axis]
    return GridError(f"{NAMES[axis]} = {value:g} {unit} is outside the table, which spans {low:g} to {high:g} {unit}")


class Table:
    """gm/ID table of one device at one corner, on axes temp, length, vsb, vds and vgs (magnitudes)."""

    def __init__(self, axes, data, meta, linear=False):
        self.linear = linear    # the plain linear lookup of earlier versions, kept for comparison
        self.order = dict.fromkeys(ORDER, 2) if linear else dict(ORDER)
        self.meta = dict(meta)
        self.cache = {}
        self.width = float(self.meta["width_um"])
        self.axes, self.data = {}, {}
        missing = [name for name in AXES if name not in axes] + [name for name in QUANTITIES if name not in data]
        if missing:
            raise LutError(f"table has no {', '.join(missing)}")
        order = []
        for name in AXES:
            values = np.asarray(axes[name], dtype=float)
            if values.ndim != 1 or values.size == 0 or not np.isfinite(values).all():
                raise LutError(f"table axis {name} is empty or not a list of finite numbers")
            index = np.argsort(values)
            if np.any(np.diff(values[index]) <= 0):
                raise LutError(f"table axis {name} repeats a value")
            self.axes[name] = values[index]
            order.append(index)
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name in QUANTITIES:
            values = np.asarray(data[name], dtype=float)
            if values.shape != shape:
                raise LutError(f"table quantity {name} has shape {values.shape}, expected {shape}")
            for dimension, index in enumerate(order):
                values = np.take(values, index, axis=dimension)
            self.data[name] = values
        if not linear and (self.axes["vds"][0] <= 0 or self.axes["length"][0] <= 0):
            raise LutError("table axes VDS and L must be positive for a lookup in log(VDS) and 1/L")
        # A temperature axis coarser than the kit's default answers at its nodes alone, because between them the
        # cubic in 1/T misses id, gm and gds by up to tens of percent and nothing downstream would show it.
        self.between = fine_in_temperature(self.axes["temp"], self.meta.get("kit"))
        self.edges = {axis: () for axis in AXES}
        if not linear:
            ratios = self.axes["length"][1:] / self.axes["length"][:-1]
            self.edges["length"] = tuple(int(index) for index in np.flatnonzero((ratios < EDGE) | (ratios > SPAN)))
        self.stack = np.stack([self.stored(name) for name in QUANTITIES], axis=-1)
        plain = np.array([name in PLAIN_VDS for name in QUANTITIES])
        self.groups = [(np.flatnonzero(~plain), self.coordinate),
                       (np.flatnonzero(plain), lambda axis, values: np.asarray(values, dtype=float) if axis == "vds"
                        else self.coordinate(axis, values))]

    def stored(self, name):
        if self.linear or name not in LOGARITHMIC:
            return self.data[name]
        return np.log(np.maximum(self.data[name], TINY))

    def coordinate(self, axis, values):
        return np.asarray(values, dtype=float) if self.linear else COORDINATES[axis](values)

    @classmethod
    def load(cls, path, linear=False):
        path = Path(path)
        if not path.is_file():
            raise LutError(f"{path}: no table")
        try:
            with np.load(path, allow_pickle=False) as stored:
                meta = json.loads(str(stored["meta"]))
                axes = {name: stored[name] for name in AXES}
                data = {name: stored[name] for name in QUANTITIES}
        except (KeyError, ValueError, OSError, EOFError) as error:
            raise LutError(f"{path}: not a readable table ({error})") from None
        return cls(axes, data, meta, linear)

    def check(self, axis, value):
        values = self.axes[axis]
        if not math.isfinite(value) or value < values[0] - 1e-9 or value > values[-1] + 1e-9:
            raise outside(axis, value, values[0], values[-1])

    def node(self, temp):
        """Index of the built temperature within HELD of temp, or None."""
        index = int(np.abs(self.axes["temp"] - temp).argmin())
        return index if abs(self.axes["temp"][index] - temp) <= HELD else None

    def holds(self, temp):
        """Whether the table answers at this temperature."""
        temp = float(temp)
        values = self.axes["temp"]
        if not math.isfinite(temp) or temp < values[0] - 1e-9 or temp > values[-1] + 1e-9:
            return False
        return self.between or self.node(temp) is not None

    def refusal(self, temp):
        kit, device = self.meta.get("kit"), self.meta.get("device")
        name = " ".join(str(word) for word in (device, self.meta.get("corner")) if word)
        built = ", ".join(degrees(value) for value in self.axes["temp"])
        command = f"empsize lut --kit {kit} --dev {device}" if kit and device else "empsize lut"
        return TemperatureError(f"{name or 'the'} table holds {built} degC, not {degrees(temp)} degC; build it "
                                f"with the default temperatures ({command})")

    def curves(self, length, vds, vsb=0.0, temp=27.0):
        """Every quantity against VGS at one point of the other axes."""
        key = (float(length), float(vds), float(vsb), float(temp))
        if key not in self.cache:
            self.cache[key] = self._curves(*key)
        return self.cache[key]

    def _curves(self, length, vds, vsb, temp):
        point = {"temp": temp, "length": length, "vsb": vsb, "vds": vds}
        for axis, value in point.items():
            self.check(axis, float(value))
            # within the check's tolerance, but the interpolator allows no rounding past an end
            point[axis] = min(max(float(value), self.axes[axis][0]), self.axes[axis][-1])
        exact = None
        if not self.between:
            exact = self.node(point["temp"])
            if exact is None:
                raise self.refusal(temp)
        values = np.empty(self.stack.shape[-2:])
        for columns, mapped in self.groups:
            chosen, weights = zip(*((np.array([exact]), np.ones(1)) if axis == "temp" and exact is not None else
                                    neighbours(mapped(axis, self.axes[axis]), float(mapped(axis, point[axis])),
                                               self.order[axis], self.edges[axis]) for axis in AXES[:-1]))
            values[:, columns] = np.einsum("a,b,c,d,abcdvq->vq", *weights, self.stack[np.ix_(*chosen)][..., columns])
        curves = {name: values[:, index] for index, name in enumerate(QUANTITIES)}
        if not self.linear:
            curves.update({name: np.exp(curves[name]) for name in QUANTITIES if name in LOGARITHMIC})
        curves["gmid"] = curves["gm"] / curves["id"]
        curves["gm_gds"] = curves["gm"] / curves["gds"]
        curves["id_w"] = curves["id"] / self.width
        curves["ft"] = curves["gm"] / (2 * math.pi * curves["cgg"])
        return curves

    def vgs_for(self, curves, gmid):
        """VGS where gm/ID falls to the target, on the strong-inversion side of its peak."""
        vgs, ratio = self.axes["vgs"], curves["gmid"]
        peak = int(np.argmax(ratio))
        falling, volts = ratio[peak:], vgs[peak:]
        if not math.isfinite(gmid) or gmid > falling[0] or gmid < falling.min():
            raise outside("gmid", gmid, falling.min(), falling[0])
        # first crossing from the peak, so a ripple further on cannot pick a far neighbour
        below = int(np.argmax(falling <= gmid))
        if below == 0:
            return float(volts[0])
        high, low = falling[below - 1], falling[below]
        return float(volts[below - 1] + (high - gmid) / (high - low) * (volts[below] - volts[below - 1]))

    def at(self, quantity, length, vds, vsb=0.0, temp=27.0, gmid=None, vgs=None):
        """One quantity at a bias given by gm/ID or by VGS."""
        if (gmid is None) == (vgs is None):
            raise LutError("give exactly one of gmid and vgs")
        if quantity not in QUANTITIES + DERIVED + ("vgs",):
            raise LutError(f"no quantity '{quantity}'; the table has {', '.join(QUANTITIES + DERIVED)}")
        curves = self.curves(length, vds, vsb, temp)
        if gmid is not None:
            vgs = self.vgs_for(curves, float(gmid))
        else:
            self.check("vgs", float(vgs))
        if quantity == "vgs":
            return vgs
        if self.linear or quantity not in LOGARITHMIC:
            return float(np.interp(vgs, self.axes["vgs"], curves[quantity]))
        return float(np.exp(np.interp(vgs, self.axes["vgs"], np.log(np.maximum(curves[quantity], TINY)))))


def load(kit, device, corner, folder="build/lut", linear=False):
    return Table.load(Path(folder) / kit / device / f"{corner}.npz", linear)


# PLOTS
PLOTTED = {"sky130A": ["nfet_01v8", "pfet_01v8"], "ihp-sg13g2": ["sg13_lv_nmos", "sg13_lv_pmos"]}


def plot(kit_name, device, folder, out, corner="tt", lengths=(0.5, 2.0)):
    """gm/ID against ID/W and gm/gds against gm/ID at 27 degC and the ends of the table's temperatures."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .kits import Kit
    table = load(kit_name, device, corner, folder)
    vds = round(Kit(kit_name).vdd / 2, 2)
    ends = {table.axes["temp"][0], 27.0, table.axes["temp"][-1]}
    temperatures = sorted(value for value in ends if table.holds(value))
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    colours = dict(zip(temperatures, ("tab:blue", "tab:green", "tab:red")))
    for length, style in zip(lengths, ("-", "--")):
        for temperature in temperatures:
            curves = table.curves(length, vds, 0.0, temperature)
            keep = curves["id_w"] > 1e-12
            label = f"L = {length:g} um, {temperature:g} degC"
            left.semilogx(curves["id_w"][keep] * 1e6, curves["gmid"][keep], style, color=colours[temperature],
                          label=label)
            right.semilogy(curves["gmid"][keep], curves["gm_gds"][keep], style, color=colours[temperature])
    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("gm/gds")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=6)
    figure.suptitle(f"{device} of {kit_name}, {corner}, VDS = {vds:g} V, VSB = 0", fontsize=9)
    figure.tight_layout()
    path = Path(out) / f"lut_{kit_name}_{device}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m empsize.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    plotter = commands.add_parser("plot", help="the plots of doc/lut.rst from built tables")
    plotter.add_argument("--tables", default="build/lut", help="folder of the tables (default: build/lut)")
    plotter.add_argument("--out", default="doc/figures", help="folder of the figures (default: doc/figures)")
    arguments = parser.parse_args(argv)
    from .files import OutputError, writable

    # every table is read before a figure is written, so a missing one leaves the figures as they were
    try:
        for kit_name, devices in PLOTTED.items():
            for device in devices:
                try:
                    load(kit_name, device, "tt", arguments.tables)
                except LutError as error:
                    raise LutError(f"{error}; build it with 'empsize lut --kit {kit_name} --dev {device}' "
                                   "(make lut)") from None
        writable(arguments.out)
        for kit_name, devices in PLOTTED.items():
            for device in devices:
                print(plot(kit_name, device, arguments.tables, arguments.out))
    except (LutError, OutputError) as error:
        print(f"empsize.gmid: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
