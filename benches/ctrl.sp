ctrl: stage 1 controller wake-up and first conversions
* ---------------------------------------------------------------------------
* ctrl.sp  controller timing after EN in ngspice
* ---------------------------------------------------------------------------
.include ../spice/stage1_ctrl_cosim.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
VDDD   vddd 0 {vdd}
VSSD   vssd 0 0
VCLK   clk  0 PULSE(0 {vdd} 2.5n 0.1n 0.1n 2.4n 5n)
VRST   rst_n 0 PWL(0 0 3.3n 0 3.4n {vdd})
VEN    en   0 PWL(0 0 21.3n 0 21.4n {vdd})

* ---------------------------------------------------------------------------
* Trim code 19 and comparators
* ---------------------------------------------------------------------------
VT0    trim0 0 {vdd}
VT1    trim1 0 {vdd}
VT2    trim2 0 0
VT3    trim3 0 0
VT4    trim4 0 {vdd}

* Decisions +1, 0, -1, then the inconsistent pair (read as 0). Each change
* lands in phi2, well clear of the decision edge 45 ns into a conversion.
VCMPH  cmph 0 PWL(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0 350n 0 350.1n {vdd})
VCMPL  cmpl 0 PWL(0 0 50n 0 50.1n {vdd} 250n {vdd} 250.1n 0)

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
Xctrl clk rst_n en trim0 trim1 trim2 trim3 trim4 cmph cmpl
+ phi1 phi1e phi2 latch reset selp seln selz pre pd tq0 tq1 tq2 tq3 tq4 dout0
+ dout1 dvalid ready vddd vssd stage1_ctrl_cosim

.control
save v(en) v(phi1) v(phi1e) v(phi2) v(latch) v(reset) v(selp) v(seln) v(selz)
+ v(pre) v(pd) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(dout0) v(dout1) v(ready)
tran 0.1n 640n

* times from the EN rise
meas tran pd_fall     trig v(en) val=0.9 rise=1 targ v(pd)    val=0.9 fall=1
meas tran phi1e_fall  trig v(en) val=0.9 rise=1 targ v(phi1e) val=0.9 fall=1
meas tran phi1_fall   trig v(en) val=0.9 rise=1 targ v(phi1)  val=0.9 fall=1
meas tran latch_rise  trig v(en) val=0.9 rise=1 targ v(latch) val=0.9 rise=1
meas tran phi2_rise   trig v(en) val=0.9 rise=1 targ v(phi2)  val=0.9 rise=1
meas tran phi2_fall   trig v(en) val=0.9 rise=1 targ v(phi2)  val=0.9 fall=1
meas tran reset_fall  trig v(en) val=0.9 rise=1 targ v(reset) val=0.9 fall=1
meas tran reset_rise  trig v(en) val=0.9 rise=1 targ v(reset) val=0.9 rise=1
meas tran preset_fall trig v(en) val=0.9 rise=1 targ v(pre)   val=0.9 fall=5
meas tran ready_rise  trig v(en) val=0.9 rise=1 targ v(ready) val=0.9 rise=1
let pd_fall_ns     = pd_fall * 1e9
let phi1e_fall_ns  = phi1e_fall * 1e9
let phi1_fall_ns   = phi1_fall * 1e9
let latch_rise_ns  = latch_rise * 1e9
let phi2_rise_ns   = phi2_rise * 1e9
let phi2_fall_ns   = phi2_fall * 1e9
let reset_fall_ns  = reset_fall * 1e9
let reset_rise_ns  = reset_rise * 1e9
let preset_fall_ns = preset_fall * 1e9
let ready_ns       = ready_rise * 1e9
print pd_fall_ns phi1e_fall_ns phi1_fall_ns latch_rise_ns phi2_rise_ns
print phi2_fall_ns reset_fall_ns reset_rise_ns preset_fall_ns ready_ns

* decision codes 90 ns into conversions 1 to 4, and the trim code
meas tran dout0_1 find v(dout0) at=117n
meas tran dout1_1 find v(dout1) at=117n
meas tran dout0_2 find v(dout0) at=217n
meas tran dout1_2 find v(dout1) at=217n
meas tran dout0_3 find v(dout0) at=317n
meas tran dout1_3 find v(dout1) at=317n
meas tran dout0_4 find v(dout0) at=417n
meas tran dout1_4 find v(dout1) at=417n
meas tran selp_1  find v(selp)  at=117n
meas tran selz_2  find v(selz)  at=217n
meas tran seln_3  find v(seln)  at=317n
meas tran selz_4  find v(selz)  at=417n
let code_1 = 2 * (dout1_1 gt 0.9) + (dout0_1 gt 0.9)
let code_2 = 2 * (dout1_2 gt 0.9) + (dout0_2 gt 0.9)
let code_3 = 2 * (dout1_3 gt 0.9) + (dout0_3 gt 0.9)
let code_4 = 2 * (dout1_4 gt 0.9) + (dout0_4 gt 0.9)
let selects_ok = (selp_1 gt 0.9) * (selz_2 gt 0.9) * (seln_3 gt 0.9) * (selz_4 gt 0.9)
meas tran tq0 find v(tq0) at=600n
meas tran tq1 find v(tq1) at=600n
meas tran tq2 find v(tq2) at=600n
meas tran tq3 find v(tq3) at=600n
meas tran tq4 find v(tq4) at=600n
let trim_code = (tq0 gt 0.9) + 2 * (tq1 gt 0.9) + 4 * (tq2 gt 0.9) + 8 * (tq3 gt 0.9) + 16 * (tq4 gt 0.9)
print code_1 code_2 code_3 code_4 selects_ok trim_code
.endc

.end
