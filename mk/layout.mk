# DRAWN CELLS
# Each layout/CELL.py writes build/gds/CELL.gds through the kit's PCells; it needs the klayout module.
PYTHON_EXE ?= python3
LAYOUT_SCRIPTS := $(filter-out layout/plot.py,$(wildcard layout/*.py))
LAYOUT_GDS := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUT_SCRIPTS))
LAYOUT_PNG := $(patsubst layout/%.py,doc/%_layout.png,$(LAYOUT_SCRIPTS))

.PHONY: layout layout-plots
layout: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.py spice/%.spice
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/$*.py $@

# plots of the drawn cells for the documents, rebuilt by hand
layout-plots: $(LAYOUT_PNG)

doc/%_layout.png: build/gds/%.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@
