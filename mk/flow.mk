# wake-up sequencer through the kit's stock OpenROAD flow (signoff runs it as bench seq_flow)

.PHONY: flow
flow:
	flow/run.sh
