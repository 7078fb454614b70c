import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ctrl_sim.py"
spec = importlib.util.spec_from_file_location("ctrl_sim", SCRIPT)
ctrl_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_sim)


def test_reads_the_count():
    assert ctrl_sim.parse_unknowns("reset released\nx_outputs = 3\nready\n") == 3
    assert ctrl_sim.parse_unknowns("x_outputs = 0\n") == 0


def test_missing_line_is_no_figure():
    assert ctrl_sim.parse_unknowns("reset released\nready\n") is None


def test_garbled_line_is_no_figure():
    assert ctrl_sim.parse_unknowns("x_outputs = x\n") is None
    assert ctrl_sim.parse_unknowns("x_outputs = 12 bits\n") is None


def test_repeated_line_is_no_figure():
    assert ctrl_sim.parse_unknowns("x_outputs = 0\nx_outputs = 0\n") is None
