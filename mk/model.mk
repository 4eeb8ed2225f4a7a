# Model bench at the three corners, and the datasheet plots from its saved results

MODEL_RUNS := build/model/typ build/model/slow build/model/fast

.PHONY: model-runs model-plots

# each corner into its own folder, two at a time inside each run
model-runs: netlists layout deps
	signoff sim $(CONFIG) model --corner typ --out build/model/typ
	signoff sim $(CONFIG) model --corner slow --out build/model/slow
	signoff sim $(CONFIG) model --corner fast --out build/model/fast

# reads build/model/*/spec/model/CORNER/model.json and simulates nothing
model-plots: deps
	$(PYTHON) -m model.plots $(MODEL_RUNS)
