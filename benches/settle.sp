settle: residue 40 ns into phi2 after a full-scale step, against its final value
* ---------------------------------------------------------------------------
* settle.sp  full-scale residue steps of both signs with phi2 held
* ---------------------------------------------------------------------------
.include ../spice/leaves.sp
.include ../spice/parents.sp
.include fixture.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 vddd=1.8
.csparam supply_logic = {vddd}
.options reltol=1e-4 klu

* CLK stops low in the last slot of each phi2 for thold, so phi2 stays high
* and the residue reaches its true final value
.param thold = 300n
.param stop1 = {18.2 * tclk}
.param stop2 = {38.2 * tclk + thold}
.csparam hold = {thold}
.csparam clock = {tclk}
.csparam rate  = {rate_msps}
.csparam first_stop = {stop1}
.csparam second_stop = {stop2}

* Three clock sources in series, each with its own number of pulses, so the
* holds have no clock edges to force time steps and the step opens there.
VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VCLKA clk_source clk_second pulse(0 {vddd} {tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk} 18)
VCLKB clk_second clk_third  pulse(0 {vddd} {stop1 + thold + 0.3 * tclk} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk} 20)
VCLKC clk_third  0          pulse(0 {vddd} {stop2 + thold + 0.3 * tclk} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk})
RCLK  clk_source clk 50
VEN   en    0 {vddd}
VRST  rst_n 0 {vddd}

* +0.6 V residue after stage 2 held -0.6 V, then the reverse; inputs and
* load levels change while phi2 is held, away from any sampling
VIND  vind  0 pwl(0 0.6 {stop1 + 100n} 0.6 {stop1 + 100.5n} -0.6)
VLOAD vload 0 pwl(0 -0.6 {stop1 + 100n} -0.6 {stop1 + 100.5n} 0.6)

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1_awake

.param vind_start = 0.6
.include awake.sp

.save v(outp) v(outn) v(vcm) v(x1.phi2)
.tran 0.2n {stop2 + thold + 5n} 0 5n

.control
run
let residue = v(outp) - v(outn)
* the output CM error is taken 20 ns and 40 ns into phi2 at every rate
let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
let half = supply_logic / 2
meas tran phi2_first when v(x1.phi2)=$&half rise=1
meas tran phi2_second when v(x1.phi2)=$&half rise=2

* step to +0.6 V
let before = phi2_first - 0.5n
let into_20 = phi2_first + 20n
let into_40 = phi2_first + 40n
let judged = phi2_first + 8 * clock
let final_from = first_stop + hold - 60n
let final_to = first_stop + hold - 10n
meas tran reset_plus find residue at=$&before
meas tran cm20_plus find cm_error at=$&into_20
meas tran cm40_plus find cm_error at=$&into_40
meas tran judged_plus find residue at=$&judged
meas tran final_plus avg residue from=$&final_from to=$&final_to
let error_plus_mv = 1e3 * (judged_plus - final_plus)
let reset_plus_mv = 1e3 * reset_plus
let cm20_plus_mv = 1e3 * cm20_plus
let cm40_plus_mv = 1e3 * cm40_plus
echo "settle 1 $&error_plus_mv $&reset_plus_mv $&cm20_plus_mv $&cm40_plus_mv"

* step to -0.6 V
let before = phi2_second - 0.5n
let into_20 = phi2_second + 20n
let into_40 = phi2_second + 40n
let judged = phi2_second + 8 * clock
let final_from = second_stop + hold - 60n
let final_to = second_stop + hold - 10n
meas tran reset_minus find residue at=$&before
meas tran cm20_minus find cm_error at=$&into_20
meas tran cm40_minus find cm_error at=$&into_40
meas tran judged_minus find residue at=$&judged
meas tran final_minus avg residue from=$&final_from to=$&final_to
let error_minus_mv = 1e3 * (judged_minus - final_minus)
let reset_minus_mv = 1e3 * reset_minus
let cm20_minus_mv = 1e3 * cm20_minus
let cm40_minus_mv = 1e3 * cm40_minus
echo "settle -1 $&error_minus_mv $&reset_minus_mv $&cm20_minus_mv $&cm40_minus_mv"
.endc
.end
