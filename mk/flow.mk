# calibration logic through the stock OpenROAD flow

.PHONY: flow

# Work and results go to build/flow/work.
flow:
	bash flow/run_flow.sh
