# Converter logic builds, its Icarus benches and the ngspice smoke run

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
IVERILOG_FLAGS := -g2012

LOGIC_RTL := rtl/vcoadc_f2d.sv rtl/vcoadc_ctrl.sv rtl/vcoadc_logic.sv
LOGIC_COSIM_RTL := $(LOGIC_RTL) rtl/vcoadc_logic_cosim.sv
LOGIC_BUILD := build/logic

# A short settle count lets the smoke run reach VALID within a few microseconds.
# The rings run one clock before SETTLE falls, so that HOLD stays high from
# reset through the restart of the count in HR, as in the full build.
LOGIC_SHORT_SETTLE := -Pvcoadc_logic_cosim.SETTLE_HR_CLOCKS=8 -Pvcoadc_logic_cosim.SETTLE_LP_CLOCKS=4 \
                      -Pvcoadc_logic_cosim.RUN_CLOCKS=1

# The settled-start benches release SETTLE after two clocks, and HOLD one
# clock before it.
LOGIC_SETTLED := -Pvcoadc_logic_cosim.SETTLE_HR_CLOCKS=2 -Pvcoadc_logic_cosim.SETTLE_LP_CLOCKS=2 \
                 -Pvcoadc_logic_cosim.RUN_CLOCKS=1

.PHONY: logic logic-bench logic-smoke logic-test

logic: $(LOGIC_BUILD)/vcoadc_logic.vvp $(LOGIC_BUILD)/vcoadc_logic_short.vvp $(LOGIC_BUILD)/vcoadc_logic_settled.vvp

$(LOGIC_BUILD)/vcoadc_logic.vvp: $(LOGIC_COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s vcoadc_logic_cosim -o $@ $^

$(LOGIC_BUILD)/vcoadc_logic_short.vvp: $(LOGIC_COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) $(LOGIC_SHORT_SETTLE) -s vcoadc_logic_cosim -o $@ $^

$(LOGIC_BUILD)/vcoadc_logic_settled.vvp: $(LOGIC_COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) $(LOGIC_SETTLED) -s vcoadc_logic_cosim -o $@ $^

$(LOGIC_BUILD)/tb_logic.vvp: $(LOGIC_RTL) tests/logic/tb_logic.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_logic -o $@ $^

$(LOGIC_BUILD)/tb_reset.vvp: $(LOGIC_RTL) tests/logic/tb_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_reset -o $@ $^

# Both benches run even when the first fails, so both figure lines are printed.
logic-bench: $(LOGIC_BUILD)/tb_logic.vvp $(LOGIC_BUILD)/tb_reset.vvp
	@status=0; \
	$(VVP) -n $(LOGIC_BUILD)/tb_logic.vvp || status=1; \
	$(VVP) -n $(LOGIC_BUILD)/tb_reset.vvp || status=1; \
	exit $$status

logic-smoke: logic tests/logic/cosim_smoke.sp benches/logic_glue.sp
	cd $(LOGIC_BUILD) && $(NGSPICE) -b ../../tests/logic/cosim_smoke.sp > cosim_smoke.log 2>&1; \
	status=$$?; grep '^smoke_' cosim_smoke.log; \
	test $$status -eq 0 && grep -q '^smoke_pass = 1' cosim_smoke.log

logic-test: logic-bench logic-smoke
