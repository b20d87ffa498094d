PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pixelboost.toml
CELLS := pb_clkgen pb_drivers pb_pump_core pb_pump_bulk pb_filter pb_ota pb_pass pb_divider pb_bias
NETLISTS := $(CELLS:%=build/%.spice)

LOGIC := build/pb_ctrl.vvp build/pb_ctrl_gates.spice build/pb_ctrl_cells.spice

.PHONY: build
build: $(NETLISTS) $(LOGIC) build/top_saves.spice layout

LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# each script draws one cell in the folder it runs in and writes its .mag files and GDS there
.PHONY: layout
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null || { tail -20 $*.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log" >&2; exit 1; }

# xschem exits 1 with no netlist when HOME has no .xschem, and runs that start together need undo in memory
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

# control logic, synthesised for d_cosim and typed out at transistor level
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
build/pb_ctrl_gates.v: rtl/pb_ctrl.sv rtl/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp SOURCE=$< LIBERTY=$(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib OUTPUT=$@ \
	  yosys -q -c rtl/synth.tcl -l build/pb_ctrl_synth.log > /dev/null
	@grep -q '^module pb_ctrl' $@ || { echo "yosys wrote no module pb_ctrl in $@" >&2; rm -f $@; exit 1; }

build/pb_ctrl.vvp: rtl/pb_ctrl_cosim.sv build/pb_ctrl_gates.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s pb_ctrl_cosim -o $@ $^ $(KIT_CELLS)/verilog/primitives.v $(KIT_CELLS)/verilog/sky130_fd_sc_hd.v

build/pb_ctrl_gates.spice build/pb_ctrl_cells.spice &: build/pb_ctrl_gates.v python/pixelboost/gates.py
	PYTHONPATH=python python3 -m pixelboost.gates $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice build/pb_ctrl_gates.spice build/pb_ctrl_cells.spice

# the whole-circuit bench saves every MOS and MIM node for the gate stress figures, and nothing else
build/top_saves.spice: benches/top.sp spice/pb_top.spice spice/pb_ctrl_cosim.spice $(NETLISTS) python/pixelboost/saves.py python/pixelboost/reading.py
	PYTHONPATH=python python3 -m pixelboost.saves "$$(grep -i '^xtop ' benches/top.sp)" spice/pb_top.spice spice/pb_ctrl_cosim.spice $(NETLISTS) > $@.partial
	mv $@.partial $@

.PHONY: symbols
symbols:
	python3 cells/symbols.py $(wildcard $(CELLS:%=cells/%.sch))

RANGE ?= 3v3
ILOAD ?= 50u
CORNERS := tt,ss_cold,ff_hot
conditions = $(addprefix --at ,$(shell PYTHONPATH=python python3 -m pixelboost.conditions $(1) || echo INVALID))
check_conditions = @case "$(2)" in *INVALID*) echo "make $(1): stopped, see the error above" >&2; exit 2;; esac

# the model bench's own pump, loop and regulator runs at one corner, without the whole-circuit reference.
# signoff sim then finds no figure for rows model_agreement and model_step and exits 1, so the test is the
# parameter file, which the bench writes only once every run has passed, in a folder that signoff sim empties first
CORNER ?= tt
fit_corner = corner=$$(PYTHONPATH=python python3 -m pixelboost.pumpfit corner "$(CORNER)") || { echo "make $@: stopped, CORNER takes ss, tt or ff" >&2; exit 2; }

.PHONY: fit model
fit:
	@$(fit_corner); \
	$(MAKE) --no-print-directory build && \
	echo "signoff sim $(CONFIG) model --out build/model/fit_$(CORNER) --corner $$corner --samples 0 --at reference=0" && \
	{ signoff sim $(CONFIG) model --out build/model/fit_$(CORNER) --corner $$corner --samples 0 --at reference=0; \
	  PYTHONPATH=python python3 -m pixelboost.pumpfit collect $(CORNER); }

model:
	@$(fit_corner); \
	test -f build/model/$(CORNER).params || $(MAKE) --no-print-directory fit CORNER=$(CORNER) || exit 1; \
	PYTHONPATH=python python3 -m pixelboost.model_records $(CORNER)

.PHONY: typ corners noise test
# signoff sim exits 1 for a row missed at the chosen condition as for a failed run, so these targets
# end in an error only when a row got no figure; signoff run in make test judges the rows
measured = PYTHONPATH=python python3 -m pixelboost.measured --status $$? $(1)

typ:
	$(call check_conditions,typ,$(call conditions,RANGE=$(RANGE) ILOAD=$(ILOAD)))
	$(MAKE) --no-print-directory build
	signoff sim --out build/typ $(CONFIG) top --corner tt --samples 0 $(call conditions,RANGE=$(RANGE) ILOAD=$(ILOAD)); \
	$(call measured,build/typ)

corners:
	$(call check_conditions,corners,$(call conditions,RANGE=$(RANGE)))
	$(MAKE) --no-print-directory build
	signoff sim --out build/corners $(CONFIG) top loop noise --corner $(CORNERS) --samples 0 $(call conditions,RANGE=$(RANGE)); \
	$(call measured,build/corners)

noise: build
	signoff sim $(CONFIG) noise --corner tt

# each device group's share of the integrated output noise, from a configuration that CI does not run
build/noise_split.sp: benches/noise.sp python/pixelboost/noise_split.py
	PYTHONPATH=python python3 -m pixelboost.noise_split deck $< > $@.partial
	mv $@.partial $@

SPLIT := build/noise_split
.PHONY: noise-split
noise-split: build build/noise_split.sp
	signoff sim -j 2 --out $(SPLIT)/ff_hot benches/noise_split.toml noise_split --corner ff_hot --samples 0 --at vsel=1 --at iload=0,5e-5
	signoff sim -j 2 --out $(SPLIT)/others benches/noise_split.toml noise_split --corner tt,ss_cold --samples 0 --at vsel=1 --at iload=0
	PYTHONPATH=python python3 -m pixelboost.noise_split table $(SPLIT)/ff_hot $(SPLIT)/others

# only a last line of SIGNOFF PASS is signed off; OPEN means every failure is in signoff/pending
# pytest and the configurations run side by side, since the whole circuit's runs outlast the rest by far
test: build
	@mkdir -p build/logs; rm -f build/logs/*.code; status=0; configs="$(filter-out %.limits.toml,$(wildcard signoff/*.toml))"; \
	[ -n "$$configs" ] || { echo "make test: no sign-off configuration in signoff/" >&2; exit 1; }; \
	{ python3 -m pytest -q > build/logs/pytest.log 2>&1; echo $$? > build/logs/pytest.code; } & \
	for config in $$configs; do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.code; } & \
	done; \
	wait; \
	cat build/logs/pytest.log; [ "$$(cat build/logs/pytest.code)" = 0 ] || status=1; \
	for config in $$configs; do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.code)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# layout pictures for the documents, committed beside their generator layout/picture.py
.PHONY: pictures
pictures: $(LAYOUTS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/picture.py
	GDS=$< PNG=$@ klayout -zz -r layout/picture.py

# control logic bench and reset test in Icarus, then the stock OpenROAD flow, into build/ctrl and build/flow
.PHONY: ctrl
ctrl:
	python3 rtl/bench/run.py
	python3 flow/pb_ctrl/run.py

# slow devices against fast passives and the reverse, from a configuration that CI does not run
CROSSINGS := ss_cold_passives_fast,ff_hot_passives_slow
.PHONY: crossings
crossings: build
	signoff sim benches/crossings.toml top loop noise --corner $(CROSSINGS) --samples 0

# the top bench with the logic's gate netlist at transistor level, at tt, from a configuration that CI does not run
build/top_gates.sp: benches/top.sp
	sed -e 's#^\.include ../spice/pb_ctrl_cosim.spice$$#.include ../build/pb_ctrl_gates.spice#' $< > $@
	@grep -q '^\.include ../build/pb_ctrl_gates.spice' $@ || { echo "benches/top.sp no longer includes spice/pb_ctrl_cosim.spice" >&2; exit 1; }

.PHONY: gates
gates: build build/top_gates.sp
	signoff sim benches/gates.toml top top_gates --corner tt --samples 0 --at vsel=1 --at iload=5e-5

# the datasheet reads the last sign-off run and runs only what is missing, since the whole sign-off takes about 30 minutes
SIGNOFF_REPORT := build/signoff/pixelboost/report.json
DRAWN_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
MODEL_RECORDS := build/model/load_step.csv build/model/ripple_spectrum.csv
CURVES := build/datasheet/curves
.PHONY: datasheet
datasheet: build
	@if [ ! -f $(SIGNOFF_REPORT) ]; then \
	  echo "make datasheet: $(SIGNOFF_REPORT) is missing, so make test runs the whole sign-off first (about 30 minutes on 8 cores)"; \
	  $(MAKE) --no-print-directory test || echo "make datasheet: the sign-off did not pass, and the datasheet shows its rows as they stand"; \
	fi
	@for config in $(DRAWN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  [ -f build/signoff/$$name/report.json ] && continue; \
	  echo "make datasheet: build/signoff/$$name/report.json is missing, so signoff runs $$config"; \
	  signoff run -j 2 $$config || echo "make datasheet: $$config did not pass, and the datasheet shows its rows as they stand"; \
	done
	@for record in $(MODEL_RECORDS); do \
	  [ -f $$record ] && continue; \
	  if $(MAKE) -n model > /dev/null 2>&1; then \
	    echo "make datasheet: $$record is missing, so make model runs"; $(MAKE) --no-print-directory model; break; \
	  else \
	    echo "make datasheet: $$record is missing and this checkout has no make model target, so the datasheet will be incomplete" >&2; \
	  fi; \
	done
	$(MAKE) --no-print-directory $(CURVES)/stamp
	PYTHONPATH=python python3 -m pixelboost.datasheet --curves $(CURVES)

# loop gain and noise density curves at tt, which the sign-off run keeps no curve of
$(CURVES)/stamp: benches/loop.sp benches/noise.sp spice/pb_top.spice $(NETLISTS) $(LAYOUTS:%=build/layout/%.gds)
	signoff sim -j 2 --out $(CURVES) $(CONFIG) loop noise --corner tt --samples 0 --at vsel=0,1 --at iload=0,5e-5
	touch $@
