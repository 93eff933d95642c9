# nr_core's netlist for the rows: Magic's extraction by signoff with wire resistance
# (parasitics = "rc" in signoff/nr_core.toml), with each rppd body's substrate capacitance left to
# the kit's model, its couplings given to its resistor's ends and the npn13G2 units without
# self-heating, as in the schematic (scripts/pex_rbody.py); then the drawn resistance of the
# npn13G2 feeds A, C, D and E5, which Magic leaves out (scripts/pex_feeds.py, from the routes
# that layout/nr_core.py writes beside the GDS); then the reduction of scripts/pex_reduce.py

MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/pex/nr_core_flat.gds: build/gds/nr_core.gds scripts/flatten_gds.py
	mkdir -p build/pex
	$(KLAYOUT) -zz -rd gds=$< -rd out=$@ -r scripts/flatten_gds.py

# magic exits 0 after a failed read: the script's last line tells
build/pex/nr_core.ext: build/pex/nr_core_flat.gds scripts/magic_ext.tcl
	rm -f $@
	cd build/pex && NR_GDS=nr_core_flat.gds NR_CELL=nr_core $(MAGIC) -dnull -noconsole \
		-rcfile $(MAGICRC) $(CURDIR)/scripts/magic_ext.tcl > magic_ext.log 2>&1
	grep -qx "magic_ext: done" build/pex/magic_ext.log || { cat build/pex/magic_ext.log; exit 1; }
	test -s $@

# with core_netlist empty, signoff writes Magic's own extraction
build/pex/nr_core.spice: build/gds/nr_core.gds signoff/nr_core.toml
	$(SIGNOFF) extract signoff/nr_core.toml nr_core -D core_netlist= --to build/pex --out build/pex/signoff
	grep -q "extracted by Magic" $@

# the trim's tap wires (from the segments' links to the tree), tree nets and code carry no dc current
# and end on switches and gates: their dangling wires are pruned (pex_rbody.py --prune), the links
# between the segments stay; signoff sim signoff/needref.toml mc --corner tt --samples 0 took 79 s of
# CPU without, 47 s with, VREF 1221.7 mV both (the schematic 22 s, 1221.5 mV)
PRUNE = xr_tap[0-9]+|xr_t[0-9]_[0-9]+|INP|TB?[0-9]

build/pex/nr_core_rbody.spice: build/pex/nr_core.spice build/pex/nr_core.ext scripts/pex_rbody.py
	$(PYTHON) scripts/pex_rbody.py $< --ext build/pex/nr_core.ext --cell nr_core -o $@ \
		--param npn13g2 selft=0 --prune '$(PRUNE)'

FEED_NETS = A C D E5

# the routes file is written with the GDS
build/pex/nr_core_feeds.spice: build/pex/nr_core_rbody.spice build/gds/nr_core.gds scripts/pex_feeds.py
	$(PYTHON) scripts/pex_feeds.py $< --routes build/gds/nr_core.routes --cell nr_core --nets $(FEED_NETS) -o $@

# the reduction (scripts/pex_reduce.py, whose docstring gives each option's reason): every net's
# couplings lumped on one node of it (its port where it fits) where its wire resistance to that
# node times the capacitance moved stays within 1 ps, a pole above 150 GHz; then every wire node
# left without charge, device or port and with at most 10 wire neighbours taken out by star-mesh
# elimination, which is exact. Giving the tap, tree and code nets' couplings below 1 fF to VSSA
# was tried and left out: it raised psrr_min by 2.1 dB (doc/design-notes.md)
REDUCE = --lump-couplings --max-rc 1e-12 --eliminate 10

build/extracted/nr_core_rbody.spice: build/pex/nr_core_feeds.spice scripts/pex_reduce.py
	mkdir -p $(dir $@)
	$(PYTHON) scripts/pex_reduce.py $< --cell nr_core -o $@ $(REDUCE)

# outside CI: the feeds at the kit's high-end sheet and cut resistance, Magic's wires scaled by
# the largest ratio of any cut or layer (max) or of the metals alone (max_metal), for
# signoff sim signoff/nr_core.toml core -D core_netlist=build/pex/nr_core_max.spice
build/pex/nr_core_%.spice: build/pex/nr_core_rbody.spice build/gds/nr_core.gds scripts/pex_feeds.py
	$(PYTHON) scripts/pex_feeds.py $< --routes build/gds/nr_core.routes --cell nr_core --nets $(FEED_NETS) \
		--corner $* -o $@

.PHONY: pex pex-max
pex: build/extracted/nr_core_rbody.spice
pex-max: build/pex/nr_core_max.spice build/pex/nr_core_max_metal.spice
