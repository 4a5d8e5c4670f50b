import math
from dataclasses import field


def um(default=None):
    """A length field in micrometres."""
    return field(default=default, metadata={"unit": "um"})


def unit(name, default=None):
    return field(default=default, metadata={"unit": name})


def on_grid(value, grid):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def snap(value, grid):
    return round(round(value / grid) * grid, 6)
