# Model bench at the three corners, and the datasheet plots from its saved results

MODEL_RUNS := build/model/typ build/model/slow build/model/fast

.PHONY: model-runs model-plots model-bias

# each corner into its own folder, two at a time inside each run
model-runs: netlists layout deps
	signoff sim $(CONFIG) model --corner typ --out build/model/typ
	signoff sim $(CONFIG) model --corner slow --out build/model/slow
	signoff sim $(CONFIG) model --corner fast --out build/model/fast

# reads build/model/*/spec/model/CORNER/model.json and simulates nothing
model-plots: deps
	$(PYTHON) -m model.plots $(MODEL_RUNS)

# the slow corner with both gates at the bias level, outside CI
model-bias: netlists layout deps
	signoff sim benches/model_bias.toml model_bias --corner slow --out build/model/bias_slow
