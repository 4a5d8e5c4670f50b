import os
import pty
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .files import OutputError, writable

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"sky130A": "signoff/fcota.toml", "ihp-sg13g2": "signoff/fcota_sg13g2.toml"}
SPECS = {"sky130A": "specs/fcota.toml", "ihp-sg13g2": "specs/fcota_sg13g2.toml"}
TABLE_HEADER = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


class VerifyError(ValueError):
    pass


@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str             # signoff's word: met, missed, measured, not measured, with (stretch) where it applies
    stretch: bool

    @property
    def held(self):
        return self.status.split()[0] in ("met", "measured")


@dataclass
class Result:
    config: str
    commands: list = field(default_factory=list)
    tables: list = field(default_factory=list)      # signoff's table.md of each call
    rows: list = field(default_factory=list)        # Row of every row that the calls measured
    pending: list = field(default_factory=list)     # lines of signoff/pending
    predictions: list = field(default_factory=list) # (device, quantity, predicted, operating point, miss)
    prediction_error: str = ""                      # why the prediction check could not run
    schematic: bool = False                         # the benches ran on the schematic
    no_layout: bool = False                         # the configuration holds no layout, so the schematic was used

    @property
    def unmet(self):
        return [row for row in self.rows if not row.held]

    @property
    def binding_missed(self):
        return [row for row in self.unmet if not row.stretch]

    @property
    def failed(self):
        return bool(self.binding_missed or self.prediction_error)

    def prediction_misses(self, limit):
        return [entry for entry in self.predictions if abs(entry[4]) > limit]


# CONFIGURATION
def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise VerifyError(f"{path}: not a TOML file ({error})") from None


def read_config(path):
    """Corners, benches and rows of a signoff configuration with its included limits."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: no signoff configuration")
    data = read_toml(path)
    parts = [data]
    if "include" in data:
        included = ROOT / data["include"]
        if not included.is_file():
            raise VerifyError(f"{included}: the included limits are missing")
        parts.insert(0, read_toml(included))
    variables = data.get("vars", {})
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    specs = {spec["name"]: spec for part in parts for spec in part.get("spec", [])}
    benches = {}
    for bench in data.get("bench", []):
        deck = bench.get("deck")
        if deck:
            for name, value in variables.items():
                deck = deck.replace(f"${name}", value)
        benches[bench["name"]] = {"cell": bench.get("cell"), "deck": deck}
    cells = {cell["name"]: cell for cell in data.get("cell", [])}
    return {"corners": corners, "specs": specs, "benches": benches, "cells": cells}


def takes_load(bench):
    """A deck that uses {cload}; signoff refuses --at cload for any other."""
    if not bench["deck"]:
        return False
    deck = ROOT / bench["deck"]
    if not deck.is_file():
        raise VerifyError(f"{deck}: no such bench deck")
    from .spice import inline
    return "{cload}" in "\n".join(inline(deck.read_text().splitlines()))


def read_load(path):
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: no specification file")
    try:
        load = float(tomllib.loads(path.read_text())["load_pf"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise VerifyError(f"{path}: no load_pf ({error})") from None
    if not load > 0:
        raise VerifyError(f"{path}: load_pf must be above 0 pF, not {load:g}")
    return load


def check_built(config, schematic):
    for name, cell in config["cells"].items():
        files = [cell.get("schematic", "")]
        if not schematic and cell.get("layout"):
            files.append(cell["layout"])
        for item in files:
            if item and not (ROOT / item).is_file():
                raise VerifyError(f"{name} is not built: {item} is missing (run make)")


def check_design(design, kit, config):
    """The built schematic must be this design, since signoff simulates what was built."""
    from .netlist import subckt
    cells = design.cells()
    top = cells[-1].name
    if top not in config["cells"]:
        raise VerifyError(f"the configuration has no cell {top}")
    built = ROOT / config["cells"][top]["schematic"]
    text = "\n".join(subckt(cell, kit) for cell in cells)
    if built.read_text().split("\n", 1)[-1] != text:
        raise VerifyError(f"{built} is not this design: emit it there first (make, or the design's emit)")


# SIGNOFF'S TABLE
def read_table(path, specs):
    """Rows of signoff's spec/table.md, named by the configuration's rows; an unknown or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: signoff wrote no table")
    by_about = {}
    for name, spec in specs.items():
        by_about.setdefault(spec.get("about", name), []).append(name)
    rows = []
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(cell.strip() for cell in lines[0].strip("|").split("|")) != TABLE_HEADER:
        raise VerifyError(f"{path}: the table header is not {' | '.join(TABLE_HEADER)}")
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise VerifyError(f"{path}:{number}: cannot read '{line}'")
        about, limit, worst, unit, where, _, _, status = cells
        names = by_about.get(about, [])
        if len(names) != 1:
            raise VerifyError(f"{path}:{number}: '{about}' names {'no row' if not names else 'several rows'} of the configuration")
        if not status:
            raise VerifyError(f"{path}:{number}: no status")
        stretch = bool(specs[names[0]].get("stretch", False))
        rows.append(Row(names[0], about, limit, worst, unit, where, status, stretch))
    return rows


