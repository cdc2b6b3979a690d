PDK_ROOT ?= /opt/pdk
XSCHEMRC := xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

include cosim.mk

.PHONY: all netlists stimuli clean

all: netlists stimuli cosim

# NETLISTS FROM XSCHEM
# xschem exits 1 with no netlist when HOME has no .xschem, and undo files collide when many runs start together.
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

clean:
	rm -rf $(BUILD)

# PRBS STIMULI
stimuli: $(BUILD)/stim/prbs7_2x.sp $(BUILD)/stim/prbs7_link.sp

$(BUILD)/stim/prbs7_2x.sp: benches/make_stimulus.py
	python3 $< $@ --settle 20n --patterns 2

$(BUILD)/stim/prbs7_link.sp: benches/make_stimulus.py
	python3 $< $@ --settle 1600n --patterns 2
