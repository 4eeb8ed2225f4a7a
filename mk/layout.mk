# Drawn core: Magic draws it, KLayout plots it

MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-plot

layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/vco_core.log 2>&1
	@grep -q '^drc_count = 0$$' build/layout/vco_core.log || { grep '^drc' build/layout/vco_core.log; exit 1; }
	@test -s $@

layout-plot: build/layout/vco_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< doc/plots/vco_core_layout.png
