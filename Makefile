# ESCRA: `make` builds every cell's views; `make test` runs the tests, the
# project's geometry checks, then `signoff run signoff/escra.toml`, whole.
SHELL := /bin/bash
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON_EXE ?= $(shell command -v /opt/eda/bin/python3 || command -v python3)
VENV := build/venv
PY := $(VENV)/bin/python
# xschem acts on its last --tcl only: every setting goes in one
XSCHEM := xschem -n -s -q -x --pipe --rcfile xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
DRAWN := $(sort $(basename $(notdir $(wildcard schematics/*.sch))))
BENCHES := $(sort $(patsubst benches/tb_%.sch,%,$(wildcard benches/tb_*.sch)))
ESCRA_SRC := $(wildcard escra/*.py escra/primitives/*.py escra/views/*.py)
$(if $(filter escra,$(CELLS)),$(error cells/escra.toml: escra is the library GDS, build/gds/escra.gds, and no cell))

GDS := $(CELLS:%=build/gds/%.gds)
VIEWS := $(CELLS:%=build/xschem/%.sch) $(CELLS:%=build/xschem/%.sym)
SPICE := $(CELLS:%=build/spice/%.spice) $(DRAWN:%=build/spice/%.spice)
DECKS := $(BENCHES:%=build/benches/%.spice) build/spice/frame.spice
LEF := $(CELLS:%=build/lef/%.lef)
LIBRARY := build/gds/escra.gds

.PHONY: all gds views spice decks lef library check test venv update-views clean xschem-home

all: gds views spice decks lef library

gds: $(GDS)
views: $(VIEWS)
spice: $(SPICE)
decks: $(DECKS)
lef: $(LEF)
library: $(LIBRARY)

# one KLayout run a cell: GDS and the generated xschem views of the cell
build/gds/%.gds build/xschem/%.sch build/xschem/%.sym &: cells/%.toml $(ESCRA_SRC)
	$(PYTHON_EXE) -m escra build $*

# the committed views are the design's: copy fresh ones in after a change
# ([[rebuilt]] in signoff/escra.toml holds the two equal)
update-views: $(VIEWS) $(LEF)
	cp $(VIEWS) xschem/
	@mkdir -p lef
	cp $(LEF) lef/

# Magic writes into its working folder, so each cell runs in a scratch folder
# of its own. A GDS that Magic cannot read is only reported in its log.
build/lef/%.lef: build/gds/%.gds scripts/write_lef.tcl
	@rm -rf $(@D)/$*.run && mkdir -p $(@D)/$*.run
	cd $(@D)/$*.run && CELL=$* GDS=$(abspath $<) SOURCE=$< \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath scripts/write_lef.tcl) </dev/null >magic.log 2>&1 \
	  || { tail -3 magic.log; echo "Magic wrote no LEF for $*: see $(@D)/$*.run/magic.log"; exit 1; }
	@! grep -n '^Error\|^Cannot open' $(@D)/$*.run/magic.log || { echo "Magic could not read $<"; exit 1; }
	mv $(@D)/$*.run/$*.lef $@

# every cell stays a top cell; a sub-cell whose name is taken is renamed
$(LIBRARY): $(GDS) scripts/merge_gds.py
	$(PYTHON_EXE) scripts/merge_gds.py $@ $(GDS)

xschem-home:
	@mkdir -p "$$HOME/.xschem"

# cell netlists need top_is_subckt, else xschem writes .subckt as a comment
build/spice/%.spice: xschem/%.sch xschem/%.sym xschemrc | xschem-home
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt for $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "xschem missed a symbol in $*"; rm -f $@; exit 1; }

# drawn schematics of blocks made of cells
$(DRAWN:%=build/spice/%.spice): build/spice/%.spice: schematics/%.sch schematics/%.sym $(wildcard xschem/*.sym) xschemrc | xschem-home
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt for $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "xschem missed a symbol in $*"; rm -f $@; exit 1; }

# testbench decks stay top level
build/benches/%.spice: benches/tb_%.sch $(wildcard xschem/*.sym schematics/*.sym benches/frame.*) xschemrc | xschem-home
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.control' $@ || { echo "xschem wrote no .control for $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "xschem missed a symbol in $*"; rm -f $@; exit 1; }

# the frame's clocks as a subckt, for the calibration's own decks
build/spice/frame.spice: benches/frame.sch benches/frame.sym xschemrc | xschem-home
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt frame ' $@ || { echo "xschem wrote no .subckt for frame"; rm -f $@; exit 1; }

venv: $(PY)
$(PY):
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -c 'import klayout.db' 2>/dev/null || $(PY) -m pip install -q klayout
	$(PY) -m pip install -q pytest

# the project's own geometry checks on every built cell (centroid, dummies, rings)
check: $(GDS)
	$(PYTHON_EXE) -m escra.checks $(CELLS)

test: all venv
	@bash tests/run_all.sh

clean:
	rm -rf build
