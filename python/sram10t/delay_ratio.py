import math
import re


def printed(log, names):
    """The 'name = value' lines of a run log, each of the given names exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise ValueError(f"{name} is {values[0]!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} is {values[0]}, not a delay")
        found[name] = value
    return found


def worst_ratio(reference, conditions):
    """(condition, edge, ratio) of the largest delay over the reference's, edge by edge."""
    worst = None
    for condition, delays in conditions.items():
        if set(delays) != set(reference):
            raise ValueError(f"{condition} has edges {sorted(delays)}, the reference {sorted(reference)}")
        for edge, delay in delays.items():
            ratio = delay / reference[edge]
            if worst is None or ratio > worst[2]:
                worst = (condition, edge, ratio)
    if worst is None:
        raise ValueError("there is no condition to compare")
    return worst
