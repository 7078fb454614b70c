import re

import numpy as np
import pytest

from sram10t import model_bench, rawfile
from sram10t.model_fit import FitError
from test_posts import ascii_raw

VDD = 0.8
HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=0.8
"""


def test_header_at_other_conditions():
    text = model_bench.header_at(HEADER, vdd=1.0, temp=85)
    assert ".param vdd=1\n" in text and ".temp 85\n" in text and "mos_tt\n" in text
    text = model_bench.header_at(HEADER, mismatch_seed=3)
    assert text.count("mos_tt_mismatch\n") == 2 and "res_typ\n" in text and "seed=3 " in text
    assert ".temp 27\n" in text and ".param vdd=0.8\n" in text
    with pytest.raises(model_bench.BenchError):
        model_bench.header_at(HEADER.replace(".temp 27\n", ""), temp=85)


def test_core_state_moves_every_bit_in_both_reads():
    state = {}
    for node, level in re.findall(r"v\(([\w.]+)\)=(\S+)", model_bench.core_state()):
        state[node] = level
    def word(prefix, row=None):
        bits = 0
        for column in range(16):
            high = state[f"{prefix}{column}_q" if row is not None else f"xcore.sq{column}"] == "{vdd}"
            bits |= high << column
        return bits
    latches = word("xcore.sq")
    first = word("xcore.xarr.xr0c", 0)
    second = word("xcore.xarr.xr15c", 15)
    assert latches ^ first == 0xFFFF and first ^ second == 0xFFFF
    assert len(state) == 2 * 256 + 3 * 16


def read_plot(tmp_path, late_row, late_column):
    """CLK rises at 20 and 60 ns, RWL 1.5 ns later, each Q 1.6 ns after RWL and one Q 2.4 ns after."""
    time = np.round(np.arange(0, 80e-9, 0.01e-9), 14)

    vectors = {"time": time}
    vectors["v(clk)"] = np.where((time % 40e-9) >= 20e-9, VDD, 0.0)
    vectors["v(xcore.rwl0)"] = np.where((time > 21.5e-9) & (time < 30e-9), VDD, 0.0)
    vectors["v(xcore.rwl15)"] = np.where((time > 61.5e-9) & (time < 70e-9), VDD, 0.0)
    for column in range(16):
        first = 21.5e-9 + (2.4e-9 if (late_row, late_column) == (0, column) else 1.6e-9)
        second = 61.5e-9 + (2.4e-9 if (late_row, late_column) == (15, column) else 1.6e-9)
        high = column % 2 == 1
        bit = np.where(time < first, not high, np.where(time < second, high, not high))
        vectors[f"v(q{column})"] = bit * VDD
    path = tmp_path / "read.raw"
    path.write_text(ascii_raw([("Transient Analysis", vectors)]))
    return rawfile.read_plot(path, "transient")


@pytest.mark.parametrize("late", [(0, 3), (15, 12)])
def test_read_access_takes_the_slowest_bit(tmp_path, late):
    assert model_bench.read_access_ns(read_plot(tmp_path, *late), VDD) == pytest.approx(2.4, abs=0.02)


def test_a_bit_that_never_moves_fails(tmp_path):
    plot = read_plot(tmp_path, 0, 3)
    plot.vectors["v(q5)"] = np.zeros_like(plot.scale)
    with pytest.raises(FitError):
        model_bench.read_access_ns(plot, VDD)


class LogRunner:
    """Answers every deck with the same log."""

    def __init__(self, log):
        self.log = log

    def run(self, name, header, body):
        return self.log


def test_leakage_gives_standby_and_retention():
    log = "leak_ua = 0.574775\ncell_supply_ua = 0.148601\nret_drift_pct = 0\nret_leak_ua = 0.269175\n"
    assert model_bench.leakage(LogRunner(log), "reference", HEADER) == {"leak_ua": 0.574775, "ret_leak_ua": 0.269175}
    assert model_bench.wake_up(LogRunner("wake_ns = 0.763544\n"), "reference", HEADER) == pytest.approx(0.763544)


def test_an_unsettled_retention_run_fails():
    log = ("leak_ua = 0.574775\nret_drift_pct = 3.2\n"
           "retention current not settled after 1 s: its parts moved by up to 3.2 % over the last half\n")
    with pytest.raises(FitError):
        model_bench.leakage(LogRunner(log), "reference", HEADER)
