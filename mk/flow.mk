# ---------------------------------------------------------------------------
# flow.mk  controller through the stock flow, with its figures
# ---------------------------------------------------------------------------
PYTHON ?= python3

.PHONY: flow

# runs flow/run.sh in build/flow/run and prints the routing and slack figures
flow:
	$(PYTHON) flow/flow.py
