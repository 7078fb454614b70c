#!/usr/bin/env python3
"""Types out benches/power_stim.spi: 50 MHz alternating write and read for the power bench."""
import argparse
from pathlib import Path

PERIOD_NS = 20.0
EDGE_NS = 0.1
PAIRS = 9
WORDS = (0xAAAA, 0x5555)


def cycles():
    sequence = []
    for pair in range(PAIRS):
        row = (3 * pair) % 16
        word = WORDS[pair % 2]
        sequence.append((1, row, word))
        sequence.append((0, row, word))
    return sequence


def pwl(levels):
    # A value for cycle k is launched at the CLK fall ahead of it, as the controller does.
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        launch = index * PERIOD_NS + 1.0
        points.append(f"{launch:.2f}n {{{levels[index - 1]}*vdd}}")
        points.append(f"{launch + EDGE_NS:.2f}n {{{levels[index]}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def netlist():
    sequence = cycles()
    pins = {"ce": [1] * len(sequence), "we": [write for write, _, _ in sequence], "cal": [0] * len(sequence)}
    for bit in range(4):
        pins[f"a{bit}"] = [(row >> bit) & 1 for _, row, _ in sequence]
    for bit in range(16):
        pins[f"d{bit}"] = [(word >> bit) & 1 for _, _, word in sequence]
    lines = [
        "* 50 MHz alternating write and read, every write and read flips all sixteen bits",
        "* Typed out by scripts/gen_power_stim.py; edit the script, not this file.",
        f".csparam cycles={len(sequence)}",
    ]
    for name, levels in pins.items():
        lines.append(f"v{name} {name}_src 0 {pwl(levels)}")
        lines.append(f"r{name} {name}_src {name}_in 100")
        lines.append(f"xb{name} {name} {name}_in vbench 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="benches/power_stim.spi")
    arguments = parser.parse_args()
    Path(arguments.output).write_text(netlist())


if __name__ == "__main__":
    main()
