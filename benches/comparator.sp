comparator bench: 1 mV either side of the upper threshold
* ---------------------------------------------------------------------------
* comparator.sp  resolve time and decision at 1 mV overdrive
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
* Differential input
* ---------------------------------------------------------------------------
* The comparator under test takes its threshold from sources at the ladder's
* own tap levels, through 50 ohm like its input, so the kickback of the two
* pairs cancels and the 1 mV overdrive is not lost to it. A second
* comparator on the ladder taps, fed apart through its own 50 ohm, shows how
* far that kickback moves the threshold while it latches.
VCM   vcm       0 0.85
VTHR  thr       0 0.15
VOD   overdrive 0 PWL(0 -50m 100n -50m 100.5n 1m 200n 1m 200.5n -1m)
BINP  inp_src   0 V = v(vcm) + 0.5*(v(thr) + v(overdrive))
BINN  inn_src   0 V = v(vcm) - 0.5*(v(thr) + v(overdrive))
RINP  inp_src   inp 50
RINN  inn_src   inn 50
RINP2 inp_src   inp_taps 50
RINN2 inn_src   inn_taps 50
VT58  ref58_src  0 1.0
VT38  ref38_src  0 0.85
RT58  ref58_src  ref58 50
RT38  ref38_src  ref38 50

* ---------------------------------------------------------------------------
* Latch clock and comparators
* ---------------------------------------------------------------------------
* One priming decision below threshold, then +1 mV and -1 mV, so that Q
* rises in the second conversion and QB in the third.
VCLK  clk 0 PULSE(0 {vdd} 40n 0.2n 0.2n 4.8n 100n)
XCMP  inp inn ref58 ref38 clk 0 q qb vdda 0 comparator
CLQ   q   0 10f
CLQB  qb  0 10f
XTAPS inp_taps inn_taps t58 t38 clk 0 q_taps qb_taps vdda 0 comparator
CLQT  q_taps  0 10f
CLQBT qb_taps 0 10f

.control
save clk q qb t38 t58
op
let thr_v = v(t58) - v(t38)
let tap58 = v(t58)
let tap38 = v(t38)
alter vthr dc = $&thr_v
alter vt58 dc = $&tap58
alter vt38 dc = $&tap38
tran 20p 300n
let half = 0.5*vdd

* decisions at the capture edge
meas tran q_high find v(q) at=144.9n
meas tran q_low  find v(q) at=244.9n
let decision_ok = (q_high gt half) and (q_low lt half)

* LAT rise to the rising output
let t_clk1 = 1
let t_clk2 = 1
let t_q    = 2
let t_qb   = 2
meas tran t_clk1 when v(clk)=half rise=2
meas tran t_clk2 when v(clk)=half rise=3
meas tran t_q    when v(q)=half  rise=1 from=140n
meas tran t_qb   when v(qb)=half rise=1 from=240n
let resolve_ns = 1e9*max(t_q - t_clk1, t_qb - t_clk2)
let threshold_mv = 1e3*(v(t58)[0] - v(t38)[0])

* tap kickback: largest move of the tap difference over the three latches
let taps = v(t58) - v(t38)
meas tran taps_low  min taps from=30n to=300n
meas tran taps_high max taps from=30n to=300n
let shift_down = abs(taps_low - op1.thr_v)
let shift_up = abs(taps_high - op1.thr_v)
let trip_shift_mv = 1e3*(shift_down + shift_up + abs(shift_down - shift_up))/2

print threshold_mv
print trip_shift_mv
print resolve_ns
print decision_ok
.endc

.end
