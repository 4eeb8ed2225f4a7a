# Gate-hold checks at the three corners, outside CI: CI draws mismatch samples
# only for a row that asks for them, and neither check has a row

HOLD_CONFIG := benches/hold.toml
HOLD_FIGURES := hr_gate_offset_mv hr_gate_offset_lsb lp_gate_offset_mv lp_gate_offset_lsb \
  hr_set_p_pa hr_set_mismatch_pct lp_set_p_pa lp_set_mismatch_pct

.PHONY: hold-mismatch gate-pumping

# 30 seeded samples a corner, two runs at a time
hold-mismatch: netlists deps
	signoff sim $(HOLD_CONFIG) hold_mismatch -j 2 --corner typ --samples 30 --out build/hold/mismatch_typ
	$(PYTHON) -m vcoadc.samples build/hold/mismatch_typ/spec/hold_mismatch $(HOLD_FIGURES)
	signoff sim $(HOLD_CONFIG) hold_mismatch -j 2 --corner slow --samples 30 --out build/hold/mismatch_slow
	$(PYTHON) -m vcoadc.samples build/hold/mismatch_slow/spec/hold_mismatch $(HOLD_FIGURES)
	signoff sim $(HOLD_CONFIG) hold_mismatch -j 2 --corner fast --samples 30 --out build/hold/mismatch_fast
	$(PYTHON) -m vcoadc.samples build/hold/mismatch_fast/spec/hold_mismatch $(HOLD_FIGURES)

gate-pumping: netlists
	signoff sim $(HOLD_CONFIG) gate_pumping -j 2 --corner typ,slow,fast --out build/hold/pumping
