# ---------------------------------------------------------------------------
# Makefile  build, convert, trim and test stage 1
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all convert trim test unit-test signoff plots clean

all: rtl layout

include mk/rtl.mk
include mk/layout.mk
include mk/flow.mk

# ===========================================================================
# Main job at typical
# ===========================================================================
convert: rtl
	$(SIGNOFF) sim signoff/stage1.toml convert --corner tt --out build/convert
	@grep -h '^conversion' build/convert/spec/convert/tt/run.log | \
	  awk '{ d = ($$5 > 0.9) ? "+1" : ($$6 > 0.9) ? " 0" : "-1"; \
	         printf "vin %+8.4f V   D %s   residue %+8.4f V\n", $$3, d, $$4 }'

# ===========================================================================
# Production trim, 27 C and 1.8 V, every process corner and sample
# ===========================================================================
TRIM_SAMPLES ?= 5
SAMPLED      := tt ss_hot

# a corner with samples also runs its nominal search, so it is not run twice

trim: rtl
	@mkdir -p build/trim
	@for corner in $(filter-out $(SAMPLED),$(CORNERS)); do \
	  $(SIGNOFF) sim signoff/stage1.toml trim --corner $$corner --samples 0 \
	    --out build/trim/$$corner > build/trim/$$corner.txt 2>&1 & \
	done; \
	for corner in $(SAMPLED); do \
	  $(SIGNOFF) sim signoff/stage1.toml trim --corner $$corner --samples $(TRIM_SAMPLES) \
	    --out build/trim/$$corner.samples > build/trim/$$corner.samples.txt 2>&1 & \
	done; \
	wait
	@for log in build/trim/*/spec/trim/*/command.log; do \
	  run=$$(basename $$(dirname $$log)); \
	  code=$$(sed -n 's/^code = //p' $$log); \
	  error=$$(sed -n 's/^jump_error_pct = //p' $$log); \
	  printf '%-18s code %-3s jump error %s %%\n' $$run "$$code" "$$error"; \
	done | sort -u | tee build/trim/codes.txt

# ===========================================================================
# Tests
# ===========================================================================
test: unit-test rtl-test signoff

unit-test:
	$(PYTHON) -m pytest -q tests

# the coupling of each output to its own summing node, from the core's
# extracted netlist, held under 0.02 fF (layout/coupling.py)
signoff: rtl layout
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	$(PYTHON) layout/coupling.py build/signoff/core/netlists/ota.spice

# ===========================================================================
# Datasheet plots from the last stage1 sign-off run (needs matplotlib)
# ===========================================================================
plots:
	$(PYTHON) doc/plots.py build/signoff/stage1/spec doc

clean:
	rm -rf build
