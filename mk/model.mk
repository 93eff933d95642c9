# the Verilog-A model, compiled by OpenVAF

OPENVAF ?= openvaf

build/model/needref.osdi: model/needref.va
	mkdir -p build/model
	$(OPENVAF) model/needref.va -o $@

.PHONY: model
model: build/model/needref.osdi

# fitted parameters of each corner, committed as model/params/CORNER.txt for the sequencer's
# bench and the sweeps; made outside ci from the model bench's runs, whose rows model_params_*
# fail on a stale file. MODEL_SIM_FLAGS=--schematic fits the core's schematic where no extraction
# is at hand; the header of each file records the command.
MODEL_CORNERS = tt ss_cold ff_hot
MODEL_SIM_FLAGS ?=

# signoff's exit status is not the test here: the model_params_* rows fail while the committed
# file is stale or missing; the run must have printed the model's error and written params.txt
build/model/runs/%/params.txt: build/model/needref.osdi
	rm -rf build/model/runs/$* build/model/runs-$*.log
	-$(SIGNOFF) sim $(CONFIG) model --corner $* $(MODEL_SIM_FLAGS) --out build/model/runs/$* > build/model/runs-$*.log 2>&1
	grep -q "^model $*: vref_err_mv=" build/model/runs-$*.log || { cat build/model/runs-$*.log; exit 1; }
	mv build/model/runs-$*.log build/model/runs/$*/sim.log
	cp build/model/runs/$*/spec/model/$*/params.txt $@

# model/params/tt.txt's supply path was then refitted to the mean response of four model-bench runs
# at tt (scripts/model_supply_mean.py; its header names them), since the transistors' rejection at
# 1 kHz moves by 1.4 dB from run to run (doc/design-notes.md); this target writes single-run fits
.PHONY: model-params
model-params: $(foreach corner,$(MODEL_CORNERS),build/model/runs/$(corner)/params.txt)
	mkdir -p model/params
	for corner in $(MODEL_CORNERS); do \
		{ echo "# generated: copied by make model-params from build/model/runs/$$corner (signoff sim $(CONFIG) model --corner $$corner $(MODEL_SIM_FLAGS))"; \
		  cat build/model/runs/$$corner/params.txt; } > model/params/$$corner.txt; done

# long sweeps on the model from the committed parameters, outside ci
.PHONY: sweeps
sweeps: build/model/needref.osdi
	$(PYTHON) scripts/model_sweeps.py --out build/sweeps $(MODEL_CORNERS)
