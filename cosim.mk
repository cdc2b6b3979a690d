COSIM_BUILD := $(or $(BUILD),build)/cosim
LOGIC_BUILD := $(or $(BUILD),build)/logic
LOGIC_RTL := rtl/dasla_cal.sv
COSIM_WRAPPER := cosim/dasla_cal_cosim.sv

# Leave the default goal to the including Makefile, wherever this file is included.
COSIM_DEFAULT_GOAL := $(.DEFAULT_GOAL)

.PHONY: cosim logic-check cosim-check clock-stop-check logic-bench

# D_COSIM LIBRARY
# vlnggen names the library after the first source that ends in .v, so the
# wrapper is linked into the work folder under that name. The script exits 0
# after a failed build, so the library itself is checked.
cosim: $(COSIM_BUILD)/dasla_cal_cosim.so

$(COSIM_BUILD)/dasla_cal_cosim.so: $(LOGIC_RTL) $(COSIM_WRAPPER)
	rm -rf $(COSIM_BUILD)/vlnggen
	mkdir -p $(COSIM_BUILD)/vlnggen
	ln -s $(abspath $(COSIM_WRAPPER)) $(COSIM_BUILD)/vlnggen/dasla_cal_cosim.v
	cd $(COSIM_BUILD)/vlnggen && ngspice -n vlnggen -- --top-module dasla_cal_cosim \
	  $(abspath $(LOGIC_RTL)) dasla_cal_cosim.v >vlnggen.log 2>&1 || true
	@test -s $(COSIM_BUILD)/vlnggen/dasla_cal_cosim.so || { cat $(COSIM_BUILD)/vlnggen/vlnggen.log; exit 1; }
	cp $(COSIM_BUILD)/vlnggen/dasla_cal_cosim.so $@

# The subcircuit names the library under $ROOT for signoff, so plain ngspice
# runs use a copy with the project path written in.
$(COSIM_BUILD)/dasla_logic.sp: spice/dasla_logic.sp
	@mkdir -p $(@D)
	sed 's#\$$ROOT#$(CURDIR)#g' $< >$@

# LOGIC BENCH
$(LOGIC_BUILD)/Vtb_dasla_cal: $(LOGIC_RTL) tests/logic/tb_dasla_cal.sv
	@mkdir -p $(@D)
	verilator --lint-only -Wall $(LOGIC_RTL)
	verilator --binary --timing --timescale 1ns/1ps --build-jobs 2 --top-module tb_dasla_cal \
	  -Mdir $(LOGIC_BUILD) $^ >$(LOGIC_BUILD)/verilator.log 2>&1 || { cat $(LOGIC_BUILD)/verilator.log; exit 1; }

logic-check: $(LOGIC_BUILD)/Vtb_dasla_cal
	$< +verilator+quiet

# SEARCH IN NGSPICE
# The deck ends with PASS and exit 0 only when every check in it passed.
cosim-check: $(COSIM_BUILD)/dasla_cal_cosim.so $(COSIM_BUILD)/dasla_logic.sp $(or $(BUILD),build)/hdr/tt.sp
	cd $(COSIM_BUILD) && ROOT=$(CURDIR) ngspice -n -b $(CURDIR)/tests/cases/logic_cosim.sp \
	  >logic_cosim.log 2>&1; status=$$?; \
	  grep -E '^(final_code =|cal_done at|cal_short high|FAIL|PASS)' logic_cosim.log; \
	  if [ $$status -ne 0 ] || ! grep -q '^PASS' logic_cosim.log; then \
	    tail -n 20 logic_cosim.log; \
	    echo "cosim-check failed, ngspice exit $$status, log in $(COSIM_BUILD)/logic_cosim.log" >&2; exit 1; \
	  fi

# CLOCK STOPPED AFTER CALIBRATION
clock-stop-check: $(COSIM_BUILD)/dasla_cal_cosim.so $(COSIM_BUILD)/dasla_logic.sp $(or $(BUILD),build)/hdr/tt.sp
	cd $(COSIM_BUILD) && ROOT=$(CURDIR) ngspice -n -b $(CURDIR)/tests/cases/clock_stop.sp \
	  >clock_stop.log 2>&1; status=$$?; \
	  grep -E '^(cal_done at|from|cal_short at|clk at|FAIL|PASS)' clock_stop.log; \
	  if [ $$status -ne 0 ] || ! grep -q '^PASS' clock_stop.log; then \
	    tail -n 20 clock_stop.log; \
	    echo "clock-stop-check failed, ngspice exit $$status, log in $(COSIM_BUILD)/clock_stop.log" >&2; exit 1; \
	  fi

# LOGIC BENCH AROUND THE MODEL AND RESET TEST
# The command of the signoff logic bench, run in a folder of its own.
logic-bench: $(COSIM_BUILD)/dasla_cal_cosim.so $(or $(BUILD),build)/model/dasla_la.osdi $(or $(BUILD),build)/hdr/tt.sp
	python3 benches/logic.py --dir $(LOGIC_BUILD)/bench

.DEFAULT_GOAL := $(COSIM_DEFAULT_GOAL)
