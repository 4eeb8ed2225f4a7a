# Model agreement at the typical corner: the sign-off's agree bench on the
# analog transistors, and the same five inputs on the whole circuit with its
# logic, which takes hours and runs outside CI

.PHONY: agree agree-full

agree: all deps
	signoff sim $(CONFIG) agree --corner typ --out build/agree/run

agree-full: all deps
	signoff sim benches/agree_full.toml agree_full --corner typ --out build/agree/full
