import math


def least(values):
    """(name, value) of the smallest of named values. The first one wins a tie."""
    items = list(dict(values).items())
    if not items:
        raise ValueError("there is no value to pick the worst of")
    for name, value in items:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"{name} is {value!r}, not a number")
    return min(items, key=lambda item: item[1])
