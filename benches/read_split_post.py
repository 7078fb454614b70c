import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sram10t import rawfile, wake  # noqa: E402
from sram10t.split import rising, signed_split  # noqa: E402
from sram10t.worst import least  # noqa: E402

ROWS = (0, 5, 10)
COLUMNS = 16
BITLINES = [f"xcore.{name}{column}" for name in ("rbl", "rblb", "wbl", "wblb") for column in range(COLUMNS)]


def figures(plot):
    time = plot.scale
    level = plot["v(vdd)"].max() / 2
    splits, delays = {}, []
    # The run starts in retention, so the reads are the clock rises after RET falls.
    clock_rise = wake.falling(time, plot["v(ret)"], level, -np.inf)
    for row in ROWS:
        clock_rise = rising(time, plot["v(clk)"], level, clock_rise)
        word_line = rising(time, plot[f"v(xcore.rwl{row})"], level, clock_rise)
        sense = rising(time, plot["v(xcore.sae)"], level, clock_rise)
        delays.append(sense - word_line)
        for column in range(COLUMNS):
            splits[f"row {row} column {column}"] = signed_split(
                time, plot[f"v(xcore.xarr.xr{row}c{column}_q)"], plot[f"v(xcore.rbl{column})"],
                plot[f"v(xcore.rblb{column})"], sense, level)
    values = np.array(list(splits.values()))
    where, smallest = least(splits)
    return where, {
        "split_min_mv": smallest * 1e3,
        "split_max_mv": values.max() * 1e3,
        "split_mean_mv": values.mean() * 1e3,
        "split_sigma_mv": values.std(ddof=1) * 1e3,
        "sae_delay_ns": max(delays) * 1e9,
    }


def main():
    plot = rawfile.read_plot(Path(os.environ["SIGNOFF_DIR"]) / "read_split.raw", "transient")
    where, found = figures(plot)
    found.update(wake.figures(plot, ROWS, BITLINES))
    print(f"least split at {where}")
    for name, value in found.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
