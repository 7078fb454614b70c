#!/usr/bin/env python3
"""Draws the datasheet's curves from the runs that `make datasheet` leaves under build/datasheet."""
import argparse
import csv
import re
import subprocess
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sram10t import model_fit, rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
TEMPERATURES = {"tt": 27, "ss_cold": -20, "ff_hot": 85, "sf_cold": -20, "fs_hot": 85}


def run_folder(base, bench, corner):
    found = sorted(path for path in (base / "spec" / bench).glob(f"{corner}*") if path.is_dir())
    if not found:
        raise FileNotFoundError(f"no {bench} run at {corner} under {base}")
    return found[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


# BUTTERFLIES
def snm_curves(raw):
    found = {}
    for plot in rawfile.read(raw):
        if plot.name.startswith("DC transfer"):
            for name in plot.variables[1:]:
                found[name] = np.asarray(plot[name]).real
    return found


def plot_butterflies(build, out):
    snm = snm_curves(run_folder(build / "butterfly", "snm", "tt") / "snm.raw")
    sweep = [plot for plot in rawfile.read(run_folder(build / "butterfly", "wm", "tt") / "wm.raw")
             if plot.name.startswith("DC transfer")][0]
    second = np.asarray(sweep["write_qb_forced"]).real > 0.5
    write_q, write_qb = np.asarray(sweep["v(write_q)"]).real, np.asarray(sweep["v(write_qb)"]).real

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6))
    panels = [("hold", "Hold, full VDDC"), ("wblb_low", "Half-selected, code 7 collapse")]
    for axis, (name, title) in zip(axes, panels):
        axis.plot(snm[f"v({name}_qsweep_q)"], snm[f"v({name}_qsweep_qb)"], label="QB(Q)")
        axis.plot(snm[f"v({name}_qbsweep_q)"], snm[f"v({name}_qbsweep_qb)"], label="Q(QB)")
        axis.set_title(title)
    axes[2].plot(write_q[~second], write_qb[~second], label="QB(Q)")
    axes[2].plot(write_q[second], write_qb[second], label="Q(QB)")
    axes[2].set_title("Write at the kept code")
    for axis in axes:
        axis.set_xlabel("V(Q) [V]")
        axis.set_ylabel("V(QB) [V]")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper right", fontsize=8)
    save(figure, out / "butterflies.png")


# OFFSET
def plot_offset(build, out):
    values = []
    for log in sorted((build / "offset" / "spec" / "offset").glob("tt_*/run.log")):
        values.append(model_fit.figures(log.read_text(), ["offset_mv"])["offset_mv"])
    if len(values) < 100:
        raise ValueError(f"{len(values)} offset samples at tt, not 100")
    values = np.asarray(values)
    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.hist(values, bins=20, color="tab:blue", alpha=0.8)
    axis.set_xlabel("Input offset [mV]")
    axis.set_ylabel("Samples")
    axis.set_title(f"Sense amplifier, tt, {len(values)} samples, sigma {values.std(ddof=1):.2f} mV")
    axis.grid(alpha=0.3)
    save(figure, out / "offset_histogram.png")


# ASSIST LEVELS
def parameter_file(corner):
    return ROOT / "doc" / "model" / f"params_{corner}.txt"


def plot_vddc(out):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    codes = np.arange(8)
    for corner in CORNERS:
        found = model_fit.read_params(parameter_file(corner))
        axis.plot(codes, [found[f"vddc_mv_{code}"] for code in codes], marker="o", label=corner)
    axis.set_xlabel("ACODE")
    axis.set_ylabel("Settled VDDC in a write [mV]")
    axis.set_title("Column supply against code, 0.8 V, schematic assist")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "vddc_code.png")


# ACCESS TIME
def model_access_ns(image, corner, vdd, temp):
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameter_file(corner)}",
                             f"+vdd={vdd}", f"+temp={temp}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"model access at {corner}, {temp} C: {result.stdout.strip()[-200:]}")
    return model_fit.figures(result.stdout, ["model_access_ns"])["model_access_ns"]


