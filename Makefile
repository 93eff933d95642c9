PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/needref.toml
# every configuration in signoff/ (the locked limits files are included by them)
CONFIGS = $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

.DEFAULT_GOAL := build

include mk/seq.mk
include mk/layout.mk
include mk/rules.mk
include mk/pex.mk
include mk/crossings.mk
include mk/model.mk
include mk/flow.mk
include mk/noise.mk
include mk/plots.mk

.PHONY: build arrays wake test check clean

build: arrays seq layout pex model

# the unit arrays are committed; rebuilding them must not change them
arrays:
	$(PYTHON) scripts/gen_arrays.py --out build/arrays
	diff -q build/arrays/nr_qarray.sp circuits/nr_qarray.sp
	diff -q build/arrays/nr_rarray.sp circuits/nr_rarray.sp
	diff -q build/arrays/nr_divider.sp circuits/nr_divider.sp

wake: build
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

test: build
	$(PYTHON) -m pytest -q tests

# every configuration runs, also after one has failed
check: test rules
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
