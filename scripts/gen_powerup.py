#!/usr/bin/env python3
"""Types out benches/powerup.spi, a fixed pseudo-random power-up state for the macro benches."""
import argparse
import random
from pathlib import Path

ROWS = 16
COLUMNS = 16
SEED = 2026


def draws():
    """The power-up bits: every cell's, row by row with column 0 first, then every output latch's."""
    generator = random.Random(SEED)
    cells = [[generator.randint(0, 1) for _ in range(COLUMNS)] for _ in range(ROWS)]
    latches = [generator.randint(0, 1) for _ in range(COLUMNS)]
    return cells, latches


def netlist(prefix="xcore.", vdd_name="vdd"):
    cells, latches = draws()
    lines = [
        "* power-up state of every cell and output latch, fixed pseudo-random",
        f"* Typed out by scripts/gen_powerup.py (seed {SEED}); edit the script, not this file.",
    ]
    for row in range(ROWS):
        for column in range(COLUMNS):
            # The array is simulated as extracted and flat, where net q of cell xr0c0 is xr0c0_q.
            cell = f"{prefix}xarr.xr{row}c{column}"
            high, low = ("q", "qb") if cells[row][column] else ("qb", "q")
            lines.append(f".ic v({cell}_{high})={{{vdd_name}}} v({cell}_{low})=0")
    if prefix:
        for column in range(COLUMNS):
            high, low = ("sq", "sqb") if latches[column] else ("sqb", "sq")
            lines.append(f".ic v({prefix}{high}{column})={{{vdd_name}}} v({prefix}{low}{column})=0")
    return "\n".join(lines) + "\n"


def wake(row=0, prefix="xcore.", vdd_name="vdd"):
    """Bitlines left floating by a retention, at their worst for the first read of one row.

    A one reads with RBL falling, so RBL starts at the supply and RBLB, which must stay high, at
    0 V, and the other way round for a zero. Every write bitline starts at 0 V.
    """
    lines = [
        f"* floating bitlines after a retention, the worst start for a first read of row {row}",
        f"* Typed out by scripts/gen_powerup.py (seed {SEED}); edit the script, not this file.",
    ]
    for column, bit in enumerate(draws()[0][row]):
        falling, staying = ("rbl", "rblb") if bit else ("rblb", "rbl")
        lines.append(f".ic v({prefix}{falling}{column})={{{vdd_name}}} v({prefix}{staying}{column})=0"
                     f" v({prefix}wbl{column})=0 v({prefix}wblb{column})=0")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="benches/powerup.spi")
    parser.add_argument("--array-only", action="store_true", help="state of an array instance xarr alone")
    parser.add_argument("--wake", action="store_true", help="bitlines after a retention, for the first read of row 0")
    arguments = parser.parse_args()
    if arguments.wake:
        Path(arguments.output).write_text(wake())
    else:
        Path(arguments.output).write_text(netlist("" if arguments.array_only else "xcore."))


if __name__ == "__main__":
    main()
