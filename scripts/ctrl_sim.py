#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_PARAMS = ROOT / "doc" / "model" / "params_tt.txt"
COMPILE = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]

# Each bench: its top module, its sources and the count it prints.
BENCHES = [
    ("ctrl_reset_tb", ["tb/ctrl_reset_tb.sv", "rtl/sram_cal_ctrl.sv"], "x_outputs"),
    ("ctrl_tb", ["tb/ctrl_tb.sv", "rtl/sram_cal_ctrl.sv", "rtl/sram10t_model.sv"], "errors"),
]


def work_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_sim")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.stderr:
        sys.stderr.write(result.stderr)
    return result


def parse_figure(log, name):
    """The count printed once as 'name = N'; None when it is missing, garbled or repeated."""
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        return None
    return int(found[0])


def parse_unknowns(log):
    return parse_figure(log, "x_outputs")


def simulate(folder, top, sources, figure, plusargs):
    image = folder / f"{top}.vvp"
    compiled = run(COMPILE + ["-s", top, "-o", str(image)] + [str(ROOT / source) for source in sources],
                   folder)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout)
        print(f"ctrl_sim: {top} does not compile", file=sys.stderr)
        return None

    simulated = run(["vvp", "-n", str(image)] + plusargs, folder)
    (folder / f"{top}.log").write_text(simulated.stdout)
    pattern = re.compile(rf"^{re.escape(figure)} = ")
    for line in simulated.stdout.splitlines():
        if not pattern.match(line):
            print(line)
    if simulated.returncode != 0:
        print(f"ctrl_sim: {top} exited with {simulated.returncode}", file=sys.stderr)
        return None

    value = parse_figure(simulated.stdout, figure)
    if value is None:
        print(f"ctrl_sim: no single '{figure} = N' line in the log of {top}", file=sys.stderr)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, default=MODEL_PARAMS,
                        help="the model's parameter file (default: the committed tt file)")
    args = parser.parse_args(argv)

    folder = work_dir()
    params = args.params.resolve()

    figures = {}
    for top, sources, figure in BENCHES:
        plusargs = []
        if "rtl/sram10t_model.sv" in sources:
            if not params.is_file():
                print(f"ctrl_sim: no model parameter file {params}, so {top} cannot run", file=sys.stderr)
                continue
            plusargs = [f"+model_params={params}"]
        value = simulate(folder, top, sources, figure, plusargs)
        if value is not None:
            figures[figure] = value

    for _, _, figure in BENCHES:
        if figure in figures:
            print(f"{figure} = {figures[figure]}")
    return 0 if len(figures) == len(BENCHES) else 1


if __name__ == "__main__":
    sys.exit(main())
