import pytest

from sram10t.flow_reports import derate_pct, figures, route_violations

NAMES = ("setup_slack_ns", "hold_slack_ns")


def test_reads_the_figures():
    log = "[INFO ORD-0030] Using 2 thread(s).\nfigure setup_slack_ns 1.3979\nfigure hold_slack_ns -0.0500\n"
    assert figures(log, NAMES) == {"setup_slack_ns": 1.3979, "hold_slack_ns": -0.05}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="hold_slack_ns"):
        figures("figure setup_slack_ns 1.3979\n", NAMES)


@pytest.mark.parametrize("value", ["inf", "-inf", "nan", "1.2ns"])
def test_untimed_or_garbled_slack_fails(value):
    with pytest.raises(ValueError):
        figures(f"figure setup_slack_ns {value}\nfigure hold_slack_ns 0.1\n", NAMES)


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        figures("figure setup_slack_ns 1\nfigure setup_slack_ns 2\nfigure hold_slack_ns 0.1\n", NAMES)


def test_router_count_is_the_last_one():
    log = ("[INFO DRT-0199]   Number of violations = 3.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert route_violations(log) == 0
    assert route_violations("[INFO DRT-0199]   Number of violations = 12.\n") == 12


def test_router_without_count_fails():
    with pytest.raises(ValueError):
        route_violations("[INFO DRT-0195] Start detailed routing.\n")


@pytest.mark.parametrize("early, late, expected", [(0.95, 1.05, 5.0), (0.97, 1.05, 3.0), (0.95, 1.02, 2.0)])
def test_derate_takes_the_smaller_side(early, late, expected):
    sdc = f"set_timing_derate -early {early:.4f}\nset_timing_derate -late {late:.4f}\n"
    assert derate_pct(sdc) == pytest.approx(expected)


def test_derate_needs_both_sides():
    with pytest.raises(ValueError):
        derate_pct("set_timing_derate -late 1.0500\n")
    with pytest.raises(ValueError):
        derate_pct("")
