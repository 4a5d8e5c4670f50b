import os
import re
import shutil
import subprocess
from pathlib import Path

from .kits import KitError

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
FATAL = re.compile(r"^.*(error|could not find|unknown subckt|singular matrix|timestep too small|no such vector).*$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def _section(path, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    return match[1]


def model_header(kit, corner, mismatch=False):
    """Model lines for one corner; passive corners are swapped into the device section as signoff does."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    style = kit.data["models"]["style"]
    library = kit.path(kit.data["models"]["library"])
    if not library.exists():
        raise KitError(f"model library {library} is missing")
    if style == "sky130-combined":
        section = corner.section + (kit.data["models"]["mismatch_section_suffix"] if mismatch else "")
        text = _section(library, section)
        if corner.res != "typ":
            text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.res}")
            text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.res}")
        folder = library.parent
        text = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {folder / match[1]}", text, flags=re.M)
        return text.strip() + "\n"
    suffix = kit.data["models"]["mismatch_section_suffix"] if mismatch else ""
    lines = [f".lib {library}/cornerMOSlv.lib mos_{corner.section}{suffix}",
             f".lib {library}/cornerRES.lib res_{corner.res}{suffix if corner.res == 'typ' else ''}",
             f".lib {library}/cornerCAP.lib cap_{corner.res}"]
    return "\n".join(lines) + "\n"


def prepare(folder, kit):
    """The kit's .spiceinit beside a deck, and the environment to run ngspice in."""
    environment = dict(os.environ)
    init = kit.data["models"]["spiceinit"] if kit else ""
    if init:
        shutil.copy(kit.path(init), Path(folder) / ".spiceinit")
        environment["PDK"] = kit.name
    else:
        # the settings signoff runs sky130 with, so that both agree on every run
        (Path(folder) / ".spiceinit").write_text("set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    return environment


BUILT_NODESET = re.compile(r"\$ROOT/build/[\w/-]+/\w+_nodeset\.spice")


PROJECT_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(benches/\S+)\s*$", re.I)


def inline(lines, parents=()):
    """The deck with the project's shared bench parts read in, as signoff reads them."""
    out = []
    for line in lines:
        match = PROJECT_INCLUDE.match(line.strip())
        if not match:
            out.append(line)
            continue
        path = ROOT / match[1]
        if not path.is_file():
            raise SimulationError(f"{line.strip()}: there is no file {path}")
        if path in parents:
            raise SimulationError(f"{path} includes itself")
        out += inline(path.read_text().splitlines(), (*parents, path))
    return out


INSTANCE = re.compile(r"^\s*(x\S*)\s", re.I)


def cell_first(deck):
    """The bench deck's first subcircuit instance must be the cell, Xdut. ngspice hands out the mismatch draws of a
    seed in instance order, so a device of the bench ahead of the cell gives the cell another draw."""
    path = Path(deck)
    if not path.is_file():
        raise SimulationError(f"{deck}: no such bench deck")
    lines = inline(path.read_text().splitlines())[1:]
    found = [match[1] for match in map(INSTANCE.match, lines) if match]
    if not found:
        raise SimulationError(f"{deck}: no subcircuit instance")
    if found[0].lower() != "xdut":
        raise SimulationError(f"{deck}: {found[0]} comes ahead of Xdut, so it takes the first mismatch draws of a seed")
    return found


def assemble(deck, header, netlist, vdd=None, temperature=None, nodeset=None):
    """A bench deck of the project with its models and cells in place, as signoff assembles it: $ROOT is the
    project root, and the supply given last overrides the deck's own. A nodeset file given here stands in for the
    one that the build writes, for a design that was not built."""
    lines = inline(Path(deck).read_text().splitlines())
    if nodeset is not None:
        if not any(BUILT_NODESET.search(line) for line in lines):
            raise SimulationError(f"{deck} includes no nodeset of the build to stand {nodeset} in for")
        lines = [BUILT_NODESET.sub(str(nodeset), line) for line in lines]
    title, body = lines[0], [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([title, header.strip(), netlist.strip(),
                      *([f".temp {temperature}"] if temperature is not None else []), *body,
                      *([f".param vdd={vdd}"] if vdd is not None else []), ".end", ""])


def run(deck, folder, kit, name="deck.sp", expect=()):
    """Runs one ngspice batch job in its own folder and returns the printed figures.

    ngspice prints nothing and reports no error for a vector it does not know, so every figure that the caller
    needs is named in expect, and a missing one fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    if "num_threads=1" not in deck:
        raise SimulationError("every deck sets num_threads=1 in its control section")
    (folder / name).write_text(deck)
    environment = prepare(folder, kit)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    fatal = [match[0].strip() for match in FATAL.finditer(log) if "warning" not in match[0].lower()]
    if done.returncode or fatal:
        reason = fatal[0] if fatal else (log.strip().splitlines() or ["no output"])[-1]
        raise SimulationError(f"{folder / name}: ngspice failed ({done.returncode}): {reason}")
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError(f"{folder / name}: ngspice printed no {', '.join(missing)}")
    return figures
