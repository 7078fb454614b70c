import numpy as np

from sram10t.split import rising


def falling(time, values, level, after):
    """Time at which values first fall through level in a step that starts after the given time."""
    return rising(time, -np.asarray(values, dtype=float), -level, after)


def crossing(time, values, level, after):
    """First crossing of level either way after the given time."""
    found = []
    for edge in (rising, falling):
        try:
            found.append(edge(time, values, level, after))
        except ValueError:
            pass
    if not found:
        raise ValueError(f"no crossing of {level:.3f} V after {after:.4g} s")
    return min(found)


def write_cycle(time, clock, word_line, assist, vddc, cells, supply, after):
    """Timing of the first write after the given time, in seconds and volts.

    Every cell is expected to flip in the write. The flip time runs from the word line's rise
    through half supply to the cell's node crossing half supply; a cell that does not flip
    before the word line falls raises ValueError.
    """
    half = supply / 2
    clock_rise = rising(time, clock, half, after)
    assist_rise = rising(time, assist, half, clock_rise)
    word_rise = rising(time, word_line, half, clock_rise)
    word_fall = falling(time, word_line, half, word_rise)
    assist_fall = falling(time, assist, half, assist_rise)
    flips = [crossing(time, cell, half, word_rise) for cell in cells]
    slowest = max(flips)
    if slowest > word_fall:
        raise ValueError(f"a cell flips {1e9 * (slowest - word_fall):.3f} ns after the word line falls")
    window = (time >= word_rise) & (time <= word_fall)
    lowest = float(np.min(vddc[window])) if window.any() else float(np.interp(word_rise, time, vddc))
    restored = rising(time, vddc, supply - 0.01, assist_fall)
    return {
        "clock_rise": clock_rise,
        "word_rise": word_rise,
        "word_fall": word_fall,
        "width": word_fall - word_rise,
        "assist_lead": word_rise - assist_rise,
        "settle": float(np.interp(word_rise, time, vddc)) - lowest,
        "flip_max": slowest - word_rise,
        "restore_lead": word_fall - restored,
    }


def no_pulse(time, clock, signal, supply, start, stop):
    """True when the signal stays below half supply between start and stop."""
    window = (time >= start) & (time <= stop)
    return bool(np.all(np.asarray(signal)[window] < supply / 2))


def energy(time, current, supply, start, stop):
    """Energy drawn from a supply between two times, from the current into its source."""
    window = (time >= start) & (time <= stop)
    return float(-supply * np.trapezoid(np.asarray(current)[window], np.asarray(time)[window]))
