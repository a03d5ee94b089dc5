# Naklin LNA flow. `make` builds the layouts and signs them off, `make check` also runs
# the tcltest suite.

KIT ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
CELLS := lna_cg lna_gm
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all layout test signoff check clean kit

all: layout signoff

kit:
	@test -f $(MAGICRC) || { echo "make: kit $(KIT) is not under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }

layout: kit $(GDS)

build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/build.tcl layout/extblock.py design/sizes.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* > build/gds/$*.log 2>&1 \
	    || { tail -n 20 build/gds/$*.log >&2; exit 1; }
	@test -f $@ || { echo "make: Magic wrote no $@" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

test:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/lna.toml

check: layout
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/lna.toml || status=1; \
	exit $$status

clean:
	rm -rf build
