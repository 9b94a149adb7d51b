# nookgain build

BUILD   := build
LEAVES  := pga_core pga_bias pga_sc pga_comp
# sub-schematics of the core
SUBS    := pga_ota pga_cmfb pga_trimdac
TCLSH   ?= tclsh
CONFIG  := signoff/nookgain.toml
BENCHES := pga gain settle trimdac loop wake supply pdcur startup noise trim coupling model logic flow

NETLISTS := $(foreach c,$(LEAVES),$(BUILD)/sim/$(c).spice)

.PHONY: all schematics netlists logic logic-bench flow layout layout-png schematic-png test typical signoff check-schematics mismatch crossings column-source plots clean

all: netlists logic layout

# The schematics are the sources, except the trim DAC's, typed out by its script
schematics: cells/pga_trimdac.sch

cells/pga_trimdac.sch cells/pga_trimdac.sym: tools/gen_trimdac.tcl
	$(TCLSH) tools/gen_trimdac.tcl

# The committed trim DAC must equal what its script types out
check-schematics:
	mkdir -p $(BUILD)/check
	$(TCLSH) tools/gen_trimdac.tcl $(BUILD)/check
	cmp $(BUILD)/check/pga_trimdac.sch cells/pga_trimdac.sch
	cmp $(BUILD)/check/pga_trimdac.sym cells/pga_trimdac.sym

# Leaf netlists for simulation and LVS
netlists: $(NETLISTS)

$(BUILD)/sim/pga_core.spice: $(foreach c,$(SUBS),cells/$(c).sch cells/$(c).sym)

$(BUILD)/sim/%.spice: cells/%.sch cells/%.sym tools/netlist.tcl
	$(TCLSH) tools/netlist.tcl $* $(BUILD)

# Trim logic: gate-level netlist of kit cells and its SPICE
logic: $(BUILD)/logic/pga_trim.spice $(BUILD)/logic/pga_trim.vvp

$(BUILD)/logic/pga_trim.v: rtl/pga_trim.sv logic/synth.tcl
	BUILD=$(BUILD) TMPDIR=/tmp yosys -q -c logic/synth.tcl

$(BUILD)/logic/pga_trim.spice: $(BUILD)/logic/pga_trim.v logic/netlist_spice.tcl
	$(TCLSH) logic/netlist_spice.tcl $< $@

$(BUILD)/logic/pga_trim.vvp: rtl/pga_trim.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $@ $<

# Trim logic: reset test, bench around the model, and the stock flow
logic-bench: logic
	signoff sim $(CONFIG) logic flow --corner tt -j 1 --out $(BUILD)/logic-bench

# Stock flow alone, into build/flow
flow:
	$(TCLSH) logic/flow.tcl

# Run a noisy tool with its output in a log under build/logs, and show the
# log's end when it fails or leaves its output empty. Magic exits with 0
# even when its script stops on an error, so the old output is removed
# first. $(call logged,LOG,COMMAND,OUTPUT)
LOGS   := $(BUILD)/logs
logged = mkdir -p $(LOGS) && echo "  $(1) (log in $(LOGS)/$(1).log)" && \
	{ { $(2) > $(LOGS)/$(1).log 2>&1 && test -s $(3); } || \
	{ tail -n 30 $(LOGS)/$(1).log; echo "$(1) failed or left $(3) empty"; exit 1; }; }

# Drawn leaves: Magic places the kit's devices and writes the GDS
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGIC_RC)
DRAWN    := pga_bias pga_comp
DRAWN_GDS := $(foreach c,$(DRAWN),$(BUILD)/layout/$(c).gds)
DRAWN_SIM := $(foreach c,$(DRAWN),$(BUILD)/layout/$(c).sim.spice)

layout: $(BUILD)/layout/pga_core.gds $(BUILD)/layout/pga_core.sim.spice $(DRAWN_GDS) $(DRAWN_SIM)

