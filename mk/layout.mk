# OTA core layout, drawn from the schematics
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS := reeve_tgate reeve_bias reeve_cmfb reeve_ota
LAYOUT_GDS := $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds)
LAYOUT_NETLISTS := $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).spice)

.PHONY: layout layout-plot
layout: $(LAYOUT_GDS) $(LAYOUT_NETLISTS)
build: layout

$(LAYOUT_GDS) &: layout/reeve_layout.py python/reeve/devices.py $(foreach cell,$(LAYOUT_CELLS),design/$(cell).spice)
	$(LAYOUT_PYTHON) layout/reeve_layout.py --out build/layout

# Extracted netlists with the parallel fingers merged
# signoff extract writes nothing for a cell that does not match its schematic. The build goes on
# without that netlist, because signoff's own lvs gives the verdict on such a layout (and the
# planted via fault must reach it), and every configuration that reads the netlist then fails.
build/layout/%.spice: build/layout/%.gds python/reeve/fingers.py signoff/reeve_ota.toml
	@rm -f $@
	@if $(SIGNOFF) extract signoff/reeve_ota.toml $*; then \
	  $(LAYOUT_PYTHON) -m reeve.fingers build/extracted/$*.spice -o $@; \
	else \
	  echo "layout: $* does not match its schematic, so $@ is not written" >&2; \
	fi

layout-plot: build/layout/reeve_ota.gds
	$(LAYOUT_PYTHON) layout/plot_layout.py $< doc/plots/reeve_ota_layout.png --width 420 --height 800
