# ---------------------------------------------------------------------------
# rtl.mk  controller build and RTL test targets
# ---------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3

.PHONY: rtl rtl-test logic-test

rtl: build/rtl/stage1_ctrl.vvp build/rtl/stage1_ctrl_awake.vvp spice/stage1_ctrl_gates.sp

# d_cosim loads the first top module, so the wrapper is named as the root
build/rtl/stage1_ctrl.vvp: rtl/stage1_ctrl_cosim.sv rtl/stage1_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s stage1_ctrl_cosim -o $@ $^

build/rtl/stage1_ctrl_awake.vvp: rtl/stage1_ctrl_cosim.sv rtl/stage1_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s stage1_ctrl_cosim -P stage1_ctrl_cosim.AWAKE=1 -o $@ $^

# the awake start of the gates follows the wrapper's
spice/stage1_ctrl_gates.sp: rtl/stage1_ctrl.sv rtl/stage1_ctrl_cosim.sv tools/gates.py
	$(PYTHON) tools/gates.py --output $@

build/rtl/tb_stage1_ctrl.vvp: tests/rtl/tb_stage1_ctrl.sv rtl/stage1_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tb_stage1_ctrl -o $@ $^

rtl-test: build/rtl/tb_stage1_ctrl.vvp
	$(VVP) -n $<

# logic bench and reset test around the model; fails on any failed check
logic-test:
	IVERILOG=$(IVERILOG) VVP=$(VVP) $(PYTHON) tools/logic.py --strict
