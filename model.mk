.PHONY: model-spread

# MODEL RESIDUAL-OFFSET SPREAD OUTSIDE CI
model-spread: all $(COSIM_BUILD)/dasla_logic.sp
	python3 benches/model_spread.py -j 2
