import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def tracked(root):
    listed = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True).stdout
    return [line for line in listed.splitlines() if line]


def copy_project(target):
    for name in tracked(ROOT):
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, destination)


def netlist(root, out):
    subprocess.run([sys.executable, "-m", "empsize", "emit", "cgmbias", "--kit", "sky130A", "--out", str(out), "--no-gds"],
                   cwd=root, check=True, capture_output=True)
    return (out / "cgmbias.spice").read_text().split("\n", 1)[1]


def test_patched_copy_builds_its_own_netlist(tmp_path):
    copy = tmp_path / "copy"
    copy_project(copy)
    before = netlist(copy, tmp_path / "before")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/startup_disabled.patch")], cwd=copy, check=True,
                   capture_output=True)
    after = netlist(copy, tmp_path / "after")
    assert before != after
    assert netlist(ROOT, tmp_path / "original") == before
