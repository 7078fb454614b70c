import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_fit, rawfile
from .butterfly import Butterfly, write_margin
from .model_fit import FitError

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "rtl" / "sram10t_model.sv"
CODES = 8
SAMPLES = 16                   # mismatch samples a code
SUPPLY_TOP = 1.0
TEST_CURRENT = 4e-6            # drawn from the replica bitline in the capacitance run
STEP = 0.01                    # replica level below the supply where a discharge is taken to start
CAP_START = 3e-9               # test current on
READ_ROWS = (0, 15)
PERIOD = 40e-9


class BenchError(RuntimeError):
    """A simulation failed or left no figure."""


# HEADERS
def header_at(header, vdd=None, temp=None, mismatch_seed=None):
    """The corner's header at another supply or temperature, or with the kit's mismatch models."""
    lines = []
    for line in header.splitlines():
        if vdd is not None and re.match(r"(?i)^\.param\s+vdd\s*=", line):
            line = f".param vdd={vdd:g}"
        elif temp is not None and re.match(r"(?i)^\.temp\b", line):
            line = f".temp {temp:g}"
        elif mismatch_seed is not None and re.match(r"(?i)^\.lib\s+\S+cornerMOS[lh]v\.lib\s+mos_\w\w\s*$", line):
            line = line.rstrip() + "_mismatch"
        elif mismatch_seed is not None and re.match(r"(?i)^\.option\s", line):
            line = re.sub(r"seed=\d+", f"seed={mismatch_seed}", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    wanted = []
    if vdd is not None:
        wanted.append(rf"(?m)^\.param vdd={vdd:g}$")
    if temp is not None:
        wanted.append(rf"(?m)^\.temp {temp:g}$")
    if mismatch_seed is not None:
        wanted += [r"(?m)cornerMOSlv\.lib mos_\w\w_mismatch$", rf"(?m)^\.option .*seed={mismatch_seed}\b"]
    for pattern in wanted:
        if not re.search(pattern, text):
            raise BenchError(f"the corner's header has no line for {pattern}")
    return text


# NGSPICE
class Runner:
    def __init__(self, work, netlist):
        self.work = work
        self.netlist = netlist
        self.seconds = 0.0
        self._children = self._child_seconds()

    @staticmethod
    def _child_seconds():
        times = os.times()
        return times.children_user + times.children_system

    def run(self, name, header, body, params=None):
        """Runs one deck: its title line, the header, the cells, parameters and the body."""
        title, _, rest = body.partition("\n")
        params = "".join(f".param {key}={value:.6g}\n.csparam {key}={value:.6g}\n"
                         for key, value in (params or {}).items())
        deck = self.work / f"{name}.sp"
        deck.write_text(f"{title}\n{header}.include {self.netlist}\n{params}"
                        + rest.replace("$ROOT", str(ROOT)))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work, capture_output=True, text=True)
        children = self._child_seconds()
        seconds, self._children = children - self._children, children
        self.seconds += seconds
        log = result.stdout + result.stderr + f"\ncpu_s = {seconds:.1f}\n"
        (self.work / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small", log):
            raise BenchError(f"{name}: ngspice failed (exit {result.returncode}), see {name}.log")
        return log

    def plot(self, raw, name):
        return rawfile.read_plot(self.work / raw, name)


# BLOCK RUNS
def replica_capacitance(runner, header):
    """The replica bitline discharged by a known current. Returns the time axis and its level."""
    runner.run("cap", header, (DECKS / "cap.sp").read_text(), {"itest": TEST_CURRENT})
    cap = runner.plot("model_cap.raw", "transient")
    return cap.scale, np.asarray(cap["v(xrb.rblr)"])


def read_path(runner, tag, header, vdd):
    """Drop, stage delays and stack current at one condition."""
    runner.run(f"replica_{tag}", header, (DECKS / "replica.sp").read_text())
    timing = model_fit.replica_timing(runner.plot("model_replica.raw", "transient"), vdd, STEP)
    stack = runner.plot("model_stack.raw", "dc transfer")
    current = model_fit.effective_current_ua(stack.scale, stack["i(vstack_bl)"])
    return dict(timing, read_current_ua=current)


def leakage(runner, tag, header):
    """Standby current at the header's supply and retention current at 0.6 V, from one run."""
    log = runner.run(f"leakage_{tag}", header, (ROOT / "benches" / "leakage.sp").read_text())
    return model_fit.figures(log, ["leak_ua", "ret_leak_ua"])


def wake_up(runner, tag, header):
    log = runner.run(f"wake_{tag}", header, (DECKS / "wake.sp").read_text())
    return model_fit.figures(log, ["wake_ns"])["wake_ns"]


def assist_levels(runner, tag, header):
    log = runner.run(f"assist_{tag}", header, (DECKS / "assist.sp").read_text())
    names = [f"vddc_mv_{code}" for code in range(CODES)] + [f"unsettled_cells_{code}" for code in range(CODES)]
    found = model_fit.figures(log, names)
    unsettled = [code for code in range(CODES) if found[f"unsettled_cells_{code}"] != 0]
    if unsettled:
        raise BenchError(f"assist_{tag}: the column's cells did not settle at codes {unsettled}")
    return [found[f"vddc_mv_{code}"] for code in range(CODES)]


def write_trials(runner, name, header, vdd, trials):
    """Write margins of trials given as (VDDC level in mV, stressed), one butterfly each."""
    lines = [f"sram10t write margin: {len(trials)} cells written at their column's level",
             f".include {DECKS / 'write_trial.spi'}",
             "vsweep sweep 0 0",
             "vstress stress_src 0 {vdd}", "rstress stress_src stress 1k",
             "vnormal normal_src 0 0", "rnormal normal_src normal 1k",
             "vsupply vdd 0 {vdd}"]
    saves = []
    for index, (level_mv, stressed) in enumerate(trials):
        cell = f"xt{index}.xcell"
        lines += [f"vlevel{index} level{index} 0 {level_mv * 1e-3:.6f}",
                  f"xt{index} level{index} {'stress' if stressed else 'normal'} vdd 0 write_trial",
                  f"bq{index} {cell}.q 0 I = (v(sweep) < {{vdd + 0.01}} ? (v({cell}.q) - v(sweep)) / 10 : 0)",
                  f"bqb{index} {cell}.qb 0 I = (v(sweep) > {{vdd + 0.01}} ? "
                  f"(v({cell}.qb) - v(sweep) + {{vdd + 0.02}}) / 10 : 0)",
                  f".nodeset v({cell}.qb)=0"]
        saves += [f"v({cell}.q)", f"v({cell}.qb)"]
    sweep_end = 2 * vdd + 0.02
    lines += [".options klu rshunt=1e12", ".control", "save v(sweep) " + " ".join(saves),
              f"dc vsweep 0 {sweep_end:.4f} 20m", "write model_write.raw", ".endc", ".end"]
    runner.run(name, header, "\n".join(lines) + "\n")
    plot = runner.plot("model_write.raw", "dc transfer")
    sweep = np.asarray(plot["v(sweep)"])
    second = sweep > vdd + 0.01
    margins = []
    for index in range(len(trials)):
        q = np.asarray(plot[f"v(xt{index}.xcell.q)"])
        qb = np.asarray(plot[f"v(xt{index}.xcell.qb)"])
        butterfly = Butterfly.from_curves(q[~second], qb[~second], qb[second], q[second])
        margins.append(write_margin(butterfly, 0) * 1e3)
    return margins


def assist_spread(runner, header, vdd):
    """Sigma of each code's level over SAMPLES assists with the kit's mismatch."""
    lines = ["sram10t write assist level spread: assists with mismatch at every code",
             "vsupply vdd 0 {vdd}", "vhigh high_src 0 {vdd}", "rhigh high_src high 1k", "vlow low_src 0 0",
             "rlow low_src low 1k"]
    for code in range(CODES):
        bits = ["high" if code >> bit & 1 else "low" for bit in range(3)]
        for sample in range(SAMPLES):
            lines.append(f"xa{code}_{sample} high {' '.join(bits)} vddc{code}_{sample} vdd 0 write_assist")
    lines += [".control", "op"]
    for code in range(CODES):
        for sample in range(SAMPLES):
            lines.append(f"let level = v(vddc{code}_{sample}) * 1000")
            lines.append(f'echo "level_{code}_{sample} = $&level"')
    lines += [".endc", ".end"]
    log = runner.run("assist_mismatch", header, "\n".join(lines) + "\n")
    names = [f"level_{code}_{sample}" for code in range(CODES) for sample in range(SAMPLES)]
    found = model_fit.figures(log, names)
    return [float(np.std([found[f"level_{code}_{sample}"] for sample in range(SAMPLES)], ddof=1))
            for code in range(CODES)]


def transistor_access(runner, header, vdd):
    """Worst read word line to Q over the sixteen bits of two reads of the extracted core."""
    runner.work.joinpath("state.spi").write_text(core_state())
    runner.run("read", header, (DECKS / "read.sp").read_text())
    return read_access_ns(runner.plot("model_read.raw", "transient"), vdd)


def read_access_ns(plot, vdd, rows=READ_ROWS):
    """Slowest word line to Q of the reads at the first CLK rises, each of which must move every Q."""
    time_axis, half = plot.scale, vdd / 2
    worst, clock_rise = 0.0, -np.inf
    for row in rows:
        clock_rise = model_fit.crossing(time_axis, plot["v(clk)"], half, clock_rise, 1)
        word_line = model_fit.crossing(time_axis, plot[f"v(xcore.rwl{row})"], half, clock_rise, 1)
        for column in range(16):
            flip = model_fit.crossing(time_axis, plot[f"v(q{column})"], half, word_line, 0)
            if flip > clock_rise + PERIOD / 2:
                raise BenchError(f"Q{column} of the row {row} read moved only after CLK fell")
            worst = max(worst, flip - word_line)
    return worst * 1e9


def array_state(array, latch):
    """Rows 0 and 15 hold 0xAAAA and 0x5555, the rest a checkerboard, and every output latch
    0x5555, so that a read of either row moves all sixteen bits. array and latch name the
    array instance and a latch's true node with {column} in it."""
    lines = []
    for row in range(16):
        for column in range(16):
            one = column % 2 == (1 if row == 0 else 0) if row in (0, 15) else (row + column) % 2 == 1
            high, low = ("q", "qb") if one else ("qb", "q")
            lines.append(f".ic v({array}.xr{row}c{column}_{high})={{vdd}} v({array}.xr{row}c{column}_{low})=0")
    for column in range(16):
        one = column % 2 == 0
        true_node = latch.format(column=column)
        high, low = (true_node, true_node.replace("sq", "sqb")) if one else (true_node.replace("sq", "sqb"), true_node)
        output = "{vdd}" if one else "0"
        lines.append(f".ic v({high})={{vdd}} v({low})=0 v(q{column})={output}")
    return "\n".join(lines) + "\n"


def core_state():
    return array_state("xcore.xarr", "xcore.sq{column}")


def latch_delay(runner, header, vdd):
    """SAE to the slowest Q in a read of row 0 of the extracted array, the latches fired by the replica."""
    runner.work.joinpath("latch_state.spi").write_text(array_state("xarr", "xs{column}.sq"))
    runner.run("latch", header, (DECKS / "latch.sp").read_text())
    plot = runner.plot("model_latch.raw", "transient")
    time_axis, half = plot.scale, vdd / 2
    word_line = model_fit.crossing(time_axis, plot["v(rwl0)"], half, 0.0, 1)
    sae = model_fit.crossing(time_axis, plot["v(sae)"], half, word_line, 1)
    return max(model_fit.crossing(time_axis, plot[f"v(q{column})"], half, sae, 0) - sae for column in range(16)) * 1e9


# MODEL
def model_access(work, params_path, vdd, temp):
    image = work / "model_access.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(DECKS / "access_tb.sv"), str(MODEL)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0 or compile_run.stderr.strip():
        raise BenchError(f"iverilog: {compile_run.stderr.strip() or 'exit ' + str(compile_run.returncode)}")
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params_path}", f"+vdd={vdd}", f"+temp={temp}"],
                            cwd=work, capture_output=True, text=True)
    (work / "model_access.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exit {result.returncode}: {result.stdout.strip()[-300:]}")
    return model_fit.figures(result.stdout, ["model_access_ns", "model_equation_ns", "model_leakage_ua",
                                             "model_ret_leakage_ua", "model_wake_ns"])


