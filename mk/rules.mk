# LU.b and wide-line spacing, measured on the drawn core

PYTHON ?= python3

RULES_GDS ?= build/gds/nr_core.gds

.PHONY: rules
rules: $(RULES_GDS)
	$(PYTHON) scripts/layout_rules.py $(RULES_GDS) --top nr_core
