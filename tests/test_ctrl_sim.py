import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ctrl_sim.py"
spec = importlib.util.spec_from_file_location("ctrl_sim", SCRIPT)
ctrl_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_sim)

BENCH_LOG = """recal_basic: recalibration, code 4 first, READY at 8802.0 ns, code 5, CAL_FAIL 0
error in recal_cal_fail at 27322.0 ns: code 6 kept, expected 7
case recal_basic: pass
case recal_cal_fail: FAIL, 1 errors
errors = 1
"""


def test_reads_the_count():
    assert ctrl_sim.parse_unknowns("reset released\nx_outputs = 3\nready\n") == 3
    assert ctrl_sim.parse_unknowns("x_outputs = 0\n") == 0


def test_reads_the_error_count():
    assert ctrl_sim.parse_figure(BENCH_LOG, "errors") == 1
    assert ctrl_sim.parse_figure("errors = 12\n", "errors") == 12


def test_figures_are_kept_apart():
    log = "x_outputs = 2\nerrors = 7\n"
    assert ctrl_sim.parse_figure(log, "x_outputs") == 2
    assert ctrl_sim.parse_figure(log, "errors") == 7
    assert ctrl_sim.parse_figure("case_errors = 4\n", "errors") is None


def test_missing_line_is_no_figure():
    assert ctrl_sim.parse_unknowns("reset released\nready\n") is None
    assert ctrl_sim.parse_figure(BENCH_LOG.replace("errors = 1\n", ""), "errors") is None


def test_garbled_line_is_no_figure():
    assert ctrl_sim.parse_unknowns("x_outputs = x\n") is None
    assert ctrl_sim.parse_unknowns("x_outputs = 12 bits\n") is None
    assert ctrl_sim.parse_figure("errors = -1\n", "errors") is None
    assert ctrl_sim.parse_figure("errors = 3.5\n", "errors") is None


def test_repeated_line_is_no_figure():
    assert ctrl_sim.parse_unknowns("x_outputs = 0\nx_outputs = 0\n") is None
    assert ctrl_sim.parse_figure("errors = 0\nerrors = 0\n", "errors") is None
