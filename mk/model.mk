# the Verilog-A model, compiled by OpenVAF

OPENVAF ?= openvaf

build/model/needref.osdi: model/needref.va
	mkdir -p build/model
	$(OPENVAF) model/needref.va -o $@

.PHONY: model
model: build/model/needref.osdi
