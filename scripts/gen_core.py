#!/usr/bin/env python3
"""Types out spice/sram_core.spice, which wires the leaf blocks of one macro."""
import argparse
from pathlib import Path

ROWS = 16
COLUMNS = 16

# FLOORPLAN
# The row decoder is placed left of the array and predecodes at its foot. Each column's periphery
# is placed below its own column, and the replica takes three column pitches between the decoder
# and column 0. ctrl_timing sits in the corner below the decoder, so every line from it enters the
# columns at column 0 and runs right, and its lines into the decoder are short.
COLUMN_PITCH = 5.86  # um, as drawn in layout/sram_array.tcl
REPLICA_STUB = 20.0  # um, past the replica's three columns and down into a driver
DECODER_STUB = 10.0  # um, up into the decoder's foot
SAE_STUB = 6.0  # um, from the replica's SAE driver into column 0

# WIRE CAPACITANCE (fF/um)
# A minimum-width line between two neighbours at minimum spacing, with the coupling counted to
# ground, as Magic extracts test lines with the kit's tech file. This is the worst case, and a
# line alone is 0.07 fF/um.
FF_PER_UM = {"Metal2": 0.462, "Metal3": 0.448}
REPLICA_SAE_FF = 14.4  # already on SAE inside replica_bl


def numbered(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


def wire(net, segments, how, less=0.0):
    capacitance = sum(FF_PER_UM[layer] * length for layer, length in segments) - less
    runs = " and ".join(f"{length:.1f} um of {layer}" for layer, length in segments)
    return f"XCW{net} {net} VSS cparasitic c={capacitance:.1f}f $ {how}: {runs}"


def wires():
    across = COLUMNS * COLUMN_PITCH + REPLICA_STUB
    lines = [
        "* WIRES",
        "* Estimated from the floorplan in scripts/gen_core.py. The runs inside the decoder and",
        "* ctrl_timing are in their own netlists.",
    ]
    for net in ("PRE_RN", "PRE_WN", "AEN", "STRESS", "ACODE0", "ACODE1", "ACODE2"):
        lines.append(wire(net, [("Metal3", across)], "across 16 columns"))
    lines.append(wire("WEN", [("Metal3", across), ("Metal2", DECODER_STUB)],
                      "across 16 columns and into the decoder"))
    lines.append(wire("REN", [("Metal3", REPLICA_STUB), ("Metal2", DECODER_STUB)],
                      "to the replica and into the decoder"))
    lines.append(wire("PRE_BN", [("Metal3", REPLICA_STUB)], "to the replica"))
    for index in range(4):
        lines.append(wire(f"AL{index}", [("Metal2", DECODER_STUB)], "into the decoder"))
    for column in range(COLUMNS):
        length = REPLICA_STUB + (column + 0.5) * COLUMN_PITCH
        lines.append(wire(f"DL{column}", [("Metal3", length)], f"to column {column}"))

    # SAE's driver sits in the replica, which loads it with a shorter wire than the array's.
    # Only the rest is added here, so the two together make up the whole line.
    lines.append(wire("SAE", [("Metal3", COLUMNS * COLUMN_PITCH + SAE_STUB)],
                      f"across 16 columns, less the {REPLICA_SAE_FF}f in replica_bl",
                      less=REPLICA_SAE_FF))
    return lines


def netlist():
    lines = [
        "* sram_core: the leaf blocks of sram10t wired together",
        "* Typed out by scripts/gen_core.py; edit the script, not this file.",
        ".subckt sram_core CLK CE WE CAL RET A0 A1 A2 A3",
        f"+ {numbered('D', COLUMNS)}",
        "+ ACODE0 ACODE1 ACODE2",
        f"+ {numbered('Q', COLUMNS)}",
        "+ VDD VSS",
        "",
        "* TIMING",
        "XCT CLK CE WE CAL RET A0 A1 A2 A3",
        f"+ {numbered('D', COLUMNS)} SAE",
        f"+ AL0 AL1 AL2 AL3 {numbered('DL', COLUMNS)}",
        "+ REN WEN AEN STRESS PRE_RN PRE_WN PRE_BN VDD VSS ctrl_timing",
        "XRB REN PRE_BN SAE VDD VSS replica_bl",
        "",
        "* ROWS",
        "XRD AL0 AL1 AL2 AL3 REN WEN",
        f"+ {numbered('RWL', ROWS)}",
        f"+ {numbered('WWL', ROWS)}",
        "+ VDD VSS row_decoder",
        "",
        "* ARRAY",
        "XARR",
        f"+ {numbered('RWL', ROWS)}",
        f"+ {numbered('WWL', ROWS)}",
    ]
    for name in ("RBL", "RBLB", "WBL", "WBLB", "VDDC"):
        lines.append(f"+ {numbered(name, COLUMNS)}")
    lines.append("+ VDD VSS sram_array")
    lines.append("")
    lines.append("* COLUMNS")
    for column in range(COLUMNS):
        lines += [
            f"XPC{column} PRE_RN PRE_WN RBL{column} RBLB{column} WBL{column} WBLB{column} VDD precharge",
            f"XWD{column} DL{column} WEN STRESS WBL{column} WBLB{column} VDD VSS write_driver",
            f"XWA{column} AEN ACODE0 ACODE1 ACODE2 VDDC{column} VDD VSS write_assist",
            f"XSA{column} SAE RBL{column} RBLB{column} SQ{column} SQB{column} VDD VSS sense_amp",
            f"XQB{column} Q{column} SQ{column} VDD VSS sg13g2_buf_2",
        ]
    lines.append("")
    lines += wires()
    lines.append("")
    lines.append(".ends sram_core")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="spice/sram_core.spice")
    arguments = parser.parse_args()
    Path(arguments.output).write_text(netlist())


if __name__ == "__main__":
    main()
