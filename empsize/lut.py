import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kits import KitError
from .spice import FATAL, prepare

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "css", "cdd", "vth", "vdsat")
CAPACITANCES = ("cgg", "cgs", "cgd", "css", "cdd")
AXES = ("temp", "length", "vsb", "vds", "vgs")
RAW = "table.raw"
DONE = re.compile(r"^lut length (\S+) done\s*$", re.M)


class LutError(ValueError):
    pass


# GRID
@dataclass(frozen=True)
class Grid:
    temperatures: tuple
    lengths: tuple
    vsb: tuple
    vds: tuple
    vgs: tuple

    def count(self):
        return len(self.temperatures) * len(self.lengths) * len(self.vsb) * len(self.vds)

    def record(self):
        return {name: list(getattr(self, name)) for name in ("temperatures", "lengths", "vsb", "vds", "vgs")}


def axis(values, name):
    """Sorted grid values from a list or a {start, stop, step} range; an empty axis is an error."""
    if isinstance(values, dict):
        try:
            start, stop, step = float(values["start"]), float(values["stop"]), float(values["step"])
        except (KeyError, TypeError, ValueError):
            raise LutError(f"the {name} range needs start, stop and step") from None
        if step <= 0 or stop < start:
            raise LutError(f"the {name} range {start:g} to {stop:g} by {step:g} is empty")
        values = [start + index * step for index in range(int(round((stop - start) / step)) + 1)]
    try:
        values = sorted({round(float(value), 6) for value in values})
    except (TypeError, ValueError):
        raise LutError(f"the {name} grid {values!r} is not a list of numbers") from None
    if not values:
        raise LutError(f"the {name} grid is empty")
    if not all(math.isfinite(value) for value in values):
        raise LutError(f"the {name} grid holds a value that is not finite")
    return tuple(values)


def parse_list(text, name):
    """A comma-separated list of numbers from the command line."""
    words = [word.strip() for word in str(text).split(",")]
    if not any(words):
        raise LutError(f"the {name} list is empty")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise LutError(f"cannot read the {name} list '{text}'") from None


def device_kind(kit, device):
    table = kit.data.get("lut", {})
    if not table:
        raise KitError(f"kit {kit.name} has no transistor table settings")
    if device not in table["devices"]:
        raise KitError(f"kit {kit.name} has no table device '{device}'; it has {', '.join(table['devices'])}")
    return table["devices"][device]


def grid(kit, device, temperatures=None, lengths=None, short=False):
    settings = kit.data["lut"]
    base = settings["short" if short else "grid"]
    kind = device_kind(kit, device)
    chosen = Grid(axis(settings["temperatures"] if temperatures is None else temperatures, "temperature"),
                  axis(base["lengths"] if lengths is None else lengths, "length"),
                  axis(base["vsb"], "VSB"), axis(base["vds"], "VDS"), axis(base["vgs"], "VGS"))
    minimum = kit.device(kind)["min_l"]
    if chosen.lengths[0] < minimum - 1e-9:
        raise LutError(f"length {chosen.lengths[0]:g} um is under the minimum {minimum:g} um of {kit.name}")
    if not all(-273.15 < value <= 400 for value in chosen.temperatures):
        raise LutError(f"temperatures {list(chosen.temperatures)} are not in degC")
    return chosen


# MODELS
def section_text(path, name):
    match = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M | re.I)
    if not match:
        raise LutError(f"{path} has no section {name}")
    return match[1]


def model_files(path, section):
    """The library file and every file that its section includes, followed to the end."""
    found, pending = [path], [(path, section_text(path, section))]
    while pending:
        origin, text = pending.pop()
        for match in re.finditer(r"^[ \t]*\.(?:include|inc|lib)[ \t]+['\"]?([^'\"\s]+)['\"]?(?:[ \t]+(\S+))?", text,
                                 re.M | re.I):
            child = (origin.parent / match[1]).resolve()
            if child in found:
                continue
            if not child.is_file():
                raise LutError(f"{origin} includes {child}, which is missing")
            found.append(child)
            pending.append((child, section_text(child, match[2]) if match[2] else child.read_text()))
    return found


