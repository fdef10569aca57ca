# Search logic: the stock OpenROAD flow on sky130hd

PYTHON ?= python3
FLOW_BUILD ?= build/flow

.PHONY: flow

# Prints the route violations, both corners' slacks and the frozen search's power.
flow:
	$(PYTHON) flow/run.py $(FLOW_BUILD)
