import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from .stamp import ROOT, StampError, check, label as commit_label

PROGRAM = "python3 -m empsize.results"
WHERE = re.compile(r"^(?P<corner>[\w-]+)(?P<settings>(?: \w+=[^\s,=]+)*)(?: sample (?P<sample>\d+))?$")
NUMBER = re.compile(r"^-?\d+(?:\.\d+)?$")
COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(ValueError):
    pass


# SIGNOFF'S FILES
def read_values(path):
    """Rows of signoff's spec/values.csv: [(row, corner, temperature or None, sample or None, value, unit)].
    A place that names no corner (a statistic over samples, the layout) comes as corner None and its words."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no values file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
        values = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, value, unit, _ = fields
            match = WHERE.match(where)
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: '{value}' is not a number") from None
            if not row or not where:
                raise TableError(f"{path}:{number}: cannot read '{','.join(fields)}'")
            if not match:
                # a statistic over samples or a figure of the layout, named in words
                values.append((row, None, None, where, number_value, unit))
                continue
            settings = dict(setting.split("=") for setting in match["settings"].split())
            for name in ("temp", "vdd"):
                if name in settings and not NUMBER.match(settings[name]):
                    raise TableError(f"{path}:{number}: {name} '{settings[name]}' is not a number")
            temperature = float(settings.pop("temp")) if "temp" in settings else None
            sample = int(match["sample"]) if match["sample"] is not None else None
            # a setting of --at other than the supply (a load) stays in the corner's name
            corner = " ".join([match["corner"], *(f"{name}={value}" for name, value in settings.items() if name != "vdd")])
            if "vdd" in settings:
                corner = f"{corner} at {settings['vdd']} V"
            values.append((row, corner, temperature, sample, number_value, unit))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_report(path):
    """Signoff's line for every row of the spec check, {row: text}, from report.json."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec check in the report ({error})") from None
    lines = {item["name"]: item["text"] for item in spec.get("items", []) if item.get("name") != "corners"}
    for note in spec.get("notes", []):
        match = re.match(r"^stretch row (\w+), (.*)$", note)
        if match:
            lines[match[1]] = match[2]
    return lines


# TABLES
def grid(values, rows, corners, temperatures, digits):
    """{corner: [cell, ...]}: each row of rows at each temperature, in the order given, joined by ' / '."""
    found = {}
    for row, corner, temperature, sample, value, _ in values:
        if sample is not None or corner is None:
            continue
        key = (row, corner, temperature)
        if key in found:
            raise TableError(f"{row} at {corner}, {temperature} C appears twice")
        found[key] = value
    table = {}
    for corner in corners:
        cells = []
        for row in rows:
            numbers = []
            for temperature in temperatures:
                if (row, corner, temperature) not in found:
                    raise TableError(f"no value of {row} at {corner}, {temperature:g} C")
                numbers.append(f"{found[(row, corner, temperature)]:.{digits[row]}f}")
            cells.append(" / ".join(numbers))
        table[corner] = cells
    return table


def per_corner(values, rows, digits):
    """{corner: value} of rows measured once at each corner and at no temperature."""
    table = {}
    for row in rows:
        for name, corner, temperature, sample, value, _ in values:
            if name == row and corner is not None and temperature is None and sample is None:
                table.setdefault(corner, {})
                if row in table[corner]:
                    raise TableError(f"{row} at {corner} appears twice")
                table[corner][row] = f"{value:.{digits[row]}f}"
    return table


def list_table(header, rows, title=None, widths=None):
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for entry in [header, *rows]:
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {cell}" for cell in entry[1:]]
    return "\n".join(lines) + "\n"


# FCOTA
LOOP_ROWS = ("dc_gain", "ugf", "phase_margin", "supply_current")
LOOP_DIGITS = {"dc_gain": 1, "ugf": 2, "phase_margin": 1, "supply_current": 1, "startup": 4}
LOOP_HEADER = ("Corner", "DC gain (dB), -55 / 27 / 125 degC", "UGF (MHz)", "PM (deg)", "IDD (uA)")
BIAS_DIGITS = {"bias_gm_spread": 2, "bias_gm_spread_cardtc": 2}


