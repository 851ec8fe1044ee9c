# Sequencer through the stock flow

PYTHON ?= python3

# run the stock flow afresh in build/flow and print its figures
.PHONY: flow
flow:
	$(PYTHON) scripts/flow_seq.py --work build/flow
