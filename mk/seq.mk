# wake-up sequencer: rtl to a gate netlist of kit cells

PYTHON ?= python3

SEQ_CELLS ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# estimated wire load until the block is routed: about 6 um of metal a pin
SEQ_WIRE_FF ?= 1

build/nr_seq.json: rtl/nr_seq.sv scripts/synth_seq.sh
	mkdir -p build
	scripts/synth_seq.sh rtl/nr_seq.sv build/nr_seq

build/nr_seq.sp: build/nr_seq.json scripts/gate2spice.py
	$(PYTHON) scripts/gate2spice.py build/nr_seq.json --cells $(SEQ_CELLS) --top nr_seq \
		--ports "CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 KICK BOOST READY TQ0 TQ1 TQ2 TQ3 TQ4 TQ5" --power VDDD VSSD --wire-ff $(SEQ_WIRE_FF) -o $@

.PHONY: seq
seq: build/nr_seq.sp
