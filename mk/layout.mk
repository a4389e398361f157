# DRAWN CELLS
# every layout/NAME.py but the plot scripts draws build/gds/NAME.gds with the kit's PCells
PYTHON_EXE ?= python3
LAYOUT_SCRIPTS := $(filter-out layout/plot_%.py,$(wildcard layout/*.py))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUT_SCRIPTS))

.PHONY: layout layout-plots
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@

layout-plots: build/gds/comparator.gds
	klayout -zz -r layout/plot_comparator.py
