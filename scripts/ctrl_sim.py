#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/ctrl_reset_tb.sv", "rtl/sram_cal_ctrl.sv"]
TOP = "ctrl_reset_tb"
FIGURE = re.compile(r"^x_outputs = (\d+)\s*$", re.MULTILINE)


def work_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_sim")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.stderr:
        sys.stderr.write(result.stderr)
    return result


def parse_unknowns(log):
    found = FIGURE.findall(log)
    if len(found) != 1:
        return None
    return int(found[0])


def main():
    folder = work_dir()
    image = folder / f"{TOP}.vvp"

    compiled = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP,
                    "-o", str(image)] + [str(ROOT / source) for source in SOURCES], folder)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout)
        print("ctrl_sim: compile failed", file=sys.stderr)
        return 1

    simulated = run(["vvp", "-n", str(image)], folder)
    (folder / f"{TOP}.log").write_text(simulated.stdout)
    for line in simulated.stdout.splitlines():
        if not FIGURE.match(line):
            print(line)
    if simulated.returncode != 0:
        print(f"ctrl_sim: simulation exited with {simulated.returncode}", file=sys.stderr)
        return 1

    unknowns = parse_unknowns(simulated.stdout)
    if unknowns is None:
        print("ctrl_sim: no single x_outputs line in the simulation log", file=sys.stderr)
        return 1

    print(f"x_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
