IVERILOG := iverilog -g2012 -Wall -Wno-timescale

WORD_VVP := build/rtl/macro_stim_addressing.vvp build/rtl/macro_stim_random.vvp
RTL_VVP := build/rtl/sram_cal_ctrl.vvp build/rtl/macro_stim.vvp $(WORD_VVP) build/rtl/recal_stim.vvp \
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

# Seeded random words from tb/macro_words.svh: the addressing run and the random-word case
build/rtl/macro_stim_addressing.vvp: WORDS := -DADDRESSING
build/rtl/macro_stim_random.vvp: WORDS := -DRANDOM_WORDS
$(WORD_VVP): tb/macro_stim_cosim.sv tb/macro_stim.sv rtl/sram_cal_ctrl.sv tb/macro_words.svh
	mkdir -p build/rtl
	$(IVERILOG) $(WORDS) -I tb -s macro_stim_cosim -o $@ $(filter %.sv,$^)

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
