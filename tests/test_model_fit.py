import math

import numpy as np
import pytest

from sram10t import model_fit, rawfile
from sram10t.model_fit import FitError
from test_posts import ascii_raw

VDD = 0.8


def test_crossing_directions():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where(time < 1e-9, 0.0, np.where(time < 3e-9, VDD, 0.0))
    assert model_fit.crossing(time, wave, VDD / 2, 0, 1) == pytest.approx(1e-9, abs=0.011e-9)
    assert model_fit.crossing(time, wave, VDD / 2, 0, -1) == pytest.approx(3e-9, abs=0.011e-9)
    assert model_fit.crossing(time, wave, VDD / 2, 1.5e-9, 0) == pytest.approx(3e-9, abs=0.011e-9)
    with pytest.raises(FitError):
        model_fit.crossing(time, wave, VDD / 2, 3.5e-9, 0)


def test_capacitance_of_a_steady_discharge():
    """20 fF at 4 uA falls 0.2 V a nanosecond."""
    time = np.linspace(0, 10e-9, 1001)
    level = np.where(time < 3e-9, VDD, VDD - (time - 3e-9) * 4e-6 / 20e-15)
    assert model_fit.capacitance_ff(time, level, 4e-6, VDD - 0.01, 0.2, 3e-9) == pytest.approx(20.0, rel=1e-3)
    with pytest.raises(FitError):
        model_fit.capacitance_ff(time, level, 4e-6, 0.2, VDD - 0.01, 3e-9)


def test_effective_current_is_the_harmonic_mean_over_the_swing():
    level = np.linspace(0.2, 0.8, 601)
    assert model_fit.effective_current_ua(level, np.full_like(level, 5e-6)) == pytest.approx(5.0)
    # Half the swing at 2 uA and half at 8 uA: 3.2 uA, not the 5 uA of a plain mean.
    current = np.where(level < 0.5, 2e-6, 8e-6)
    assert model_fit.effective_current_ua(level, current) == pytest.approx(3.2, rel=0.01)
    assert model_fit.effective_current_ua(level[::-1], -current[::-1]) == pytest.approx(3.2, rel=0.01)
    with pytest.raises(FitError):
        model_fit.effective_current_ua(level, np.where(level < 0.5, 0.0, 1e-6))


def test_discharge_time():
    """20 fF through 0.6 V at four stacks of 10 uA: 0.3 ns."""
    assert model_fit.discharge_ns(20, 600, 4, 10) == pytest.approx(0.3)


def test_slopes_have_their_sign():
    assert model_fit.log_slope(1.0, math.e, 0.2) == pytest.approx(5.0)
    assert model_fit.log_slope(math.e, 1.0, 0.2) == pytest.approx(-5.0)
    assert model_fit.linear_slope(300, 390, 0.2) == pytest.approx(450)
    assert model_fit.linear_slope(390, 300, 0.2) == pytest.approx(-450)
    with pytest.raises(FitError):
        model_fit.log_slope(0.0, 1.0, 0.2)


def test_sigma_and_margin_slope():
    assert model_fit.combined_sigma(3.0, 0.5, 8.0) == pytest.approx(5.0)
    slope = model_fit.margin_per_level([800, 780, 760], [300, 310, 320])
    assert slope == pytest.approx([-0.5, -0.5, -0.5])
    with pytest.raises(FitError):
        model_fit.margin_per_level([800, 800], [300, 310])


