PYTHON ?= python3

.PHONY: flow
flow:
	$(PYTHON) -m benches.flow --folder build/flow
