power: supply power while converting at 10 MS/s, logic as kit cells
* ---------------------------------------------------------------------------
* power.sp  VDDA and VDDD power over three conversions after wake-up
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
.csparam clock = {tclk}
.csparam supply_logic = {vddd}
.options reltol=1e-4

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VEN   en    0 {vddd}
VRST  rst_n 0 pwl(0 0 10n 0 10.5n {vddd})
VCLK  clk_source 0 pulse(0 {vddd} {tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk})
RCLK  clk_source clk 50
VLOAD vload 0 0

* inputs alternate between +0.4 V and -0.4 V, so the DAC switches every conversion
VIND  vind  0 pulse(0.4 -0.4 0 0.5n 0.5n 99.5n 200n)

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1_gates

.save v(outp) v(outn) v(vinp) v(vinn) v(x1.phi2) v(vdda) v(vddd) i(vdda) i(vddd)
.tran 0.5n 0.75u

.control
run
let residue = v(outp) - v(outn)
let input = v(vinp) - v(vinn)
let half = supply_logic / 2
meas tran phi2_fourth when v(x1.phi2)=$&half rise=4
meas tran phi2_seventh when v(x1.phi2)=$&half rise=7
let judged = phi2_fourth + 8 * clock
let sampled = phi2_fourth - clock
meas tran vres find residue at=$&judged
meas tran vin find input at=$&sampled
let code = (vin gt 0.15) - (vin lt -0.15)
let expected = 2 * vin - 0.6 * code
echo "residue $&vin $&expected $&vres"

* three whole conversions, from the fourth phi2 to the seventh, after the
* bias has started
let supply_power = -(v(vdda) * i(vdda) + v(vddd) * i(vddd))
meas tran average_power avg supply_power from=$&phi2_fourth to=$&phi2_seventh
echo "power $&average_power"
.endc
.end
