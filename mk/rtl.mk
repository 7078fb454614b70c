IVERILOG := iverilog -g2012 -Wall -Wno-timescale

WALK_VVP := build/rtl/macro_stim_walk_one_low.vvp build/rtl/macro_stim_walk_one_high.vvp \
            build/rtl/macro_stim_walk_zero_low.vvp build/rtl/macro_stim_walk_zero_high.vvp
RTL_VVP := build/rtl/sram_cal_ctrl.vvp build/rtl/macro_stim.vvp $(WALK_VVP) build/rtl/recal_stim.vvp \
           build/rtl/macro_stim_repeat_bits.vvp

.PHONY: rtl ctrl_sim

# D_COSIM IMAGES
rtl: $(RTL_VVP)

build/rtl/sram_cal_ctrl.vvp: rtl/sram_cal_ctrl_cosim.sv rtl/sram_cal_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) -s sram_cal_ctrl_cosim -o $@ $^

build/rtl/macro_stim.vvp: tb/macro_stim_cosim.sv tb/macro_stim.sv rtl/sram_cal_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) -s macro_stim_cosim -o $@ $^

# The addressing builds: walking one or zero, rows 0 to 7 or 8 to 15 read back
build/rtl/macro_stim_walk_one_low.vvp: WALK := -DWALK_ONE
build/rtl/macro_stim_walk_one_high.vvp: WALK := -DWALK_ONE -DREAD_HIGH
build/rtl/macro_stim_walk_zero_low.vvp: WALK := -DWALK_ZERO
build/rtl/macro_stim_walk_zero_high.vvp: WALK := -DWALK_ZERO -DREAD_HIGH
$(WALK_VVP): tb/macro_stim_cosim.sv tb/macro_stim.sv rtl/sram_cal_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) $(WALK) -s macro_stim_cosim -o $@ $^

# Reads of words that share bits, for the access measure's case
build/rtl/macro_stim_repeat_bits.vvp: tb/macro_stim_cosim.sv tb/macro_stim.sv rtl/sram_cal_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) -DREPEAT_BITS -s macro_stim_cosim -o $@ $^

# The recalibration run's image: RECAL driven by its own stimulus
build/rtl/recal_stim.vvp: tb/recal_stim_cosim.sv tb/recal_stim.sv rtl/sram_cal_ctrl.sv
	mkdir -p build/rtl
	$(IVERILOG) -s recal_stim_cosim -o $@ $^

# RESET TEST
ctrl_sim:
	$(PYTHON) scripts/ctrl_sim.py
