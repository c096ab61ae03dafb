# OTA core layout, drawn from the schematics
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS := reeve_tgate reeve_bias reeve_cmfb reeve_ota
LAYOUT_GDS := $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds)

.PHONY: layout layout-plot
layout: $(LAYOUT_GDS)
build: layout

$(LAYOUT_GDS) &: layout/reeve_layout.py python/reeve/devices.py $(foreach cell,$(LAYOUT_CELLS),design/$(cell).spice)
	$(LAYOUT_PYTHON) layout/reeve_layout.py --out build/layout

layout-plot: build/layout/reeve_ota.gds
	$(LAYOUT_PYTHON) layout/plot_layout.py $< doc/plots/reeve_ota_layout.png --width 420 --height 800
