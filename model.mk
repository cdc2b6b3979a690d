.PHONY: model-spread

# MODEL RESIDUAL-OFFSET SPREAD OUTSIDE CI
model-spread: all
	python3 benches/model_spread.py -j 2
