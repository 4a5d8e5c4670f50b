import argparse
import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

PROGRAM = "python3 -m empsize.stamp"
ROOT = Path(__file__).resolve().parent.parent
NAME = "empsize_stamp.json"
FORMAT = 1
CELL_FILES = ("schematic", "layout", "lef")
DESIGNS = "designs/**/*.toml"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?\$ROOT/([^\s\"]+)", re.IGNORECASE)
MODULE = re.compile(r"-m\s+empsize\.(\w+)")
DIGEST = re.compile(r"^[0-9a-f]{64}$")
COMMIT = re.compile(r"^[0-9a-f]{40}$")


class StampError(ValueError):
    pass


# INPUTS OF A RUN
def read_toml(root, name):
    path = root / name
    if not path.is_file():
        raise StampError(f"{name} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StampError(f"{name}: not a TOML file ({error})") from None


def expand(text, values, where):
    for name, value in values.items():
        text = text.replace(f"${name}", value)
    if "$" in text:
        raise StampError(f"{where}: cannot resolve '{text}' to a file of the project")
    return text


def deck_files(root, deck, seen):
    """The deck and every file of the project that it includes through $ROOT, depth first."""
    if deck in seen:
        return []
    seen.add(deck)
    path = root / deck
    if not path.is_file():
        raise StampError(f"{deck} is missing")
    found = [deck]
    for line in path.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if match:
            found += deck_files(root, match[1], seen)
    return found


def inputs(config, root=ROOT, variables=None):
    """Every file, relative to root, that decides the figures of a run of config with these -D settings: the
    configuration and its limits, the views that its cells name, the decks of its benches with what they include,
    the project's modules that a bench runs as its post script or command, and the design files."""
    root = Path(root)
    data = read_toml(root, config)
    defaults = data.get("vars", {})
    variables = dict(variables or {})
    unknown = sorted(set(variables) - set(defaults))
    if unknown:
        raise StampError(f"{config}: [vars] has no entry {', '.join(unknown)}")
    values = {**defaults, **variables}

    found = [config]
    part, name = data, config
    while "include" in part:
        if not isinstance(part["include"], str) or part["include"] in found:
            raise StampError(f"{name}: include is not a path to a further file")
        name = part["include"]
        found.append(name)
        part = read_toml(root, name)
    for cell in data.get("cell", []):
        found += [expand(cell[key], values, config) for key in CELL_FILES if cell.get(key)]
    seen = set()
    for bench in data.get("bench", []):
        if bench.get("deck"):
            found += deck_files(root, expand(bench["deck"], values, config), seen)
        for key in ("post", "command"):
            found += [f"empsize/{name}.py" for name in MODULE.findall(bench.get(key, ""))]
    found += sorted(path.relative_to(root).as_posix() for path in root.glob(DESIGNS))
    return list(dict.fromkeys(found))


def digest(path):
    hasher = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            hasher.update(block)
    return hasher.hexdigest()


def git(root, *words):
    try:
        done = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
    except OSError as error:
        raise StampError(f"cannot run git ({error.strerror or error})") from None
    if done.returncode:
        raise StampError(f"{root}: git {' '.join(words[:2])} failed ({done.stderr.strip()})")
    return done.stdout


def relative(config, root):
    path = Path(config)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        raise StampError(f"{config} lies outside {root}") from None


# WRITING
def write(folder, config, variables=None, root=ROOT):
    """Stamps a finished run with the commit of root and the hash of each input, and returns the stamp."""
    folder, root = Path(folder), Path(root)
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise StampError(f"{folder}: not a finished run (no spec/values.csv)")
    config = relative(config, root)
    paths = inputs(config, root, variables)
    for path in paths:
        if not (root / path).is_file():
            raise StampError(f"{path} is missing")

    # The stamp is written after the run, so an input rebuilt or edited in between would be
    # recorded as if the run had used it. Refuse those and have the run made again.
    finished = values.stat().st_mtime
    for path in paths:
        if (root / path).stat().st_mtime > finished:
            raise StampError(f"{path} changed after the run in {folder} finished; run it again before stamping")

    commit = git(root, "rev-parse", "HEAD").strip()
    changed = [line[3:] for line in git(root, "status", "--porcelain", "--", *paths).splitlines() if line.strip()]
    stamp = {"format": FORMAT, "config": config, "vars": dict(variables or {}), "commit": commit,
             "clean": not changed, "changed": changed, "inputs": {path: digest(root / path) for path in paths}}
    partial = folder / f".{NAME}.part"
    partial.write_text(json.dumps(stamp, indent=1) + "\n")
    os.replace(partial, folder / NAME)
    return stamp


# CHECKING
def read(folder):
    path = Path(folder) / NAME
    if not path.is_file():
        raise StampError(f"{folder}: no stamp ({NAME}), which {PROGRAM} writes right after the run")
    try:
        stamp = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StampError(f"{folder}: garbled stamp ({error})") from None
    problems = []
    if not isinstance(stamp, dict):
        raise StampError(f"{folder}: garbled stamp (not an object)")
    if stamp.get("format") != FORMAT:
        problems.append(f"format {stamp.get('format')!r}, not {FORMAT}")
    if not isinstance(stamp.get("config"), str) or not stamp.get("config"):
        problems.append("no config")
    variables = stamp.get("vars")
    if not isinstance(variables, dict) or not all(isinstance(value, str) for value in variables.values()):
        problems.append("vars is not a table of words")
    if not isinstance(stamp.get("commit"), str) or not COMMIT.match(stamp["commit"]):
        problems.append("no commit of 40 hex digits")
    if not isinstance(stamp.get("clean"), bool):
        problems.append("clean is not true or false")
    if not isinstance(stamp.get("changed"), list) or not all(isinstance(item, str) for item in stamp["changed"]):
        problems.append("changed is not a list of paths")
    hashes = stamp.get("inputs")
    if not isinstance(hashes, dict) or not hashes:
        problems.append("no inputs")
    else:
        wrong = [path for path, value in hashes.items() if not isinstance(value, str) or not DIGEST.match(value)]
        if wrong:
            problems.append(f"the hash of {wrong[0]} is not a SHA-256")
    if problems:
        raise StampError(f"{folder}: garbled stamp ({problems[0]})")
    return stamp


def settings(command):
    """The -D settings and the .toml words of a signoff command line."""
    try:
        words = shlex.split(command)
    except ValueError as error:
        raise StampError(f"cannot split the command '{command}' ({error})") from None
    found = {}
    for index, word in enumerate(words):
        if word == "-D" and index + 1 < len(words):
            setting = words[index + 1]
        elif word.startswith("-D") and len(word) > 2:
            setting = word[2:]
        else:
            continue
        name, equals, value = setting.partition("=")
        if not equals or not name:
            raise StampError(f"cannot read the setting '-D {setting}' of '{command}'")
        found[name] = value
    return found, [Path(word).as_posix() for word in words if word.endswith(".toml")]


def check(folder, command=None, root=ROOT):
    """The stamp of a run folder when every input it records is unchanged in root and the inputs that root names
    now are the same list; command, the line that made the run, must agree with the stamp's configuration and
    -D settings."""
    folder, root = Path(folder), Path(root)
    stamp = read(folder)
    if command is not None:
        given, configs = settings(command)
        if given != stamp["vars"]:
            raise StampError(f"{folder}: the command sets {given or 'no -D'}, the stamp {stamp['vars'] or 'no -D'}")
        if configs and stamp["config"] not in configs:
            raise StampError(f"{folder}: the command runs {configs[0]}, the stamp is of {stamp['config']}")

    for path, recorded in stamp["inputs"].items():
        if not (root / path).is_file():
            raise StampError(f"{folder}: {path} is missing")
        if digest(root / path) != recorded:
            raise StampError(f"{folder}: {path} differs from the stamp")
    try:
        now = inputs(stamp["config"], root, stamp["vars"])
    except StampError as error:
        raise StampError(f"{folder}: {error}") from None
    extra = [path for path in now if path not in stamp["inputs"]]
    if extra:
        raise StampError(f"{folder}: {extra[0]} is an input not in the stamp")
    return stamp


def label(stamp):
    """The commit of a stamp as the documents name it."""
    if stamp is None:
        return ""
    short = f"commit {stamp['commit'][:7]}"
    return short if stamp["clean"] else f"{short} with uncommitted inputs"


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="stamp a finished signoff run with the commit and "
                                                               "the hash of each input")
    parser.add_argument("folder", help="the run's folder (signoff's --out)")
    parser.add_argument("--config", required=True, help="the configuration of the run, signoff/NAME.toml")
    parser.add_argument("-D", dest="settings", action="append", default=[], metavar="NAME=VALUE",
                        help="each -D setting of the run, as given to signoff")
    arguments = parser.parse_args(argv)
    try:
        variables, _ = settings(" ".join(f"-D {shlex.quote(setting)}" for setting in arguments.settings))
        stamp = write(arguments.folder, arguments.config, variables, root)
    except (StampError, OSError) as error:
        print(f"stamp: {error}", file=sys.stderr)
        return 2
    print(f"stamp: {Path(arguments.folder) / NAME}, {label(stamp)}, {len(stamp['inputs'])} inputs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
