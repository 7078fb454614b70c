import math
import re

import numpy as np

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class FitError(ValueError):
    """A block run did not give a figure that the model needs."""


# CROSSINGS
def crossing(time, values, level, after, direction):
    """Time of the first crossing of level after the given time, rising (+1), falling (-1) or either (0)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    up = ~above[:-1] & above[1:]
    down = above[:-1] & ~above[1:]
    moved = {1: up, -1: down, 0: up | down}[direction]
    steps = np.flatnonzero((time[:-1] > after) & moved)
    if steps.size == 0:
        raise FitError(f"no crossing of {level:.3f} V after {after:.4g} s")
    index = steps[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def value_at(time, values, at):
    return float(np.interp(at, np.asarray(time, dtype=float), np.asarray(values, dtype=float)))


# REPLICA AND LATCH
def replica_timing(plot, vdd, step):
    """Stage times of one replica read: word line to the start of the discharge (the replica a
    step below the supply), discharge to the detector's trip, detector to SAEN, SAEN to SAE, and
    SAE to the slowest of the sixteen Q outputs, with the replica's drop from the start to the trip."""
    time, half = plot.scale, vdd / 2
    replica = plot["v(xrb.rblr)"]
    word_line = crossing(time, plot["v(xrb.rrwl)"], half, 0.0, 1)
    start = crossing(time, replica, vdd - step, word_line, -1)
    trip = crossing(time, plot["v(xrb.det)"], half, start, 1)
    sae_bar = crossing(time, plot["v(xrb.saen)"], half, trip, -1)
    sae = crossing(time, plot["v(sae)"], half, sae_bar, 1)
    outputs = [crossing(time, plot[f"v(q{column})"], half, sae, 0) for column in range(16)]
    return {
        "wl_delay_ns": (start - word_line) * 1e9,
        "discharge_ns": (trip - start) * 1e9,
        "det_drop_mv": (vdd - step - value_at(time, replica, trip)) * 1e3,
        "det_delay_ns": (sae_bar - trip) * 1e9,
        "sae_delay_ns": (sae - sae_bar) * 1e9,
        "latch_delay_ns": (max(outputs) - sae) * 1e9,
    }


def capacitance_ff(time, level, current, top, bottom, after):
    """Capacitance that a steady current discharges from top to bottom, from the time it takes."""
    if not top > bottom:
        raise FitError(f"the swing from {top:.3f} V to {bottom:.3f} V is empty")
    start = crossing(time, level, top, after, -1)
    end = crossing(time, level, bottom, start, -1)
    return current * (end - start) / (top - bottom) * 1e15


def effective_current_ua(level, current):
    """The steady current that discharges a fixed capacitance over the swing in the same time:
    the swing over the integral of dV / I."""
    level = np.asarray(level, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    order = np.argsort(level)
    level, current = level[order], current[order]
    if level.size < 2 or level[-1] <= level[0]:
        raise FitError("the stack sweep holds fewer than two distinct levels")
    if np.any(current <= 0):
        raise FitError("the stack conducts no current somewhere in its sweep")
    inverse = 1.0 / current
    time_per_farad = float(np.sum((inverse[1:] + inverse[:-1]) * np.diff(level)) / 2)
    return (level[-1] - level[0]) / time_per_farad * 1e6


def discharge_ns(cap_ff, drop_mv, stacks, current_ua):
    """Replica discharge time, C dV over k I."""
    return cap_ff * drop_mv / (stacks * current_ua) * 1e-3


# DRIFT
def log_slope(reference, other, step):
    """d ln X over a step of supply or temperature, from X at both ends."""
    if reference <= 0 or other <= 0:
        raise FitError(f"log slope of {reference!r} and {other!r}: both must be positive")
    if step == 0:
        raise FitError("log slope over a zero step")
    return math.log(other / reference) / step


def linear_slope(reference, other, step):
    if step == 0:
        raise FitError("slope over a zero step")
    return (other - reference) / step


# WRITE MARGIN SPREAD
def combined_sigma(cell_sigma, margin_per_level, level_sigma):
    """Write-margin sigma of a cell's own spread and of its assist's level spread, taken as independent."""
    return math.hypot(cell_sigma, margin_per_level * level_sigma)


def margin_per_level(levels_mv, margins_mv):
    """d margin / d VDDC at each code, from the neighbouring codes (one-sided at the ends)."""
    levels = np.asarray(levels_mv, dtype=float)
    margins = np.asarray(margins_mv, dtype=float)
    if np.any(np.diff(levels) == 0):
        raise FitError("two codes share one VDDC level, so the margin has no slope against it")
    return np.gradient(margins, levels)


# FIGURES AND PARAMETER FILES
def figures(text, names):
    """The named "name = number" figures of a log. A missing, repeated or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FitError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise FitError(f"{name} = {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"no figure for {', '.join(missing)}")
    return found


def write_params(path, params, lines):
    """A parameter file: comment lines, then one "name value" pair a line."""
    text = "".join(f"# {line}\n" for line in lines)
    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is {value}")
        text += f"{name} {value:.6g}\n"
    path.write_text(text)


def read_params(path):
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: not a name and a value")
        if fields[0] in params:
            raise FitError(f"{path}:{number}: {fields[0]} given twice")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return params


# NETLIST
def replica_stacks(netlist):
    """Stacks of replica_bl that its word line turns on with their data device on."""
    body = re.search(r"(?ims)^\.subckt\s+replica_bl\b.*?^\.ends", netlist)
    if not body:
        raise FitError("the netlist holds no replica_bl")
    count = 0
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0].lower().startswith("x") and fields[5].lower() == "rb_stack":
            count += fields[1].upper() == "RRWL" and fields[2].upper() == "VDD" and fields[3].upper() == "RBLR"
    if count == 0:
        raise FitError("replica_bl turns no stack on")
    return count
