import numpy as np


class TrimError(ValueError):
    pass


def gm_spread(gm):
    """Peak-to-peak over the mid value, in %; a 2-D array gives one spread for each row."""
    gm = np.asarray(gm, dtype=float)
    if not gm.size or not np.all(np.isfinite(gm)):
        raise TrimError("gm holds no values, or a value that is not finite")
    if gm.min() <= 0:
        raise TrimError(f"gm of {gm.min():.3g} S is not positive: the gate steps are swapped or the core is off")
    high, low = gm.max(axis=-1), gm.min(axis=-1)
    spread = (high - low) / ((high + low) / 2) * 100
    return float(spread) if gm.ndim == 1 else spread


def choose_code(spreads):
    """The code with the least spread; a tie goes to the lower code."""
    if not spreads:
        raise TrimError("no spreads to choose from")
    return min(sorted(spreads), key=lambda code: spreads[code])