# RUNS
def stream(command, progress):
    """Runs a command and passes on each line as it comes. signoff buffers its output into a pipe, so it writes to
    a pseudo-terminal instead, which keeps it line-buffered."""
    master, slave = pty.openpty()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=slave, stderr=slave)
    except OSError:
        os.close(master)
        raise
    finally:
        os.close(slave)
    said, pending = [], b""
    while True:
        try:
            chunk = os.read(master, 65536)
        except OSError:             # EIO once the command has closed the terminal
            chunk = b""
        if not chunk:
            break
        *lines, pending = (pending + chunk).split(b"\n")
        for line in lines:
            said.append(line.decode(errors="replace").rstrip("\r"))
            progress(said[-1])
    os.close(master)
    if pending.strip():
        said.append(pending.decode(errors="replace").rstrip("\r"))
        progress(said[-1])
    return process.wait(), said


def simulate(config_path, benches, out, corners, samples, seed, schematic, load, jobs, progress):
    command = ["signoff", "sim", str(config_path), *benches, "--out", str(out)]
    if corners:
        command += ["--corner", ",".join(corners)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed is not None:
        command += ["--seed", str(seed)]
    if schematic:
        command.append("--schematic")
    if load is not None:
        command += ["--at", f"cload={load:g}p"]
    if jobs:
        command += ["-j", str(jobs)]
    progress(f"verify: {' '.join(command)}")
    code, said = stream(command, progress)
    table = Path(ROOT / out) / "spec" / "table.md"
    if code not in (0, 1) or not table.is_file():
        last = said[-1] if said else "no output"
        raise VerifyError(f"signoff sim ended with status {code}: {last}")
    return " ".join(command), table


def verify(design, corners=None, samples=None, seed=None, schematic=False, spec=None, jobs=None, work="build/verify",
           progress=None):
    """Runs the benches of a built design through signoff sim, and its own prediction check; verdicts are
    signoff's."""
    progress = progress or (lambda text: print(text, file=sys.stderr, flush=True))
    kit = design.kit
    if kit.name not in CONFIGS:
        raise VerifyError(f"no verification of fcota on {kit.name}")
    config_path = CONFIGS[kit.name]
    config = read_config(ROOT / config_path)
    unknown = [corner for corner in corners or [] if corner not in config["corners"]]
    if unknown:
        raise VerifyError(f"unknown corner {', '.join(unknown)}; {config_path} has {', '.join(config['corners'])}")
    if samples is not None and samples < 1:
        raise VerifyError(f"--mc must be 1 or more, not {samples}")
    if seed is not None and seed < 0:
        raise VerifyError(f"--seed must be 0 or more, not {seed}")
    load = read_load(ROOT / (spec or SPECS[kit.name]))
    no_layout = not any(cell.get("layout") for cell in config["cells"].values())
    schematic = schematic or no_layout
    check_built(config, schematic)
    check_design(design, kit, config)
    try:
        writable(ROOT / work)
    except OutputError as error:
        raise VerifyError(str(error)) from None
    if shutil.which("signoff") is None:
        raise VerifyError("signoff is not on PATH")

    loaded = [name for name, bench in config["benches"].items() if takes_load(bench)]
    others = [name for name in config["benches"] if name not in loaded]
    result = Result(config_path, schematic=schematic, no_layout=no_layout)
    if no_layout:
        progress(f"verify: {config_path} has no layout on {kit.name}, so the benches run on the schematic")
    for group, names, bench_load in (("ota", loaded, load), ("bias", others, None)):
        if not names:
            continue
        command, table = simulate(config_path, names, Path(work) / group, corners, samples, seed, schematic,
                                  bench_load, jobs, progress)
        result.commands.append(command)
        result.tables.append(table.read_text())
        result.rows += read_table(table, config["specs"])

    pending = ROOT / "signoff" / "pending"
    if not pending.is_file():
        raise VerifyError(f"{pending}: no pending list")
    result.pending = [line for line in pending.read_text().splitlines() if line.strip()]

    result.predictions, result.prediction_error = prediction_check(design, ROOT / work / "predict", progress)
    return result


def prediction_check(design, folder, progress):
    """The rows of the prediction check and, where it could not run, why. A design point without predictions
    fails the check rather than passing an empty table."""
    from .predict import PredictError, operating_point, predictions, read_op
    from .spice import SimulationError
    if not design.predicted:
        return [], (f"the design point of fcota on {design.kit.name} holds no [predicted] entries, so there is "
                    "nothing to check against the operating point")
    progress("verify: operating point of the schematic at tt, 27 C for the prediction check")
    try:
        return predictions(design.predicted, read_op(operating_point(design, folder))), ""
    except (PredictError, SimulationError) as error:
        return [], str(error)


# REPORT
def report(result, kit, corners, samples, seed, schematic, limit, command="python3 -m empsize verify fcota"):
    if result.no_layout:
        netlist = f"schematic (no layout on {kit.name} in this release, so verify takes the schematic)"
    else:
        netlist = "schematic" if result.schematic or schematic else "extracted layout"
    lines = [f"# generated by {command}", "",
             f"fcota on {kit.name}, {netlist}: corners {', '.join(corners) if corners else 'of each row'}, "
             f"{samples if samples is not None else 'the rows'} samples, seed {seed if seed is not None else 'fixed'}", ""]
    for command, table in zip(result.commands, result.tables):
        lines += [f"signoff's table of {command}", "", table.strip(), ""]
    lines += ["unmet at these corners, as signoff judged them"]
    if result.unmet:
        lines += ["| row | kind | worst | unit | where | limit | status |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {row.name} | {'stretch' if row.stretch else 'binding'} | {row.worst} | {row.unit} | {row.where} | "
                  f"{row.limit} | {row.status} |" for row in result.unmet]
    else:
        lines.append("none")
    lines += ["", "signoff/pending", *result.pending, ""]
    if result.prediction_error:
        return "\n".join(lines + ["prediction check at tt, 27 C: FAILED", result.prediction_error])
    lines += [f"prediction check at tt, 27 C (* misses the operating point by more than {limit:.0%})",
              "| device | quantity | predicted | operating point | miss |", "|---|---|---|---|---|"]
    for name, quantity, value, actual, error in result.predictions:
        mark = " *" if abs(error) > limit else ""
        lines.append(f"| {name} | {quantity} | {value:.4g} | {actual:.4g} | {error:+.1%}{mark} |")
    misses = result.prediction_misses(limit)
    lines += ["", f"misses over {limit:.0%}: " + (", ".join(f"{name} {quantity} ({error:+.1%})"
                                                      for name, quantity, _, _, error in misses) or "none")]
    return "\n".join(lines)
