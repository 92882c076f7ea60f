PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/flats_int1.gds

.PHONY: layout-plot

# FIRST INTEGRATOR
build: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/flats_int1.py
	$(PYTHON_EXE) layout/flats_int1.py $@

# DRC, LVS and the block's own row, then the locked settling row on the extracted netlist
layout: $(LAYOUT_GDS)
	$(SIGNOFF) run signoff/flats_int1.toml
	$(SIGNOFF) sim signoff/flats.toml settle -j 2 --out build/layout/settle

layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) doc/plots/flats_int1_layout.png
