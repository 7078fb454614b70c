current_design sram_cal_ctrl

set clk_period 20.0
set derate_pct 5

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# PORT BUDGETS
# The bench moves every external input at CLK fall, as the controller does. The line for Q
# below replaces this budget on the Q ports.
set_input_delay [expr {0.2 * $clk_period}] -clock clk -clock_fall [all_inputs -no_clocks]

# Q is valid from the core within the CLK high phase, about 6 ns after CLK rise at 0.8 V and ss_cold.
set_input_delay [expr {0.3 * $clk_period}] -clock clk [get_ports {q[*]}]

# The core registers every controller output at CLK rise.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
