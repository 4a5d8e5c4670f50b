import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
MISSES = tomllib.loads((ROOT / "tests/known_misses.toml").read_text()).get("miss", [])


def pytest_collection_modifyitems(config, items):
    listed = {entry["test"]: entry["reason"] for entry in MISSES}
    for item in items:
        if item.nodeid in listed:
            item.add_marker(pytest.mark.xfail(reason=f"known miss: {listed[item.nodeid]}", strict=False))


def levels_once():
    """fcota's bias_levels as a function that runs ngspice on its first call and hands back that answer after."""
    from empsize.blocks import fcota
    found = {}
    original = fcota.bias_levels

    def once(*arguments, **options):
        if "levels" not in found:
            found["levels"] = original(*arguments, **options)
        return found["levels"]
    return once
