# ============================================================================
# Makefile  Build, main job and tests of rivwake
# ============================================================================

SHELL       := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
TCLSH       ?= tclsh
PYTHON      ?= python3
XSCHEM      ?= xschem
CONFIG      := signoff/rivwake.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SCHEMATICS  := $(wildcard xschem/*.sch)
NETLISTS    := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
COIL_MODEL  := build/coil/coil.spice

LONG        := signoff/runs/long.toml
CROSSINGS   := signoff/runs/crossings.toml
CROSSED     := sf_cold,sf_hot,fs_cold,fs_hot,slow_bcs,fast_wcs

.PHONY: all build netlists coil model layout pex main test unit signoff plots clean \
        long-rf-vout long-main rf-step crossings pictures logic flow

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: build main

build: netlists coil model layout pex

main: build
	signoff sim $(CONFIG) main --corner tt

# ----------------------------------------------------------------------------
# Sources to netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and runs started
# together need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; exit 1; }
	@test -s $@ || { echo "no netlist written for $<"; exit 1; }
	@grep -q '^\.subckt $*\b' $@ || { echo "$@ holds no .subckt $*"; exit 1; }

coil: $(COIL_MODEL)

$(COIL_MODEL): coil/coil.tcl coil/rivwake_coil.tcl
	@mkdir -p $(@D)
	$(TCLSH) coil/rivwake_coil.tcl $@

# ----------------------------------------------------------------------------
# Envelope model
# ----------------------------------------------------------------------------

OPENVAF     ?= openvaf
MODEL       := build/model/rivwake.osdi

model: $(MODEL)

$(MODEL): model/rivwake.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# ----------------------------------------------------------------------------
# Match-trim search
# ----------------------------------------------------------------------------

# The logic bench runs the RTL in ngspice around the model; the flow bench
# takes it through the stock OpenROAD flow in build/flow.
logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build unit signoff plots

unit:
	$(TCLSH) tests/all.tcl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# Datasheet curves and the untrimmed threshold spread, from the run above;
# doc/ holds the copies that the datasheet shows
PLOTS       := build/plots

plots:
	@mkdir -p $(PLOTS)
	$(PYTHON) doc/plots.py build/signoff/rivwake/spec $(PLOTS) $(CONFIG) "the last signoff run"

# ----------------------------------------------------------------------------
# Long runs outside CI, results recorded in the README
# ----------------------------------------------------------------------------

# VSTART=V starts the store at V (the held bracket's level) instead of the
# clamp's onset, or for rf-step instead of the bracket's centre
long-rf-vout: build
	signoff sim $(LONG) long_rf_vout --corner tt --at freq=2.4e9 \
	    $(if $(VSTART),--at vstart=$(VSTART))

long-main: build
	signoff sim $(LONG) long_main --corner tt

rf-step: build
	signoff sim $(LONG) rf_step --corner tt $(if $(VSTART),--at vstart=$(VSTART))

# Each block's shortest bench at the crossed corners, then the supply and
# power-down rows at ff, 70 C and VSTORE = 1.0 V. Both runs go ahead when
# the first misses a row, so that every figure is printed.
crossings: build
	@status=0; \
	signoff sim $(CROSSINGS) match rect thr stab wake iq switch bleed flag \
	    --corner $(CROSSED) -j 2 --out build/signoff/crossings || status=1; \
	signoff sim $(CROSSINGS) iq switch \
	    --corner fast_hot_low -j 2 --out build/signoff/crossings_low || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

MAGIC       ?= magic
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN       := rect capbank
LAYOUTS     := $(patsubst %,build/layout/%.gds,$(DRAWN))
PICTURES    := $(patsubst %,doc/layout_%.png,$(DRAWN))
EXTRACTED   := $(patsubst %,build/extracted/%.spice,$(DRAWN))
MERGED      := $(patsubst %,build/layout/%.pex.spice,$(DRAWN))

# Magic writes both layouts, then the rule script measures LU.b and the
# wide-metal spacings that the kit's deck leaves out.
layout: $(LAYOUTS)
	@status=0; for gds in $(LAYOUTS); do \
	    echo "=== rules $$gds"; \
	    $(PYTHON) layout/rules.py $$gds || status=1; \
	done; exit $$status

$(LAYOUTS) &: layout/core.tcl layout/rhigh_layers.py
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
	    > build/layout/core.log 2>&1 || { tail -20 build/layout/core.log; exit 1; }
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "no $$gds written"; exit 1; }; done
	for gds in $(LAYOUTS); do $(PYTHON) layout/rhigh_layers.py $$gds || exit 1; done

# Magic's extraction, then the netlist that the benches simulate: null
# dummies dropped and equal fingers folded into m, which takes a front-end
# deck from 50 to 17 CPU-seconds and changes no current.
pex: $(MERGED)

$(EXTRACTED) &: $(LAYOUTS) $(patsubst %,build/xschem/%.spice,$(DRAWN))
	signoff extract signoff/core.toml $(DRAWN)

build/layout/%.pex.spice: build/extracted/%.spice layout/merge_devices.tcl
	$(TCLSH) layout/merge_devices.tcl $< $@

pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds layout/snapshot.py
	$(PYTHON) layout/snapshot.py $< $@

clean:
	rm -rf build