# PARAMETERS
def parameters(runner, header, vdd, temp, stacks):
    other_temp = 85.0 if temp < 50 else -20.0
    conditions = {
        "reference": header,
        "supply": header_at(header, vdd=SUPPLY_TOP),
        "temperature": header_at(header, temp=other_temp),
    }
    supplies = {"reference": vdd, "supply": SUPPLY_TOP, "temperature": vdd}
    # The capacitance is taken once, at the corner's own supply and temperature, and held at
    # the other conditions.
    cap_time, cap_level = replica_capacitance(runner, header)
    read, leak, wake, levels, margins, stressed = {}, {}, {}, {}, {}, {}
    for tag, text in conditions.items():
        read[tag] = read_path(runner, tag, text, supplies[tag])
        leak[tag] = leakage(runner, tag, text)
        wake[tag] = wake_up(runner, tag, text)
        levels[tag] = assist_levels(runner, tag, text)
        trials = [(level, False) for level in levels[tag]] + [(level, True) for level in levels[tag]]
        found = write_trials(runner, f"write_{tag}", text, supplies[tag], trials)
        margins[tag], stressed[tag] = found[:CODES], found[CODES:]

    # The latch delay at the corner comes from a read of the extracted array, whose coupling
    # between read bitlines the lumped columns leave out, and the lumped runs give its drift.
    # The lumped figure is printed as latch_lumped_ns for comparison.
    array_latch_ns = latch_delay(runner, header, vdd)

    dv, dt = SUPPLY_TOP - vdd, other_temp - temp
    ref = read["reference"]
    ref["rbl_cap_ff"] = model_fit.capacitance_ff(cap_time, cap_level, TEST_CURRENT, vdd - STEP,
                                                 vdd - STEP - ref["det_drop_mv"] * 1e-3, CAP_START)
    gate = {tag: sum(read[tag][name] for name in ("wl_delay_ns", "det_delay_ns", "sae_delay_ns", "latch_delay_ns"))
            for tag in read}
    params = {
        "ref_vdd_v": vdd, "ref_temp_c": temp, "stacks": stacks,
        "rbl_cap_ff": ref["rbl_cap_ff"],
        "det_drop_mv": ref["det_drop_mv"],
        "det_drop_per_v": model_fit.log_slope(ref["det_drop_mv"], read["supply"]["det_drop_mv"], dv),
        "det_drop_per_c": model_fit.log_slope(ref["det_drop_mv"], read["temperature"]["det_drop_mv"], dt),
        "read_current_ua": ref["read_current_ua"],
        "read_current_per_v": model_fit.log_slope(ref["read_current_ua"], read["supply"]["read_current_ua"], dv),
        "read_current_per_c": model_fit.log_slope(ref["read_current_ua"], read["temperature"]["read_current_ua"], dt),
        "wl_delay_ns": ref["wl_delay_ns"], "det_delay_ns": ref["det_delay_ns"], "sae_delay_ns": ref["sae_delay_ns"],
        "latch_delay_ns": array_latch_ns,
        "gate_delay_per_v": model_fit.log_slope(gate["reference"], gate["supply"], dv),
        "gate_delay_per_c": model_fit.log_slope(gate["reference"], gate["temperature"], dt),
        "stress_mv": float(np.mean(np.subtract(margins["reference"], stressed["reference"]))),
        "leakage_ref_ua": leak["reference"]["leak_ua"],
        "leakage_per_v": model_fit.log_slope(leak["reference"]["leak_ua"], leak["supply"]["leak_ua"], dv),
        "leakage_per_c": model_fit.log_slope(leak["reference"]["leak_ua"], leak["temperature"]["leak_ua"], dt),
        "ret_leak_ua": leak["reference"]["ret_leak_ua"],
        "ret_leak_per_c": model_fit.log_slope(leak["reference"]["ret_leak_ua"], leak["temperature"]["ret_leak_ua"], dt),
        "wake_ns": wake["reference"],
        "wake_per_v": model_fit.log_slope(wake["reference"], wake["supply"], dv),
        "wake_per_c": model_fit.log_slope(wake["reference"], wake["temperature"], dt),
    }

    # MISMATCH
    # Cells with the kit's mismatch models at the nominal levels, and the assists' level spread
    # carried through the margin's slope against VDDC.
    cell_trials = [(level, False) for level in levels["reference"] for _ in range(SAMPLES)]
    spread_header = header_at(header, mismatch_seed=1)
    found = write_trials(runner, "write_mismatch", spread_header, vdd, cell_trials)
    cell_sigma = [float(np.std(found[code * SAMPLES:(code + 1) * SAMPLES], ddof=1)) for code in range(CODES)]
    level_sigma = assist_spread(runner, spread_header, vdd)
    slope = model_fit.margin_per_level(levels["reference"], margins["reference"])

    for code in range(CODES):
        params[f"wm_mv_{code}"] = margins["reference"][code]
    for code in range(CODES):
        params[f"wm_sigma_mv_{code}"] = model_fit.combined_sigma(cell_sigma[code], slope[code], level_sigma[code])
    for code in range(CODES):
        params[f"wm_per_v_mv_{code}"] = model_fit.linear_slope(margins["reference"][code], margins["supply"][code], dv)
    for code in range(CODES):
        params[f"wm_per_c_mv_{code}"] = model_fit.linear_slope(margins["reference"][code], margins["temperature"][code], dt)
    for code in range(CODES):
        params[f"vddc_mv_{code}"] = levels["reference"][code]

    checks = {
        "replica_discharge_ns": ref["discharge_ns"],
        "latch_lumped_ns": ref["latch_delay_ns"],
        "replica_equation_ns": model_fit.discharge_ns(ref["rbl_cap_ff"], ref["det_drop_mv"], stacks, ref["read_current_ua"]),
        "cell_sigma_max_mv": max(cell_sigma),
        "level_sigma_max_mv": max(level_sigma),
        "stress_spread_mv": float(np.ptp(np.subtract(margins["reference"], stressed["reference"]))),
    }
    return params, checks


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError, OSError) as error:
        print(f"model bench: no corner to run at ({error})", file=sys.stderr)
        return 1

    try:
        runner = Runner(work, netlist)
        stacks = model_fit.replica_stacks(netlist.read_text())
        params, checks = parameters(runner, header_text, vdd, temp, stacks)
        params_path = work / "model_params.txt"
        model_fit.write_params(params_path, params, [
            f"sram10t model parameters at {corner} ({vdd:g} V, {temp:g} C)",
            "Typed out by python/sram10t/model_bench.py from its block runs at this corner.",
            f"Write-margin sigma from {SAMPLES} cells and {SAMPLES} assists a code with the kit's mismatch models, seed 1.",
        ])
        transistor_ns = transistor_access(runner, header_text, vdd)
        model = model_access(work, params_path, vdd, temp)
    except (BenchError, FitError, rawfile.RawFileError, OSError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    error_pct = abs(model["model_access_ns"] - transistor_ns) / transistor_ns * 100
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")
    print(f"model_access_ns = {model['model_access_ns']:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"access_err_pct = {error_pct:.3f}")
    print(f"leakage_ua = {model['model_leakage_ua']:.5g}")
    print(f"ret_leakage_ua = {model['model_ret_leakage_ua']:.5g}")
    print(f"wake_ns = {model['model_wake_ns']:.4f}")
    print(f"ngspice_cpu_s = {runner.seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
