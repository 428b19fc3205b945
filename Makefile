PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN   := designs/bias_generator.tcl
SIGNOFF_CONFIGS := signoff/bias_generator_sky130.toml

.PHONY: all netlists layout test signoff fits fits-check clean

all: netlists layout

# NETLISTS
netlists: netlists/sky130/bias_core.spice netlists/sky130/bias_core_trim.spice

netlists/sky130/bias_core.spice: $(DESIGN) designs/bias_generator_sky130.sizes.tcl isabias/isabias.tcl isabias/kits/sky130.tcl
	bin/isabias netlist $(DESIGN) --kit sky130 -o $@

netlists/sky130/bias_core_trim.spice: $(DESIGN) designs/bias_generator_sky130.sizes.tcl isabias/isabias.tcl
	bin/isabias params $(DESIGN) --kit sky130 -o $@

# LAYOUT
layout: build/gds/sky130/bias_core.gds

build/gds/sky130/bias_core.gds: layout/sky130/bias_core.tcl $(DESIGN) designs/bias_generator_sky130.sizes.tcl isabias/isabias.tcl
	mkdir -p build/gds/sky130 build/magic/sky130
	cd build/magic/sky130 && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sky130/bias_core.tcl < /dev/null > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@

# KIT FITS
# Committed, so a build never runs ngspice for them; fits-check runs the command again and
# compares its output with the committed files.
KITS := sky130 sg13g2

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
