# lepcurve-reference

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK

CELLS := ptat ctat outleg startup mux buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/lepcurve.toml
VDD ?= 3.3

.PHONY: all netlists typ sweep test pytest signoff pending clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a home folder of its own when runs start together
build/xschem/%.spice: cells/%.sch xschemrc
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile xschemrc \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or empty"; exit 1; }

clean:
	rm -rf build
