# OpenROAD flow of the calibration logic

.PHONY: flow

# Run the stock flow and time the result
flow:
	bash flow/run.sh
