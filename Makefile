# Low-noise converter build

PDK_ROOT ?= /opt/pdk
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
RTL := $(wildcard rtl/*.sv)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
EXTRACTED := $(LAYOUTS:build/layout/%.gds=build/extracted/%.merged.spice)

.PHONY: all netlists rtl decks layout extracted images schematics test main crossings clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists rtl decks layout extracted

netlists: $(NETLISTS)

# netlist one leaf cell
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# copies of the bench decks in the other bias-current settings, rewritten only when they change
decks:
	tools/setting_decks.py build/benches

layout: $(LAYOUTS)

# draw one block with its Magic script, which writes CELL.gds in the current folder
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 $(@D)/$*.log; exit 1; }

extracted: $(EXTRACTED)

# Remove Magic's metal 4 over metal 3 count inside each MIM where signoff accepts the result.
# The mixer keeps it, because its plates are most of its wiring and signoff then refuses the
# merged netlist as under half of Magic's wiring (listed in signoff/pending).
MIM_OVERLAP_lna := --remove-mim-overlap

# join each transistor's fingers in Magic's extraction, which keeps every capacitor and runs several times faster
# The extraction runs on a copy of the configuration without its extracted key, because signoff extract
# otherwise hands back the merged netlist itself.
build/extracted/%.merged.spice: build/layout/%.gds build/netlists/%.spice tools/merge_fingers.py signoff/%.toml
	@mkdir -p $(@D)
	@rm -f $@ build/extracted/$*.spice
	sed '/^extracted *=/d' signoff/$*.toml > build/extracted/$*.magic.toml
	signoff extract build/extracted/$*.magic.toml $*
	tools/merge_fingers.py $(MIM_OVERLAP_$*) build/extracted/$*.spice $@

# pictures of the drawn blocks for the documents
images: $(LAYOUTS)
	@mkdir -p doc/images
	for gds in $(LAYOUTS); do klayout -zz -r tools/layout_png.py -rd gds=$$gds -rd png=doc/images/$$(basename $$gds .gds)_layout.png || exit 1; done

# pictures of the lna and mixer schematics, drawn by xschem on a virtual display
schematics:
	for cell in lna mixer; do tools/schematic_png.py xschem/$$cell.sch doc/images/$${cell}_schematic.png || exit 1; done

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_gates.v

# compile the sequencer for d_cosim
build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

# synthesise the sequencer to sky130_fd_sc_hd for the gate-level benches, and keep the RTL's registers for the reset test
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
build/rtl/sequencer_gates.v: $(RTL) flow/gates.tcl
	@mkdir -p $(@D)
	@rm -f $@
	LIBERTY=$(LIBERTY_TT) OUT=$(@D) RTL="$(RTL)" yosys -q -l $(@D)/gates.log -c flow/gates.tcl > /dev/null
	@test -s $@ || { echo "yosys wrote no $@"; exit 1; }

# measurement tests, then every sign-off configuration side by side, each line tagged with its name
test: all
	tests/run
	@set -o pipefail; pids=(); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config"; \
	  (signoff run $$config 2>&1 | sed -u "s/^/$$name: /") & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	echo "pending:"; cat signoff/pending; exit $$status

# conversion bench at the typical corner
main: all
	signoff sim signoff/lnc.toml conversion --corner tt

# the crossings of process, supply, temperature and R/C, each point with its own benches
crossings:
	tools/crossings.py

clean:
	rm -rf build

.PHONY: flow

# sequencer through the stock OpenROAD flow
flow:
	flow/run

# model records across the band and over input level at every corner, summed up in doc/records.rst
.PHONY: records
records: all
	tools/records.py

# model parameters at the four corners for the logic testbench, written to model/corners.svh
.PHONY: model-corners
model-corners: all
	tools/model_corners.py

# datasheet curves from the benches at tt and the model records
PLOT_BENCHES := sparam noise_band wakeup selftest comparator
.PHONY: plots
plots: records $(PLOT_BENCHES:%=build/plots/%.done)
	tools/plots.py

build/plots/%.done: benches/%.sp $(NETLISTS) $(EXTRACTED) build/rtl/sequencer.vvp $(wildcard spice/*.spice benches/models/*.spice)
	signoff sim signoff/lnc.toml $* --corner tt --samples 0 --out build/plots/$*
	@touch $@

# current density of every DC branch of the drawn blocks at ff_hot, into doc/current_density.rst
.PHONY: density
density: all
	tools/current_density.py
