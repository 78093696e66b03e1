# AFRA cell library

CELLS := afra_fill_1 afra_fill_2 afra_inv_1 afra_tap afra_th22n_1 afra_th23s_1 afra_th34w2s_1 afra_th23ss_1 afra_th34w2ss_1

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

TEMPLATE := tech/afra_template.tcl tech/build_cell.tcl tech/magic_driver.tcl
CHAR := $(wildcard char/*.tcl) signoff/afra.limits.toml
CORNERS := tt ss
LIBS := afra_tt_1p20V_25C.lib afra_ss_1p08V_125C.lib

.PHONY: all cells lef lib verilog benches keeper datasheets doc netlists proof reset blocks test clean

all: cells lef lib verilog benches keeper datasheets doc netlists blocks build/extracted/adder4_static.spice

# layouts and LEF abstracts in build/
cells: $(CELLS:%=build/mag/%.mag)

.SECONDEXPANSION:
build/mag/%.mag: cells/$$*/$$*.tcl $(TEMPLATE)
	tclsh tech/build_cell.tcl $*

# committed LEF views, copied from the build
lef: cells
	for cell in $(CELLS); do cp build/lef/$$cell.lef lef/$$cell.lef; done

# netlists with parasitics, as the sign-off extracts them
build/extracted/stamp: $(CELLS:%=build/mag/%.mag) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
	signoff extract signoff/afra.toml $(CELLS)
	touch $@

# characterisation of every cell at every corner
build/char/stamp: build/extracted/stamp $(CELLS:%=build/mag/%.mag) $(CHAR)
	tclsh char/characterise.tcl build/char $(CORNERS)
	touch $@

$(LIBS:%=build/lib/%) &: build/char/stamp
	tclsh char/liberty.tcl build/char build/lib $(CORNERS)

build/verilog/stamp: build/lib/afra_tt_1p20V_25C.lib char/verilog.tcl char/model.tcl char/liberty_reader.tcl
	tclsh char/verilog.tcl build/lib/afra_tt_1p20V_25C.lib build/verilog
	touch $@

# committed Liberty and Verilog views, copied from the build
lib: $(LIBS:%=build/lib/%)
	mkdir -p lib
	for file in $(LIBS); do cp build/lib/$$file lib/$$file; done

verilog: build/verilog/stamp
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# bench decks, generated from the cells' logic
BENCH_SOURCES := benches/hysteresis.tcl char/model.tcl char/deck.tcl char/setup.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)

build/benches/hysteresis_static.sp: $(BENCH_SOURCES)
	tclsh benches/hysteresis.tcl deck $@

# the wavefront deck, which the bench's run includes for each corner
build/benches/wavefront_static.sp: benches/wavefront.tcl benches/reset.tcl $(BENCH_SOURCES) proof/netlist.tcl blocks/adder4_static.spice
	tclsh benches/wavefront.tcl deck static $@

benches: build/benches/hysteresis_static.sp build/benches/wavefront_static.sp
	cp build/benches/hysteresis_static.sp build/benches/wavefront_static.sp benches/

# keeper sizing of the semi-static gates, on the schematics and on the
# extracted netlists of the gates drawn so far
KEEPER_SCHEMATICS := afra_th23ss_1 afra_th34w2ss_1
KEEPER_EXTRACTED := afra_th23ss_1 afra_th34w2ss_1

build/keeper/stamp: benches/keeper.tcl char/deck.tcl char/runner.tcl build/extracted/stamp \
		$(foreach cell,$(KEEPER_SCHEMATICS),cells/$(cell)/$(cell).spice)
	tclsh benches/keeper.tcl run build/keeper/schematic schematic $(KEEPER_SCHEMATICS)
	tclsh benches/keeper.tcl run build/keeper/extracted extracted $(KEEPER_EXTRACTED)
	touch $@

keeper: build/keeper/stamp

# spec table of the hysteresis bench on the extracted netlists; the bench
# takes its limits from the committed Liberty
build/spec/values.csv: build/extracted/stamp benches/hysteresis_static.sp benches/hysteresis.tcl char/liberty_reader.tcl signoff/afra.toml $(LIBS:%=lib/%)
	rm -f build/signoff/afra.sim.hysteresis_static/spec/values.csv
	signoff sim signoff/afra.toml hysteresis_static
	mkdir -p build/spec
	cp build/signoff/afra.sim.hysteresis_static/spec/values.csv $@

# one-page datasheets from the Liberty, LEF and spec table
build/datasheets/stamp: $(LIBS:%=build/lib/%) $(CELLS:%=build/mag/%.mag) build/spec/values.csv study/datasheets.tcl benches/hysteresis.tcl char/setup.tcl char/liberty_reader.tcl tech/check_template.tcl
	tclsh study/datasheets.tcl build/lib build/lef build/spec/values.csv build/datasheets
	touch $@

