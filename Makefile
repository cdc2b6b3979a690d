ifndef PDK_ROOT
PDK_ROOT := /opt/pdk
$(info PDK_ROOT is not set, so the sky130A kit is taken from /opt/pdk)
endif
export PDK_ROOT
XSCHEMRC := xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice) $(BUILD)/netlist/dasla_los.spice $(BUILD)/netlist/dasla_dac_drawn.spice

include cosim.mk

.PHONY: all help kit bodies setup netlists stimuli headers layout merged layout-png model test link check clean crossings

# A recipe that fails leaves no half-written target for the next make to trust.
.DELETE_ON_ERROR:

CORNERS := tt ss_cold ss_hot ff_cold ff_hot
HEADERS := $(CORNERS:%=$(BUILD)/hdr/%.sp)

all: netlists stimuli cosim headers layout merged model

# TARGETS
# Times were measured on this machine with 8 cores. Where none was, the cost is the runs made.
help:
	@printf '%-15s %-34s %s\n' \
	  target cost writes \
	  all '20 s' 'build/: netlists, layouts of the four drawn blocks, stimuli, corner headers, d_cosim library, model' \
	  test '1.5 min with all' 'runs the pytest suites, the Verilator logic bench and a d_cosim search' \
	  link '1 link run at tt, under 2 min' 'build/signoff/dasla.sim.link, build/link: sim log and eye' \
	  check 'every row, 20 min' 'build/signoff/dasla, the signoff run of the whole chain' \
	  layout '10 s' 'build/layout/dasla_core.gds, build/layout/dasla_driver.gds, build/layout/dasla_input.gds, build/layout/dasla_dac.gds' \
	  merged '10 s' 'build/extracted, build/merged: the drawn blocks extracted, fingers merged' \
	  layout-png '5 s' 'doc/dasla_layout.png' \
	  bodies '1 ac run at ss_hot, 10 s' 'build/bodies: the chain AC with res_generic_po bodies on the extraction' \
	  model '2 s' 'build/model/dasla_la.osdi' \
	  model-spread '200 model draws, 5 min' 'doc/model_spread.md and its histogram' \
	  flow '1 flow run on 2 cores, 1 to 2 min' 'build/flow, the routed calibration logic' \
	  flow-png '5 s' 'doc/dasla_cal_routed.png' \
	  crossings 'ac, prbs, cal, dac, ref_loop and startup at 8 crossings, 7 min' 'doc/crossings.md' \
	  datasheet-runs 'every bench and corner, as check' 'doc/runs, the datasheet plots and doc/link_eye.png' \
	  datasheet '2 s' 'doc/datasheet.md from doc/runs' \
	  datasheet-pins '21 runs, 2 at a time, 2.5 min' 'doc/runs/pins' \
	  curve-swing '29 prbs runs of about 50 s, 2 at a time, 13 min' 'doc/runs/curve_swing, build/curves, doc/curve_swing.png' \
	  curve-temperature '5 ac runs, 20 s' 'doc/runs/curve_temperature, build/curves, doc/curve_temperature.png' \
	  curve-los '1 los run at tt, 30 s' 'doc/runs/curve_los, build/curves, doc/curve_los.png' \
	  datasheet-los 'los at 5 corners and 40 draws, link at 5 corners, los_cid, 3 at a time, 8 min' 'doc/runs/los' \
	  timing '10 startup runs and link at tt, 2 min' 'doc/runs/timing, build/curves, doc/timing.png' \
	  clock-stop-check '7 s' 'build/cosim/clock_stop.log, CLK stopped after CAL_DONE' \
	  clean '1 s' 'removes build/'

# KIT
# Every build step reads the kit, so a wrong PDK_ROOT stops here with the path it looked for.
KIT_FILES := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
  $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice

kit:
	@for file in $(KIT_FILES); do \
	  test -f $$file || { echo "no sky130A kit under PDK_ROOT=$(PDK_ROOT): $$file is missing" >&2; exit 1; }; \
	done

