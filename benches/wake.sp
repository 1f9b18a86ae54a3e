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
.options reltol=1e-4 klu

* The controller's co-simulation cannot be restarted within one ngspice run,
* so the three wakes share one transient. The supplies ramp in 100 ns with EN
* high and reset held through the ramp. Then EN falls for 300 ns with CLK
* running and rises again. Last, EN falls, CLK stops two edges later, and the
* stage sleeps for 20 us, long enough for every node to reach its power-down
* level; CLK restarts 100 ns before EN rises.
.param wake_again = 1.5u
.param sleep_start = 2.7u
.param sleep_end   = 22.7u
.param clock_stop  = {sleep_start + 10n}
.param clock_start = {sleep_end - 100n}
.csparam second_wake = {wake_again}
.csparam third_wake  = {sleep_end}
.csparam asleep_late = {sleep_end - 200n}
.csparam asleep_mid  = {sleep_end - 4u}
VDDA  vdda  0 pwl(0 0 100n {vdd})
VDDD  vddd  0 pwl(0 0 100n {vddd})
VRST  rst_n 0 pwl(0 0 100n 0 100.5n {vddd})
VEN   en    0 pwl(0 {vddd} {wake_again - 300n} {vddd} {wake_again - 299.5n} 0
+                 {wake_again} 0 {wake_again + 0.5n} {vddd}
+                 {sleep_start} {vddd} {sleep_start + 0.5n} 0
+                 {sleep_end} 0 {sleep_end + 0.5n} {vddd})

* Two clock sources in series, each with its own number of pulses, so the
* sleep has no clock edges to force time steps.
.param pulses_before = {floor(clock_stop / tclk)}
VCLKA clk_source clk_restart pulse(0 {vddd} {tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk} {pulses_before})
VCLKB clk_restart 0 pulse(0 {vddd} {clock_start + tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk})
RCLK  clk_source clk 50
VIND  vind  0 0.55
VLOAD vload 0 0

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1

.save v(outp) v(outn) v(x1.phi2) v(x1.xcore.xmdac.sump) v(x1.xcore.xmdac.sumn)
+ v(x1.xcore.xmdac.vctl) v(x1.xcore.xmdac.xcmfb.topp) v(x1.xcore.xmdac.xcmfb.topn)
+ v(x1.xcore.xmdac.xcmfb.botp) v(x1.xcore.xmdac.xcmfb.botn) v(x1.xcore.vcmi)
+ v(x1.xcore.vbp) v(x1.xcore.vbpc) v(x1.xcore.vbnc)
.tran 0.5n {sleep_end + 1.01u} 0 100n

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

* asleep: every power-down level reached, none moving in the last 4 us
let index = 0
foreach node v(outp) v(outn) v(x1.xcore.xmdac.sump) v(x1.xcore.xmdac.sumn) v(x1.xcore.xmdac.vctl) v(x1.xcore.xmdac.xcmfb.topp) v(x1.xcore.xmdac.xcmfb.topn) v(x1.xcore.xmdac.xcmfb.botp) v(x1.xcore.xmdac.xcmfb.botn) v(x1.xcore.vcmi) v(x1.xcore.vbp) v(x1.xcore.vbpc) v(x1.xcore.vbnc)
  meas tran level_mid find $node at=$&asleep_mid
  meas tran level_late find $node at=$&asleep_late
  let drift_mv = 1e3 * (level_late - level_mid)
  echo "asleep $&index $&level_late $&drift_mv"
  let index = index + 1
end

* after a long sleep with CLK stopped
meas tran sixth_sleep when v(x1.phi2)=$&half rise=6 td=$&third_wake
meas tran tenth_sleep when v(x1.phi2)=$&half rise=10 td=$&third_wake
let judged = sixth_sleep + 8 * clock
let steady = tenth_sleep + 8 * clock
meas tran woken_sleep find residue at=$&judged
meas tran settled_sleep find residue at=$&steady
let error_sleep_mv = 1e3 * (woken_sleep - settled_sleep)
echo "wake 2 $&error_sleep_mv"
.endc
.end
