# nr_core layout: klayout.db script on the kit's PCells and its npn13G2 cell

KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the drawing takes the trim's segment, switch and tree from scripts/gen_arrays.py
build/gds/nr_core.gds: layout/nr_core.py scripts/gen_arrays.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd out=$@ -r layout/nr_core.py

# the committed picture, remade by hand after a layout change
doc/nr_core_layout.png: build/gds/nr_core.gds scripts/plot_layout.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r scripts/plot_layout.py

.PHONY: layout layout-plot
layout: build/gds/nr_core.gds
layout-plot: doc/nr_core_layout.png
