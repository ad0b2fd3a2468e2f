# tiamesh build and checks. Run from the repository root.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
LEAVES := tiamesh_osc tiamesh_mirror tiamesh_vbias

.PHONY: all cells wake test tcl-test signoff plots clean mismatch vce-mismatch swing-mismatch crossings \
  model-detune temperature

all: cells seq-syn seq-cosim layout

include rtl/seq.mk

# XSCHEM LEAVES
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# The core is SPICE over its leaves, so its netlist carries the leaves with it.
build/cells/tiamesh_core.spice: cells/tiamesh_core.spice $(LEAVES:%=build/cells/%.spice)
	cat $(LEAVES:%=build/cells/%.spice) cells/tiamesh_core.spice > $@

cells: build/cells/tiamesh_core.spice

# LAYOUT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-plot

layout: build/layout/tiamesh_core.gds

build/layout/tiamesh_core.gds: layout/tiamesh_core.py
	$(KLAYOUT) -r $<

layout-plot: build/layout/tiamesh_core.gds
	$(KLAYOUT) -r layout/plot.py

# MAIN JOB
wake: all
	signoff sim signoff/tiamesh.toml wake --corner tt --at temp=27 --at vdd=1.5

element: all
	signoff sim signoff/tiamesh.toml element --corner tt

# TESTS
tcl-test:
	tclsh tests/run_tcl.tcl

signoff: all
	signoff run signoff/tiamesh.toml
	signoff run signoff/tiamesh_core.toml

test: tcl-test signoff

plots: all
	tclsh doc/plots.tcl

clean:
	rm -rf build

# RECORDED RUNS
# Outside CI: their results are recorded in doc/design_notes.md with these commands.
MISMATCH_SAMPLES := 100

mismatch: all
	signoff sim signoff/tiamesh.toml pair --corner tt --at temp=27 --at vdd=1.5 --at detune=0.005 \
	  --samples $(MISMATCH_SAMPLES) --out build/mismatch

vce-mismatch: all
	signoff sim signoff/tiamesh.toml pair --corner fast_hot --at temp=-20 --at vdd=1.6 --at detune=0.005 \
	  --samples 10 --out build/vce_mismatch

swing-mismatch: all
	signoff sim signoff/tiamesh.toml pair --corner slow_cold --at temp=-20 --at vdd=1.4 --at detune=0.005 \
	  --samples 10 --out build/swing_mismatch

CROSSING_CORNERS := slow_cold slow_passives_fast typical_passives_slow typical_passives_fast fast_hot \
  fast_passives_slow

# Each corner runs at both supplies and both temperature ends, 24 points in all. Every point
# runs, and the target fails at the end if any run missed a row or failed.
crossings: all
	@missed=""; \
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim tests/cases/crossings.toml bias loop pd --corner $$corner --at temp=-20,85 \
	    --at vdd=1.4,1.6 --samples 0 -j 4 --out build/crossings/$${corner}_bias || missed="$$missed $$corner:bias"; \
	  signoff sim tests/cases/crossings.toml pair --corner $$corner --at temp=-20,85 --at vdd=1.4,1.6 \
	    --at detune=0.005 --samples 0 -j 4 --out build/crossings/$${corner}_pair || missed="$$missed $$corner:pair"; \
	done; \
	tclsh meas/crossings.tcl build/crossings; \
	if [ -n "$$missed" ]; then echo "crossings with a missed row or a failed run:$$missed"; exit 1; fi

# The model and the transistors against detune at typical, with the closed form beside them.
# Zero detune is left out, because both phases there are the benches' floor and their ratio
# means nothing.
MODEL_DETUNES := -0.02,-0.015,-0.01,-0.005,0.005,0.01,0.015,0.02

model-detune: all
	signoff sim signoff/tiamesh.toml model --corner tt --at detune=$(MODEL_DETUNES) -j 8 \
	  --out build/model_detune

# f0 and swing over temperature at the three supplies, typical process.
temperature: all
	signoff sim signoff/tiamesh.toml pair --corner tt --at temp=-20,27,85 --at vdd=1.4,1.5,1.6 \
	  --at detune=0.005 --samples 0 -j 3 --out build/temperature
