# AFRA cell library

CELLS := afra_inv_1 afra_tap afra_th22n_1 afra_th23s_1 afra_th34w2s_1

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

TEMPLATE := tech/afra_template.tcl tech/build_cell.tcl tech/magic_driver.tcl
CHAR := $(wildcard char/*.tcl) signoff/afra.limits.toml
CORNERS := tt ss
LIBS := afra_tt_1p20V_25C.lib afra_ss_1p08V_125C.lib

.PHONY: all cells lef lib verilog doc test clean

all: cells lef lib verilog doc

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

build/verilog/stamp: build/lib/afra_tt_1p20V_25C.lib char/verilog.tcl char/model.tcl
	tclsh char/verilog.tcl build/lib/afra_tt_1p20V_25C.lib build/verilog
	touch $@

# committed Liberty and Verilog views, copied from the build
lib: $(LIBS:%=build/lib/%)
	mkdir -p lib
	for file in $(LIBS); do cp build/lib/$$file lib/$$file; done

verilog: build/verilog/stamp
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# size table from the committed LEF views
doc: lef
	tclsh study/cells_table.tcl lef doc/cells.md

build/doc/cells.md: cells
	mkdir -p build/doc
	tclsh study/cells_table.tcl build/lef $@

# tests, then the sign-off on the fresh build
test: cells build/doc/cells.md $(LIBS:%=build/lib/%) build/verilog/stamp
	tclsh tests/all.tcl
	signoff run signoff/afra.toml

clean:
	rm -rf build
