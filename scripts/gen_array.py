#!/usr/bin/env python3
"""Types out spice/sram_array.spice, the 16 x 16 array of sram_cell10t."""
import argparse
from pathlib import Path

ROWS = 16
COLUMNS = 16


def netlist():
    ports = []
    for name in ("RWL", "WWL"):
        ports += [f"{name}{row}" for row in range(ROWS)]
    for name in ("RBL", "RBLB", "WBL", "WBLB", "VDDC"):
        ports += [f"{name}{column}" for column in range(COLUMNS)]
    ports += ["VDD", "VSS"]

    lines = [
        "* 16 x 16 array of sram_cell10t",
        "* Typed out by scripts/gen_array.py; edit the script, not this file.",
        "* The wiring capacitance comes from the extracted layout (layout/sram_array.tcl).",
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
    lines.append(".ends sram_array")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="spice/sram_array.spice")
    arguments = parser.parse_args()
    Path(arguments.output).write_text(netlist())


if __name__ == "__main__":
    main()
