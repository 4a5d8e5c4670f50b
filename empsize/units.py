import math
import re
from dataclasses import field, fields

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3, "meg": 1e6, "g": 1e9}


def um(default=None):
    """A length field in micrometres."""
    return field(default=default, metadata={"unit": "um"})


def unit(name, default=None):
    return field(default=default, metadata={"unit": name})


def parse(text):
    """A SPICE-style number such as 2u, 0.5, 1.2meg, 3.3e-6."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[gkmunpf]?)[a-zA-Z]*\s*", str(text).lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2]]


def on_grid(value, grid):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def unit_of(instance, name):
    for item in fields(instance):
        if item.name == name:
            return item.metadata.get("unit")
    raise KeyError(name)
