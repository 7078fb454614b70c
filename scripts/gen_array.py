#!/usr/bin/env python3
"""Types out spice/sram_array.spice, the 16 x 16 array of sram_cell10t with estimated wire loads."""
import argparse
from pathlib import Path

ROWS = 16
COLUMNS = 16

# Estimated pitch of a drawn 10T cell under the kit's ordinary logic rules, and the
# capacitance of a minimum-width Metal2 line with its neighbours.
CELL_HEIGHT_UM = 2.4
CELL_WIDTH_UM = 4.5
WIRE_FF_PER_UM = 0.2


def line_load_ff(length_um):
    return round(length_um * WIRE_FF_PER_UM, 2)


def netlist():
    column_ff = line_load_ff(ROWS * CELL_HEIGHT_UM)
    row_ff = line_load_ff(COLUMNS * CELL_WIDTH_UM)
    ports = []
    for name in ("RWL", "WWL"):
        ports += [f"{name}{row}" for row in range(ROWS)]
    for name in ("RBL", "RBLB", "WBL", "WBLB", "VDDC"):
        ports += [f"{name}{column}" for column in range(COLUMNS)]
    ports += ["VDD", "VSS"]

    lines = [
        "* 16 x 16 array of sram_cell10t with estimated wire loads",
        "* Typed out by scripts/gen_array.py; edit the script, not this file.",
        f"* Wire loads: {column_ff} fF a column line ({ROWS} x {CELL_HEIGHT_UM} um),"
        f" {row_ff} fF a word line ({COLUMNS} x {CELL_WIDTH_UM} um), at {WIRE_FF_PER_UM} fF/um",
        ".subckt sram_array",
    ]
    lines += [f"+ {' '.join(ports[index:index + 16])}" for index in range(0, len(ports), 16)]
    lines.append("")
    lines.append("* CELLS")
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(
                f"XR{row}C{column} WWL{row} RWL{row} WBL{column} WBLB{column}"
                f" RBL{column} RBLB{column} VDDC{column} VDD VSS sram_cell10t"
            )
    lines.append("")
    lines.append("* WORD LINE LOADS")
    for row in range(ROWS):
        for name in ("RWL", "WWL"):
            lines.append(f"XC{name}{row} {name}{row} VSS cparasitic c={row_ff}f")
    lines.append("")
    lines.append("* COLUMN LINE LOADS")
    for column in range(COLUMNS):
        for name in ("RBL", "RBLB", "WBL", "WBLB", "VDDC"):
            lines.append(f"XC{name}{column} {name}{column} VSS cparasitic c={column_ff}f")
    lines.append("")
    lines.append(".ends sram_array")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="spice/sram_array.spice")
    arguments = parser.parse_args()
    Path(arguments.output).write_text(netlist())


if __name__ == "__main__":
    main()
