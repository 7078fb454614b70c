import pytest

from sram10t.delay_ratio import printed, worst_ratio

EDGES = ("q_fall_ns", "q_rise_ns")


def test_reads_each_delay():
    log = "Doing analysis at TEMP = -20.0\nq_fall_ns = 3.78335\nq_rise_ns = 5.60367\n"
    assert printed(log, EDGES) == {"q_fall_ns": 3.78335, "q_rise_ns": 5.60367}


@pytest.mark.parametrize("log", [
    "q_fall_ns = 3.7\n",
    "q_fall_ns = 3.7\nq_rise_ns = 5.6\nq_rise_ns = 5.6\n",
    "q_fall_ns = 3.7\nq_rise_ns = nan\n",
    "q_fall_ns = 3.7\nq_rise_ns = -0.4\n",
    "q_fall_ns = 3.7\nq_rise_ns = 5.6ns\n",
])
def test_missing_or_garbled_delay_fails(log):
    with pytest.raises(ValueError):
        printed(log, EDGES)


def test_ratio_is_slow_over_reference():
    reference = {"q_fall_ns": 1.0, "q_rise_ns": 2.0}
    assert worst_ratio(reference, {"cold": {"q_fall_ns": 3.0, "q_rise_ns": 4.0}}) == ("cold", "q_fall_ns", 3.0)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_condition_in_either_order(order):
    reference = {"q_fall_ns": 1.0, "q_rise_ns": 2.0}
    delays = {"cold": {"q_fall_ns": 3.2, "q_rise_ns": 6.6}, "hot": {"q_fall_ns": 2.5, "q_rise_ns": 5.2}}
    assert worst_ratio(reference, {name: delays[name] for name in order}) == ("cold", "q_rise_ns", 3.3)


def test_edges_must_match():
    with pytest.raises(ValueError):
        worst_ratio({"q_fall_ns": 1.0, "q_rise_ns": 2.0}, {"cold": {"q_fall_ns": 3.0}})
    with pytest.raises(ValueError):
        worst_ratio({"q_fall_ns": 1.0}, {})
