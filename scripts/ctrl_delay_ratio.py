#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

from sram10t.delay_ratio import printed, worst_ratio
from sram10t.flow_reports import figures

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "sram_cal_ctrl"
OUT = ROOT / "build" / "ctrl_delay"
RESULTS = ROOT / "build" / "ctrl_flow" / "orfs" / "results" / "ihp-sg13g2" / "sram_cal_ctrl" / "base"
REFERENCE = "ss_liberty"
LOW_SUPPLY = ("ss_cold", "ss_hot")
EDGES = ("q_fall_ns", "q_rise_ns")
PERIODS_NS = (20.0, 40.0)


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        if not (RESULTS / "6_final.odb").is_file():
            raise RuntimeError(f"no routed design in {RESULTS}; run make ctrl_flow first")

        # TRANSISTOR PATH
        corners = (REFERENCE,) + LOW_SUPPLY
        run(["signoff", "sim", "flow/ctrl_path.toml", "ctrl_path", "--corner", ",".join(corners),
             "--samples", "0", "-j", "1", "--out", str(OUT / "sim")], OUT / "sim.log")
        runs = OUT / "sim" / "spec" / "ctrl_path"
        delays = {corner: printed((runs / corner / "run.log").read_text(), EDGES) for corner in corners}
        reference = delays.pop(REFERENCE)
        condition, edge, ratio = worst_ratio(reference, delays)

        # SCALED SLOW CORNER
        environment = dict(os.environ, RESULTS_DIR=str(RESULTS), SDC_FILE=str(DESIGN / "constraint.sdc"),
                           DELAY_RATIO=f"{ratio:.4f}",
                           SLOW_LIB_FILES=str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
                                              / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"))
        slack = {}
        for period in PERIODS_NS:
            environment["CLOCK_PERIOD_NS"] = f"{period:g}"
            log = run(["openroad", "-no_init", "-exit", "-threads", "2", str(DESIGN / "scaled.tcl")],
                      OUT / f"scaled_{period:g}ns.log", environment)
            slack[period] = figures(log, ("setup_slack_ns",))["setup_slack_ns"]
    except (OSError, KeyError, RuntimeError, ValueError) as error:
        print(f"ctrl_delay_ratio: {error}", file=sys.stderr)
        return 1

    for corner in corners:
        row = reference if corner == REFERENCE else delays[corner]
        print(f"{corner}: " + ", ".join(f"{name} {row[name]:.4f}" for name in EDGES))
    print(f"delay_ratio = {ratio:.3f} ({condition}, {edge})")
    for period in PERIODS_NS:
        print(f"setup_slack_0v8_{1e3 / period:g}mhz_ns = {slack[period]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
