# ---------------------------------------------------------------------------
# layout.mk  drawn OTA and CMFB, and their picture
# ---------------------------------------------------------------------------
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout plot-core

# core.py takes a fraction of a second, so it runs every time
layout:
	$(LAYOUT_PYTHON) layout/core.py build/layout

plot-core: layout
	$(LAYOUT_PYTHON) layout/plot.py build/layout doc/core.png
