import math

import pytest

from sram10t.butterfly import Lobes
from sram10t.worst import least


@pytest.mark.parametrize("values", [
    {"precharged": 0.21, "wbl_low": 0.15, "wblb_low": 0.18},
    {"wblb_low": 0.18, "wbl_low": 0.15, "precharged": 0.21},
    {"wbl_low": 0.15, "precharged": 0.21, "wblb_low": 0.18},
])
def test_least_in_any_order(values):
    assert least(values) == ("wbl_low", 0.15)


def test_negative_beats_positive():
    assert least({"a": 0.01, "b": -0.02}) == ("b", -0.02)
    assert least({"b": -0.02, "a": 0.01}) == ("b", -0.02)


def test_tie_takes_the_first():
    assert least({"first": 0.1, "second": 0.1})[0] == "first"


@pytest.mark.parametrize("zero, one", [(0.30, 0.40), (0.40, 0.30)])
def test_smaller_lobe(zero, one):
    assert Lobes(zero, one).smaller == 0.30


@pytest.mark.parametrize("values", [{}, {"a": 0.1, "b": math.nan}, {"a": None}])
def test_nothing_to_pick(values):
    with pytest.raises(ValueError):
        least(values)