# NETLISTS FROM XSCHEM
# xschem exits 1 with no netlist when HOME has no .xschem, and undo files collide when many runs start together.
# xschem closes its stdout and stderr when they are redirected, unless it runs with --pipe, and then its log is empty.
# xschem still writes a netlist when it cannot find a symbol, with the device marked IS MISSING, so that is an error too.
netlists: $(NETLISTS)

XSCHEM_NETLIST = xschem -n -s -q -x --pipe --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o $(abspath $(@D)) -N $(@F) $<

$(BUILD)/netlist/%.spice: xschem/%.sch | kit
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM_NETLIST) </dev/null >$(@D)/$*.log 2>&1; echo $$? >$(@D)/$*.status
	@if grep -q 'IS MISSING' $@ 2>/dev/null; then \
	  grep 'IS MISSING' $@ | head -3; \
	  echo "$@: symbols not found in the xschem library of PDK_ROOT=$(PDK_ROOT), log in $(@D)/$*.log" >&2; \
	  rm -f $@; exit 1; \
	fi
	@test "$$(cat $(@D)/$*.status)" -eq 0 -a -s $@ || { \
	  tail -n 20 $(@D)/$*.log; \
	  echo "$@: no netlist, xschem exit $$(cat $(@D)/$*.status), log in $(@D)/$*.log" >&2; \
	  echo "command: $(XSCHEM_NETLIST)" >&2; rm -f $@; exit 1; }

# The loss-of-signal detector is a hand-written subcircuit.
$(BUILD)/netlist/dasla_los.spice: spice/dasla_los.sp
	@mkdir -p $(@D)
	cp $< $@

# The drawn DAC's LVS netlist is its schematic without the wire estimates, which the
# chain keeps while it simulates the DAC's schematic.
$(BUILD)/netlist/dasla_dac_drawn.spice: $(BUILD)/netlist/dasla_dac.spice
	grep -v '^Cwire_' $< >$@

# The core netlist carries its Cherry-Hooper stage inline.
$(BUILD)/netlist/dasla_core.spice: xschem/dasla_ch.sch xschem/dasla_ch.sym

clean:
	rm -rf $(BUILD)

# LAYOUT OF THE DRAWN BLOCKS
# Magic runs each script in the build folder, where it writes every .mag and the GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := dasla_core dasla_driver dasla_input dasla_dac
DRAWN_GDS := $(DRAWN:%=$(BUILD)/layout/%.gds)

layout: $(DRAWN_GDS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl | kit
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }
	@tail -1 $(@D)/$*.log

# The scripts write the kit's device cells into one folder, so they run one after another.
$(BUILD)/layout/dasla_driver.gds: | $(BUILD)/layout/dasla_core.gds
$(BUILD)/layout/dasla_input.gds: | $(BUILD)/layout/dasla_driver.gds
$(BUILD)/layout/dasla_dac.gds: | $(BUILD)/layout/dasla_input.gds

# EXTRACTION WITH MERGED FINGERS
# Every chain bench simulates the drawn blocks from build/merged (signoff/dasla.toml,
# key extracted): Magic's extraction of each block, as `signoff extract` writes it from
# the block's own configuration, with each set of parallel fingers written as one
# instance (layout/merge_fingers.py). The circuit and its capacitance are unchanged;
# ngspice evaluates 30 instances in place of 515.
MERGED := $(DRAWN:%=$(BUILD)/merged/%.spice)

merged: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds $(BUILD)/netlist/%.spice signoff/%.toml layout/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $* >$(@D)/$*.extract.log 2>&1 || { cat $(@D)/$*.extract.log; exit 1; }
	python3 layout/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# signoff extract writes every block's files into one folder, so they run one after another.
$(BUILD)/merged/dasla_driver.spice: | $(BUILD)/merged/dasla_core.spice
$(BUILD)/merged/dasla_input.spice: | $(BUILD)/merged/dasla_driver.spice
$(BUILD)/merged/dasla_dac.spice: | $(BUILD)/merged/dasla_input.spice

layout-png: doc/dasla_layout.png

