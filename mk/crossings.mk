# Crossings outside CI: block benches at corners that the sign-off set leaves out

CROSSINGS := benches/crossings/reeve_crossings.toml
CROSSING_BENCHES ?= ota_loop ota_settle tgate_ron slicer_decide
CROSSING_CORES ?= 2
CROSSING_CORNERS ?=

# seq_gap takes about 30 minutes a corner, and only supply, temperature and process move its gates:
# make crossings CROSSING_BENCHES=seq_gap CROSSING_CORNERS=ss_cold_1v98,ff_hot_1v62
.PHONY: crossings
crossings: build
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) -j $(CROSSING_CORES) \
	  $(if $(CROSSING_CORNERS),--corner $(CROSSING_CORNERS)) \
	  --out build/signoff/crossings_$(subst $(eval) ,_,$(strip $(CROSSING_BENCHES)))