def corners_of(values, row):
    seen = []
    for name, corner, *_ in values:
        if name == row and corner is not None and corner not in seen:
            seen.append(corner)
    if not seen:
        raise TableError(f"no value of {row}")
    return seen


def loop_table(values, title):
    corners = corners_of(values, "dc_gain")
    table = grid(values, LOOP_ROWS, corners, (-55.0, 27.0, 125.0), LOOP_DIGITS)
    return list_table(LOOP_HEADER, [(corner, *table[corner]) for corner in corners], title)


def bias_table(values, title):
    """The bias spread at each corner, with the card-TC spread and the start ratios where the run holds them."""
    corners = corners_of(values, "bias_gm_spread")
    rows = {row for row, *_ in values}
    spreads = [row for row in ("bias_gm_spread", "bias_gm_spread_cardtc") if row in rows]
    spread = per_corner(values, spreads, BIAS_DIGITS)
    startup = grid(values, ("startup",), corners, (-55.0, 27.0, 125.0), LOOP_DIGITS) if "startup" in rows else None
    header = ["Corner", "gm spread (%)"]
    if "bias_gm_spread_cardtc" in spreads:
        header.append("gm spread, card TC (%)")
    if startup:
        header.append("start ratio, -55 / 27 / 125 degC")
    table = []
    for corner in corners:
        cells = spread.get(corner, {})
        missing = [row for row in spreads if row not in cells]
        if missing:
            raise TableError(f"no value of {', '.join(missing)} at {corner}")
        table.append((corner, *(cells[row] for row in spreads), *(startup[corner] if startup else ())))
    return list_table(header, table, title)


def single_table(values, title):
    """Figures that a run gives once: a statistic over samples, one temperature, the layout."""
    counts = {}
    for row, *_ in values:
        counts[row] = counts.get(row, 0) + 1
    rows = []
    for row, corner, temperature, sample, value, unit in values:
        if counts[row] == 1:
            where = corner if corner is not None else sample
            if temperature is not None:
                where = f"{corner}, {temperature:g} degC"
            rows.append((f"``{row}``", where, f"{value:.6g}", unit))
    return list_table(("Row", "Where", "Value", "Unit"), rows, title) if rows else ""


def samples_table(values, title):
    """Each row drawn over mismatch samples: the count, the least and the largest value with its sample, the mean
    and the standard deviation of the samples."""
    drawn = {}
    for row, corner, temperature, sample, value, unit in values:
        if isinstance(sample, int) and corner is not None:
            drawn.setdefault((row, corner, unit), []).append((value, sample))
    rows = []
    for (row, corner, unit), found in drawn.items():
        numbers = [value for value, _ in found]
        if len(numbers) < 2:
            raise TableError(f"{row} at {corner}: {len(numbers)} sample, too few for a deviation")
        largest = max(found)
        mean = sum(numbers) / len(numbers)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
        rows.append((f"``{row}``", corner, len(numbers), f"{min(numbers):.4g}", f"{largest[0]:.4g}",
                     str(largest[1]), f"{mean:.4g}", f"{sigma:.3g}", unit))
    header = ("Row", "Corner", "Samples", "Least", "Largest", "Sample of the largest", "Mean", "Sigma", "Unit")
    return list_table(header, rows, title) if rows else ""


def rows_table(runs, title):
    """Signoff's own line for every row, one column for each run."""
    names = list(runs)
    order = []
    for lines in runs.values():
        order += [row for row in lines if row not in order]
    rows = []
    for row in order:
        missing = [name for name in names if row not in runs[name]]
        if missing:
            raise TableError(f"row {row} is missing from the run {', '.join(missing)}")
        rows.append((f"``{row}``", *(runs[name][row] for name in names)))
    return list_table(("Row", *names), rows, title)


