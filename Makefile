# Build, benches and tests of the VCO-ADC

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := cells/xschemrc
PYTHON ?= python3
CONFIG := signoff/vcoadc.toml
BENCH ?= system
CORNER ?= typ

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.DELETE_ON_ERROR:
.PHONY: all netlists bench test signoff clean
all: netlists logic

netlists: $(NETLISTS)

# xschem needs its user folder, and undo in memory when many runs start at once
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_subckt 1' -o $(@D) -N $(@F) $<
	@test -s $@

include $(wildcard mk/*.mk)

# the long configuration holds every bench, the whole-circuit ones too
bench: all
	signoff sim benches/long/vcoadc_long.toml $(BENCH) --corner $(CORNER)

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
