# Low-noise converter build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl test main clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists rtl

netlists: $(NETLISTS)

# netlist one leaf cell
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp

# compile the sequencer for d_cosim
build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

# measurement tests, then every sign-off configuration
test: all
	tests/run
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "pending:"; cat signoff/pending

# conversion bench at the typical corner
main: all
	signoff sim signoff/lnc.toml conversion --corner tt

clean:
	rm -rf build
