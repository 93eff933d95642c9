# VREF's output noise at the locked corners and the single-device noise checks, also run in ci by
# `signoff run signoff/needref_noise.toml`; this target adds the schematic run and the summary

PYTHON ?= python3
SIGNOFF ?= signoff

NOISE_CONFIG = signoff/needref_noise.toml
NOISE_CORNERS = tt ss_cold ff_hot
# tt again with the schematic core, whose devices keep their names in the contribution table
NOISE_RUNS = $(NOISE_CORNERS) tt_schematic
NOISE_UNIT_RUNS = $(foreach corner,$(NOISE_CORNERS),units_$(corner))
NOISE_LOGS = $(foreach run,$(NOISE_RUNS) $(NOISE_UNIT_RUNS),build/noise/$(run).log)
NOISE_INPUTS = $(wildcard circuits/*.sp) benches/noise.sp benches/noise_units.sp $(NOISE_CONFIG) \
	signoff/needref.toml build/extracted/nr_core_rbody.spice scripts/noise.py

# a failed run still leaves its log, exit status and wall time, and the summary fails on it
build/noise/%.log: $(NOISE_INPUTS)
	run=$*; bench=noise; corner=$$run; flags=; \
	case $$run in \
		units_*) bench=noise_units; corner=$${run#units_} ;; \
		*_schematic) corner=$${run%_schematic}; flags=--schematic ;; \
	esac; \
	mkdir -p build/noise; start=$$(date +%s); \
	$(SIGNOFF) sim $(NOISE_CONFIG) $$bench --corner $$corner $$flags -j 1 --out build/noise/$$run \
		> $@.part 2>&1; \
	echo "exit status $$?" >> $@.part; \
	echo "wall time $$(( $$(date +%s) - start )) s" >> $@.part; \
	mv $@.part $@

.PHONY: noise noise-runs
noise-runs: $(NOISE_LOGS)

# two simulations at a time: the machine is shared
noise: build
	$(MAKE) -j2 noise-runs
	$(PYTHON) scripts/noise.py summary build/noise $(NOISE_RUNS) --units $(NOISE_UNIT_RUNS) \
		-o build/noise/summary.md
