wake: residue of the sixth phi2 after enable against steady state
* ---------------------------------------------------------------------------
* wake.sp  wake from a supply ramp, then from power-down
* ---------------------------------------------------------------------------
.include ../spice/leaves.sp
.include ../spice/parents.sp
.include fixture.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 vddd=1.8
.csparam supply_logic = {vddd}
.csparam clock = {tclk}
.options reltol=1e-4

* The controller's co-simulation cannot be restarted within one ngspice run,
* so both wakes share one transient. The supplies ramp in 100 ns with EN high
* and reset held through the ramp; later EN falls for 300 ns and rises again.
.param wake_again = 1.5u
.csparam second_wake = {wake_again}
VDDA  vdda  0 pwl(0 0 100n {vdd})
VDDD  vddd  0 pwl(0 0 100n {vddd})
VRST  rst_n 0 pwl(0 0 100n 0 100.5n {vddd})
VEN   en    0 pwl(0 {vddd} {wake_again - 300n} {vddd} {wake_again - 299.5n} 0
+                 {wake_again} 0 {wake_again + 0.5n} {vddd})
VCLK  clk_source 0 pulse(0 {vddd} {tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk})
RCLK  clk_source clk 50
VIND  vind  0 0.55
VLOAD vload 0 0

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1

.save v(outp) v(outn) v(x1.phi2)
.tran 0.5n {wake_again + 1.1u}

.control
run
let residue = v(outp) - v(outn)
let half = supply_logic / 2

* from the supply ramp
meas tran sixth_ramp when v(x1.phi2)=$&half rise=6
meas tran tenth_ramp when v(x1.phi2)=$&half rise=10
let judged = sixth_ramp + 8 * clock
let steady = tenth_ramp + 8 * clock
meas tran woken_ramp find residue at=$&judged
meas tran settled_ramp find residue at=$&steady
let error_ramp_mv = 1e3 * (woken_ramp - settled_ramp)
echo "wake 1 $&error_ramp_mv"

* from power-down
meas tran sixth_enable when v(x1.phi2)=$&half rise=6 td=$&second_wake
meas tran tenth_enable when v(x1.phi2)=$&half rise=10 td=$&second_wake
let judged = sixth_enable + 8 * clock
let steady = tenth_enable + 8 * clock
meas tran woken_enable find residue at=$&judged
meas tran settled_enable find residue at=$&steady
let error_enable_mv = 1e3 * (woken_enable - settled_enable)
echo "wake 0 $&error_enable_mv"
.endc
.end