def plot_access(build, out):
    temperatures = np.arange(-20, 86, 15)
    figure, axis = plt.subplots(figsize=(5.6, 3.6))
    with tempfile.TemporaryDirectory() as work:
        image = Path(work) / "access.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "model" / "access_tb.sv"),
                        str(ROOT / "rtl" / "sram10t_model.sv")], check=True)
        for index, corner in enumerate(CORNERS):
            colour = f"C{index}"
            axis.plot(temperatures, [model_access_ns(image, corner, 0.8, temp) for temp in temperatures],
                      color=colour, label=f"{corner[:2]} model")
            log = run_folder(build / "model", "model", corner) / "command.log"
            transistor = model_fit.figures(log.read_text(), ["transistor_access_ns"])["transistor_access_ns"]
            axis.plot([TEMPERATURES[corner]], [transistor], "o", color=colour)
    axis.set_xlabel("Temperature [C]")
    axis.set_ylabel("RWL to Q [ns]")
    axis.set_title("Read access at 0.8 V (lines model, points extracted array)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "access_temperature.png")


# LEAKAGE
def leakage_points(build, corner):
    """(temperature, standby at 0.8 V, retention at 0.6 V) of each leakage run at a corner."""
    points = []
    for folder in sorted(path for path in (build / "leakage" / "spec" / "leakage").glob(f"{corner}*") if path.is_dir()):
        temp = re.search(r"(?m)^\.temp\s+(\S+)", (folder / "run.sp").read_text())
        found = model_fit.figures((folder / "run.log").read_text(), ["leak_ua", "ret_leak_ua"])
        points.append((float(temp.group(1)), found["leak_ua"], found["ret_leak_ua"]))
    if len(points) < 2:
        raise ValueError(f"fewer than two leakage runs at {corner} under {build}")
    return sorted(points)


def plot_leakage(build, out):
    figure, axis = plt.subplots(figsize=(5.4, 3.6))
    for index, (corner, label) in enumerate((("ss_cold", "ss"), ("tt", "tt"), ("ff_hot", "ff"))):
        temps, standby, retention = zip(*leakage_points(build, corner))
        axis.semilogy(temps, standby, marker="o", color=f"C{index}", label=f"{label}, 0.8 V standby")
        axis.semilogy(temps, retention, marker="s", linestyle="--", color=f"C{index}", label=f"{label}, 0.6 V retention")
    with (ROOT / "doc" / "model" / "leakage.csv").open() as record:
        model = [row for row in csv.DictReader(line for line in record if not line.startswith("#")) if row["corner"] == "tt"]
    for mode, vdd, style in (("standby", 0.8, "-"), ("retention", 0.6, "--")):
        curve = [(float(row["temp_c"]), float(row["leakage_ua"])) for row in model
                 if row["mode"] == mode and abs(float(row["vdd_v"]) - vdd) < 1e-6]
        if len(curve) < 2:
            raise ValueError(f"the model's leakage record has fewer than two tt {mode} points at {vdd} V")
        axis.semilogy(*zip(*curve), style, color="black", linewidth=0.8, label=f"tt model, {mode}")
    axis.set_xlabel("Temperature [C]")
    axis.set_ylabel("Array leakage [uA]")
    axis.set_title("Array leakage, word lines off", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6.5, ncol=2)
    save(figure, out / "leakage_temperature.png")


# WRITE VMIN
def plot_write_vmin(out):
    with (ROOT / "doc" / "stress_vmin.csv").open() as table:
        rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for index, corner in enumerate(("sf_cold", "fs_cold")):
        found = [row for row in rows if row["corner"] == corner]
        if len(found) != 8 or any(not row["lowest_pass_v"] for row in found):
            raise ValueError(f"the write Vmin table lacks a passing supply for some code at {corner}")
        codes = [int(row["code"]) for row in found]
        supplies = [float(row["lowest_pass_v"]) for row in found]
        # A code that still passed at the table's lowest supply is drawn as a bound only
        bounded = [bool(row["highest_fail_v"]) for row in found]
        axis.plot(codes, supplies, color=f"C{index}", label=corner)
        axis.plot([c for c, b in zip(codes, bounded) if b], [v for v, b in zip(supplies, bounded) if b], "o",
                  color=f"C{index}")
        axis.plot([c for c, b in zip(codes, bounded) if not b], [v for v, b in zip(supplies, bounded) if not b],
                  "v", color=f"C{index}")
    axis.set_xlabel("ACODE")
    axis.set_ylabel("Lowest supply that writes [V]")
    axis.set_title("Stressed calibration write, row 0, 1 MHz (v: no failure found)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "write_vmin.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--only-vmin", action="store_true", help="draw the write Vmin plot alone, from its committed table")
    parser.add_argument("--only-leakage", action="store_true", help="draw the leakage plot alone, from the leakage runs")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    if args.only_leakage:
        plot_leakage(args.build, args.out)
        return
    plot_write_vmin(args.out)
    if args.only_vmin:
        return
    plot_butterflies(args.build, args.out)
    plot_offset(args.build, args.out)
    plot_vddc(args.out)
    plot_leakage(args.build, args.out)
    plot_access(args.build, args.out)


if __name__ == "__main__":
    main()
