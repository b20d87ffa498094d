PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pixelboost.toml
CELLS := pb_clkgen pb_drivers pb_pump_core pb_pump_bulk pb_filter pb_ota pb_pass pb_divider pb_bias
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: build
build: $(NETLISTS) build/top_saves.spice layout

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

cells/pb_divider.sch: cells/pb_divider.py
	python3 cells/pb_divider.py

# the whole-circuit bench saves every MOS and MIM node for the gate stress figures, and nothing else
build/top_saves.spice: benches/top.sp spice/pb_top.spice $(NETLISTS) python/pixelboost/saves.py python/pixelboost/reading.py
	PYTHONPATH=python python3 -m pixelboost.saves "$$(grep -i '^xtop ' benches/top.sp)" spice/pb_top.spice $(NETLISTS) > $@.partial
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
# signoff sim then finds no figure for row model_agreement and exits 1, so the test is the parameter
# file, which the bench writes only once every run has passed, in a folder that signoff sim empties first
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
typ:
	$(call check_conditions,typ,$(call conditions,RANGE=$(RANGE) ILOAD=$(ILOAD)))
	$(MAKE) --no-print-directory build
	signoff sim $(CONFIG) top --corner tt --samples 0 $(call conditions,RANGE=$(RANGE) ILOAD=$(ILOAD))

corners:
	$(call check_conditions,corners,$(call conditions,RANGE=$(RANGE)))
	$(MAKE) --no-print-directory build
	signoff sim $(CONFIG) top loop noise --corner $(CORNERS) --samples 0 $(call conditions,RANGE=$(RANGE))

noise: build
	signoff sim $(CONFIG) noise --corner tt

# only a last line of SIGNOFF PASS is signed off; OPEN means every failure is in signoff/pending
# the configurations run side by side, since the whole circuit's runs outlast the drawn cells' by far
test: build
	python3 -m pytest -q
	@mkdir -p build/logs; rm -f build/logs/*.code; status=0; configs="$(filter-out %.limits.toml,$(wildcard signoff/*.toml))"; \
	[ -n "$$configs" ] || { echo "make test: no sign-off configuration in signoff/" >&2; exit 1; }; \
	for config in $$configs; do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.code; } & \
	done; \
	wait; \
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

# slow devices against fast passives and the reverse, from a configuration that CI does not run
CROSSINGS := ss_cold_passives_fast,ff_hot_passives_slow
.PHONY: crossings
crossings: build
	signoff sim benches/crossings.toml top loop noise --corner $(CROSSINGS) --samples 0
