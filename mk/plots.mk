# the datasheet's plots: `make plot-runs` simulates, `make plots` draws from its run folders;
# neither is part of ci

PYTHON ?= python3
SIGNOFF ?= signoff

PLOT_CORNERS = tt ss_cold ff_hot
PLOT_RUNS = $(foreach corner,$(PLOT_CORNERS),psrr_$(corner)) wake_tt
PLOT_LOGS = $(foreach run,$(PLOT_RUNS),build/plots/$(run).log)
PLOT_INPUTS = $(wildcard circuits/*.sp) benches/psrr.sp benches/wake.sp signoff/needref.toml \
	build/extracted/nr_core_rbody.spice build/nr_seq.sp

# signoff lays each run out as OUT/spec/BENCH/CORNER
run_folder = build/$(1)/$(2)_$(3)/spec/$(2)/$(3)

build/plots/%.log: $(PLOT_INPUTS)
	run=$*; bench=$${run%%_*}; corner=$${run#*_}; mkdir -p build/plots; \
	-$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner -j 1 --out build/plots/$$run > $@.part 2>&1
	# signoff's exit status also counts rows that are pending (psrr_min): the run must have printed
	# its figures; the plots read the run folder
	run=$*; bench=$${run%%_*}; corner=$${run#*_}; \
	grep -q "^$$bench $$corner: " $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

.PHONY: plot-runs plot-runs-all plots
plot-runs-all: $(PLOT_LOGS) $(foreach corner,$(PLOT_CORNERS),build/noise/$(corner).log)

# two simulations at a time: the machine is shared
plot-runs: build
	$(MAKE) -j2 plot-runs-all

plots:
	$(PYTHON) scripts/plot_psrr.py $(foreach corner,$(PLOT_CORNERS),$(corner)=$(call run_folder,plots,psrr,$(corner))) \
		-o doc/plots/psrr.png
	$(PYTHON) scripts/plot_wake.py $(call run_folder,plots,wake,tt) --corner tt -o doc/plots/wake.png
	$(PYTHON) scripts/plot_noise.py \
		$(foreach corner,$(PLOT_CORNERS),$(corner)=build/noise/$(corner)/spec/noise/$(corner)) \
		-o doc/plots/noise.png

# vref against temperature from make model-params' runs and make sweeps
MODEL_RUN = build/model/runs/$(1)/spec/model/$(1)
plot-model:
	$(PYTHON) scripts/plot_model.py $(foreach corner,$(PLOT_CORNERS),$(corner)=$(call MODEL_RUN,$(corner))) \
		--sweeps build/sweeps -o doc/plots/vref_temp.png --wake-output doc/plots/model_wake.png
.PHONY: plot-model

# IPTAT against temperature at tt from make model-params' run of the model bench: transistors,
# the model of that run's fit and a line proportional to T
plot-iptat:
	$(PYTHON) scripts/plot_iptat.py $(call MODEL_RUN,tt) --corner tt -o doc/iptat.png
.PHONY: plot-iptat
