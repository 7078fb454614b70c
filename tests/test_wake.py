import numpy as np
import pytest

from sram10t import rawfile, wake
from test_posts import ascii_raw

VDD = 0.8
ROWS = (0, 5)
LINES = ["xcore.rbl0", "xcore.wbl0"]


def word(row):
    """A row's stored word, bit c = (row + c) odd, so rows 0 and 5 differ in every bit."""
    return [(row + column) % 2 == 1 for column in range(16)]


def synthetic(right_in=1, dip=0.0, q_start=None, ret_falls=True):
    """RET falls at 10 ns, CLK rises at 20 and 60 ns and falls at 40 and 80 ns. Q takes the word of
    the read of its cycle 2 ns after the rise from cycle right_in on, and holds q_start (all zeros,
    neither row's word) before.
    WBL0 is dip volts short of the supply at the first rise."""
    time = np.round(np.arange(0, 100e-9, 0.05e-9), 15)
    clock = np.where(((time >= 20e-9) & (time < 40e-9)) | ((time >= 60e-9) & (time < 80e-9)), VDD, 0.0)
    q_start = [False] * 16 if q_start is None else q_start
    q = {column: np.full_like(time, VDD if q_start[column] else 0.0) for column in range(16)}
    for cycle, (row, rise) in enumerate(zip(ROWS, (20e-9, 60e-9)), start=1):
        if cycle >= right_in:
            for column, bit in enumerate(word(row)):
                q[column] = np.where(time >= rise + 2e-9, VDD if bit else 0.0, q[column])
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock,
               "v(ret)": np.where((time < 10e-9) | (not ret_falls), VDD, 0.0),
               "v(xcore.rbl0)": np.full_like(time, VDD),
               "v(xcore.wbl0)": np.where(time < 30e-9, VDD - dip, VDD)}
    for column in range(16):
        vectors[f"v(q{column})"] = q[column]
        for row in ROWS:
            vectors[f"v(xcore.xarr.xr{row}c{column}_q)"] = np.full_like(time, VDD if word(row)[column] else 0.0)
    return vectors


def figures(tmp_path, **case):
    path = tmp_path / "wake.raw"
    path.write_text(ascii_raw([("Transient Analysis", synthetic(**case))]))
    return wake.figures(rawfile.read_plot(path, "transient"), ROWS, LINES)


@pytest.mark.parametrize("right_in", [1, 2])
def test_first_right_read_is_counted_from_rets_fall(tmp_path, right_in):
    assert figures(tmp_path, right_in=right_in)["wake_read_cycles"] == right_in


def test_lowest_bitline_at_the_first_rise(tmp_path):
    assert figures(tmp_path, dip=0.03)["wake_bitline_min_mv"] == pytest.approx(770, abs=0.1)
    assert figures(tmp_path)["wake_bitline_min_mv"] == pytest.approx(800, abs=0.1)


def test_q_already_right_before_the_read_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(tmp_path, q_start=word(0))


def test_no_right_read_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(tmp_path, right_in=3)


def test_ret_that_never_falls_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(tmp_path, ret_falls=False)
