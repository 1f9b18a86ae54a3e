offset: trip points of both comparators with the ladder, slow input ramps
* ---------------------------------------------------------------------------
* offset.sp  comparator and ladder trip error against +/-0.15 V
* ---------------------------------------------------------------------------

.include ../spice/comparator.sp
.include ../spice/ladder.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.csparam vdd={vdd}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
VDDA  vdda     0 {vdd}
VREFP refp_pin 0 1.15
VREFN refn_pin 0 0.55
VEN   en       0 {vdd}
RREFP refp_pin vrefp 25
RREFN refn_pin vrefn 25
XLADDER vrefp vrefn t38 t58 en 0 ladder

* ---------------------------------------------------------------------------
* Input ramps
* ---------------------------------------------------------------------------
* Each comparator has its own input, 75 mV either side of its threshold in
* 1.5 us, so one latch every 10 ns steps the input by 1 mV. The high one
* rises through +0.15 V and the low one falls through -0.15 V.
VCM   vcm   0 0.85
VRAMP ramp  0 pwl(0 -0.075 20n -0.075 1.52u 0.075)
BHP   hp_src 0 V = v(vcm) + 0.5*(0.15 + v(ramp))
BHN   hn_src 0 V = v(vcm) - 0.5*(0.15 + v(ramp))
BLP   lp_src 0 V = v(vcm) + 0.5*(-0.15 - v(ramp))
BLN   ln_src 0 V = v(vcm) - 0.5*(-0.15 - v(ramp))
RHP   hp_src hp 50
RHN   hn_src hn 50
RLP   lp_src lp 50
RLN   ln_src ln 50

* ---------------------------------------------------------------------------
* Latch clock and comparators
* ---------------------------------------------------------------------------
VCLK  clk 0 PULSE(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
XHIGH hp hn t58 t38 clk 0 qh qhb vdda 0 comparator
XLOW  lp ln t38 t58 clk 0 ql qlb vdda 0 comparator
CQH   qh  0 10f
CQHB  qhb 0 10f
CQL   ql  0 10f
CQLB  qlb 0 10f

.control
save ramp qh ql clk
tran 50p 1.54u
let half = 0.5*vdd

* the first latch that decides past the threshold (Q of the high comparator
* rises, Q of the low one falls), and the ramp at its edge
meas tran flip_high when v(qh)=half rise=1 from=20n
meas tran flip_low  when v(ql)=half fall=1 from=20n
meas tran edge_high when v(clk)=half rise=last to=$&flip_high
meas tran edge_low  when v(clk)=half rise=last to=$&flip_low
meas tran ramp_high find v(ramp) at=$&edge_high
meas tran ramp_low  find v(ramp) at=$&edge_low
* the high comparator trips where 0.15 V + ramp meets its threshold, so its
* error is the ramp; the low one trips where -0.15 V - ramp meets its own,
* so its error is minus the ramp
let offset_high_mv = 1e3*ramp_high
let offset_low_mv = -1e3*ramp_low
print offset_high_mv offset_low_mv
.endc

.end
