# KRIAS control flow

.PHONY: flow

# krias_ctrl through the stock OpenROAD flow, routed to GDS in build/flow
flow:
	bash flow/run.sh
