# Naklin LNA flow. `make` builds the layouts, the device curves and the sizes and signs them
# off, `make check` also runs the guard-ring check and the tcltest suite.

KIT ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
CELLS := lna_cg lna_gm
GDS := $(CELLS:%=build/gds/%.gds)
JOBS ?= $(shell nproc)

.PHONY: all layout extract curves update-curves size update-sizes check-guard check-dac test signoff check clean kit \
	twotone-proof twotone-proof-chosen leverage-study

all: layout curves size signoff

kit:
	@test -f $(MAGICRC) || { echo "make: kit $(KIT) is not under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }

layout: kit $(GDS)

build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/build.tcl layout/extblock.py design/sizes.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* > build/gds/$*.log 2>&1 \
	    || { tail -n 20 build/gds/$*.log >&2; exit 1; }
	@test -f $@ || { echo "make: Magic wrote no $@" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# The stale netlist goes first, so that only this run of signoff can leave one.
extract: layout
	rm -f build/extracted/lna_gm.spice
	signoff extract signoff/lna.toml lna_gm
	@test -f build/extracted/lna_gm.spice || { echo "make: signoff extract wrote no build/extracted/lna_gm.spice" >&2; exit 1; }

# The device curves are rebuilt on every call, and signoff's rebuilt check holds them equal
# to the committed ones in design/curves.
curves: kit
	tclsh bin/naklin characterise -kit $(KIT) -out build/curves -work build/characterise -jobs $(JOBS)

update-curves: curves
	rm -f design/curves/*.csv
	cp build/curves/*.csv design/curves/

# The sizing reads the curves just built and the leverage study's choices, and stops where the
# sizes it would write differ from the study's candidate. Its checks simulate the hand-written
# netlists in design/, which must hold the sizes it writes. signoff's rebuilt check holds the
# sizes and the report equal to the committed ones.
size: curves extract
	tclsh bin/naklin size -curves build/curves -out build/size/sizes.tcl -report build/size/sizing_report.rst \
	    -work build/size/runs -jobs $(JOBS) -kit $(KIT)

update-sizes: size
	cp build/size/sizes.tcl design/sizes.tcl
	cp build/size/sizing_report.rst doc/sizing_report.rst

# Magic's own messages go to the log, and the check's lines, which start with "guard:", are
# shown. A run that ends without the check's last line is a failure.
check-guard: layout
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/check_guard.tcl layout/rings.tcl build/gds \
	    $(CELLS) > build/check_guard.log 2>&1; status=$$?; \
	grep '^guard:' build/check_guard.log; \
	if [ $$status -eq 0 ] && ! grep -q '^guard: [0-9]* of [0-9]* rings closed' build/check_guard.log; then status=1; fi; \
	if [ $$status -ne 0 ] && ! grep -q '^guard: FAIL' build/check_guard.log; then \
	    echo "check-guard: Magic stopped without a result" >&2; tail -n 20 build/check_guard.log >&2; status=1; fi; \
	exit $$status

# The taps of the trim DAC at tt against the rppd segments of design/sizes.tcl, and every code
# through the switch tree to the gate of Mex.
check-dac: kit
	tclsh bin/naklin dactaps -design design -sizes design/sizes.tcl -work build/dactaps \
	    -out build/dactaps/report.txt -kit $(KIT)

# The two-tone proofs of the method and the settle, and the side-by-side cost, written to
# doc/twotone_proof.md. A study outside CI of some four and a half CPU hours, whose runs stay in
# build/proof and are not run again while their decks are unchanged.
twotone-proof: kit
	tclsh bin/naklin proof -work build/proof -out doc/twotone_proof.md -jobs $(JOBS) -kit $(KIT)

# The same proofs on the block that the leverage study chose, at its best biases at tt and
# ss_hot (design review RZ2), written to doc/twotone_proof_chosen.md.
twotone-proof-chosen: kit
	tclsh bin/naklin proof -chosen design/leverage.tcl -work build/proof_chosen -out doc/twotone_proof_chosen.md \
	    -jobs $(JOBS) -kit $(KIT)

# The leverage study of the gate drive, Mcg and Mex's width, written to doc/leverage.md and to
# design/leverage.tcl, which the sizing reads. A study outside CI of some two CPU hours, whose
# runs stay in build/leverage and are not run again while their decks are unchanged.
leverage-study: curves extract
	tclsh bin/naklin leverage -curves build/curves -work build/leverage -out doc/leverage.md \
	    -choices design/leverage.tcl -jobs $(JOBS) -kit $(KIT)

test:
	tclsh tests/all.tcl

signoff: layout curves size
	signoff run signoff/lna.toml

check: layout curves size
	@status=0; \
	$(MAKE) -s check-guard || status=1; \
	$(MAKE) -s check-dac || status=1; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/lna.toml || status=1; \
	exit $$status

clean:
	rm -rf build
