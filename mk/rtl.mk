IVERILOG := iverilog -g2012 -Wall -Wno-timescale

RTL_VVP := build/rtl/sram_cal_ctrl.vvp build/rtl/macro_stim.vvp build/rtl/macro_stim_walk_one.vvp \
           build/rtl/macro_stim_walk_zero.vvp

.PHONY: rtl ctrl_sim

# D_COSIM IMAGES
rtl: $(RTL_VVP)

build/rtl/sram_cal_ctrl.vvp: rtl/sram_cal_ctrl_cosim.sv rtl/sram_cal_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) -s sram_cal_ctrl_cosim -o $@ $^

build/rtl/macro_stim.vvp: tb/macro_stim_cosim.sv tb/macro_stim.sv rtl/sram_cal_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) -s macro_stim_cosim -o $@ $^

build/rtl/macro_stim_walk_one.vvp: tb/macro_stim_cosim.sv tb/macro_stim.sv rtl/sram_cal_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) -DWALK_ONE -s macro_stim_cosim -o $@ $^

build/rtl/macro_stim_walk_zero.vvp: tb/macro_stim_cosim.sv tb/macro_stim.sv rtl/sram_cal_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) -DWALK_ZERO -s macro_stim_cosim -o $@ $^

# RESET TEST
ctrl_sim:
	$(PYTHON) scripts/ctrl_sim.py
