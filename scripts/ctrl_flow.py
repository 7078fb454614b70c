#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from sram10t.flow_reports import derate_pct, figures, route_violations
from sram10t.worst import least

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "sram_cal_ctrl"
CORNERS = ("slow", "fast")
REPORTED = ("setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations",
            "fanout_violations", "antenna_nets")
THREADS = "2"
NETLIST_HEADER = """\
// Routed netlist of sram_cal_ctrl, written by the kit's ORFS flow (6_final.v) through scripts/ctrl_flow.py.
// Renewed by `make ctrl_netlist`; not edited by hand.
"""


def work_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_flow")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log_name, environment):
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / log_name).read_text(errors="replace")
    if result.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}")
    return text


def flow_environment():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not hold the ORFS flow")
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=THREADS, OMP_NUM_THREADS=THREADS)
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
    environment["SLOW_LIB_FILES"] = str(platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib")
    environment["FAST_LIB_FILES"] = str(platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib")
    return Path(flow_home), environment


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, help="also write the routed netlist here")
    parser.add_argument("--rtl", type=Path, help="another copy of sram_cal_ctrl.sv to run")
    arguments = parser.parse_args()

    folder = work_dir()
    orfs = folder / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir()
    results = orfs / "results" / "ihp-sg13g2" / "sram_cal_ctrl" / "base"
    logs = orfs / "logs" / "ihp-sg13g2" / "sram_cal_ctrl" / "base"

    try:
        flow_home, environment = flow_environment()

        # FLOW
        sources = [f"VERILOG_FILES={arguments.rtl.resolve()}"] if arguments.rtl else []
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
             f"WORK_HOME={orfs}", f"NUM_CORES={THREADS}"] + sources + ["finish"], orfs, "flow.log", environment)

        # ROUTED TIMING, ONE CORNER AT A TIME
        corners = {}
        for corner in CORNERS:
            environment.update(RESULTS_DIR=str(results), REPORT_CORNER=corner)
            log = run(["openroad", "-no_init", "-exit", "-threads", THREADS, str(DESIGN / "report.tcl")],
                      folder, f"report_{corner}.log", environment)
            corners[corner] = figures(log, REPORTED)

        routed = route_violations((logs / "5_2_route.log").read_text())
        derate = derate_pct((results / "6_final.sdc").read_text())
    except (OSError, RuntimeError, ValueError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    # FIGURES
    # Violations are the router's DRC count, the antenna nets, and the slew, capacitance and
    # fanout violators at either corner.
    setup_corner, setup = least({corner: corners[corner]["setup_slack_ns"] for corner in CORNERS})
    hold_corner, hold = least({corner: corners[corner]["hold_slack_ns"] for corner in CORNERS})
    electrical = sum(int(corners[corner][name]) for corner in CORNERS
                     for name in ("slew_violations", "capacitance_violations", "fanout_violations"))
    antenna = max(int(corners[corner]["antenna_nets"]) for corner in CORNERS)
    print(f"routing DRC {routed}, antenna nets {antenna}, slew, capacitance and fanout {electrical}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")

    if arguments.netlist:
        arguments.netlist.write_text(NETLIST_HEADER + (results / "6_final.v").read_text())

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routed + antenna + electrical}")
    print(f"derate_pct = {derate:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
