import numpy as np

from sram10t.model_fit import crossing

RISE, FALL, EITHER = 1, -1, 0


def write_cycle(time, clock, word_line, assist, vddc, cells, supply, after):
    """Timing of the first write after the given time, in seconds and volts.

    Every cell is expected to flip in the write. The flip time runs from the word line's rise
    through half supply to the cell's node crossing half supply; a cell that does not flip
    before the word line falls raises ValueError.
    """
    half = supply / 2
    clock_rise = crossing(time, clock, half, after, RISE)
    assist_rise = crossing(time, assist, half, clock_rise, RISE)
    word_rise = crossing(time, word_line, half, clock_rise, RISE)
    word_fall = crossing(time, word_line, half, word_rise, FALL)
    assist_fall = crossing(time, assist, half, assist_rise, FALL)
    flips = [crossing(time, cell, half, word_rise, EITHER) for cell in cells]
    slowest = max(flips)
    if slowest > word_fall:
        raise ValueError(f"a cell flips {1e9 * (slowest - word_fall):.3f} ns after the word line falls")
    window = (time >= word_rise) & (time <= word_fall)
    lowest = float(np.min(vddc[window])) if window.any() else float(np.interp(word_rise, time, vddc))
    restored = crossing(time, vddc, supply - 0.01, assist_fall, RISE)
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


def no_pulse(time, signal, supply, start, stop):
    """True when the signal stays below half supply between start and stop."""
    window = (time >= start) & (time <= stop)
    return bool(np.all(np.asarray(signal)[window] < supply / 2))


def energy(time, current, supply, start, stop):
    """Energy drawn from a supply between two times, from the current into its source."""
    window = (time >= start) & (time <= stop)
    return float(-supply * np.trapezoid(np.asarray(current)[window], np.asarray(time)[window]))
