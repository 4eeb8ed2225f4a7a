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
.PHONY: all netlists deps bench test signoff rate crossings clean
all: netlists logic layout

netlists: $(NETLISTS)

# xschem needs its user folder, and undo in memory when many runs start at once
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_subckt 1' -o $(@D) -N $(@F) $<
	@test -s $@

include $(wildcard mk/*.mk)

# Python packages the measurements and plots import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# one bench at one corner, by default the whole converter in LP at typ
bench: all deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: all deps
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# time-point rate of the core with and without the shifters and bridges
rate: netlists
	sh benches/rate/run.sh $(CORNER)

# each block's shortest bench at the crossings of the specification's ranges,
# then with the passives at the opposite corner (benches/crossings/);
# a missed row is recorded, so every run goes on after one
crossings: all
	-signoff sim $(CONFIG) follower noise bias settle shifter rest -j 3 --corner slow \
	  --at vdd=1.32 --at vddd=1.32 --out build/crossings/slow_high_supply
	-signoff sim $(CONFIG) follower noise bias settle shifter rest -j 3 --corner fast \
	  --at vdd=1.08 --at vddd=1.08 --out build/crossings/fast_low_supply
	-signoff sim signoff/vco_core.toml core_rest -j 2 --corner slow \
	  --at vdd=1.32 --at vddd=1.32 --out build/crossings/core_slow_high_supply
	-signoff sim signoff/vco_core.toml core_rest -j 2 --corner fast \
	  --at vdd=1.08 --at vddd=1.08 --out build/crossings/core_fast_low_supply
	-signoff sim benches/crossings/vcoadc.toml follower noise bias settle shifter rest -j 3 \
	  --corner slow_bcs --out build/crossings/slow_bcs
	-signoff sim benches/crossings/vcoadc.toml follower noise bias settle shifter rest -j 3 \
	  --corner fast_wcs --out build/crossings/fast_wcs
	-signoff sim benches/crossings/vco_core.toml core_rest --corner slow_bcs --out build/crossings/core_slow_bcs
	-signoff sim benches/crossings/vco_core.toml core_rest --corner fast_wcs --out build/crossings/core_fast_wcs
	-signoff sim $(CONFIG) powerup -j 3 --samples 10 --corner slow \
	  --at vdd=1.32 --at vddd=1.32 --out build/crossings/powerup_slow_high_supply
	-signoff sim $(CONFIG) powerup -j 3 --samples 10 --corner fast \
	  --at vdd=1.08 --at vddd=1.08 --out build/crossings/powerup_fast_low_supply
	-signoff sim benches/crossings/vcoadc.toml powerup -j 3 --samples 10 --corner slow_bcs \
	  --out build/crossings/powerup_slow_bcs
	-signoff sim benches/crossings/vcoadc.toml powerup -j 3 --samples 10 --corner fast_wcs \
	  --out build/crossings/powerup_fast_wcs
