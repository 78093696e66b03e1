# AFRA cell library

CELLS := afra_inv_1 afra_tap afra_th22n_1 afra_th23s_1 afra_th34w2s_1

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

TEMPLATE := tech/afra_template.tcl tech/build_cell.tcl tech/magic_driver.tcl

.PHONY: all cells lef doc test clean

all: cells lef doc

# layouts and LEF abstracts in build/
cells: $(CELLS:%=build/mag/%.mag)

.SECONDEXPANSION:
build/mag/%.mag: cells/$$*/$$*.tcl $(TEMPLATE)
	tclsh tech/build_cell.tcl $*

# committed LEF views, copied from the build
lef: cells
	for cell in $(CELLS); do cp build/lef/$$cell.lef lef/$$cell.lef; done

# size table from the committed LEF views
doc: lef
	tclsh study/cells_table.tcl lef doc/cells.md

build/doc/cells.md: cells
	mkdir -p build/doc
	tclsh study/cells_table.tcl build/lef $@

# tests, then the sign-off on the fresh build
test: cells build/doc/cells.md
	tclsh tests/all.tcl
	signoff run signoff/afra.toml

clean:
	rm -rf build