datasheets: build/datasheets/stamp
	mkdir -p doc/datasheets
	cp build/datasheets/*.md doc/datasheets/

# size table from the committed LEF views
doc: lef
	tclsh study/cells_table.tcl lef doc/cells.md

build/doc/cells.md: cells
	mkdir -p build/doc
	tclsh study/cells_table.tcl build/lef $@

# adder netlists from the proven mapping
MAPPING := proof/full_adder.map
NETLIST_SOURCES := blocks/adder4.tcl proof/mapping.tcl proof/netlist.tcl char/model.tcl $(MAPPING) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
NETLISTS := build/blocks/adder4_static.v build/blocks/adder4_static.spice

$(NETLISTS) &: $(NETLIST_SOURCES)
	tclsh blocks/adder4.tcl static build/blocks $(MAPPING)

netlists: $(NETLISTS)
	cp $(NETLISTS) blocks/

# mapping proof, and the netlists against it
proof: $(NETLISTS)
	tclsh proof/prove.tcl $(MAPPING) $(NETLISTS)

# NULL latency of the schematic adder at ss, beside the extracted one
reset: $(NETLISTS)
	tclsh benches/reset.tcl ss

# placed and routed blocks, from the built netlists and the committed views
BLOCKS := adder4_static library_block
FLOW_STEPS := floorplan tapcell pdn place fill route
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
block_views = build/flow/$(1)/6_route.odb build/flow/$(1)/$(1).v build/flow/$(1)/$(1).gds build/flow/$(1)/$(1).lef
BLOCK_VIEWS := $(foreach block,$(BLOCKS),$(call block_views,$(block)))
BLOCK_SOURCES := $(wildcard flow/*.tcl) $(CELLS:%=lef/%.lef) lef/afra_site.lef \
	lib/afra_tt_1p20V_25C.lib $(CELLS:%=build/mag/%.mag) \
	blocks/adder4_tb.v blocks/gatesim.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)

# core of each block in sites and rows
adder4_static_CORE := AFRA_SITES=66 AFRA_ROWS=10 AFRA_DENSITY=0.7
library_block_CORE := AFRA_SITES=72 AFRA_ROWS=10 AFRA_DENSITY=0.7

# the library block, for the sign-off's routed check: the static adder and
# its spares, routed apart from the adders that the benches measure
build/blocks/library_block.v build/blocks/library_block.spice &: blocks/library_block.tcl $(NETLIST_SOURCES)
	tclsh blocks/library_block.tcl build/blocks $(MAPPING)

# flow steps, GDS and gate-level check of one block in its own run folder
flow_env = AFRA_BLOCK=$(1) AFRA_RUN=build/flow/$(1) AFRA_NETLIST_DIR=build/blocks $($(1)_CORE)

define run_flow
rm -rf build/flow/$(1)
mkdir -p build/flow/$(1)
for step in $(FLOW_STEPS); do \
	echo "flow: $(1) $$step"; \
	$(call flow_env,$(1)) openroad -exit -no_init -no_splash -threads 1 flow/$$step.tcl \
		> build/flow/$(1)/$$step.log 2>&1 || { tail -n 30 build/flow/$(1)/$$step.log; exit 1; }; \
done
echo "flow: $(1) gds"
$(call flow_env,$(1)) magic -dnull -noconsole -rcfile $(MAGICRC) flow/gds.tcl < /dev/null > build/flow/$(1)/gds.log 2>&1
for file in $(call block_views,$(1)); do \
	[ -f $$file ] || { tail -n 30 build/flow/$(1)/gds.log; echo "flow: $$file was not written"; exit 1; }; \
done
tclsh blocks/gatesim.tcl build/flow/$(1)/$(1).v $(1) build/flow/$(1)/gatesim || { rm -f $(call block_views,$(1)); exit 1; }
endef

# one rule for the views of each block
define block_rule
$(call block_views,$(1)) &: $(BLOCK_SOURCES) build/blocks/$(1).v
	$$(call run_flow,$(1))
endef
$(foreach block,$(BLOCKS),$(eval $(call block_rule,$(block))))

blocks: $(BLOCK_VIEWS)
	cp build/flow/adder4_static/adder4_static.lef blocks/adder4_static.lef

# the routed adder's netlist with parasitics, for the wavefront bench
build/extracted/adder4_static.spice: build/flow/adder4_static/adder4_static.gds blocks/adder4_static.spice \
		$(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
	signoff extract signoff/afra.toml adder4_static

# tests, then the sign-off on the fresh build
test: cells build/doc/cells.md $(LIBS:%=build/lib/%) build/verilog/stamp build/benches/hysteresis_static.sp build/keeper/stamp \
		build/benches/wavefront_static.sp build/datasheets/stamp $(NETLISTS) $(BLOCK_VIEWS) build/extracted/adder4_static.spice
	tclsh proof/prove.tcl $(MAPPING) $(NETLISTS)
	tclsh tests/all.tcl
	signoff run signoff/afra.toml

clean:
	rm -rf build
