#!/usr/bin/env python3
"""Types out benches/power_stim.spi: 50 MHz alternating write and read for the power bench."""
import argparse
from pathlib import Path

PERIOD_NS = 20.0
EDGE_NS = 0.1
PAIRS = 9
WORDS = (0xAAAA, 0x5555)
# The controller's reset is asynchronous, so it is released before the first CLK rise, and the
# calibration starts at that rise.
RESET_RELEASE_NS = 5.0
CALIBRATION_CYCLES = 8


def cycles():
    # At tt the controller passes code 0, keeps code 1 and raises READY at the seventh CLK fall.
    # The external port stays idle until the fall after it.
    sequence = [(0, 0, 0)] * CALIBRATION_CYCLES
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
    active = [0] * CALIBRATION_CYCLES + [1] * (len(sequence) - CALIBRATION_CYCLES)
    pins = {"ce": active, "we": [write for write, _, _ in sequence]}
    for bit in range(4):
        pins[f"a{bit}"] = [(row >> bit) & 1 for _, row, _ in sequence]
    for bit in range(16):
        pins[f"d{bit}"] = [(word >> bit) & 1 for _, _, word in sequence]
    lines = [
        "* Reset and calibration, then 50 MHz alternating write and read; every read after the first flips all sixteen bits",
        "* Typed out by scripts/gen_power_stim.py; edit the script, not this file.",
        f".csparam cycles={len(sequence)}",
        f".csparam calibration_cycles={CALIBRATION_CYCLES}",
        f".csparam t_reset={RESET_RELEASE_NS + EDGE_NS:.2f}n",
        f"vrst_n rst_n_src 0 pwl(0 0 {RESET_RELEASE_NS:.2f}n 0 {RESET_RELEASE_NS + EDGE_NS:.2f}n {{vdd}})",
        "rrst_n rst_n_src rst_n_in 100",
        "xbrst_n rst_n rst_n_in vbench 0 sg13g2_buf_1",
        "rrecal recal_in 0 100",
        "xbrecal recal recal_in vbench 0 sg13g2_buf_1",
    ]
    for name, levels in pins.items():
        lines.append(f"v{name} {name}_src 0 {pwl(levels)}")
        lines.append(f"r{name} {name}_src {name}_in 100")
        lines.append(f"xb{name} pin_{name} {name}_in vbench 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="benches/power_stim.spi")
    arguments = parser.parse_args()
    Path(arguments.output).write_text(netlist())


if __name__ == "__main__":
    main()
