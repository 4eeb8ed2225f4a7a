# Converter logic through ORFS on ihp-sg13g2, and its figures

.PHONY: flow-bench

flow-bench:
	sh flow/run.sh
