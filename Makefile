# Low-noise converter build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
RTL := $(wildcard rtl/*.sv)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all netlists rtl layout test main clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists rtl layout

netlists: $(NETLISTS)

# netlist one leaf cell
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# draw one block with its Magic script, which writes CELL.gds in the current folder
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 $(@D)/$*.log; exit 1; }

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