$(BUILD)/layout/pga_core.gds: layout/pga_core.tcl
	rm -f $@
	@$(call logged,magic_pga_core,$(MAGIC) layout/pga_core.tcl < /dev/null,$@)

# Extraction for simulation, parallel fingers merged
$(BUILD)/layout/pga_core.sim.spice: $(BUILD)/layout/pga_core.gds layout/extract.tcl
	rm -f $@ $(BUILD)/layout/pga_core.flat.spice
	@$(call logged,extract_pga_core,$(MAGIC) layout/extract.tcl < /dev/null,$@)

# The other leaves work in folders of their own under build/layout, which
# the core's script empties, so they are drawn again after the core
$(DRAWN_GDS): $(BUILD)/layout/%.gds: layout/%.tcl $(BUILD)/layout/pga_core.gds
	rm -f $@
	@$(call logged,magic_$*,$(MAGIC) layout/$*.tcl < /dev/null,$@)

$(DRAWN_SIM): $(BUILD)/layout/%.sim.spice: $(BUILD)/layout/%.gds layout/extract.tcl
	rm -f $@ $(BUILD)/layout/$*/$*.flat.spice
	@$(call logged,extract_$*,LAYOUT_CELL=$* $(MAGIC) layout/extract.tcl < /dev/null,$@)

# Pictures of the drawn leaves for the notes
LAYOUT_PNGS := pga_core $(DRAWN)
layout-png: $(BUILD)/layout/pga_core.gds $(DRAWN_GDS)
	for c in $(LAYOUT_PNGS); do \
		QT_QPA_PLATFORM=offscreen $(PYTHON_EXE) layout/render.py $(BUILD)/layout/$$c.gds doc/$${c}_layout.png || exit 1; \
	done

# Pictures of the core and its analog sub-schematics for the notes
SCHEMATIC_PNGS := pga_core pga_ota pga_cmfb pga_sc
schematic-png:
	mkdir -p $(BUILD)/png
	for c in $(SCHEMATIC_PNGS); do \
		xschem --rcfile xschemrc -q -x --command "xschem print svg $(abspath $(BUILD))/png/$$c.svg 2000 1400; xschem exit closewindow" cells/$$c.sch || exit 1; \
		test -s $(BUILD)/png/$$c.svg || exit 1; \
		QT_QPA_PLATFORM=offscreen klayout -z -rd svg=$(BUILD)/png/$$c.svg -rd png=doc/$${c}_schematic.png -r tools/render_schematic.py || exit 1; \
	done

# Extractor tests
test:
	$(TCLSH) tests/all.tcl

# The whole amplifier at typical, nominal sample: the tools' output goes to
# logs under build/logs, each run is named as it starts, and the table of
# rows follows
typical: SHELL := /bin/bash
typical:
	@mkdir -p $(LOGS)
	@echo "typical: building (log in $(LOGS)/build.log)"
	@$(MAKE) --no-print-directory all > $(LOGS)/build.log 2>&1 || \
		{ tail -n 30 $(LOGS)/build.log; echo "typical: the build failed"; exit 1; }
	@echo "typical: $(words $(BENCHES)) benches at tt, nominal sample (log in $(LOGS)/typical.log)"
	@rm -rf $(BUILD)/typical; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out $(BUILD)/typical > $(LOGS)/typical.log 2>&1 & \
	pid=$$!; seen=" "; \
	while kill -0 $$pid 2> /dev/null; do \
		sleep 2; \
		for run in $(BUILD)/typical/spec/*/*/; do \
			[ -d "$$run" ] || continue; \
			case "$$seen" in *" $$run "*) continue ;; esac; \
			seen="$$seen$$run "; \
			echo "typical: running $$(basename $$(dirname $$run)) at $$(basename $$run)"; \
		done; \
	done; \
	wait $$pid; status=$$?; \
	grep -E '^row ' $(LOGS)/typical.log | grep -v ', met:' || true; \
	if [ $$status -ne 0 ]; then tail -n 30 $(LOGS)/typical.log; echo "typical: signoff sim failed"; exit $$status; fi
	@cat $(BUILD)/typical/spec/table.md

