# Search logic through the stock OpenROAD flow, in build/flow

.PHONY: flow

flow:
	bash flow/run.sh
