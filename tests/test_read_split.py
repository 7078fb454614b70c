import numpy as np
import pytest

from sram10t import rawfile
from sram10t.split import rising, signed_split
from test_posts import ascii_raw, post

VDD = 0.8
ROWS = (0, 5, 10)


def test_rising_interpolates_and_moves_on():
    time = np.linspace(0, 40e-9, 401)
    clock = np.where((time % 20e-9) < 10e-9, 0.0, VDD)
    first = rising(time, clock, VDD / 2, -np.inf)
    assert first == pytest.approx(10e-9, abs=0.11e-9)
    assert rising(time, clock, VDD / 2, first) == pytest.approx(30e-9, abs=0.11e-9)


def test_rising_without_an_edge_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        rising(time, VDD - time * 1e7, VDD / 2, -np.inf)


def test_split_sign_follows_the_stored_bit():
    time = np.array([0.0, 1.0])
    low, high = np.array([0.5, 0.5]), np.array([0.8, 0.8])
    one, zero = np.array([VDD, VDD]), np.array([0.0, 0.0])
    assert signed_split(time, one, low, high, 0.5, VDD / 2) == pytest.approx(0.3)
    assert signed_split(time, zero, low, high, 0.5, VDD / 2) == pytest.approx(-0.3)


def synthetic(slow_row, slow_column):
    """Three reads. Each bitline falls at 0.3 V/ns from 1 ns after CLK, one column at 0.15 V/ns,
    and SAE rises 1 ns after RWL, so the splits are 300 mV and 150 mV."""
    time = np.round(np.arange(0, 120e-9, 0.05e-9), 15)
    edges = [20e-9, 60e-9, 100e-9]

    def step(start, width=30e-9):
        rise = np.clip((time - start) / 0.2e-9 + 0.5, 0, 1)
        fall = np.clip((start + width - time) / 0.2e-9 + 0.5, 0, 1)
        return VDD * np.minimum(rise, fall)

    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD),
               "v(ret)": np.where(time < 10e-9, VDD, 0.0),
               "v(clk)": sum(step(edge, 20e-9) for edge in edges),
               "v(xcore.sae)": sum(step(edge + 2e-9, 10e-9) for edge in edges)}
    rbl = {column: np.full_like(time, VDD) for column in range(16)}
    rblb = {column: np.full_like(time, VDD) for column in range(16)}
    for row, edge in zip(ROWS, edges):
        vectors[f"v(xcore.rwl{row})"] = step(edge + 1e-9, 1.5e-9)
        window = (time >= edge + 1e-9) & (time < edge + 15e-9)
        for column in range(16):
            stored_one = (row + column) % 2 == 1
            rate = 0.15e9 if (row, column) == (slow_row, slow_column) else 0.3e9
            fall = np.where(window, VDD - rate * (time - edge - 1e-9), 0.0)
            target = rbl if stored_one else rblb
            target[column] = np.where(window, fall, target[column])
            vectors[f"v(xcore.xarr.xr{row}c{column}_q)"] = np.full_like(time, VDD if stored_one else 0.0)
    for column in range(16):
        vectors[f"v(xcore.rbl{column})"] = rbl[column]
        vectors[f"v(xcore.rblb{column})"] = rblb[column]
    return vectors


@pytest.mark.parametrize("slow", [(0, 0), (10, 15)])
def test_post_finds_the_least_split_in_either_place(tmp_path, slow):
    path = tmp_path / "read_split.raw"
    path.write_text(ascii_raw([("Transient Analysis", synthetic(*slow))]))
    where, found = post("read_split_post").figures(rawfile.read_plot(path, "transient"))
    assert where == f"row {slow[0]} column {slow[1]}"
    assert found["split_min_mv"] == pytest.approx(150, abs=0.5)
    assert found["split_max_mv"] == pytest.approx(300, abs=0.5)
    assert found["sae_delay_ns"] == pytest.approx(1.0, abs=0.01)


def test_post_fails_on_a_truncated_raw_file(tmp_path):
    text = ascii_raw([("Transient Analysis", synthetic(0, 0))])
    path = tmp_path / "read_split.raw"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawFileError):
        post("read_split_post").figures(rawfile.read_plot(path, "transient"))