def read_faults(path):
    """Signoff's line for every fault, {fault: text}, from report.json."""
    try:
        faults = json.loads(Path(path).read_text())["checks"]["faults"]
        lines = {item["name"]: item["text"] for item in faults["items"]}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no faults check in the report ({error})") from None
    if not lines:
        raise TableError(f"{path}: the faults check lists no fault")
    return lines


PARTS = ("loop", "bias", "single", "rows", "samples")


def fcota(runs, out, faults=None, parts_wanted=PARTS, root=ROOT):
    """runs: [(label, command, folder)], each folder holding spec/values.csv, its stamp and, for signoff run,
    report.json. Every stamp must match the working tree root. Runs of one label (signoff sim of several benches)
    are read as one. faults: the label whose faults are listed. parts_wanted: the kinds of table, of PARTS."""
    unknown = sorted(set(parts_wanted) - set(PARTS))
    if unknown:
        raise TableError(f"no table called {', '.join(unknown)}; there are {', '.join(PARTS)}")
    stamps = {str(folder): check(folder, command, root) for _, command, folder in runs}
    chosen = "" if tuple(parts_wanted) == PARTS else f" --parts {','.join(parts_wanted)}"
    parts = [f".. generated by {PROGRAM} fcota "
             + " ".join(f"--run '{label}' '{command}' {folder}" for label, command, folder in runs)
             + (f" --faults '{faults}'" if faults else "") + chosen + f" --out {out}", ""]
    labels = {}
    for label, command, folder in runs:
        labels.setdefault(label, []).append((command, Path(folder), stamps[str(folder)]))
    reports = {}
    for label, entries in labels.items():
        values = []
        for command, folder, _ in entries:
            values += read_values(folder / "spec" / "values.csv")
            if (folder / "report.json").is_file():
                if label in reports:
                    raise TableError(f"two reports for the run {label}")
                reports[label] = read_report(folder / "report.json")
        rows = {row for row, *_ in values}
        commands = ", ".join(f"``{command}`` ({commit_label(stamp)})" for command, _, stamp in entries)
        parts += [f"{label[0].upper()}{label[1:]}: {commands}.", ""]
        if "dc_gain" in rows and "loop" in parts_wanted:
            parts.append(loop_table(values, f"Loop bench, {label}, worst over the trim codes"))
        if "bias_gm_spread" in rows and "bias" in parts_wanted:
            parts.append(bias_table(values, f"Bias rows, {label}"))
        single = single_table(values, f"Single figures, {label}") if "single" in parts_wanted else ""
        if single:
            parts.append(single)
        drawn = samples_table(values, f"Mismatch samples, {label}") if "samples" in parts_wanted else ""
        if drawn:
            parts.append(drawn)
    if reports and "rows" in parts_wanted:
        parts.append(rows_table(reports, "Rows as signoff printed them"))
    if faults:
        folders = [folder for _, folder, _ in labels.get(faults, []) if (folder / "report.json").is_file()]
        if not folders:
            raise TableError(f"no signoff report in the run {faults}")
        lines = read_faults(folders[0] / "report.json")
        parts.append(list_table(("Fault", "Caught by"), [(f"``{name}``", text) for name, text in lines.items()],
                                f"Faults as signoff printed them, {faults}"))
    text = "\n".join(parts)
    Path(out).write_text(text)
    return text


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="rst tables of figures from signoff's stamped runs")
    commands = parser.add_subparsers(dest="command", required=True)
    block = commands.add_parser("fcota", help="loop and bias tables of fcota, one set for each run")
    block.add_argument("--run", nargs=3, action="append", required=True, metavar=("LABEL", "COMMAND", "FOLDER"),
                       help="a label, the command that made the run, and signoff's folder of it, stamped by "
                            "python3 -m empsize.stamp")
    block.add_argument("--faults", metavar="LABEL", help="list the faults of this run")
    block.add_argument("--parts", default=",".join(PARTS), help=f"the kinds of table, of {','.join(PARTS)}")
    block.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        fcota(arguments.run, arguments.out, arguments.faults, arguments.parts.split(","), root)
    except StampError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
