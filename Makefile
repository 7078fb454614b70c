XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist spice layout plots regen test pytest signoff macro macro_repeat_bits recal_run macro_stress stress_vmin crossings datasheet clean

all: netlist spice rtl layout

include mk/rtl.mk
include mk/flow.mk

# TYPED-OUT NETLISTS
# The committed copies are what the benches read. CI types them out again under build/gen,
# and signoff's rebuilt check holds the two equal; `make regen` renews the committed copies.
GENERATED := spice/sram_array.spice spice/sram_core.spice benches/powerup.spi \
             benches/powerup_array.spi benches/wake_bitlines.spi benches/power_stim.spi \
             spice/sram_cal_ctrl_routed.spice

spice: $(addprefix build/gen/,$(notdir $(GENERATED)))

build/gen/sram_array.spice: scripts/gen_array.py
	mkdir -p build/gen
	$(PYTHON) $< $@

build/gen/sram_core.spice: scripts/gen_core.py
	mkdir -p build/gen
	$(PYTHON) $< $@

build/gen/powerup.spi: scripts/gen_powerup.py
	mkdir -p build/gen
	$(PYTHON) $< $@

build/gen/powerup_array.spi: scripts/gen_powerup.py
	mkdir -p build/gen
	$(PYTHON) $< --array-only $@

build/gen/wake_bitlines.spi: scripts/gen_powerup.py
	mkdir -p build/gen
	$(PYTHON) $< --wake $@

build/gen/power_stim.spi: scripts/gen_power_stim.py
	mkdir -p build/gen
	$(PYTHON) $< $@

build/gen/sram_cal_ctrl_routed.spice: scripts/gen_ctrl_spice.py flow/sram_cal_ctrl/sram_cal_ctrl_routed.v
	mkdir -p build/gen
	$(PYTHON) $< $@

regen: spice
	for file in $(GENERATED); do cp build/gen/$$(basename $$file) $$file; done

# XSCHEM NETLIST
# xschem exits non-zero in batch mode even when it writes a netlist, so the file itself is checked.
netlist: build/xschem/sram_cell10t.spice

build/xschem/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	grep -q '^\.subckt $*' $@

# LAYOUT
# Magic writes the .mag and .gds of the cell and the array under build/layout.
layout: build/layout/sram_array.gds

build/layout/sram_array.gds: layout/sram_array.tcl
	mkdir -p build/layout
	rm -f build/layout/*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	test -s $@

# The committed pictures in doc/ are rendered from these GDS files by scripts/plot_layout.py.
plots: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails afterwards if any of them failed.
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

macro: all
	signoff sim signoff/sram10t.toml macro --corner tt --samples 0 --at vdd=0.8

# Reads of words that share bits, kept out of CI
macro_repeat_bits: all
	signoff sim signoff/sram10t.toml macro_repeat_bits --corner tt --samples 0 --at vdd=0.8 -j 1 --out build/macro_repeat_bits

# RANDOM WORDS
# Seeded random words at the five corners, kept out of CI. The table is written whether or not
# every run reached its last read, and a run that stopped early fails the target.
.PHONY: macro_random

macro_random: all
	signoff sim signoff/sram10t.toml macro_random --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 -j 5 \
	    --out build/macro_random; status=$$?; \
	$(PYTHON) scripts/random_words_table.py build/macro_random doc/random_words.csv doc/random_words.md \
	    --revision $$(git rev-parse --short HEAD) || status=1; exit $$status

# RECALIBRATION
# One sf_cold run of the whole macro, kept out of CI: calibration at 1.0 V, supply down to 0.8 V,
# pattern written, RECAL, pattern read back. doc/recalibration.md holds its figures.
recal_run: all
	signoff sim signoff/sram10t.toml recal --corner sf_cold --samples 0 -j 1 --out build/recal

# RAISED STRESS
# One sf_cold run of the whole macro with every stress follower widened from the bench, kept out
# of CI, so that code 0 fails at 0.8 V and calibration keeps a higher code.
macro_stress: all
	signoff sim signoff/sram10t.toml macro_stress --corner sf_cold --samples 0 -j 1 --out build/macro_stress

# WRITE VMIN AGAINST CODE
# The stressed calibration write at each fixed code, bisected in supply at sf_cold and fs_cold,
# kept out of CI. doc/calibration.md holds the table.
stress_vmin: all
	$(PYTHON) scripts/stress_vmin.py --build build/stress_vmin --out doc/stress_vmin.csv

# CROSSINGS
# Each block's shortest bench at the crossings of the ranges, kept out of CI; doc/crossings.md holds the figures.
CROSSINGS := ss_cold_bcs,ff_hot_wcs,sf_hot,fs_cold
CROSSING_BENCHES := snm wm offset leakage read_split pulse retention

crossings: all
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/sram10t_crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 \
	        --out build/crossings/$$bench || exit 1; \
	done

# DATASHEET
# The runs behind the datasheet's curves, then the plots into doc/plots.
DATASHEET := build/datasheet

datasheet: all
	signoff sim signoff/sram10t.toml snm wm --corner tt --samples 0 -j 2 --out $(DATASHEET)/butterfly
	signoff sim signoff/sram10t.toml offset --corner tt --samples 100 -j 4 --out $(DATASHEET)/offset
	signoff sim signoff/sram10t.toml leakage --corner tt,ss_cold,ff_hot --at temp=-20,0,27,55,85 \
	    --samples 0 -j 4 --out $(DATASHEET)/leakage
	signoff sim signoff/sram10t.toml model --corner $(MODEL_CORNER_LIST) --samples 0 -j 4 --out $(DATASHEET)/model
	PYTHONPATH=python $(PYTHON) scripts/plot_datasheet.py --build $(DATASHEET)

clean:
	rm -rf build

# MODEL RECORDS
# The parameter files come from the model bench at each corner, typed out by
# python/sram10t/model_bench.py, and the records run the model under Icarus with them.
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
MODEL_CORNER_LIST := tt,ss_cold,ff_hot,sf_cold,fs_hot

.PHONY: model_params model_records

model_params: all
	rm -rf build/model_params
	signoff sim signoff/sram10t.toml model --corner $(MODEL_CORNER_LIST) --samples 0 -j 2 \
	    --out build/model_params
	for corner in $(MODEL_CORNERS); do \
	    cp build/model_params/spec/model/$$corner/model_params.txt doc/model/params_$$corner.txt || exit 1; \
	done

model_records:
	$(PYTHON) scripts/model_records.py

# READ SPLIT DISTRIBUTION
# Twenty mismatch samples of the read_split bench at sf_cold and at ss_cold, kept out of CI.
# doc/read_split.csv holds each sample's figures and doc/read_split.md the distribution.
.PHONY: read_split_mc

read_split_mc: all
	signoff sim signoff/sram10t.toml read_split --corner sf_cold,ss_cold --samples 20 -j 4 --out build/read_split_mc
	$(PYTHON) scripts/read_split_table.py build/read_split_mc doc/read_split.csv --revision $$(git rev-parse --short HEAD)
