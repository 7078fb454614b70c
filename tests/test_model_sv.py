import math
import re
import subprocess

import pytest

from conftest import HERE

ROOT = HERE.parent
MODEL = ROOT / "rtl" / "sram10t_model.sv"
CHECK = HERE / "cases" / "model_check_tb.sv"

MARGINS = [-80, -40, 0, 50, 60, 70, 75, 80]
PARAMS = {
    "ref_vdd_v": 0.8, "ref_temp_c": 27, "stacks": 4, "rbl_cap_ff": 40,
    "det_drop_mv": 500, "det_drop_per_v": 0, "det_drop_per_c": -0.001,
    "read_current_ua": 2, "read_current_per_v": 3, "read_current_per_c": 0.001,
    "wl_delay_ns": 0.1, "det_delay_ns": 0.3, "sae_delay_ns": 0.2, "latch_delay_ns": 0.4,
    "gate_delay_per_v": -2, "gate_delay_per_c": 0,
    "stress_mv": 50, "leakage_ref_ua": 0.05, "leakage_per_v": 1, "leakage_per_c": 0.03,
    "ret_leak_ua": 0.02, "ret_leak_per_c": 0.04, "wake_ns": 0.5, "wake_per_v": -2, "wake_per_c": 0.001,
}
for code, margin in enumerate(MARGINS):
    PARAMS.update({f"wm_mv_{code}": margin, f"wm_sigma_mv_{code}": 10, f"wm_per_v_mv_{code}": 400,
                   f"wm_per_c_mv_{code}": -0.5, f"vddc_mv_{code}": 800 - 25 * code})


# Row 3 is read, RET is raised over a read and a write of row 5, and row 5 is read in the first
# cycle after RET falls, then row 3 again.
RETENTION_TB = """`timescale 1ns / 1ps
module retention_tb;
    logic        clk = 0, ce = 0, we = 0, cal = 0, ret = 0;
    logic [3:0]  a = 0;
    logic [15:0] d = 0;
    logic [2:0]  acode = 7;
    logic [15:0] q;

    sram10t_model model (.clk, .ce, .we, .cal, .ret, .a, .d, .acode, .q);

    always #20 clk = ~clk;

    task automatic launch(input logic enable, write, retain, input logic [3:0] row, input logic [15:0] data);
        @(negedge clk);
        {ce, we, ret, a, d} = {enable, write, retain, row, data};
    endtask

    initial begin
        #1;
        model.memory[3] = 16'h1234;
        model.memory[5] = 16'h0000;
        $display("ret_ref = %.6e", model.ret_leakage_ua());
        $display("wake_ref = %.6f", model.wake_up_ns());
        model.set_conditions(1.0, 85.0);
        $display("ret_hot = %.6e", model.ret_leakage_ua());
        $display("wake_hot = %.6f", model.wake_up_ns());
        model.set_conditions(0.8, 27.0);

        launch(1, 0, 0, 3, 0);
        launch(1, 0, 1, 5, 0);
        $display("q_before = %h", q);
        launch(1, 1, 1, 5, 16'hffff);
        $display("q_held = %h", q);
        launch(1, 0, 0, 5, 0);
        launch(1, 0, 0, 3, 0);
        $display("q_wake = %h", q);
        launch(0, 0, 0, 0, 0);
        $display("q_after = %h", q);
        $display("row_5 = %h", model.memory[5]);
        $finish;
    end
endmodule
"""


def run(tmp_path, params_text, bench=CHECK):
    image = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(bench), str(MODEL)], check=True)
    (tmp_path / "params.txt").write_text(params_text)
    result = subprocess.run(["vvp", "-n", str(image), "+model_params=params.txt"], cwd=tmp_path,
                            capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+.\deE]+)$", result.stdout)}
    return result, figures


def text(params):
    return "# test parameters\n" + "".join(f"{name} {value}\n" for name, value in params.items())


def tail(margin_mv, sigma_mv):
    return 0.5 * math.erfc(margin_mv / (sigma_mv * math.sqrt(2)))


def test_figures_follow_the_equations(tmp_path):
    result, figures = run(tmp_path, text(PARAMS))
    assert result.returncode == 0, result.stdout

    assert figures["access_ref"] == pytest.approx(2.5 + 1.0, rel=1e-5)
    current = 2 * math.exp(3 * 0.2 + 0.001 * 58)
    drop = 500 * math.exp(-0.001 * 58)
    gates = 1.0 * math.exp(-2 * 0.2)
    assert figures["access_hot"] == pytest.approx(40 * drop / (4 * current) * 1e-3 + gates, rel=1e-5)

    assert figures["fail_3"] == pytest.approx(tail(50, 10), rel=1e-4)
    assert figures["fail_3_stressed"] == pytest.approx(0.5, rel=1e-6)
    assert figures["fail_0"] == pytest.approx(tail(-80, 10), rel=1e-6)
    assert figures["fail_0_hot"] == pytest.approx(tail(-80 + 400 * 0.2 - 0.5 * 58, 10), rel=1e-4)

    assert figures["leakage_ref"] == pytest.approx(0.05, rel=1e-5)
    assert figures["leakage_hot"] == pytest.approx(0.05 * math.exp(0.2 + 0.03 * 58), rel=1e-5)


def test_writes_land_only_with_margin(tmp_path):
    result, figures = run(tmp_path, text(PARAMS))
    assert result.returncode == 0, result.stdout
    assert figures["landed_weak"] == 0
    assert figures["landed_strong"] == 16


@pytest.mark.parametrize("damage", ["missing", "unknown", "garbled", "twice"])
def test_a_bad_parameter_file_stops_the_run(tmp_path, damage):
    params = dict(PARAMS)
    body = text(params)
    if damage == "missing":
        del params["wm_sigma_mv_5"]
        body = text(params)
    elif damage == "unknown":
        body += "stack_count 4\n"
    elif damage == "garbled":
        body += "stacks\n"
    else:
        body += "stacks 5\n"
    result, figures = run(tmp_path, body)
    assert result.returncode != 0
    assert "access_ref" not in figures


@pytest.mark.parametrize("wake_ns, waking_word", [(0.5, "0000"), (25, "xxxx")])
def test_retention_blocks_access_and_wakes_in_one_cycle(tmp_path, wake_ns, waking_word):
    bench = tmp_path / "retention_tb.sv"
    bench.write_text(RETENTION_TB)
    result, figures = run(tmp_path, text(dict(PARAMS, wake_ns=wake_ns)), bench)
    assert result.returncode == 0, result.stdout

    assert figures["ret_ref"] == pytest.approx(0.02, rel=1e-5)
    assert figures["ret_hot"] == pytest.approx(0.02 * math.exp(0.04 * 58), rel=1e-5)
    assert figures["wake_hot"] == pytest.approx(wake_ns * math.exp(-2 * 0.2 + 0.001 * 58), rel=1e-5)

    words = dict(re.findall(r"(?m)^(q_\w+|row_5) = (\w+)$", result.stdout))
    assert words["q_before"] == "1234" and words["q_held"] == "1234"
    assert words["row_5"] == "0000"
    # 25 ns of wake-up does not fit the 20 ns low phase, so the first read after RET is unknown
    assert words["q_wake"] == waking_word
    assert words["q_after"] == "1234"


@pytest.mark.parametrize("name", ["ret_leak_per_c", "wake_ns"])
def test_a_missing_retention_parameter_stops_the_run(tmp_path, name):
    params = dict(PARAMS)
    del params[name]
    result, figures = run(tmp_path, text(params))
    assert result.returncode != 0
    assert f"{name} missing" in result.stdout
    assert "access_ref" not in figures