def model_hash(files):
    digest = hashlib.sha256()
    for path in sorted(files):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise LutError("ngspice is not on PATH")
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", text)
    if not match:
        raise LutError(f"cannot read the ngspice version from '{text.strip()}'")
    return match[1]


# DECKS
@dataclass
class Job:
    kit: object
    device: str
    corner: str
    grid: Grid
    folder: Path

    @property
    def kind(self):
        return self.kit.device(device_kind(self.kit, self.device))["kind"]

    @property
    def sign(self):
        return 1 if self.kind == "nmos" else -1

    def library(self):
        path = self.kit.path(self.kit.data["lut"]["library"])
        if not path.is_file():
            raise LutError(f"model library {path} is missing")
        return path

    def section(self):
        return self.kit.data["lut"]["section"].format(corner=self.corner)

    def probes(self):
        settings = self.kit.data["lut"]
        model = self.kit.model(device_kind(self.kit, self.device))
        names = sorted({term.lstrip("-") for terms in settings["vectors"].values() for term in terms})
        return {name: settings["probe"].format(model=model, name=name) for name in names}

    def deck(self):
        settings = self.kit.data["lut"]
        model = self.kit.model(device_kind(self.kit, self.device))
        sign, grid = self.sign, self.grid
        instance = settings["instance"].format(model=model, width=settings["width"])
        vectors = " ".join(["v(g)", "v(d)", "v(b)", *self.probes().values()])
        words = lambda values, scale=1: " ".join(f"{scale * value:g}" for value in values)
        vgs = grid.vgs
        step = (vgs[-1] - vgs[0]) / (len(vgs) - 1) if len(vgs) > 1 else 1.0
        return "\n".join([
            f"empsize transistor table: {self.device} of {self.kit.name} at {self.corner}",
            f".lib {self.library()} {self.section()}",
            f".param length={grid.lengths[0]:g}",
            "Vd d 0 0", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0",
            instance,
            ".control",
            "set num_threads=1",
            "set filetype=binary",
            "set appendwrite",
            f"foreach length {words(grid.lengths)}",
            "  alterparam length=$length",
            "  reset",
            f"  save {vectors}",
            f"  foreach temperature {words(grid.temperatures)}",
            "    option temp=$temperature",
            f"    foreach vsb {words(grid.vsb, -sign)}",
            "      alter vb dc=$vsb",
            f"      foreach vds {words(grid.vds, sign)}",
            "        alter vd dc=$vds",
            f"        dc vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * step:g}",
            f"        write {RAW} {vectors}",
            "        destroy all",
            "      end",
            "    end",
            "  end",
            "  echo lut length $length done",
            "end",
            ".endc",
            ".end",
            ""])