def test_figures_must_all_be_there_and_numbers():
    text = "note: x\nleak_ua = 0.0054\nvddc_mv_0 = 799.9\n"
    assert model_fit.figures(text, ["leak_ua", "vddc_mv_0"]) == {"leak_ua": 0.0054, "vddc_mv_0": 799.9}
    with pytest.raises(FitError):
        model_fit.figures(text, ["leak_ua", "vddc_mv_1"])
    with pytest.raises(FitError):
        model_fit.figures("leak_ua = nan\n", ["leak_ua"])
    with pytest.raises(FitError):
        model_fit.figures("leak_ua = 1\nleak_ua = 2\n", ["leak_ua"])
    with pytest.raises(FitError):
        model_fit.figures("leak_ua = 1.2.3\n", ["leak_ua"])


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write_params(path, {"stacks": 4, "rbl_cap_ff": 20.05}, ["typed out by a test"])
    assert path.read_text().startswith("# typed out by a test\n")
    assert model_fit.read_params(path) == {"stacks": 4.0, "rbl_cap_ff": 20.05}
    path.write_text("stacks 4\nstacks 5\n")
    with pytest.raises(FitError):
        model_fit.read_params(path)
    path.write_text("stacks\n")
    with pytest.raises(FitError):
        model_fit.read_params(path)
    with pytest.raises(FitError):
        model_fit.write_params(path, {"stacks": float("nan")}, [])


REPLICA = """.subckt replica_bl REN PRE_RN SAE VDD VSS
XW0 RRWL VSS VDD VSS rb_stack
XS0 RRWL VDD RBLR VSS rb_stack
XS1 RRWL VDD RBLR VSS rb_stack
XS2 RRWL VDD RBLR VSS rb_stack
XS3 VSS VSS RBLR VSS rb_stack
.ends replica_bl
"""


def test_replica_stacks_counts_only_the_ones_turned_on():
    assert model_fit.replica_stacks("* cells\n" + REPLICA) == 3
    with pytest.raises(FitError):
        model_fit.replica_stacks(".subckt sense_amp A B\n.ends\n")
    with pytest.raises(FitError):
        model_fit.replica_stacks(REPLICA.replace("RRWL VDD RBLR", "VSS VSS RBLR"))


def replica_plot(tmp_path, slow_column):
    """Word line at 1 ns, replica from 1.1 ns at 2 V/ns, detector at 1.4 ns, SAEN 0.1 ns and SAE
    0.1 ns later, every Q 0.5 ns after SAE and one column 0.9 ns after it."""
    time = np.round(np.arange(0, 4e-9, 1e-12), 15)

    def edge(at, rising=True):
        wave = np.clip((time - at) / 20e-12 + 0.5, 0, 1) * VDD
        return wave if rising else VDD - wave

    replica = np.clip(VDD + 0.02 - np.clip(time - 1.09e-9, 0, None) * 2e9, 0, VDD + 0.02)
    vectors = {"time": time, "v(xrb.rrwl)": edge(1e-9), "v(xrb.rblr)": replica, "v(xrb.det)": edge(1.4e-9),
               "v(xrb.saen)": edge(1.5e-9, False), "v(sae)": edge(1.6e-9)}
    for column in range(16):
        vectors[f"v(q{column})"] = edge(1.6e-9 + (0.9e-9 if column == slow_column else 0.5e-9), column % 2 == 0)
    path = tmp_path / "replica.raw"
    path.write_text(ascii_raw([("Transient Analysis", vectors)]))
    return rawfile.read_plot(path, "transient")


@pytest.mark.parametrize("slow_column", [0, 15])
def test_replica_timing(tmp_path, slow_column):
    timing = model_fit.replica_timing(replica_plot(tmp_path, slow_column), VDD, 0.01)
    assert timing["wl_delay_ns"] == pytest.approx(0.105, abs=0.003)
    assert timing["discharge_ns"] == pytest.approx(0.295, abs=0.003)
    assert timing["det_drop_mv"] == pytest.approx(590, abs=3)
    assert timing["det_delay_ns"] == pytest.approx(0.1, abs=0.003)
    assert timing["sae_delay_ns"] == pytest.approx(0.1, abs=0.003)
    assert timing["latch_delay_ns"] == pytest.approx(0.9, abs=0.003)


def test_replica_timing_without_sae_fails(tmp_path):
    plot = replica_plot(tmp_path, 3)
    plot.vectors["v(sae)"] = np.zeros_like(plot.scale)
    with pytest.raises(FitError):
        model_fit.replica_timing(plot, VDD, 0.01)
