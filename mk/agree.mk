# Model agreement at the typical corner, five whole-circuit LP runs in parallel

.PHONY: agree

agree: all deps
	signoff sim benches/agree.toml agree --corner typ --out build/agree/run
