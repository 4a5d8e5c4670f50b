import subprocess
import tomllib

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def named_patches():
    named = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            if "patch" in fault:
                named.add(fault["patch"])
    return sorted(named)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_every_fault_patch_applies_to_the_tree(patch):
    """signoff applies each patch to a copy; one that no longer applies voids the fault."""
    done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_every_fault_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_every_patch_is_named_by_a_fault():
    assert sorted(path.relative_to(ROOT).as_posix() for path in PATCHES) == named_patches()
