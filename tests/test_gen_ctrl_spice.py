import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "gen_ctrl_spice.py"
spec = importlib.util.spec_from_file_location("gen_ctrl_spice", SCRIPT)
gen_ctrl_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_ctrl_spice)

CELLS = gen_ctrl_spice.kit_pins(
    ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n.ends\n"
    ".subckt sg13g2_nor2b_2 Y A\n+ B_N VDD VSS\n.ends\n")

VERILOG = """module top (clk,
    q);
 input clk;
 output [1:0] q;
 wire \\step[2] ;
 sg13g2_inv_1 _1_ (.A(clk),
    .Y(\\step[2] ));
 sg13g2_nor2b_2 \\r[0]$_DFF_  (.A(\\step[2] ),
    .B_N(clk),
    .Y(q[1]));
 sg13g2_inv_1 load (.A(q[1]));
endmodule
"""


def test_kit_pins_follow_continuation_lines():
    assert CELLS["sg13g2_nor2b_2"] == ["Y", "A", "B_N", "VDD", "VSS"]


def test_netlist_in_kit_pin_order():
    lines = gen_ctrl_spice.netlist(VERILOG, CELLS, "top.v").splitlines()
    assert lines[2] == ".subckt top clk q0 q1 VDD VSS"
    assert "x_1_ step_2 clk VDD VSS sg13g2_inv_1" in lines
    assert "xr_0___DFF_ q1 step_2 clk VDD VSS sg13g2_nor2b_2" in lines
    assert "xload xload_y_open q1 VDD VSS sg13g2_inv_1" in lines
    assert lines[-1] == ".ends top"


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="sg13g2_buf_1"):
        gen_ctrl_spice.netlist(VERILOG.replace("sg13g2_inv_1 load", "sg13g2_buf_1 load"), CELLS, "top.v")


def test_netlist_without_cells_fails():
    with pytest.raises(ValueError):
        gen_ctrl_spice.netlist("module top (clk);\n input clk;\nendmodule\n", CELLS, "top.v")
