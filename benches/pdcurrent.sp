pdcurrent: power-down current with the clock stopped, logic as kit cells
* ---------------------------------------------------------------------------
* pdcurrent.sp  current from supplies and reference pins with EN low
* ---------------------------------------------------------------------------
.include ../spice/leaves.sp
.include ../spice/mdac.sp
.include ../spice/subadc.sp
.include ../spice/stage1_core.sp
.include ../spice/stage1_ctrl_gates.sp
.include ../spice/stage1_gates.sp
.include fixture.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 vddd=1.8

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VEN   en    0 0
VRST  rst_n 0 {vddd}
VCLK  clk   0 0
VLOAD vload 0 0
VIND  vind  0 0

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1_gates

* taken from a transient, since a failed operating point would pass
* silently; nothing switches, so the step opens to 50 ns
.save i(vdda) i(vddd) i(vrefps) i(vrefns) i(vcms)
.tran 1n 2u 0 50n

.control
run
meas tran analog avg i(vdda) from=1.5u to=2u
meas tran logic avg i(vddd) from=1.5u to=2u
meas tran refp avg i(vrefps) from=1.5u to=2u
meas tran refn avg i(vrefns) from=1.5u to=2u
meas tran common avg i(vcms) from=1.5u to=2u
let current_ua = (abs(analog) + abs(logic) + abs(refp) + abs(refn) + abs(common)) * 1e6
print current_ua
.endc
.end
