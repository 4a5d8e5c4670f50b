import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .lut import AXES, QUANTITIES, LutError

DERIVED = ("gmid", "gm_gds", "id_w", "ft")
UNITS = {"temp": "degC", "length": "um", "vsb": "V", "vds": "V", "vgs": "V", "gmid": "/V"}
NAMES = {"temp": "temperature", "length": "L", "vsb": "VSB", "vds": "VDS", "vgs": "VGS", "gmid": "gm/ID"}


class GridError(LutError):
    """A lookup outside the table: the tables are never extrapolated."""


def outside(axis, value, low, high):
    unit = UNITS[axis]
    return GridError(f"{NAMES[axis]} = {value:g} {unit} is outside the table, which spans {low:g} to {high:g} {unit}")


class Table:
    """gm/ID table of one device at one corner, on axes temp, length, vsb, vds and vgs (magnitudes)."""

    def __init__(self, axes, data, meta):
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
        stacked = np.stack([self.data[name] for name in QUANTITIES], axis=-1)
        grid = tuple(self.axes[name] for name in AXES[:-1])
        # an axis of one point cannot be interpolated, so it is dropped and checked for equality instead
        self.kept = [index for index, values in enumerate(grid) if len(values) > 1]
        stacked = stacked.reshape(tuple(len(values) for values in grid if len(values) > 1) + stacked.shape[len(grid):])
        self.interpolator = RegularGridInterpolator([grid[index] for index in self.kept], stacked) if self.kept else None
        self.single = stacked if not self.kept else None

    @classmethod
    def load(cls, path):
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
        return cls(axes, data, meta)

    def check(self, axis, value):
        values = self.axes[axis]
        if not math.isfinite(value) or value < values[0] - 1e-9 or value > values[-1] + 1e-9:
            raise outside(axis, value, values[0], values[-1])

    def curves(self, length, vds, vsb=0.0, temp=27.0):
        """Every quantity against VGS at one point of the other axes, interpolated linearly."""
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
        if self.interpolator is None:
            values = self.single
        else:
            values = self.interpolator([[point[AXES[index]] for index in self.kept]])[0]
        curves = {name: values[:, index] for index, name in enumerate(QUANTITIES)}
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
        return float(np.interp(vgs, self.axes["vgs"], curves[quantity]))


def load(kit, device, corner, folder="build/lut"):
    return Table.load(Path(folder) / kit / device / f"{corner}.npz")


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
    temperatures = sorted({table.axes["temp"][0], 27.0, table.axes["temp"][-1]})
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
