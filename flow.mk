FLOW_RUN := $(or $(BUILD),build)/flow
FLOW_RESULTS := $(FLOW_RUN)/results/sky130hd/dasla_cal/base
FLOW_SOURCES := rtl/dasla_cal.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/corner_slack.tcl

.PHONY: flow flow-png

# ROUTED LOGIC
# The stock flow keeps any result that is newer than its inputs, so each run starts in an empty folder.
flow: $(FLOW_RESULTS)/6_final.gds
	python3 flow/figures.py $(FLOW_RUN)

$(FLOW_RESULTS)/6_final.gds: $(FLOW_SOURCES)
	rm -rf $(FLOW_RUN)
	flow/run.sh $(FLOW_RUN)

# PLOT OF THE ROUTED LOGIC
flow-png: doc/dasla_cal_routed.png

doc/dasla_cal_routed.png: $(FLOW_RESULTS)/6_final.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@ -rd width=600