doc/dasla_layout.png: $(DRAWN_GDS) layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$(shell echo $(DRAWN_GDS) | tr ' ' ,) -rd png=$@ -rd width=1000

# VERILOG-A MODEL
model: $(BUILD)/model/dasla_la.osdi

$(BUILD)/model/dasla_la.osdi: model/dasla_la.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }

# PRBS STIMULI
stimuli: $(BUILD)/stim/prbs7_lead.sp $(BUILD)/stim/prbs7_link.sp $(BUILD)/stim/prbs7_cid.sp

$(BUILD)/stim/prbs7_lead.sp: benches/make_stimulus.py python/dasla_meas/stimulus.py Makefile
	python3 $< $@ --settle 0.5n --lead 8 --patterns 1

$(BUILD)/stim/prbs7_link.sp: benches/make_stimulus.py python/dasla_meas/stimulus.py Makefile
	python3 $< $@ --settle 1749.2n --patterns 3 --idle

$(BUILD)/stim/prbs7_cid.sp: benches/make_stimulus.py python/dasla_meas/stimulus.py Makefile
	python3 $< $@ --settle 30n --patterns 2 --idle --cid 72

# CORNER HEADERS FOR PLAIN NGSPICE
headers: $(HEADERS)

$(BUILD)/hdr/%.sp: benches/corner_header.py signoff/dasla.limits.toml | kit
	@mkdir -p $(@D)
	python3 $< $* $@

# SET-UP, TESTS AND THE MAIN JOB
# pip builds in the source folder it is given, so it is given a copy under build/.
export PYTHONPYCACHEPREFIX := $(abspath $(BUILD))/pycache

setup:
	@rm -rf $(BUILD)/python && mkdir -p $(BUILD) && cp -r python $(BUILD)/python
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore "./$(BUILD)/python[test]"

test: setup all
	python3 -m pytest -q -o cache_dir=$(BUILD)/pytest_cache tests
	$(MAKE) logic-check cosim-check clock-stop-check

LINK_RUN := $(BUILD)/signoff/dasla.sim.link/spec/link/tt
LINK_OUT := $(BUILD)/link

# The summary is printed even when signoff fails on a missed row, because it shows the errors.
link: setup all
	@mkdir -p $(LINK_OUT)
	@echo "signoff sim signoff/dasla.toml link --corner tt >$(LINK_OUT)/signoff_sim.log"
	@rm -rf $(LINK_RUN)
	@signoff sim signoff/dasla.toml link --corner tt >$(LINK_OUT)/signoff_sim.log 2>&1; status=$$?; \
	  python3 benches/link_post.py --run $(LINK_RUN) --start 1800n --stop 1900n \
	    --bits $(BUILD)/stim/prbs7_link.bits --eye $(LINK_OUT)/link_eye.png || status=1; \
	  echo "  signoff sim log    $(LINK_OUT)/signoff_sim.log"; \
	  if [ $$status -ne 0 ]; then \
	    tail -n 20 $(LINK_OUT)/signoff_sim.log; \
	    echo "link failed, signoff sim log in $(LINK_OUT)/signoff_sim.log" >&2; exit 1; \
	  fi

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

# RESISTOR BODIES OF THE DRAWN DRIVER
# Extraction gives no res_generic_po body and the kit's model has none, so the point of
# least bandwidth is rerun with half of each body of the extracted driver at each end.
# The schematic leaves carry their own.
BODIES_RUN := $(BUILD)/bodies
BODIES_POINT := ss_hot_vdd_1.71_vicm_1.1

bodies: all
	@rm -rf $(BODIES_RUN)
	signoff sim signoff/dasla.toml ac --corner ss_hot --at vdd=1.71 --at vicm=1.1 --out $(BODIES_RUN)/signoff
	python3 benches/bodies.py $(BODIES_RUN)/signoff/spec/ac/$(BODIES_POINT) $(BODIES_RUN)/ac --cells dasla_driver \
	  >$(BODIES_RUN)/bodies.txt || { cat $(BODIES_RUN)/bodies.txt; exit 1; }
	@cat $(BODIES_RUN)/bodies.txt
