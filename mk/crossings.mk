# each block's shortest bench at the crossings of the specification's ranges, outside ci

PYTHON ?= python3
SIGNOFF ?= signoff

CROSSINGS_CONFIG = benches/crossings/needref_crossings.toml
CROSSINGS_CORNERS = ss_cold_hi ss_hot_lo ff_cold_hi ff_hot_lo ss_passives_bcs ff_passives_wcs
LS_CORNERS = sf_cold_hi fs_cold_hi
CROSSINGS_BENCHES = states mc loop seq_por ls_cross restart
# the long wake runs go first, at every crossing of the whole macro
CROSSINGS_RUNS = $(foreach corner,$(CROSSINGS_CORNERS),wake_$(corner)) \
	$(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(bench)_$(corner))) \
	$(foreach corner,$(LS_CORNERS),ls_cross_$(corner))

CROSSINGS_LOGS = $(foreach run,$(CROSSINGS_RUNS),build/crossings/$(run)/sim.log)

# mc runs with --samples 0: one start-up from zero
# a failed run still leaves its log and exit status, so every run is made and summed up
build/crossings/%/sim.log:
	run=$*; bench=$$(echo $$run | sed -E 's/_(ss|ff|sf|fs)_.*//'); corner=$${run#$${bench}_}; \
	flags=; if [ $$bench = mc ]; then flags="--samples 0"; fi; \
	mkdir -p build/crossings; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$flags \
		--out build/crossings/$$run > build/crossings/$$run.log 2>&1; \
	echo "exit status $$?" >> build/crossings/$$run.log; \
	mv build/crossings/$$run.log $@

.PHONY: crossings crossings-runs
crossings-runs: $(CROSSINGS_LOGS)

# two simulations at a time: the machine is shared
crossings: build
	$(MAKE) -j2 crossings-runs
	$(PYTHON) scripts/crossings_summary.py build/crossings $(CROSSINGS_RUNS) -o build/crossings/summary.md
