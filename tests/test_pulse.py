import numpy as np
import pytest

from sram10t.model_fit import crossing
from sram10t.pulse import FALL, energy, no_pulse, write_cycle

VDD = 0.8
NS = 1e-9


def ramp(time, start, stop, rise=0.1 * NS):
    """Zero before start, the supply between start and stop, with linear edges."""
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - stop) / rise, 0, 1)
    return VDD * (up - down)


def write(cell_flips, width=4 * NS):
    time = np.arange(0, 20 * NS, 0.01 * NS)
    clock = ramp(time, 1 * NS, 11 * NS)
    assist = ramp(time, 1.2 * NS, 3 * NS + width - 0.9 * NS)
    word_line = ramp(time, 3 * NS, 3 * NS + width)
    vddc = VDD - 0.25 * ramp(time, 1.3 * NS, 3 * NS + width - 0.55 * NS) / VDD
    cells = [VDD - ramp(time, 3 * NS + flip, 30 * NS) for flip in cell_flips]
    return time, clock, word_line, assist, vddc, cells


def test_write_cycle_known_timing():
    time, clock, word_line, assist, vddc, cells = write([0.5 * NS, 1.5 * NS, 0.8 * NS])
    found = write_cycle(time, clock, word_line, assist, vddc, cells, VDD, 0.0)
    assert found["width"] == pytest.approx(4 * NS, abs=0.02 * NS)
    assert found["flip_max"] == pytest.approx(1.5 * NS, abs=0.02 * NS)
    assert found["assist_lead"] == pytest.approx(1.8 * NS, abs=0.02 * NS)
    assert found["restore_lead"] == pytest.approx(0.5 * NS, abs=0.03 * NS)


def test_slowest_cell_in_either_order():
    flips = [0.4 * NS, 2.0 * NS]
    for order in (flips, flips[::-1]):
        time, clock, word_line, assist, vddc, cells = write(order)
        found = write_cycle(time, clock, word_line, assist, vddc, cells, VDD, 0.0)
        assert found["flip_max"] == pytest.approx(2.0 * NS, abs=0.02 * NS)


def test_cell_that_flips_after_the_word_line_fails():
    time, clock, word_line, assist, vddc, cells = write([0.5 * NS, 5.0 * NS])
    with pytest.raises(ValueError):
        write_cycle(time, clock, word_line, assist, vddc, cells, VDD, 0.0)


def test_missing_word_line_fails():
    time, clock, word_line, assist, vddc, cells = write([0.5 * NS])
    with pytest.raises(ValueError):
        write_cycle(time, clock, np.zeros_like(time), assist, vddc, cells, VDD, 0.0)


def test_falling_and_no_pulse():
    time = np.arange(0, 10 * NS, 0.01 * NS)
    pulse = ramp(time, 2 * NS, 5 * NS)
    assert crossing(time, pulse, VDD / 2, 0.0, FALL) == pytest.approx(5.05 * NS, abs=0.02 * NS)
    assert no_pulse(time, pulse, VDD, 6 * NS, 9 * NS)
    assert not no_pulse(time, pulse, VDD, 1 * NS, 9 * NS)


def test_energy_of_a_known_charge():
    time = np.linspace(0, 10 * NS, 1001)
    current = np.where((time > 2 * NS) & (time < 4 * NS), -10e-6, 0.0)
    assert energy(time, current, VDD, 0.0, 10 * NS) == pytest.approx(VDD * 10e-6 * 2 * NS, rel=0.02)
