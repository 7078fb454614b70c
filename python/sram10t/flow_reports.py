import math
import re

FIGURE = re.compile(r"^figure (\w+) (\S+)\s*$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
DERATE = re.compile(r"^\s*set_timing_derate\s+-(early|late)\s+([0-9.]+)\s*$", re.MULTILINE)


def figures(log, names):
    """The 'figure NAME VALUE' lines of a report log, each of the given names exactly once."""
    found = {}
    for name, text in FIGURE.findall(log):
        if name in found:
            raise ValueError(f"{name} is reported twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} is {text!r}, not a number") from None
        if math.isnan(value) or math.isinf(value):
            raise ValueError(f"{name} is {text}, so no path was timed")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("no figure for " + ", ".join(missing))
    return {name: found[name] for name in names}


def route_violations(log):
    """Violations left by the detailed router: the last count that it printed."""
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise ValueError("the router printed no violation count")
    return int(counts[-1])


def derate_pct(sdc):
    """The smaller of the early and late derates, in percent, from the SDC that timing read."""
    factors = {}
    for edge, text in DERATE.findall(sdc):
        if edge in factors:
            raise ValueError(f"the {edge} derate is set twice")
        factors[edge] = float(text)
    if set(factors) != {"early", "late"}:
        raise ValueError("the SDC does not set both an early and a late derate")
    return min((1.0 - factors["early"]) * 100.0, (factors["late"] - 1.0) * 100.0)
