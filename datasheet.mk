DATASHEET_BENCHES := ac prbs link dc_offset cal power noise dac dac_loop model model_eye settled headroom node_caps swing_loop ref_loop startup \
  pins logic_pins
DATASHEET_RUN := $(BUILD)/signoff/datasheet
DATASHEET_LOGIC_RUN := $(BUILD)/signoff/datasheet_logic
DATASHEET_FLOW_RUN := $(BUILD)/signoff/datasheet_flow
DATASHEET_SCHEMATIC_RUN := $(BUILD)/signoff/datasheet_schematic
DATASHEET_CORE_RUN := $(BUILD)/signoff/dasla_core

.PHONY: datasheet datasheet-runs datasheet-pins datasheet-los curve-swing curve-temperature curve-los timing

# DATASHEET RUNS
# Every bench at every corner again, about as long as the sign-off itself. The
# run tables are copied into doc/runs and the plots drawn from the run folders,
# the eye of the README (doc/link_eye.png) from the link run at tt.
# signoff exits 1 on a missed row, which the tables record (the schematic run
# misses the swing row), so only a missing table stops the target.
datasheet-runs: all
	-signoff sim signoff/dasla.toml $(DATASHEET_BENCHES) -j $(shell nproc) --out $(DATASHEET_RUN)
	-signoff sim signoff/dasla.toml ac prbs --schematic -j $(shell nproc) --out $(DATASHEET_SCHEMATIC_RUN)
	-signoff run signoff/dasla_core.toml -j $(shell nproc)
	-signoff sim signoff/dasla.toml logic --out $(DATASHEET_LOGIC_RUN)
	-signoff sim signoff/dasla.toml flow --out $(DATASHEET_FLOW_RUN)
	for run in extracted:$(DATASHEET_RUN) schematic:$(DATASHEET_SCHEMATIC_RUN) core:$(DATASHEET_CORE_RUN) \
	  logic:$(DATASHEET_LOGIC_RUN) flow:$(DATASHEET_FLOW_RUN); do \
	  mkdir -p doc/runs/$${run%%:*} && cp $${run#*:}/spec/table.md $${run#*:}/spec/values.csv doc/runs/$${run%%:*}/ || exit 1; \
	done
	python3 doc/plots.py $(DATASHEET_RUN)/spec doc --bits $(BUILD)/stim/prbs7_link.bits

# DATASHEET
datasheet: doc/datasheet.md

doc/datasheet.md: doc/datasheet.py doc/datasheet.in.md $(wildcard doc/runs/*/values.csv) \
  signoff/dasla.limits.toml signoff/dasla.toml signoff/dasla_core.toml
	python3 doc/datasheet.py $@

# PIN AND INTERFACE FIGURES
# The pin benches and the power bench alone, every corner. datasheet-runs runs
# them too, and the datasheet takes these rows from its run where it has them.
DATASHEET_PINS_RUN := $(BUILD)/signoff/datasheet_pins

datasheet-pins: all
	-signoff sim signoff/dasla.toml pins logic_pins power --samples 0 -j 2 --out $(DATASHEET_PINS_RUN)
	mkdir -p doc/runs/pins
	cp $(DATASHEET_PINS_RUN)/spec/table.md $(DATASHEET_PINS_RUN)/spec/values.csv doc/runs/pins/

# LOSS OF SIGNAL
# The detector's own bench at every corner and draw, the link bench for LOS in
# place and the run of identical digits at tt. The datasheet takes every LOS row
# from this run.
DATASHEET_LOS_RUN := $(BUILD)/signoff/datasheet_los

datasheet-los: all
	-signoff sim signoff/dasla.toml los los_cid link -j 3 --out $(DATASHEET_LOS_RUN)
	mkdir -p doc/runs/los
	cp $(DATASHEET_LOS_RUN)/spec/table.md $(DATASHEET_LOS_RUN)/spec/values.csv doc/runs/los/

# CURVES
# Swing against the amplitude at the pins, at tt and 1.8 V on nine points and at
# the other corners and 1.71 V on five. vos_pins is set so that every prbs row
# shares the same runs.
CURVE_RUN := $(BUILD)/signoff/curve
SWING_TT := 0.001,0.002,0.005,0.01,0.02,0.05,0.1,0.2,0.5
SWING_CORNERS := 0.001,0.003,0.01,0.1,0.5

curve-swing: all
	-signoff sim signoff/dasla.toml prbs --corner tt --at vinpp=$(SWING_TT) --at vdd=1.8 --at vos_pins=0 \
	  -j 2 --out $(CURVE_RUN)_swing_tt
	-signoff sim signoff/dasla.toml prbs --corner ss_cold,ss_hot,ff_cold,ff_hot --at vinpp=$(SWING_CORNERS) \
	  --at vdd=1.71 --at vos_pins=0 -j 2 --out $(CURVE_RUN)_swing_corners
	mkdir -p doc/runs/curve_swing
	{ cat $(CURVE_RUN)_swing_tt/spec/values.csv; tail -n +2 $(CURVE_RUN)_swing_corners/spec/values.csv; } \
	  >doc/runs/curve_swing/values.csv
	python3 doc/curves.py swing doc/runs/curve_swing/values.csv $(BUILD)/curves/swing.csv doc/curve_swing.png

# Gain and bandwidth from -40 to 85 C at tt, 1.8 V and vicm 1.2 V.
curve-temperature: all
	-signoff sim signoff/dasla.toml ac --corner tt --at temp=-40,-10,27,55,85 --at vdd=1.8 --at vicm=1.2 \
	  -j 2 --out $(CURVE_RUN)_temperature
	mkdir -p doc/runs/curve_temperature
	cp $(CURVE_RUN)_temperature/spec/values.csv doc/runs/curve_temperature/
	python3 doc/curves.py temperature doc/runs/curve_temperature/values.csv $(BUILD)/curves/temperature.csv \
	  doc/curve_temperature.png

# LOS against the amplitude at the pins, from the bisection tests of the los bench at tt.
curve-los: all
	-signoff sim signoff/dasla.toml los --corner tt --samples 0 --out $(CURVE_RUN)_los
	mkdir -p doc/runs/curve_los
	cp $(CURVE_RUN)_los/spec/values.csv doc/runs/curve_los/
	python3 doc/curves.py los $(CURVE_RUN)_los/spec $(BUILD)/curves/los.csv doc/curve_los.png

# TIMING DIAGRAM
# Power-up from the startup bench at every corner and supply end, calibration
# from the link bench at tt. The waits after power-up go to doc/runs/timing.
TIMING_RUN := $(BUILD)/signoff/timing

timing: all
	-signoff sim signoff/dasla.toml startup --samples 0 -j 2 --out $(TIMING_RUN)_startup
	-signoff sim signoff/dasla.toml link --corner tt --out $(TIMING_RUN)_link
	python3 doc/curves.py timing $(TIMING_RUN)_startup/spec $(TIMING_RUN)_link/spec $(BUILD)/curves/timing.csv \
	  doc/timing.png
	mkdir -p doc/runs/timing
	cp $(BUILD)/curves/timing.csv doc/runs/timing/values.csv
