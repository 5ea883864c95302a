SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: size tables netlists layout pex views test signoff check datasheet crossings

size tables netlists pex views datasheet crossings:
	@echo "make $@: not built yet, see signoff/pending (shrnotch:$@)" >&2; exit 2

layout: build/gds/pair.gds

build/gds/pair.gds: layout/pair.tcl layout/draw.tcl layout/rhigh_marks.py
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pair.tcl </dev/null >build/gds/pair.txt 2>&1 \
		|| { tail -n 40 build/gds/pair.txt; exit 1; }

test:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/notch.toml

check: layout test signoff
