SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := csa_gain csa_feedback csa_buffer csa_bias csa_control
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/tahpixelcharge.toml
CORNER ?= tt

.PHONY: all setup netlist layout layout-png hit test sim signoff enc-sweep linearity-record plots clean

all: netlist layout

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# NETLISTS
netlist: $(NETLISTS) build/netlist/csa_core.spice

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

# The drawn core is compared against its two leaves under the hand-written top.
build/netlist/csa_core.spice: spice/csa_core.spice build/netlist/csa_gain.spice build/netlist/csa_feedback.spice
	cat $^ > $@

# LAYOUT
DRAWN := csa_core csa_buffer csa_bias csa_control
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@

# doc/csa_core_layout.png and doc/blocks_layout.png are committed, and made by this rule
# from the GDS files.
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
comma := ,
space := $(subst ,, )

layout-png: $(LAYOUTS)
	klayout -zz -rd gds_paths=build/gds/csa_core.gds -rd png_path=doc/csa_core_layout.png -rd png_width=600 \
	  -rd layer_properties=$(LYP) -r layout/draw_png.py
	klayout -zz -rd gds_paths=$(subst $(space),$(comma),$(LAYOUTS)) -rd png_path=doc/blocks_layout.png \
	  -rd png_width=900 -rd layer_properties=$(LYP) -r layout/draw_png.py

# MAIN JOB
hit: setup netlist layout
	signoff sim $(MAIN) hit --corner tt --samples 0

# TESTS
test: setup netlist
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
sim: setup netlist layout
	signoff sim $(MAIN) $(BENCH) --corner $(CORNER)

# SIGN-OFF
signoff: setup netlist layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# RECORDS TOO LONG FOR CI
# Their tables in doc/records are committed, failures too.
enc-sweep: setup netlist layout
	$(PYTHON) -m tahpixelcharge.records enc-sweep

linearity-record: setup netlist layout
	$(PYTHON) -m tahpixelcharge.records linearity-record

# DATASHEET PLOTS
plots: setup netlist layout layout-png
	$(PYTHON) -m tahpixelcharge.plots

clean:
	rm -rf build spec
