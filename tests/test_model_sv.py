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
}
for code, margin in enumerate(MARGINS):
    PARAMS.update({f"wm_mv_{code}": margin, f"wm_sigma_mv_{code}": 10, f"wm_per_v_mv_{code}": 400,
                   f"wm_per_c_mv_{code}": -0.5, f"vddc_mv_{code}": 800 - 25 * code})


def run(tmp_path, params_text):
    image = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(CHECK), str(MODEL)], check=True)
    (tmp_path / "params.txt").write_text(params_text)
    result = subprocess.run(["vvp", "-n", str(image), "+model_params=params.txt"], cwd=tmp_path,
                            capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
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