# Trim rows over a long fixed-seed mismatch run at typical, outside CI
JOBS    ?= 3
SAMPLES ?= 100
mismatch: SHELL := /bin/bash
mismatch: all
	mkdir -p $(BUILD)
	signoff sim $(CONFIG) trim trimdac --corner tt --samples $(SAMPLES) -j $(JOBS) --out $(BUILD)/mismatch 2>&1 | tee $(BUILD)/mismatch.log; test $${PIPESTATUS[0]} -eq 0
	@echo "Worst trimmed offset, untrimmed offset, reach beyond it, DAC reach and largest DAC step over $(SAMPLES) samples:"
	@grep -E '^row (offset_trimmed|offset_untrimmed|trim_reach|trim_range_mismatch|trim_lsb_mismatch),' $(BUILD)/mismatch.log

# Each block's shortest bench at every crossing corner, outside CI
# pga: pga_core, pga_sc and pga_bias amplifying at gains 1, 2 and 4
# trimdac: the core's trim DAC, the shortest bench with core rows
# startup: pga_bias alone
# trim: pga_comp, the only bench that strobes it
# Then the phase check of pga_sc alone at the CI corners and every crossing,
# at most two runs at once
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' $(CROSSINGS) | paste -sd, -)
CROSSING_BENCHES := pga trimdac startup trim
PHASE_JOBS       := $(if $(filter 1,$(JOBS)),1,2)
crossings: SHELL := /bin/bash
crossings: all
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	@echo "Crossing corners: $(CROSSING_CORNERS)"
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out $(BUILD)/crossings/sim 2>&1 | tee $(BUILD)/crossings/crossings.log; \
	status=$${PIPESTATUS[0]}; \
	echo "Rows at the crossings:"; \
	grep -E '^row ' $(BUILD)/crossings/crossings.log; \
	$(TCLSH) tools/phases.tcl -jobs $(PHASE_JOBS) -out $(BUILD)/crossings/phases 2>&1 | tee $(BUILD)/crossings/phases.log; \
	phases=$${PIPESTATUS[0]}; \
	test $$status -eq 0 -a $$phases -eq 0

# Settling at gain 4 from a column source: the settle bench at tt and
# ss_cold for each source resistance and line capacitance a side, outside
# CI. Runs that cannot settle within their phase are listed with the reason.
COLUMN_R := 1k,2k,5k,10k
COLUMN_C := 0,1p,2p
column-source: SHELL := /bin/bash
column-source: all
	rm -rf $(BUILD)/column-source
	mkdir -p $(BUILD)/column-source
	signoff sim $(CONFIG) settle --corner tt,ss_cold --samples 0 --at rsrc=$(COLUMN_R) --at cline=$(COLUMN_C) \
		-j $(JOBS) --out $(BUILD)/column-source/sim > $(BUILD)/column-source/sim.log 2>&1; \
	echo "signoff sim exited with $$?"; \
	$(TCLSH) tools/column_source.tcl $(BUILD)/column-source/sim/spec 160 | tee $(BUILD)/column-source/table.txt; \
	test $${PIPESTATUS[0]} -eq 0

# Datasheet plots: settling, gain error, DAC transfer at typical, and the
# offsets of the mismatch run that make mismatch left
MISMATCH_VALUES ?= $(BUILD)/mismatch/spec/values.csv
plots: all
	signoff sim $(CONFIG) settle trimdac model --corner tt --samples 0 -j $(JOBS) --out $(BUILD)/plots/sim
	$(TCLSH) tools/plots.tcl $(BUILD)/plots/sim/spec $(MISMATCH_VALUES) doc/plots

# Sign-off, every check
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
