# PHYSICAL FLOW
.PHONY: flow

flow:
	bash flow/run_flow.sh
