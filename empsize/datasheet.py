import argparse
import csv
import io
import json
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np

from .resistors import TEMPERATURES
from .results import TableError, list_table, read_report, read_values, rows_table
from .stamp import StampError, check, label as commit_label
from .trim import STEP, TrimError, replica_current
from .verify import VerifyError, read_config

PROGRAM = "python3 -m empsize.datasheet"
ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/fcota.toml"
CODES = range(8)
BODE_CORNERS = ("tt", "ss", "ff")
BODE_TEMPERATURE = 27.0
TYPICAL = "tt"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GAIN_AT = 10.0               # Hz, where the loop bench reads its DC gain
NOISE_AT = 1e3               # Hz
STEP_AT = 10e-9              # s, where the step bench moves its input
STEP_BAND = 1e-3             # of the step, the settling band of the step bench
KITS = {"sky130": "sky130A", "ihp-sg13g2": "ihp-sg13g2"}      # signoff's kit: the PDK
FIGURE_SIZE = (8, 5)         # inches at 80 dpi, 640 x 400 px
DPI = 80

# Each limit is far below a factor of 2 or a swapped sense, and above the rounding of the printed figures.
TOLERANCES = {
    "dc_gain": (0.05, "dB"),
    "ugf": (0.005, "relative"),
    "phase_margin": (0.2, "deg"),
    "gain_variation": (0.01, "dB"),
    "bias_gm_spread": (0.001, "relative"),
    "input_noise_1k": (1e-4, "relative"),
    "offset_sigma": (1e-6, "relative"),
    "settling_time": (1e-4, "relative"),
}


class DatasheetError(ValueError):
    pass


