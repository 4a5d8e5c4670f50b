import os
import shutil
import subprocess
from pathlib import Path

from empsize import stamp

from conftest import ROOT

# stand-ins for what make builds, named as the configurations name them
BUILT = ("build/cgmbias/cgmbias.spice", "build/cgmbias/cgmbias.gds", "build/cgmbias/cgmbias.lef",
         "build/cgmbias/cgmbias_nodeset.spice", "build/fcota/fcota.spice", "build/fcota/fcota.gds",
         "build/fcota/fcota.lef", "build/fcota/fcota_nodeset.spice", "build/ihp-sg13g2/cgmbias/cgmbias.spice",
         "build/ihp-sg13g2/cgmbias/cgmbias_nodeset.spice", "build/ihp-sg13g2/fcota/fcota.spice",
         "build/ihp-sg13g2/fcota/fcota_nodeset.spice")


def git(root, *words):
    subprocess.run(["git", "-C", str(root), "-c", "user.name=empsize tests", "-c", "user.email=tests@localhost",
                    "-c", "commit.gpgsign=false", *words], check=True, capture_output=True)


def working_tree(path):
    """A committed copy of the configurations, benches and designs of the project, with small files for the
    built views, so that no test depends on a build or on the stamps of the real tree."""
    path = Path(path)
    for name in ("signoff", "benches", "designs"):
        shutil.copytree(ROOT / name, path / name)
    shutil.copytree(ROOT / "empsize", path / "empsize", ignore=shutil.ignore_patterns("__pycache__"))
    for name in BUILT:
        (path / name).parent.mkdir(parents=True, exist_ok=True)
        (path / name).write_text(f"* {name}\n")
    (path / ".gitignore").write_text("build/\n")
    git(path, "init", "-q")
    git(path, "add", "-A")
    git(path, "commit", "-q", "-m", "tree of the stamp tests")
    return path


def stamped(folder, root, config="signoff/fcota.toml", variables=None):
    """Stamps a case folder as a run that has just finished on root."""
    os.utime(Path(folder) / "spec" / "values.csv")
    return stamp.write(folder, config, variables, root)
