import numpy as np

from sram10t.split import rising

COLUMNS = 16
JUDGE_BEFORE_FALL = 0.5e-9


def falling(time, values, level, after):
    """Time at which values first fall through level in a step that starts after the given time."""
    return rising(time, -np.asarray(values, dtype=float), -level, after)


def bits(plot, nodes, at, level):
    return tuple(float(np.interp(at, plot.scale, plot[f"v({node})"])) > level for node in nodes)


def output(plot, at, level):
    """Q[15:0] as bits, bit 0 first."""
    return bits(plot, [f"q{column}" for column in range(COLUMNS)], at, level)


def stored(plot, row, at, level):
    """The word that row holds, read on its cells' q nodes."""
    return bits(plot, [f"xcore.xarr.xr{row}c{column}_q" for column in range(COLUMNS)], at, level)


def figures(plot, rows, lines):
    """Cycles from RET's fall to the first read whose Q is right, and the lowest bitline at the
    first CLK rise after it.

    rows are the rows read in the cycles after RET falls, in order. lines are the bitline nodes
    that must be precharged by the first CLK rise after RET falls.
    """
    time = plot.scale
    level = plot["v(vdd)"].max() / 2
    ret_fall = falling(time, plot["v(ret)"], level, -np.inf)
    first_rise = rising(time, plot["v(clk)"], level, ret_fall)

    lowest = min(float(np.interp(first_rise, time, plot[f"v({line})"])) for line in lines)

    # Q before the first read must differ from the first row's word, or a read that never ran
    # would pass as a right one.
    if output(plot, first_rise, level) == stored(plot, rows[0], first_rise, level):
        raise ValueError(f"Q already holds row {rows[0]}'s word before the first read after RET")

    cycles = None
    clock_rise = ret_fall
    for cycle, row in enumerate(rows, start=1):
        clock_rise = rising(time, plot["v(clk)"], level, clock_rise)
        judge = falling(time, plot["v(clk)"], level, clock_rise) - JUDGE_BEFORE_FALL
        if output(plot, judge, level) == stored(plot, row, judge, level):
            cycles = cycle
            break
    if cycles is None:
        raise ValueError(f"no read of rows {rows} after RET's fall returned its word")
    return {"wake_read_cycles": cycles, "wake_bitline_min_mv": lowest * 1e3}
