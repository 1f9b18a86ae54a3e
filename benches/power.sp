power: supply power while converting at 10 MS/s, logic as kit cells
* ---------------------------------------------------------------------------
* power.sp  VDDA and VDDD power over whole conversions from awake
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
* reltol stays at its default. At 1e-4 the power moves by 0.02 % and the run
* takes half as long again.
.options klu

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VEN   en    0 {vddd}
VRST  rst_n 0 {vddd}
VCLK  clk_source 0 pulse(0 {vddd} {tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk})
RCLK  clk_source clk 50
VLOAD vload 0 0

* inputs alternate between +0.4 V and -0.4 V, so the DAC switches every conversion
VIND  vind  0 pulse(0.4 -0.4 0 0.5n 0.5n 99.5n 200n)

* The controller's flops start awake in slot 0 with the CMFB preset on, and
* the analog core starts from the operating point of that state.
X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1_gates_awake

.param vind_start = 0.4
.include awake.sp

.save v(outp) v(outn) v(vinp) v(vinn) v(x1.phi2) v(vdda) v(vddd) i(vdda) i(vddd)
.tran 0.5n 252n

.control
run
let residue = v(outp) - v(outn)
let input = v(vinp) - v(vinn)
let half = supply_logic / 2
meas tran phi2_first when v(x1.phi2)=$&half rise=1
meas tran phi2_second when v(x1.phi2)=$&half rise=2
meas tran phi2_third when v(x1.phi2)=$&half rise=3

* residues of the first two conversions, one of each decision
let judged = phi2_first + 8 * clock
let sampled = phi2_first - clock
meas tran vres_first find residue at=$&judged
meas tran vin_first find input at=$&sampled
let code = (vin_first gt 0.15) - (vin_first lt -0.15)
let expected = 2 * vin_first - 0.6 * code
echo "residue $&vin_first $&expected $&vres_first"
let judged = phi2_second + 8 * clock
let sampled = phi2_second - clock
meas tran vres_second find residue at=$&judged
meas tran vin_second find input at=$&sampled
let code = (vin_second gt 0.15) - (vin_second lt -0.15)
let expected = 2 * vin_second - 0.6 * code
echo "residue $&vin_second $&expected $&vres_second"

* two whole conversions, one of each decision, from the first phi2 to the
* third; the CMFB preset runs in every phi1 of them, as in the first five
* conversions after wake-up
let supply_power = -(v(vdda) * i(vdda) + v(vddd) * i(vddd))
meas tran average_power avg supply_power from=$&phi2_first to=$&phi2_third
echo "power $&average_power"
.endc
.end
