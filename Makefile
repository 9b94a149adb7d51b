# nookgain build

BUILD   := build
LEAVES  := pga_core pga_bias pga_sc pga_comp
# sub-schematics of the leaves, typed out before their parents
SUBS    := pga_ota pga_cmfb pga_trimdac
CELLS   := $(SUBS) $(LEAVES)
TCLSH   ?= tclsh

SCHEMATICS := $(patsubst %.tcl,%.sch,$(wildcard $(foreach c,$(CELLS),cells/$(c).tcl)))
NETLISTS   := $(foreach c,$(LEAVES),$(BUILD)/sim/$(c).spice)

.PHONY: all schematics netlists clean

all: netlists

# Schematics are typed out from the device lists
schematics: $(SCHEMATICS)

cells/pga_trimdac.tcl: tools/gen_trimdac.tcl
	$(TCLSH) $< > $@

cells/%.sch cells/%.sym: cells/%.tcl tools/schgen.tcl
	$(TCLSH) tools/schgen.tcl $<

# Leaf netlists for simulation and LVS
netlists: $(NETLISTS)

$(BUILD)/sim/pga_core.spice: cells/pga_core.sch $(foreach c,$(SUBS),cells/$(c).sch)

$(BUILD)/sim/%.spice: cells/%.sch cells/%.tcl tools/netlist.tcl
	$(TCLSH) tools/netlist.tcl $* $(BUILD)

clean:
	rm -rf $(BUILD)

cells/pga_core.sch: $(foreach c,$(SUBS),cells/$(c).sym)
