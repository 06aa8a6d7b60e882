PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON_EXE ?= python3
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist signoff test clean schematics crossings layout plot plots flow schematic-run datasheet

all: netlist rtl layout

include rtl/rtl.mk
include benches/gaincheck.mk
include tb/tb.mk

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem -N $*.spice $*.sch >/dev/null
	@test -s $@

signoff: all
	signoff run signoff/norvic.toml

clean:
	rm -rf build

test:
	python3 -m pytest -q tests

# the test-block schematics are typed out by the scripts in xschem/typed
schematics:
	cd xschem/typed && for cell in ladder mux comp tap gm cmfb; do python3 $$cell.py ..; done

# crossings beyond the locked corners, run once outside CI
CROSSINGS := ss_bcs,ff_wcs,tt_low_hot,ss_high_cold
CROSSINGS_JOBS ?= 8
crossings: all
	signoff sim benches/crossings.toml ac cmfb cancel vcii startup gaincheck loadsweep --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_JOBS) --out build/crossings

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# the core's assembly sources the shared procedures and the block scripts
LAYOUT_SCRIPTS := layout/shared.tcl layout/norvic_gm.tcl layout/norvic_cmfb.tcl layout/norvic_vcii.tcl layout/norvic_tap.tcl layout/norvic_core.tcl

layout: netlist $(LAYOUT_SCRIPTS)
	@mkdir -p build/layout
	$(MAGIC) layout/norvic_core.tcl </dev/null >build/layout/norvic_core.log 2>&1 || (tail -20 build/layout/norvic_core.log; exit 1)
	$(PYTHON_EXE) layout/extblock.py build/layout/norvic_core.gds
	@grep '^norvic_core:' build/layout/norvic_core.log

# stock ORFS flow on the controller, ending in its three figures
flow:
	flow/run.sh

# committed picture of the drawn core, remade by hand after a layout change
plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/norvic_core.gds doc/norvic_core_layout.png

# datasheet plots from a sign-off run, or from signoff sim --out FOLDER
PLOTS_RUN ?= build/signoff/norvic
PLOTS_OUT ?= doc
plots:
	python3 doc/plots.py $(PLOTS_RUN) --out $(PLOTS_OUT)

# the datasheet's schematic column, run once outside CI and recorded
SCHEMATIC_BENCHES := ac cancel vcii cmfb psrr offset startup eye eye3g gaincheck loadsweep noise model
SCHEMATIC_JOBS ?= 8
schematic-run: all
	signoff sim signoff/norvic.toml $(SCHEMATIC_BENCHES) --schematic -j $(SCHEMATIC_JOBS) --out build/schematic

# the datasheet's tables from the sign-off run and the schematic run
datasheet:
	python3 doc/tables.py --extracted build/signoff/norvic --schematic build/schematic
