import numpy as np


def rising(time, values, level, after):
    """Time at which values first rise through level in a step that starts after the given time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    steps = np.flatnonzero((time[:-1] > after) & ~above[:-1] & above[1:])
    if steps.size == 0:
        raise ValueError(f"no rise through {level:.3f} V after {after:.4g} s")
    index = steps[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def signed_split(time, cell, rbl, rblb, at, level):
    """Read bitline split at a time, positive when the pair moves the way the stored bit says.

    A stored one turns on the read stack of RBL, so it reads with RBL below RBLB.
    """
    stored, low, high = (float(np.interp(at, time, values)) for values in (cell, rbl, rblb))
    return high - low if stored > level else low - high
