SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=$(CURDIR)/build/klayout klayout -zz
PYTHON := $(or $(PYTHON_EXE),python3)

# spiral geometry, read from the tank schematic
spiral = $(shell sed -n 's/.*inductor2.* $(1)=\([0-9.]*\)u\{0,1\}.*/\1/p' cells/tank.spice)

.PHONY: size search notch-k trend tables netlists layout pex fingers views test check-spiral check-rings check-wide signoff check datasheet crossings plots

netlists views datasheet crossings:
	@echo "make $@: not built yet, see signoff/pending (shrnotch:$@)" >&2; exit 2

size:
	tclsh sizer/shrnotch.tcl size configs/wide.tcl

# The rankings in sizer/ranking are committed; this remakes them, outside CI.
search:
	tclsh sizer/shrnotch.tcl search configs/wide.tcl -jobs 8
	tclsh sizer/shrnotch.tcl search configs/narrow.tcl -jobs 8

# cells/notch.k is committed; this remakes it from the sizer's wide output.
notch-k: size
	tclsh sizer/kfile.tcl build/sizer/wide.tcl >build/sizer/notch.k
	mv build/sizer/notch.k cells/notch.k

trend:
	tclsh sizer/shrnotch.tcl trend configs/wide.tcl

# The tables are committed; this remakes them from the kit's models and the pair's schematic.
tables:
	tclsh sizer/tables.tcl -jobs 4
	tclsh sizer/drift.tcl -jobs 4

layout: build/gds/pair.gds build/gds/tank.gds build/gds/spiral_pair.gds

build/gds/pair.gds: layout/pair.tcl layout/draw.tcl layout/rhigh_marks.py
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pair.tcl </dev/null >build/gds/pair.txt 2>&1 \
		|| { tail -n 40 build/gds/pair.txt; exit 1; }

build/gds/spiral.gds: layout/spiral.py cells/tank.spice
	mkdir -p build/gds build/klayout
	$(KLAYOUT) -rd w=$(call spiral,w) -rd s=$(call spiral,s) -rd d=$(call spiral,d) -rd turns=$(call spiral,nr_r) \
		-rd gds=$@ -r layout/spiral.py

build/gds/tank.gds: layout/tank.tcl layout/draw.tcl build/gds/pair.gds build/gds/spiral.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tank.tcl </dev/null >build/gds/tank.txt 2>&1 \
		|| { tail -n 40 build/gds/tank.txt; exit 1; }

build/gds/spiral_pair.gds: layout/spiral_pair.tcl layout/draw.tcl build/gds/spiral.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/spiral_pair.tcl </dev/null >build/gds/spiral_pair.txt 2>&1 \
		|| { tail -n 40 build/gds/spiral_pair.txt; exit 1; }

pex: build/pex/pair.spice build/pex/tank.spice build/pex/spiral_pair.spice

# One instance a finger, for the tests that compare it with the merged netlist
fingers: build/pex/pair.fingers.spice build/pex/tank.fingers.spice

build/pex/%.fingers.spice: layout/pex.tcl build/gds/%.gds cells/%.spice layout/spiral_place.py layout/spiral_paths.py \
		layout/spiral_sense.py sizer/mutual.tcl sizer/greenhouse.tcl sizer/spiral.tcl
	mkdir -p build/pex
	CELL=$* MERGE=none magic -dnull -noconsole -rcfile $(MAGICRC) layout/pex.tcl </dev/null >build/pex/$*.fingers.txt 2>&1 \
		|| { tail -n 40 build/pex/$*.fingers.txt; exit 1; }

build/pex/%.spice: layout/pex.tcl build/gds/%.gds cells/%.spice layout/spiral_place.py layout/spiral_paths.py \
		layout/spiral_sense.py sizer/mutual.tcl sizer/greenhouse.tcl sizer/spiral.tcl
	mkdir -p build/pex
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/pex.tcl </dev/null >build/pex/$*.txt 2>&1 \
		|| { tail -n 40 build/pex/$*.txt; exit 1; }

check-spiral: build/gds/tank.gds
	$(PYTHON) checks/spiral.py build/gds/tank.gds $(call spiral,w) $(call spiral,s) $(call spiral,d) $(call spiral,nr_r)

# Every MOS diffusion in a closed guard ring of its type; the spiral cells have no MOS.
check-rings: layout
	$(PYTHON) checks/rings.py build/gds/pair.gds build/gds/tank.gds
	$(PYTHON) checks/rings.py --allow-none build/gds/spiral.gds build/gds/spiral_pair.gds

# Metal1 to Metal5 keep 0.6 um beside lines wider than 10 um (M1.f, Mn.f); the kit's deck
# gave no M5.f error where two such plates were 0.5 um apart.
check-wide: layout
	$(PYTHON) checks/wide_space.py build/gds/pair.gds build/gds/tank.gds build/gds/spiral_pair.gds

build/tests/cases/drawn: $(wildcard tests/cases/*.py)
	mkdir -p build/tests/cases build/klayout
	for generator in $^; do $(KLAYOUT) -r $$generator || exit 1; done
	touch $@

test: pex fingers build/tests/cases/drawn
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

plots: doc/octagon.png

doc/octagon.png: models/octagon.tcl models/inductor2.spice scripts/zin.py scripts/plot_octagon.py layout/octagon_setup.py
	tclsh models/octagon.tcl --folder build/octagon --table build/octagon/table.txt
	$(PYTHON) scripts/plot_octagon.py build/octagon/table.txt $@

signoff: layout pex
	signoff run signoff/notch.toml

check: size layout pex fingers check-spiral check-rings check-wide test signoff