def run_job(job, progress=None):
    """One ngspice process: one model load, then every sweep of the job's grid."""
    folder = job.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "lut.sp").write_text(job.deck())
    environment = prepare(folder, job.kit)
    lines = []
    with subprocess.Popen(["ngspice", "-b", "lut.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        done = 0
        for line in process.stdout:
            lines.append(line)
            if progress and DONE.match(line):
                done += 1
                progress(f"{job.device} {job.corner}: length {done} of {len(job.grid.lengths)}")
    log = "".join(lines)
    (folder / "run.log").write_text(log)
    fatal = [match[0].strip() for match in FATAL.finditer(log) if "warning" not in match[0].lower()]
    if process.returncode or fatal:
        reason = fatal[0] if fatal else (log.strip().splitlines() or ["no output"])[-1]
        raise LutError(f"{folder / 'lut.sp'}: ngspice failed ({process.returncode}): {reason}")
    return read_raw(job)


def read_raw(job):
    """The job's sweeps as arrays indexed [temp, length, vsb, vds, vgs], with the table's signs."""
    from spicelib import RawRead

    path = job.folder / RAW
    if not path.is_file():
        raise LutError(f"{path}: ngspice wrote no raw file")
    grid, sign = job.grid, job.sign
    probes = job.probes()
    names = ["v(g)", "v(d)", "v(b)", *probes.values()]
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:  # spicelib raises several kinds for a damaged file
        raise LutError(f"{path}: unreadable ({error})") from None
    expected = grid.count()
    if len(raw.plots) != expected:
        raise LutError(f"{path}: {len(raw.plots)} sweeps, expected {expected}")
    shape = (len(grid.lengths), len(grid.temperatures), len(grid.vsb), len(grid.vds), len(grid.vgs))
    waves = {name: np.empty(shape) for name in names}
    plots = iter(raw.plots)
    for index in np.ndindex(*shape[:-1]):
        plot = next(plots)
        # ngspice writes a device vector as i(@...) or v(@...) by the kind of quantity
        traces = {re.sub(r"^[iv]\((@.*)\)$", r"\1", trace): trace for trace in plot.get_trace_names()}
        for name in names:
            if name not in traces:
                raise LutError(f"{path}: sweep {index} has no vector {name}")
            wave = np.real(plot.get_trace(traces[name]).get_wave())
            if wave.shape != (len(grid.vgs),):
                raise LutError(f"{path}: sweep {index} of {name} has {wave.size} points, expected {len(grid.vgs)}")
            waves[name][index] = wave
    _, _, vsb_index, vds_index, _ = np.indices(shape)
    checks = {"v(g)": sign * np.broadcast_to(np.array(grid.vgs), shape),
              "v(d)": sign * np.array(grid.vds)[vds_index], "v(b)": -sign * np.array(grid.vsb)[vsb_index]}
    for name, value in checks.items():
        if not np.allclose(waves[name], value, atol=1e-6):
            raise LutError(f"{path}: {name} does not follow the grid, so the sweeps are out of order")
    data = {}
    for quantity in QUANTITIES:
        total = np.zeros(shape)
        for term in job.kit.data["lut"]["vectors"][quantity]:
            total += (-1 if term.startswith("-") else 1) * waves[probes[term.lstrip("-")]]
        if quantity == "cgg" and (total <= 0).any():
            raise LutError(f"{path}: cgg is not positive everywhere; check the signs in the kit's [lut.vectors]")
        if quantity in CAPACITANCES:
            # a short device in saturation can have a negative intrinsic cgd, so only the bulk of the table must agree
            if np.median(total) <= 0:
                raise LutError(f"{path}: {quantity} is mostly negative; check the signs in the kit's [lut.vectors]")
        else:
            total = np.abs(total)
        if not np.isfinite(total).all():
            raise LutError(f"{path}: {quantity} holds values that are not finite")
        data[quantity] = total.transpose(1, 0, 2, 3, 4)
    return data


# TABLES
def plan(kit, device, corners=None, temperatures=None, lengths=None, short=False, out="build/lut"):
    """Every job of one table build, checked before anything is written."""
    settings = kit.data.get("lut")
    kind = device_kind(kit, device)
    chosen = grid(kit, device, temperatures, lengths, short)
    corners = settings["corners"] if corners is None else corners
    if not corners:
        raise LutError("no corner to build")
    unknown = [name for name in corners if name not in settings["corners"]]
    if unknown:
        raise KitError(f"kit {kit.name} has no table corner {', '.join(unknown)}; it has {', '.join(settings['corners'])}")
    folder = Path(out) / kit.name / device
    jobs = [Job(kit, device, corner, chosen, folder / "run" / corner) for corner in corners]
    library = jobs[0].library()
    for job in jobs:
        section_text(library, job.section())
    kit.model(kind)
    return jobs


def split(job):
    """The same job as one ngspice process for each length, for the benchmark."""
    grid = job.grid
    return [Job(job.kit, job.device, job.corner, Grid(grid.temperatures, (length,), grid.vsb, grid.vds, grid.vgs),
                job.folder.parent / f"{job.corner}_l{index}") for index, length in enumerate(grid.lengths)]


def merge(parts):
    return {quantity: np.concatenate([part[quantity] for part in parts], axis=1) for quantity in QUANTITIES}


def split_points(job):
    """The same job as one ngspice process for each bias point, as a table is built without this tool, for the
    benchmark."""
    grid = job.grid
    axes = (grid.temperatures, grid.lengths, grid.vsb, grid.vds, grid.vgs)
    return [Job(job.kit, job.device, job.corner, Grid(*((axes[axis][place],) for axis, place in enumerate(index))),
                job.folder.parent / f"{job.corner}_p{number}")
            for number, index in enumerate(np.ndindex(*(len(values) for values in axes)))]


def merge_points(job, parts):
    grid = job.grid
    shape = (len(grid.temperatures), len(grid.lengths), len(grid.vsb), len(grid.vds), len(grid.vgs))
    data = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for index, part in zip(np.ndindex(*shape), parts):
        for quantity in QUANTITIES:
            data[quantity][index] = part[quantity].reshape(())
    return data


def metadata(job, command, version):
    library = job.library()
    files = model_files(library, job.section())
    settings = job.kit.data["lut"]
    return {"kit": job.kit.name, "device": job.device, "model": job.kit.model(device_kind(job.kit, job.device)),
            "kind": job.kind, "corner": job.corner, "section": job.section(), "library": str(library),
            "model_files": len(files), "model_sha256": model_hash(files), "ngspice": version,
            "width_um": settings["width"], "temperatures": list(job.grid.temperatures), "grid": job.grid.record(),
            "vectors": settings["vectors"], "command": command}


def save(path, data, grid, meta):
    arrays = {"temp": np.array(grid.temperatures), "length": np.array(grid.lengths), "vsb": np.array(grid.vsb),
              "vds": np.array(grid.vds), "vgs": np.array(grid.vgs),
              **{quantity: data[quantity].astype(np.float32) for quantity in QUANTITIES}}
    with open(path, "wb") as stream:
        np.savez_compressed(stream, meta=np.array(json.dumps(meta)), **arrays)


def build(jobs, command, workers=None, per_length=False, progress=None, per_point=False):
    """Runs every job in parallel, then writes one table per corner; a failure leaves no table behind."""
    version = ngspice_version()
    lock = threading.Lock()

    def report(text):
        if progress:
            with lock:
                progress(text)

    groups = [split_points(job) if per_point else split(job) if per_length else [job] for job in jobs]
    units = [part for group in groups for part in group]
    workers = workers or os.cpu_count() or 1
    alone = per_length or per_point
    with ThreadPoolExecutor(max(1, min(workers, len(units)))) as pool:
        results = iter(pool.map(lambda part: run_job(part, None if alone else report), units))
        data = [merge_points(job, [next(results) for _ in group]) if per_point else merge([next(results) for _ in group])
                for job, group in zip(jobs, groups)]
    written, partial = [], []
    try:
        for job, values in zip(jobs, data):
            target = job.folder.parent.parent / f"{job.corner}.npz"
            temporary = target.with_name(f".{target.name}.partial")
            partial.append(temporary)
            save(temporary, values, job.grid, metadata(job, command, version))
        for job, temporary in zip(jobs, partial):
            target = temporary.with_name(temporary.name[1:].removesuffix(".partial"))
            os.replace(temporary, target)
            written.append(target)
    finally:
        for temporary in partial:
            temporary.unlink(missing_ok=True)
    for job in jobs:
        (job.folder / RAW).unlink(missing_ok=True)
    return written


def main(arguments, command, progress=None):
    from .kits import Kit
    kit = Kit(arguments.kit)
    temperatures = parse_list(arguments.temps, "temperature") if arguments.temps is not None else None
    lengths = parse_list(arguments.lengths, "length") if arguments.lengths is not None else None
    corners = [word.strip() for word in arguments.corners.split(",")] if arguments.corners else None
    jobs = plan(kit, arguments.dev, corners, temperatures, lengths, arguments.short, arguments.out)
    progress = progress or (lambda text: print(text, file=sys.stderr, flush=True))
    progress(f"{kit.name} {arguments.dev}: {len(jobs)} corners, {jobs[0].grid.count()} sweeps each")
    return build(jobs, command, arguments.jobs, progress=progress)
