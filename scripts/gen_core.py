#!/usr/bin/env python3
"""Types out spice/sram_core.spice, which wires the leaf blocks of one macro."""
import argparse
from pathlib import Path

ROWS = 16
COLUMNS = 16


def numbered(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


def netlist():
    lines = [
        "* sram_core: the leaf blocks of sram10t wired together",
        "* Typed out by scripts/gen_core.py; edit the script, not this file.",
        ".subckt sram_core CLK CE WE CAL A0 A1 A2 A3",
        f"+ {numbered('D', COLUMNS)}",
        "+ ACODE0 ACODE1 ACODE2",
        f"+ {numbered('Q', COLUMNS)}",
        "+ VDD VSS",
        "",
        "* TIMING",
        "XCT CLK CE WE CAL A0 A1 A2 A3",
        f"+ {numbered('D', COLUMNS)} SAE",
        f"+ AL0 AL1 AL2 AL3 {numbered('DL', COLUMNS)}",
        "+ REN WEN AEN STRESS PRE_RN PRE_WN VDD VSS ctrl_timing",
        "XRB REN PRE_RN SAE VDD VSS replica_bl",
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
    lines.append(".ends sram_core")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="spice/sram_core.spice")
    arguments = parser.parse_args()
    Path(arguments.output).write_text(netlist())


if __name__ == "__main__":
    main()
