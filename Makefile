PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pixelboost.toml
CELLS := pb_clkgen pb_drivers pb_pump_core pb_pump_bulk pb_filter pb_ota pb_pass pb_divider pb_bias
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: build
build: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and runs that start together need undo in memory
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

.PHONY: symbols
symbols:
	python3 cells/symbols.py $(wildcard $(CELLS:%=cells/%.sch))
