XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist spice test pytest signoff macro clean

all: netlist spice rtl

include mk/rtl.mk

# TYPED-OUT NETLISTS
spice: spice/sram_array.spice spice/sram_core.spice

spice/sram_array.spice: scripts/gen_array.py
	$(PYTHON) $<

spice/sram_core.spice: scripts/gen_core.py
	$(PYTHON) $<

# XSCHEM NETLIST
# xschem exits non-zero in batch mode even when it writes a netlist, so the file itself is checked.
netlist: build/xschem/sram_cell10t.spice

build/xschem/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	grep -q '^\.subckt $*' $@

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

macro: all
	signoff sim signoff/sram10t.toml macro --corner tt --samples 0 --at vdd=0.8

clean:
	rm -rf build
