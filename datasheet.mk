DATASHEET_BENCHES := ac prbs link dc_offset cal power noise dac dac_loop model model_eye settled headroom node_caps swing_loop ref_loop startup
DATASHEET_RUN := $(BUILD)/signoff/datasheet
DATASHEET_LOGIC_RUN := $(BUILD)/signoff/datasheet_logic
DATASHEET_FLOW_RUN := $(BUILD)/signoff/datasheet_flow
DATASHEET_SCHEMATIC_RUN := $(BUILD)/signoff/datasheet_schematic
DATASHEET_CORE_RUN := $(BUILD)/signoff/dasla_core

.PHONY: datasheet datasheet-runs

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