def say(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


# RUNS
class Run:
    def __init__(self, label, command, folder, stamp=None):
        self.label, self.command, self.folder = label, command, Path(folder)
        self.stamp = stamp
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.netlists = read_netlists(self.folder / "spec" / "values.csv")
        report = self.folder / "report.json"
        self.report = read_report(report) if report.is_file() else None
        self.verdict = read_verdict(report) if report.is_file() else None

    def bench(self, name):
        return self.folder / "spec" / name

    def caption(self):
        commit = f", {commit_label(self.stamp)}" if self.stamp else ""
        return f"the run {self.label} (``{self.command}``, folder ``{self.folder}``{commit})"


def read_netlists(path):
    """The netlists that signoff names in the last column of values.csv, such as layout or schematic."""
    with Path(path).open(newline="") as handle:
        found = {fields[-1] for fields in list(csv.reader(handle))[1:] if fields}
    if not found or not all(found):
        raise DatasheetError(f"{path}: a row names no netlist")
    return found


def read_verdict(path):
    try:
        verdict = json.loads(Path(path).read_text())["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no verdict in the report ({error})") from None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: the verdict is not a word")
    return verdict


def point_folder(corner, temperature=None, sample=None):
    """Signoff's folder name of one run of a bench."""
    words = [corner]
    if temperature is not None:
        words += ["temp", f"{temperature:g}"]
    if sample is not None:
        words += ["sample", str(sample)]
    return "_".join(words)


def run_of(runs, bench):
    """The one run among runs that simulated this bench."""
    found = [run for run in runs if run.bench(bench).is_dir()]
    if not found:
        raise DatasheetError(f"no run of the bench {bench} in {', '.join(str(run.folder) for run in runs)}")
    if len(found) > 1:
        raise DatasheetError(f"the bench {bench} was run in both {found[0].folder} and {found[1].folder}")
    return found[0]


def config_parts(config):
    """The configuration and its included limits."""
    try:
        data = tomllib.loads(Path(config).read_text())
        return [data] + ([tomllib.loads((ROOT / data["include"]).read_text())] if "include" in data else [])
    except (OSError, tomllib.TOMLDecodeError, TypeError) as error:
        raise DatasheetError(f"{config}: cannot read the configuration ({error})") from None


def kit_of(config):
    """The PDK of the kit that the configuration or its included limits name."""
    found = [part["kit"] for part in config_parts(config) if "kit" in part]
    if len(found) != 1:
        raise DatasheetError(f"{config}: {len(found)} kits named, not one")
    if found[0] not in KITS:
        raise DatasheetError(f"{config}: the kit {found[0]!r} is not one of {', '.join(KITS)}")
    return KITS[found[0]]


def supply(config, corner):
    """VDD of a corner of the configuration or of its included limits."""
    parts = config_parts(config)
    try:
        found = [float(entry["vdd"]) for part in parts for entry in part.get("corner", []) if entry.get("name") == corner]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{config}: no supply of the corner {corner} ({error})") from None
    if len(found) != 1:
        raise DatasheetError(f"{config}: {len(found)} corners called {corner}")
    return found[0]


def signoff_figure(run, specs, figure, corner, temperature=None):
    """Signoff's value of BENCH.NAME at one corner and temperature of a run, whichever row reads it."""
    rows = {name for name, spec in specs.items() if spec.get("figure") == figure}
    found = {value for row, where, degrees, sample, value, _ in run.values
             if row in rows and where == corner and degrees == temperature and sample is None}
    place = corner + (f", {temperature:g} degC" if temperature is not None else "")
    if not found:
        raise DatasheetError(f"no value of {figure} at {place} in {run.folder}")
    if len(found) > 1:
        raise DatasheetError(f"{figure} at {place} has the values {sorted(found)} in {run.folder}")
    return found.pop()


# SPECIFICATION
def number(value, digits=4):
    """digits significant figures, never in exponent form."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    bounds = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    words = ", ".join(bound for bound in bounds if bound)
    return f"{words}{unit}" if words else "no limit"


def margin(spec, value):
    """Distance inside the limit in the row's unit, negative outside; None for a row without a bound."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances) if distances else None


def worst(spec, entries):
    """The (value, where) of entries with the least margin, the first of a tie; None for a row without a bound."""
    if not entries:
        raise DatasheetError("no values to choose the worst from")
    if margin(spec, entries[0][0]) is None:
        return None
    chosen = entries[0]
    for entry in entries[1:]:
        if margin(spec, entry[0]) < margin(spec, chosen[0]):
            chosen = entry
    return chosen


def place(corner, temperature, sample):
    if corner is None:
        return sample
    words = [corner]
    if temperature is not None:
        words.append(f"{temperature:g} degC")
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


def row_entries(runs, name):
    """The run that measured one row, and its [(value, where)]."""
    found = []
    for run in runs:
        entries = [(value, place(corner, degrees, sample), corner, degrees, sample)
                   for row, corner, degrees, sample, value, _ in run.values if row == name]
        if entries:
            found.append((run, entries))
    if not found:
        raise DatasheetError(f"the row {name} was not measured in the run {', '.join(run.label for run in runs)}")
    if len(found) > 1:
        raise DatasheetError(f"the row {name} was measured in more than one run "
                             f"({', '.join(run.label for run, _ in found)})")
    return found[0]


def signoff_worst(line):
    """The worst value at the head of signoff's line of a row."""
    match = re.match(rf"^(?:\w+(?: on the schematic)?: )?({NUMBER})(?:\s|$)", line)
    if not match:
        raise DatasheetError(f"cannot read a value at the head of signoff's line '{line}'")
    return float(match[1])


def figure_of_merit(run, specs, cload_pf, corner, temperature):
    """Unity-gain frequency times load over supply current (MHz pF/mA) of the loop bench at one point of a run."""
    if not cload_pf > 0:
        raise DatasheetError(f"a load of {cload_pf} pF gives no figure of merit")
    ugf = signoff_figure(run, specs, "loop.ugf_mhz", corner, temperature)
    current = signoff_figure(run, specs, "loop.idd_ua", corner, temperature)
    if not (ugf > 0 and current > 0):
        raise DatasheetError(f"the loop bench gives {ugf} MHz and {current} uA at {corner}, {temperature:g} degC")
    return ugf * cload_pf / (current / 1e3)


def merit_at(run, specs, cload_pf):
    """The figure of merit at the worst point of a row, or None where the point is no corner and temperature of the
    loop bench (a spread over temperature, a sample, a temperature past the loop rows)."""
    temperatures = {degrees for row, corner, degrees, sample, value, _ in run.values
                    if specs.get(row, {}).get("figure") == "loop.ugf_mhz" and sample is None}

    def merit(corner, temperature, sample):
        if corner is None or temperature is None or sample is not None or temperature not in temperatures:
            return None
        return figure_of_merit(run, specs, cload_pf, corner, temperature)
    return merit


def spec_rows(specs, runs, merit=None):
    """One entry for each row: name, limit, worst, where, margin, stretch and the figure of merit at the worst point,
    the worst checked against signoff's line."""
    table = []
    for name, spec in specs.items():
        try:
            run, entries = row_entries(runs, name)
        except DatasheetError:
            reason = unmeasured(runs, name)
            if reason is None:
                raise
            table.append({"name": name, "limit": limit_text(spec), "worst": "not measured", "where": reason,
                          "margin": "", "unit": "", "stretch": bool(spec.get("stretch")),
                          "about": spec.get("about", ""), "measured": False, "merit": None})
            continue
        chosen = worst(spec, entries)
        if chosen is None:
            values = [entry[0] for entry in entries]
            shown = number(values[0]) if len(values) == 1 else f"{number(min(values))} to {number(max(values))}"
            where = entries[0][1] if len(entries) == 1 else f"{len(entries)} places"
            gap = ""
        else:
            gap = margin(spec, chosen[0])
            shown, where, gap = number(chosen[0]), chosen[1], ("+" if gap >= 0 else "") + number(gap)

        # signoff takes the first value of a row without a bound
        if run.report is not None:
            if name not in run.report:
                raise DatasheetError(f"signoff's report of the run {run.label} has no line for the row {name}")
            # a row held on the schematic of a cell without layout has its value on the item ROW/schematic
            line = run.report.get(f"{name}/schematic", run.report[name])
            mine, theirs = (chosen or entries[0])[0], signoff_worst(line)
            if not math.isclose(mine, theirs, rel_tol=1e-6, abs_tol=1e-12):
                raise DatasheetError(f"the worst of {name} is {mine:.7g} here and {theirs:.7g} in signoff's line")
        found = merit(*chosen[2:5]) if merit and chosen is not None else None
        table.append({"name": name, "limit": limit_text(spec), "worst": shown, "where": where, "margin": gap,
                      "unit": spec.get("unit", ""), "stretch": bool(spec.get("stretch")), "about": spec.get("about", ""),
                      "measured": True, "merit": found})
    return table


def unmeasured(runs, name):
    """Signoff's reason for a row that it reports as not measured, such as an area without a layout, or None."""
    for run in runs:
        line = (run.report or {}).get(name, "")
        if line.startswith("not measured: "):
            return line.removeprefix("not measured: ")
    return None


def spec_tables(table):
    header = ("Row", "Limit", "Worst", "Where", "Margin", "FOM (MHz pF/mA)")
    parts = []
    for stretch, title in ((False, "Binding rows"), (True, "Stretch rows, which gate nothing")):
        rows = [(f"``{entry['name']}``", entry["limit"], f"{entry['worst']} {entry['unit']}".strip(), entry["where"],
                 f"{entry['margin']} {entry['unit']}".strip() if entry["margin"]
                 else "no limit" if entry["measured"] else "none",
                 number(entry["merit"], 3) if entry.get("merit") is not None else "-")
                for entry in table if entry["stretch"] == stretch]
        if rows:
            parts.append(list_table(header, rows, title, widths=(20, 20, 14, 24, 12, 10)))
    return parts


# WAVEFORMS
def read_wrdata(path, columns):
    """A wrdata file written with wr_vecnames and wr_singlescale: {column: array}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != list(columns):
        raise DatasheetError(f"{path}: the header is not {' '.join(columns)}")
    rows = []
    for count, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}:{count}: cannot read '{line.strip()}'") from None
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}:{count}: expected {len(columns)} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: {columns[0]} does not rise from row to row")
    return {name: data[:, index] for index, name in enumerate(columns)}


def loop_figures(bode):
    """DC gain at 10 Hz, the first unity crossing and the phase margin there, from one bode file."""
    frequency, gain, phase = bode["frequency"], bode["loop_db"], bode["loop_deg"]
    if not frequency[0] <= GAIN_AT <= frequency[-1]:
        raise DatasheetError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz misses {GAIN_AT:g} Hz")
    below = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if not below.size:
        raise DatasheetError("the loop gain never falls through 0 dB")
    index = below[0]
    # linear in frequency between the two points, as ngspice's meas does
    share = gain[index] / (gain[index] - gain[index + 1])
    unity = frequency[index] + share * (frequency[index + 1] - frequency[index])
    phase_at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return {"dc_gain": float(np.interp(GAIN_AT, frequency, gain)), "ugf": unity / 1e6,
            "phase_margin": 180 + phase_at_unity}


def read_bode(run, corner, codes=CODES):
    folder = run.bench("loop") / point_folder(corner, BODE_TEMPERATURE)
    curves = {}
    for code in codes:
        curves[code] = read_wrdata(folder / f"bode_{code}", ("frequency", "loop_db", "loop_deg"))
        try:
            curves[code]["figures"] = loop_figures(curves[code])
        except DatasheetError as error:
            raise DatasheetError(f"{folder / f'bode_{code}'}: {error}") from None
    return curves


def worst_over_codes(curves):
    """The least DC gain, UGF and phase margin over the codes, each with its code: {row: (value, code)}."""
    result = {}
    for row in ("dc_gain", "ugf", "phase_margin"):
        chosen = None
        for code, curve in curves.items():
            value = curve["figures"][row]
            if chosen is None or value < chosen[0]:
                chosen = (value, code)
        result[row] = chosen
    return result


GAIN_LINE = re.compile(rf"^code (\d+) at (-?\d+) C: ({NUMBER}) dB$")


def read_tempco(path, codes=CODES):
    """{code: [gain in dB at each temperature of TEMPERATURES]} from the lines that the tempco bench echoes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    gains = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("code ") or re.match(r"^code \d+: DC loop gain from ", line):
            continue
        match = GAIN_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{count}: cannot read '{line.strip()}'")
        key = (int(match[1]), int(match[2]))
        if key in gains:
            raise DatasheetError(f"{path}:{count}: code {key[0]} at {key[1]} C appears twice")
        gains[key] = float(match[3])
    missing = [f"{code} at {degrees} C" for code in codes for degrees in TEMPERATURES if (code, degrees) not in gains]
    if missing:
        raise DatasheetError(f"{path}: no gain of code {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    extra = sorted({code for code, _ in gains} - set(codes))
    if extra:
        raise DatasheetError(f"{path}: gains of codes {extra}, which the trim does not have")
    return {code: np.array([gains[(code, degrees)] for degrees in TEMPERATURES]) for code in codes}


def greatest_swing(gains):
    """(peak-to-peak in dB, code) of the code whose gain moves most over temperature; the first of a tie."""
    chosen = None
    for code, curve in gains.items():
        swing = float(curve.max() - curve.min())
        if chosen is None or swing > chosen[0]:
            chosen = (swing, code)
    if chosen is None:
        raise DatasheetError("no gain curves")
    return chosen


def bias_gm(folder, vdd, codes=CODES):
    """{code: gm of the replica in uS at each temperature}."""
    curves = {}
    for code in codes:
        try:
            plus = replica_current(folder, "plus", code, vdd)
            minus = replica_current(folder, "minus", code, vdd)
        except TrimError as error:
            raise DatasheetError(str(error)) from None
        curves[code] = (np.array(plus) - np.array(minus)) / (2 * STEP) * 1e6
    return curves


def spread_pct(curve):
    high, low = float(np.max(curve)), float(np.min(curve))
    if low <= 0:
        raise DatasheetError(f"gm of {low:.3g} uS is not positive")
    return (high - low) / ((high + low) / 2) * 100


def printed(path, name):
    """The one value printed as 'name = number' in a log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines '{name} = number', not one")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} = {found[0]} is not finite")
    return value


def offset_samples(run, corner=TYPICAL):
    """{sample: vos_mv} of every sample folder, and signoff's sigma with its count of samples."""
    folder = run.bench("offset")
    statistic = [(value, words) for row, where, _, words, value, _ in run.values
                 if row == "offset_sigma" and where is None and isinstance(words, str)]
    if len(statistic) != 1:
        raise DatasheetError(f"{run.folder}: {len(statistic)} sigma lines of offset_sigma, not one")
    sigma, words = statistic[0]
    match = re.fullmatch(rf"{re.escape(corner)}, sigma of (\d+) samples", words)
    if not match:
        raise DatasheetError(f"{run.folder}: the sigma of offset_sigma is given '{words}', not at {corner}")
    pattern = re.compile(rf"^{re.escape(point_folder(corner))}_sample_(\d+)$")
    samples = {}
    for path in sorted(folder.iterdir()) if folder.is_dir() else []:
        found = pattern.match(path.name)
        if found:
            samples[int(found[1])] = printed(path / "run.log", "vos_mv")
    if len(samples) != int(match[1]):
        raise DatasheetError(f"{folder}: {len(samples)} sample folders at {corner}, and signoff's sigma is of {match[1]}")
    return samples, sigma


def step_figures(wave):
    """Settling into the band around the final value, in ns after the step, and overshoot in % of the step, as the
    step bench measures them: the last fall of the error through the band, linear between points."""
    time, step, output = wave["time"], wave["input_mv"][-1], wave["output_mv"]
    if not step > 0:
        raise DatasheetError(f"the input steps by {step:g} mV, not up")
    final = output[-1]
    band = STEP_BAND * step
    error = np.abs(output - final)
    falls = np.nonzero((error[:-1] > band) & (error[1:] <= band))[0]
    if not falls.size:
        raise DatasheetError("the output never enters the band")
    index = falls[-1]
    entry = time[index] + (band - error[index]) / (error[index + 1] - error[index]) * (time[index + 1] - time[index])
    if entry < STEP_AT:
        raise DatasheetError(f"the output enters the band at {entry * 1e9:g} ns, before the step")
    overshoot = max(0.0, 100 * (float(output.max()) - final) / step)
    return {"settling": (entry - STEP_AT) * 1e9, "overshoot": overshoot, "step": float(step), "final": float(final)}


def read_steps(run, corner, temperature=BODE_TEMPERATURE, codes=CODES):
    folder = run.bench("step") / point_folder(corner, temperature)
    waves = {}
    for code in codes:
        path = folder / f"step_{code}"
        waves[code] = read_wrdata(path, ("time", "input_mv", "output_mv"))
        try:
            waves[code]["figures"] = step_figures(waves[code])
        except DatasheetError as error:
            raise DatasheetError(f"{path}: {error}") from None
    return waves


def slowest_step(waves):
    """(settling in ns, code) of the code that settles last; the first of a tie."""
    chosen = None
    for code, wave in waves.items():
        value = wave["figures"]["settling"]
        if chosen is None or value > chosen[0]:
            chosen = (value, code)
    if chosen is None:
        raise DatasheetError("no step waveforms")
    return chosen


def deck_param(path, name, number, unit=""):
    """The value of one '.param NAME=VALUEunit' line of a deck; number is the regular expression of the value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = re.findall(rf"(?mi)^\.param\s+{name}\s*=\s*({number}){unit}\s*$", path.read_text())
    if len(set(found)) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines '.param {name}=N{unit}', not one {name}")
    return found[0]


def deck_load(path):
    """The load capacitance in pF that a deck sets by .param cload=Np."""
    return float(deck_param(path, "cload", r"\d+\.?\d*", "p"))


def boosted(root, pdk):
    """Whether the design point of fcota on this PDK carries a gain-boosted output cascode."""
    path = Path(root) / "designs" / pdk / "fcota.toml"
    try:
        value = tomllib.loads(path.read_text()).get("booster", False)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the design point ({error})") from None
    if not isinstance(value, bool):
        raise DatasheetError(f"{path}: booster is not true or false")
    return value


# CONSISTENCY
def compare(name, where, mine, theirs):
    """A row of the consistency table; fails beyond the tolerance of TOLERANCES."""
    limit, kind = TOLERANCES[name]
    gap = abs(mine - theirs) / abs(theirs) if kind == "relative" else abs(mine - theirs)
    if not gap <= limit:
        shown = f"{limit:.2g} relative" if kind == "relative" else f"{limit:g} {kind}"
        raise DatasheetError(f"{name} at {where}: {mine:.6g} from the waveform and {theirs:.6g} from signoff, "
                             f"beyond {shown}")
    tolerance = f"{limit * 100:g} %" if kind == "relative" else f"{limit:g} {kind}"
    return (f"``{name}``", where, f"{mine:.6g}", f"{theirs:.6g}", tolerance)


# FIGURES
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    return plt


def png(figure):
    from PIL import Image
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot().close(figure)
    # a palette of 256 colours keeps each figure near a third of its RGBA size
    small = io.BytesIO()
    Image.open(buffer).convert("RGB").quantize(256).save(small, format="PNG", optimize=True)
    return small.getvalue()


def code_colours(plt, codes):
    return dict(zip(codes, plt.cm.viridis(np.linspace(0, 0.9, len(codes)))))


def plot_bode(bodes):
    """bodes: {corner: (code, curve)}."""
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    colours = dict(zip(bodes, ("black", "tab:blue", "tab:red")))
    for corner, (code, curve) in bodes.items():
        figures = curve["figures"]
        label = f"{corner}, code {code}: UGF {figures['ugf']:.2f} MHz, PM {figures['phase_margin']:.1f} deg"
        top.semilogx(curve["frequency"], curve["loop_db"], color=colours[corner], label=label)
        bottom.semilogx(curve["frequency"], curve["loop_deg"], color=colours[corner])
        unity = figures["ugf"] * 1e6
        top.plot(unity, 0, "o", color=colours[corner], markersize=5)
        bottom.plot(unity, figures["phase_margin"] - 180, "o", color=colours[corner], markersize=5)
        bottom.vlines(unity, -180, figures["phase_margin"] - 180, color=colours[corner], linewidth=1.5)
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-40, None)
    bottom.set_ylim(-200, 10)
    top.legend(fontsize=8, loc="lower left")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    return png(figure)


def plot_gain(gains):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    colours = code_colours(plt, list(gains))
    for code, curve in gains.items():
        axis.plot(TEMPERATURES, curve, color=colours[code], marker=".", markersize=4,
                  label=f"{code}: {curve.max() - curve.min():.2f} dB p-p")
    axis.set_xlabel("temperature (degC)")
    axis.set_ylabel("DC loop gain at 10 Hz (dB)")
    axis.legend(title="code", fontsize=8, title_fontsize=8, ncol=2)
    axis.grid(alpha=0.3)
    return png(figure)


def plot_gm(curves, chosen):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    colours = code_colours(plt, list(curves))
    for code, curve in curves.items():
        axis.plot(TEMPERATURES, curve, color=colours[code], linewidth=2.5 if code == chosen else 1,
                  label=f"{code}: {spread_pct(curve):.2f} %" + (", chosen" if code == chosen else ""))
    axis.set_xlabel("temperature (degC)")
    axis.set_ylabel("replica gm (uS)")
    axis.legend(title="code: gm spread", fontsize=8, title_fontsize=8, ncol=2)
    axis.grid(alpha=0.3)
    return png(figure)


def plot_offset(samples, limit):
    plt = pyplot()
    values = np.array(list(samples.values()))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.hist(values, bins=12, color="tab:blue", edgecolor="black")
    mean, sigma = float(values.mean()), statistics.stdev(values)
    axis.axvline(mean, color="black", linewidth=1, label=f"mean {mean:.2g} mV")
    for sign in (-1, 1):
        axis.axvline(mean + sign * sigma, color="black", linestyle="--", linewidth=1,
                     label=f"mean +/- sigma, sigma {sigma:.2f} mV" if sign > 0 else None)
        if limit is not None:
            axis.axvline(mean + sign * limit, color="tab:red", linestyle=":", linewidth=1.5,
                         label=f"mean +/- the sigma limit, {limit:g} mV" if sign > 0 else None)
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    return png(figure)


def plot_step(waves, slowest):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    colours = code_colours(plt, list(waves))
    end = STEP_AT * 1e9 + 3 * slowest[0]
    for code, wave in waves.items():
        figures = wave["figures"]
        time = wave["time"] * 1e9
        shown = time <= end
        width = 2.5 if code == slowest[1] else 1
        top.plot(time[shown], wave["output_mv"][shown], color=colours[code], linewidth=width,
                 label=f"{code}: {figures['settling']:.1f} ns, {figures['overshoot']:.2f} %")
        error = np.abs(wave["output_mv"][shown] - figures["final"]) * 1e3
        bottom.semilogy(time[shown], np.maximum(error, 1e-3), color=colours[code], linewidth=width)
    first = waves[slowest[1]]
    top.plot(first["time"] * 1e9, first["input_mv"], color="grey", linestyle="--", linewidth=1, label="input")
    band = STEP_BAND * first["figures"]["step"] * 1e3
    bottom.axhline(band, color="tab:red", linestyle=":", linewidth=1.5, label=f"band, {band:g} uV")
    bottom.axvline(STEP_AT * 1e9 + slowest[0], color="black", linewidth=0.8)
    top.set_xlim(0, end)
    bottom.set_ylim(1e-1, None)
    top.set_ylabel("output move (mV)")
    bottom.set_ylabel("error to final (uV)")
    bottom.set_xlabel("time (ns)")
    top.legend(title="code: settling, overshoot", fontsize=8, title_fontsize=8, ncol=2, loc="lower right")
    bottom.legend(fontsize=8, loc="upper right")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    return png(figure)


def plot_noise(spectrum, at_1k):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.loglog(spectrum["frequency"], spectrum["input_nv"], color="tab:blue")
    axis.plot(NOISE_AT, at_1k, "o", color="tab:red", label=f"{at_1k:.0f} nV/rtHz at 1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    return png(figure)


def noise_at(spectrum, frequency=NOISE_AT):
    """The point of the sweep at exactly this frequency, as the noise bench picks it."""
    found = np.nonzero(np.abs(spectrum["frequency"] / frequency - 1) < 1e-6)[0]
    if len(found) != 1:
        raise DatasheetError(f"the noise sweep has {len(found)} points at {frequency:g} Hz, not one")
    return float(spectrum["input_nv"][found[0]])


# DOCUMENT
def figure_block(name, caption, folder, out):
    path = os.path.relpath(Path(folder) / name, Path(out).parent)
    lines = [f".. figure:: {path}", ""]
    lines += [f"   {line}" for line in caption.split("\n")]
    return "\n".join(lines) + "\n"


def command_line(config, spec, long, samples, out, figures=None):
    words = [PROGRAM, "fcota", "--config", config]
    for option, runs in (("--spec", spec), ("--long", long), ("--samples", samples)):
        words += [f"{option} '{label}' '{command}' {folder}" for label, command, folder in runs]
    return " ".join(words + ["--out", str(out)] + (["--figures", str(figures)] if figures else []))


def deck_code(path):
    """The trim code that a single-code deck sets by .param code=N."""
    return int(deck_param(path, "code", r"\d+"))


def fcota(config, spec, long, samples, out, figures=None, root=ROOT):
    """Checks the stamp of every run against the working tree root, reads every input, checks the waveforms
    against signoff's figures, then writes the .rst and its PNGs."""
    first = command_line(config, spec, long, samples, out, figures)
    stamps = {str(folder): check(folder, command, root) for _, command, folder in (*spec, *long, *samples)}
    folder_out = Path(figures) if figures else Path(out).parent / "figures"
    prefix = f"datasheet_{Path(out).stem.removeprefix('datasheet_')}_"
    say(f"reading {config}")
    try:
        configuration = read_config(config)
    except (VerifyError, tomllib.TOMLDecodeError, OSError) as error:
        raise DatasheetError(f"{config}: {error}") from None
    specs = configuration["specs"]
    missing = [corner for corner in (TYPICAL, *BODE_CORNERS) if corner not in configuration["corners"]]
    if missing:
        raise DatasheetError(f"{config}: no corner {', '.join(dict.fromkeys(missing))}")
    vdd = supply(config, TYPICAL)
    data = {"pdk": kit_of(config), "vdd": vdd}

    # RUNS
    spec_runs, long_runs, sample_runs = [], [], []
    for runs, given in ((spec_runs, spec), (long_runs, long), (sample_runs, samples)):
        for label, command, folder in given:
            say(f"reading the run {label} in {folder}")
            runs.append(Run(label, command, folder, stamps[str(folder)]))
    checks = []
    data["netlists"] = set().union(*(run.netlists for run in (*spec_runs, *long_runs, *sample_runs)))
    data["boosted"] = boosted(root, data["pdk"])

    # LOOP GAIN
    loop_run = run_of(long_runs, "loop")
    say(f"reading the bode files of {loop_run.folder}")
    data["bodes"], data["loop_spread"] = {}, {}
    for corner in BODE_CORNERS:
        curves = read_bode(loop_run, corner)
        least = worst_over_codes(curves)
        for row, figure in (("dc_gain", "loop.dc_gain_db"), ("ugf", "loop.ugf_mhz"), ("phase_margin", "loop.pm_deg")):
            theirs = signoff_figure(loop_run, specs, figure, corner, BODE_TEMPERATURE)
            checks.append(compare(row, f"{corner}, 27 degC, worst code {least[row][1]}", least[row][0], theirs))
        code = least["ugf"][1]
        data["bodes"][corner] = (code, curves[code])
        unities = [curve["figures"]["ugf"] for curve in curves.values()]
        data["loop_spread"][corner] = (max(unities) - min(unities)) / min(unities) * 100
    data["cload"] = deck_load(loop_run.bench("loop") / point_folder(TYPICAL, BODE_TEMPERATURE) / "run.sp")
    ugf_run = row_entries(spec_runs, "ugf")[0]
    table = spec_rows(specs, spec_runs, merit_at(ugf_run, specs, data["cload"]))
    data["ugf_pair"] = (signoff_figure(loop_run, specs, "loop.ugf_mhz", TYPICAL, BODE_TEMPERATURE),
                        signoff_figure(row_entries(spec_runs, "ugf")[0], specs, "loop.ugf_mhz", TYPICAL,
                                       BODE_TEMPERATURE))

    # GAIN OVER TEMPERATURE
    tempco_run = run_of(long_runs, "tempco")
    log = tempco_run.bench("tempco") / point_folder(TYPICAL) / "run.log"
    say(f"reading {log}")
    data["gains"] = read_tempco(log)
    data["swing"] = greatest_swing(data["gains"])
    checks.append(compare("gain_variation", f"{TYPICAL}, code {data['swing'][1]}", data["swing"][0],
                          signoff_figure(tempco_run, specs, "tempco.gain_var_db", TYPICAL)))

    # BIAS GM
    bias_run = run_of(long_runs, "bias")
    folder = bias_run.bench("bias") / point_folder(TYPICAL)
    say(f"reading the replica sweeps in {folder}")
    data["gm"] = bias_gm(folder, vdd)
    chosen = printed(folder / "post.log", "trim_code")
    if chosen not in CODES:
        raise DatasheetError(f"{folder / 'post.log'}: trim_code = {chosen:g} is not a code")
    data["chosen"] = int(chosen)
    checks.append(compare("bias_gm_spread", f"{TYPICAL}, chosen code {data['chosen']}",
                          spread_pct(data["gm"][data["chosen"]]),
                          signoff_figure(bias_run, specs, "bias.gm_spread_pct", TYPICAL)))

    # NOISE
    noise_run = run_of(long_runs, "noise")
    folder = noise_run.bench("noise") / point_folder(TYPICAL)
    say(f"reading {folder / 'noise_spectrum'}")
    data["spectrum"] = read_wrdata(folder / "noise_spectrum", ("frequency", "input_nv", "output_nv"))
    data["noise_code"] = deck_code(folder / "run.sp")
    data["at_1k"] = noise_at(data["spectrum"])
    checks.append(compare("input_noise_1k", f"{TYPICAL}, 1 kHz", data["at_1k"],
                          signoff_figure(noise_run, specs, "noise.vn_1k_nv", TYPICAL)))

    # OFFSET SAMPLES
    offset_run = run_of(sample_runs, "offset")
    say(f"reading the offset samples of {offset_run.folder}")
    data["offsets"], sigma = offset_samples(offset_run)
    data["offset_code"] = deck_code(offset_run.bench("offset") / f"{point_folder(TYPICAL)}_sample_"
                                    f"{min(data['offsets'])}" / "run.sp")
    checks.append(compare("offset_sigma", f"{TYPICAL}, {len(data['offsets'])} samples",
                          statistics.stdev(data["offsets"].values()), sigma))

    # STEP RESPONSE
    step_run = None
    if any(str(spec.get("figure", "")).startswith("step.") for spec in specs.values()):
        step_run = run_of(spec_runs, "step")
        say(f"reading the step waveforms of {step_run.folder}")
        data["steps"] = read_steps(step_run, TYPICAL)
        data["slowest"] = slowest_step(data["steps"])
        checks.append(compare("settling_time", f"{TYPICAL}, 27 degC, slowest code {data['slowest'][1]}",
                              data["slowest"][0],
                              signoff_figure(step_run, specs, "step.settling_ns", TYPICAL, BODE_TEMPERATURE)))

    # DRAWING
    say("drawing the figures")
    pictures = {
        "bode": plot_bode(data["bodes"]),
        "gain_temperature": plot_gain(data["gains"]),
        "bias_gm": plot_gm(data["gm"], data["chosen"]),
        "offset": plot_offset(data["offsets"], specs.get("offset_sigma", {}).get("max")),
        "noise": plot_noise(data["spectrum"], data["at_1k"]),
    }
    if step_run is not None:
        pictures["step"] = plot_step(data["steps"], data["slowest"])
    paths = {name: folder_out / f"{prefix}{name}.png" for name in pictures}
    runs = {"loop": loop_run, "tempco": tempco_run, "bias": bias_run, "noise": noise_run, "offset": offset_run,
            "step": step_run}
    text = document(first, table, spec_runs, checks, runs, data, paths, out)

    # WRITING
    folder_out.mkdir(parents=True, exist_ok=True)
    for name, picture in pictures.items():
        paths[name].write_bytes(picture)
    Path(out).write_text(text)
    say(f"wrote {out} and {len(pictures)} figures in {folder_out}")
    return text


def netlist_sentence(netlists):
    if netlists == {"layout"}:
        return "Every figure here is simulated on the extracted layout."
    if netlists == {"schematic"}:
        return "Every figure here is simulated on the schematic, because the cell has no layout yet."
    return f"The figures are simulated on the {' and '.join(sorted(netlists))} netlists, as each row says."


def document(first, table, spec_runs, checks, runs, data, paths, out):
    def figure(name, caption):
        return figure_block(paths[name].name, caption, paths[name].parent, out)

    bodes, gm, offsets, chosen = data["bodes"], data["gm"], data["offsets"], data["chosen"]
    sigma, mean = statistics.stdev(offsets.values()), statistics.fmean(offsets.values())
    spec_labels = "; ".join(run.caption() for run in spec_runs)
    corners = ", ".join(f"{corner} (code {code})" for corner, (code, _) in bodes.items())
    loop_spread = max(data["loop_spread"].values())
    spreads = {code: spread_pct(curve) for code, curve in gm.items()}
    parts = [f".. generated by {first}", "",
             "fcota datasheet", "===============", "",
             f"fcota is a single-ended folded-cascode OTA with an NMOS input pair"
             f"{' and a gain-boosted output cascode' if data['boosted'] else ''}, for {data['pdk']} at "
             f"{data['vdd']:g} V with a {data['cload']:g} pF load. Its bias is the constant-gm cell cgmbias, whose "
             "3-bit trim sets the temperature coefficient of Rb and with it the drift of the bias gm. "
             f"{netlist_sentence(data['netlists'])}", "",
             "Specification", "-------------", "",
             f"The rows and their limits are those of the sign-off configuration, and the figures come from "
             f"{spec_labels}. The worst figure is the one nearest its limit over every corner, temperature and "
             "sample of the row, and the margin is the worst figure minus the limit, positive inside the limit. "
             "A row without a bound is listed with its figure only. Stretch rows gate nothing. The figure of merit (FOM) is "
             "the unity-gain frequency times the load over the supply current, both from the loop bench of the same "
             "run at the row's worst corner and temperature, where the loop bench ran there.", ""]
    parts += spec_tables(table)
    verdicts = [run for run in spec_runs if run.verdict]
    if verdicts:
        parts += [" ".join(f"Signoff's verdict on the run {run.label} is ``SIGNOFF {run.verdict}``, and its own "
                           f"line for each row follows." for run in verdicts), "",
                  rows_table({run.label: run.report for run in verdicts}, "Rows as signoff printed them")]
    parts += ["Loop gain", "---------", "",
              "The loop gain is that of the unity-gain buffer, measured by a Tian probe in the feedback wire. The "
              f"trim codes move the unity-gain frequency by at most {loop_spread:.1f} % at any of these corners, so "
              "each corner is drawn at its code with the least unity-gain frequency.", "",
              "The loop gain, the gain over temperature and the noise come from the long benches, whose sweeps are "
              "finer than those of the sign-off decks, so they can differ from the specification table in the last "
              "digits. At tt and "
              f"27 degC, for example, the long loop bench gives a UGF of {data['ugf_pair'][0]:.2f} MHz and the "
              f"sign-off deck {data['ugf_pair'][1]:.2f} MHz.", "",
              figure("bode", f"Loop gain at 27 degC at {corners}, the code with the least UGF at each corner. "
                             "Dots mark the unity-gain frequency, and the vertical bars the phase margin above "
                             f"-180 deg. Made from {runs['loop'].caption()}.")]
    if runs["step"] is not None:
        slowest, steps = data["slowest"], data["steps"]
        size = steps[slowest[1]]["figures"]["step"]
        overshoot = max(wave["figures"]["overshoot"] for wave in steps.values())
        parts += ["Step response", "-------------", "",
                  f"The unity-gain buffer takes a {size:.3g} mV input step at tt and 27 degC. Every code settles "
                  f"into a band of {STEP_BAND * 100:g} % of the step within {slowest[0]:.1f} ns, the slowest being "
                  f"code {slowest[1]}, and the largest overshoot is {overshoot:.2f} % of the step. The settling time "
                  "is counted from the step to the last entry into the band around the final value, 4 us later.", "",
                  figure("step", f"Output of the unity-gain buffer after a {size:.3g} mV input step at tt and 27 degC "
                                 "for every trim code (top), and its distance from the final value with the "
                                 "settling band (bottom). The slowest code is drawn bold, and the vertical line marks "
                                 f"its settling time. Made from {runs['step'].caption()}.")]
    parts += ["Gain over temperature", "---------------------", "",
              f"The DC loop gain at 10 Hz varies by at most {data['swing'][0]:.2f} dB peak to peak from -55 to "
              f"125 degC, at code {data['swing'][1]}.", "",
              figure("gain_temperature", "DC loop gain at tt for every trim code from -55 to 125 degC in 5 degC "
                                         "steps, with the peak-to-peak of each code. Made from "
                                         f"{runs['tempco'].caption()}."),
              "Bias gm over temperature", "------------------------", "",
              "The gm of a replica of M1 in cgmbias is measured by a 1 mV gate step each way. The trim picks the "
              f"code with the least peak-to-peak spread over the mid value, code {chosen} at tt with "
              f"{spreads[chosen]:.2f} %. The codes span {min(spreads.values()):.2f} to {max(spreads.values()):.2f} %.",
              "",
              figure("bias_gm", "Replica gm at tt for every trim code from -55 to 125 degC, with the spread of each "
                                f"code. The chosen code is drawn bold. Made from {runs['bias'].caption()}."),
              "Offset", "------", "",
              f"The input offset of the unity-gain buffer at code {data['offset_code']} over {len(offsets)} mismatch "
              f"samples at tt has a sigma of {sigma:.2f} mV and a mean of {mean:.2g} mV.", "",
              figure("offset", f"Input offset of {len(offsets)} mismatch samples at tt, code {data['offset_code']}, "
                               "with the mean, one sigma each side, and the sigma limit of ``offset_sigma`` each side "
                               f"of the mean. Made from {runs['offset'].caption()}."),
              "Noise", "-----", "",
              f"The input-referred noise density of the unity-gain buffer at tt and code {data['noise_code']} is "
              f"{data['at_1k']:.0f} nV/rtHz at 1 kHz.", "",
              figure("noise", f"Input-referred noise density at tt, code {data['noise_code']}, from 1 Hz to 1 GHz. "
                              f"Made from {runs['noise'].caption()}."),
              "Consistency of the figures", "--------------------------", "",
              "Each quantity read off a waveform or a per-sample log above is checked at one point against signoff's "
              "figure of the same run, and the datasheet is not written if a pair differs by more than its "
              "tolerance. Loop figures are the least over the trim codes, as the loop bench takes them, and the "
              "gain variation is the greatest over the codes"
              + (", as is the settling time." if runs["step"] is not None else "."), "",
              list_table(("Row", "Where", "From the waveform", "Signoff", "Tolerance"), checks,
                         "Waveforms against signoff's figures")]
    return "\n".join(parts)


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="the datasheet of fcota from signoff's stamped runs")
    commands = parser.add_subparsers(dest="command", required=True)
    block = commands.add_parser("fcota", help="specification table and figures of fcota")
    block.add_argument("--config", default=CONFIG)
    for option, words in (("--spec", "a run with every row of the specification"),
                          ("--long", "runs of the long loop, tempco and noise benches and the bias bench"),
                          ("--samples", "a run of the offset bench with its mismatch samples")):
        block.add_argument(option, nargs=3, action="append", required=True, metavar=("LABEL", "COMMAND", "FOLDER"),
                           help=f"{words}: a label, the command that made it, and its stamped folder")
    block.add_argument("--out", required=True)
    block.add_argument("--figures", help="folder of the PNGs (default: figures beside --out)")
    arguments = parser.parse_args(argv)
    try:
        fcota(arguments.config, arguments.spec, arguments.long, arguments.samples, arguments.out, arguments.figures,
              root)
    except StampError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except (DatasheetError, TableError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
