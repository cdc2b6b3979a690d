PDK_ROOT ?= /opt/pdk
XSCHEMRC := xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

include cosim.mk

.PHONY: all setup netlists stimuli headers layout layout-png model test link check clean crossings

CORNERS := tt ss_cold ss_hot ff_cold ff_hot
HEADERS := $(CORNERS:%=$(BUILD)/hdr/%.sp)

all: netlists stimuli cosim headers layout model

# NETLISTS FROM XSCHEM
# xschem exits 1 with no netlist when HOME has no .xschem, and undo files collide when many runs start together.
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# The core netlist carries its Cherry-Hooper stage inline.
$(BUILD)/netlist/dasla_core.spice: xschem/dasla_ch.sch xschem/dasla_ch.sym

clean:
	rm -rf $(BUILD)

# LAYOUT OF THE GAIN CORE
# Magic runs the script in the build folder, where it writes every .mag and the GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/dasla_core.gds

$(BUILD)/layout/dasla_core.gds: layout/dasla_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dasla_core.tcl </dev/null >dasla_core.log 2>&1
	@test -s $@ || { cat $(@D)/dasla_core.log; exit 1; }
	@tail -1 $(@D)/dasla_core.log

layout-png: doc/dasla_core_layout.png

doc/dasla_core_layout.png: $(BUILD)/layout/dasla_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@ -rd width=900

# VERILOG-A MODEL
model: $(BUILD)/model/dasla_la.osdi

$(BUILD)/model/dasla_la.osdi: model/dasla_la.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }

# PRBS STIMULI
stimuli: $(BUILD)/stim/prbs7_2x.sp $(BUILD)/stim/prbs7_link.sp

$(BUILD)/stim/prbs7_2x.sp: benches/make_stimulus.py Makefile
	python3 $< $@ --settle 2n --patterns 2

$(BUILD)/stim/prbs7_link.sp: benches/make_stimulus.py Makefile
	python3 $< $@ --settle 1800n --patterns 2

# CORNER HEADERS FOR PLAIN NGSPICE
headers: $(HEADERS)

$(BUILD)/hdr/%.sp: benches/corner_header.py signoff/dasla.limits.toml
	@mkdir -p $(@D)
	python3 $< $* $@

# SET-UP, TESTS AND THE MAIN JOB
setup:
	python3 -m pip install -q --disable-pip-version-check "./python[test]"

test: setup all
	python3 -m pytest -q tests
	$(MAKE) logic-check cosim-check

LINK_RUN := $(BUILD)/signoff/dasla.sim.link/spec/link/tt

link: setup all
	signoff sim signoff/dasla.toml link --corner tt
	python3 benches/link_post.py --data $(LINK_RUN)/link.dat --start 1800n --stop 1900n \
	  --bits $(BUILD)/stim/prbs7_link.bits --eye doc/link_eye.png
	@echo "eye diagram: doc/link_eye.png"

# SIGN-OFF
check: all
	signoff run signoff/dasla.toml -j $(shell nproc)

# CROSSINGS OUTSIDE CI
crossings: all
	python3 benches/crossings.py -j $(shell nproc)

# MODEL RESIDUAL SPREAD
include model.mk

# ROUTED CALIBRATION LOGIC
include flow.mk

# DATASHEET
include datasheet.mk
