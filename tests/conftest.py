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
