# Datasheet results table, from the last sign-off run of each configuration

.PHONY: results

results:
	$(PYTHON) -m vcoadc.results
