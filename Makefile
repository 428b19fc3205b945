PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN   := designs/bias_generator.tcl
SIGNOFF_CONFIGS := signoff/bias_generator_sky130.toml

.PHONY: all netlists layout test signoff fits fits-check sizes bench check margins check-rules datasheet clean

all: netlists layout

# NETLISTS
# Built from the committed sizes; a build never runs the search, so a fault that edits a size
# stays in the build.
KITS := sky130 sg13g2
NETLISTS := $(foreach kit,$(KITS),netlists/$(kit)/bias_core.spice netlists/$(kit)/bias_core_trim.spice netlists/$(kit)/bias_generator.spice)

netlists: $(NETLISTS)

netlists/%/bias_core.spice: $(DESIGN) designs/bias_generator_%.sizes.tcl $(wildcard designs/*.hand.tcl) isabias/isabias.tcl isabias/kits/%.tcl
	mkdir -p $(@D)
	bin/isabias netlist $(DESIGN) --kit $* -o $@

netlists/%/bias_generator.spice: $(DESIGN) designs/bias_generator_%.sizes.tcl $(wildcard designs/*.hand.tcl) isabias/isabias.tcl isabias/kits/%.tcl
	mkdir -p $(@D)
	bin/isabias netlist $(DESIGN) --kit $* --cell bias_generator -o $@

netlists/%/bias_core_trim.spice: $(DESIGN) designs/bias_generator_%.sizes.tcl $(wildcard designs/*.hand.tcl) isabias/isabias.tcl
	mkdir -p $(@D)
	bin/isabias params $(DESIGN) --kit $* -o $@

# SIZING
# The search writes the committed SKY130 sizes; it is run by hand, and make bench times it. It is
# held to bank ratio 2, the ratio of the plan's block. The SG13G2 sizes are a hand trial, because
# no SG13G2 point passes the search's screen yet (doc/sizing.md).
sizes:
	mkdir -p build/size
	bin/isabias size $(DESIGN) --kit sky130 --ratio 2 --report build/size/sky130.report

bench:
	bin/isabias bench $(DESIGN) --kit sky130

# OPERATING-POINT CHECK
# Misses listed in signoff/pending keep the run open; any other miss fails it.
check: netlists
	@status=0; for kit in $(KITS); do bin/isabias check $(DESIGN) --kit $$kit --listed signoff/pending || status=1; done; exit $$status

# MARGIN CHECK
# VDS - VDSAT of every mirror, cascode, feed and bank device on the schematic at slow_cold and
# fast_85c. A device under 50 mV fails unless signoff/pending lists it, and a missing one fails.
margins: netlists
	bin/isabias margins $(DESIGN) --kit sky130 --cell bias_core --listed signoff/pending
	bin/isabias margins $(DESIGN) --kit sky130 --cell bias_generator --listed signoff/pending

# LAYOUT
layout: build/gds/sky130/bias_core.gds build/gds/sky130/bias_generator.gds

build/gds/sky130/bias_core.gds: layout/sky130/bias_core.tcl layout/sky130/core.tcl $(wildcard layout/sky130/lib/*.tcl) $(DESIGN) designs/bias_generator_sky130.sizes.tcl $(wildcard designs/bias_generator_sky130.hand.tcl) isabias/isabias.tcl isabias/kits/sky130.tcl
	mkdir -p build/gds/sky130 build/magic/sky130
	cd build/magic/sky130 && ISABIAS_SIZES=$(CURDIR)/designs/bias_generator_sky130.sizes.tcl ISABIAS_KIT=sky130 ISABIAS_GDS=$(CURDIR)/$@ \
		ISABIAS_ARRAYS=$(CURDIR)/layout/sky130/bias_core.arrays \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sky130/bias_core.tcl < /dev/null > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@

build/gds/sky130/bias_generator.gds: layout/sky130/bias_generator.tcl layout/sky130/core.tcl layout/sky130/bank.tcl $(wildcard layout/sky130/lib/*.tcl) $(DESIGN) designs/bias_generator_sky130.sizes.tcl $(wildcard designs/bias_generator_sky130.hand.tcl) isabias/isabias.tcl isabias/kits/sky130.tcl
	mkdir -p build/gds/sky130 build/magic/sky130/bias_generator
	cd build/magic/sky130/bias_generator && ISABIAS_SIZES=$(CURDIR)/designs/bias_generator_sky130.sizes.tcl ISABIAS_KIT=sky130 ISABIAS_GDS=$(CURDIR)/$@ \
		ISABIAS_ARRAYS=$(CURDIR)/layout/sky130/bias_generator.arrays \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sky130/bias_generator.tcl < /dev/null > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@

# GUARD RING RULE
# Every matched array of every built layout in a closed ring of tap, tied to its supply
# (rules/guard_ring.py, doc/guard_ring.md), and the rule's own cases (tests/cases/rings.py).
# The array files beside the layout scripts are written by the layout build and committed.
PYTHON_EXE ?= python3
RING_CASES := closed strip gap wrong_tap wrong_net broken outside missing foreign unknown sg13g2_closed sg13g2_gap

check-rules: layout
	@status=0; for cell in bias_core bias_generator; do \
		echo "ring rule: $$cell"; \
		$(PYTHON_EXE) rules/guard_ring.py --kit sky130 build/gds/sky130/$$cell.gds $$cell layout/sky130/$$cell.arrays || status=1; \
	done; \
	rm -rf build/rings && $(PYTHON_EXE) tests/cases/rings.py build/rings || status=1; \
	for case in $(RING_CASES); do \
		kit=$$(case $$case in sg13g2_*) echo ihp-sg13g2;; *) echo sky130;; esac); \
		verdict=$$($(PYTHON_EXE) rules/guard_ring.py --kit $$kit build/rings/$$case.gds ring build/rings/$$case.arrays | tail -n 1); \
		expected=$$(case $$case in closed|strip|sg13g2_closed) echo "RING PASS";; *) echo "RING FAIL";; esac); \
		echo "ring case $$case: $$verdict"; \
		[ "$$verdict" = "$$expected" ] || { echo "ring case $$case: expected $$expected"; status=1; }; \
	done; exit $$status

# DATASHEET
# From the last sign-off run; the datasheet and its plots are committed with their generator.
datasheet:
	python3 bin/datasheet signoff/bias_generator_sky130.toml build/signoff/bias_generator_sky130 doc/datasheet_sky130.md doc/datasheet_sky130

# KIT FITS
# Committed, so a build never runs ngspice for them; fits-check runs the command again and
# compares its output with the committed files.

fits:
	for kit in $(KITS); do bin/isabias characterize --kit $$kit --folder build/characterize/$$kit || exit 1; done

fits-check: $(KITS:%=fits-check-%)

fits-check-%:
	mkdir -p build/fits
	bin/isabias characterize --kit $* --folder build/characterize/$* -o build/fits/$*_fit.tcl
	cmp build/fits/$*_fit.tcl isabias/kits/$*_fit.tcl || { echo "isabias/kits/$*_fit.tcl differs from a fresh characterisation"; exit 1; }

# TESTS
test:
	tclsh tests/all.tcl

# SIGN-OFF
signoff: netlists layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
