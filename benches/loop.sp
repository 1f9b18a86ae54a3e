loop: amplify-phase loop gains of the MDAC with switches and loads in place
* ---------------------------------------------------------------------------
* loop.sp  differential and common-mode loop gain, frozen in phi2
* ---------------------------------------------------------------------------
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/caparray.sp
.include stage2_load.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.options klu
.param vdd=1.8 vddd=1.8
.param period = 100n
.param edge   = 0.2n
.param conversions = 10
.csparam period = {period}
.csparam conversions = {conversions}

* ---------------------------------------------------------------------------
* Supplies, references, input at VCM
* ---------------------------------------------------------------------------
VDDA   vdda        0     {vdd}
VREFPS refp_source 0     1.15
RREFP  refp_source vrefp 25
VREFNS refn_source 0     0.55
RREFN  refn_source vrefn 25
VCMS   cm_source   0     0.85
RCM    cm_source   vcm   25
RINP   cm_source   vinp  50
RINN   cm_source   vinn  50

* ---------------------------------------------------------------------------
* Switch gates, D = 0 and trim code 16
* ---------------------------------------------------------------------------
* Each phase source gives its phi2 level in op and ac and the clocked
* conversion in tran. The preset runs in phi1 of the first two conversions.
VP1   p1   0 dc 0       pulse({vddd} 0 45n {edge} {edge} {55n - 2 * edge} {period})
VP1B  p1b  0 dc {vddd}  pulse(0 {vddd} 45n {edge} {edge} {55n - 2 * edge} {period})
VP1E  p1e  0 dc 0       pulse({vddd} 0 40n {edge} {edge} {60n - 2 * edge} {period})
VP1EB p1eb 0 dc {vddd}  pulse(0 {vddd} 40n {edge} {edge} {60n - 2 * edge} {period})
VRS   rs   0 dc 0       pulse({vddd} 0 50n {edge} {edge} {50n - 2 * edge} {period})
VRSB  rsb  0 dc {vddd}  pulse(0 {vddd} 50n {edge} {edge} {50n - 2 * edge} {period})
VP2   p2   0 dc {vddd}  pulse(0 {vddd} 50n {edge} {edge} {45n - edge} {period})
VP2B  p2b  0 dc 0       pulse({vddd} 0 50n {edge} {edge} {45n - edge} {period})
VSZ   sz   0 dc {vddd}  pulse(0 {vddd} 50n {edge} {edge} {45n - edge} {period})
VSZB  szb  0 dc 0       pulse({vddd} 0 50n {edge} {edge} {45n - edge} {period})
VPR   pr   0 dc 0       pwl(0 {vddd} 45n {vddd} {45n + edge} 0
+                           {100n - edge} 0 100n {vddd} 145n {vddd} {145n + edge} 0)
VPRB  prb  0 dc {vddd}  pwl(0 0 45n 0 {45n + edge} {vddd}
+                           {100n - edge} {vddd} 100n 0 145n 0 {145n + edge} {vddd})
VSP   sp   0 0
VSPB  spb  0 {vddd}
VSN   sn   0 0
VSNB  snb  0 {vddd}
VPD   pd   0 0
VPDB  pdb  0 {vddd}
VTR0  tr0  0 0
VTR1  tr1  0 0
VTR2  tr2  0 0
VTR3  tr3  0 0
VTR4  tr4  0 {vddd}
VTR0B tr0b 0 {vddd}
VTR1B tr1b 0 {vddd}
VTR2B tr2b 0 {vddd}
VTR3B tr3b 0 {vddd}
VTR4B tr4b 0 0

* ---------------------------------------------------------------------------
* MDAC with its loops broken
* ---------------------------------------------------------------------------
* Both loops are broken where both sides are capacitive, the differential
* one at the OTA inputs and the common-mode one at VCTL, and each is measured
* by voltage and by current injection.
Xbias vbp vbc vbpc vbnc vcmi pd pdb vdda 0 bias
Xarray vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ p1 p1 p1e p1eb p2 p2b rs rsb sp spb sn snb sz szb pd pd
+ tr0 tr1 tr2 tr3 tr4 tr0b tr1b tr2b tr3b tr4b vdda 0 caparray

VINJP gate_p   sump      dc 0 ac 0
VINJN gate_n   sumn      dc 0 ac 0
VINJC vctl_ota vctl_cmfb dc 0 ac 0
IINJP 0        gate_p    dc 0 ac 0
IINJN 0        gate_n    dc 0 ac 0
IINJC 0        vctl_ota  dc 0 ac 0
Xota  gate_n gate_p outp outn vctl_ota vbp vbpc vbnc vdda 0 ota
Xcmfb outp outn vctl_cmfb vcm vbp vbc p1 p1b p2 p2b pr prb pd pdb vdda 0 cmfb

* stage 2 sampling in phi2
VTOP2 top2 0 0.55
XLP outp vcm top2 p2 p2b p1 p1b vdda 0 stage2_side
XLN outn vcm top2 p2 p2b p1 p1b vdda 0 stage2_side

* ---------------------------------------------------------------------------
* Holds of the floating nodes
* ---------------------------------------------------------------------------
* Frozen in phi2, the summing nodes, the trim nodes and VCTL with the CMFB
* bottom plates see only capacitors and gates. Each is held once, to the
* output across its own capacitor, at the voltage that it has late in a
* clocked phi2, so the holds form a tree and both loops close at DC as in
* conversion. In op and ac the inductor is a short at DC and open from 10 Hz
* up. In tran the series resistor keeps the holds from carrying current while
* the circuit converts. It sits on the held node's side, so no inner node of
* a hold floats, and the inductor is small because a huge one stalls the
* time step.
.param rhold = 1e15 lhold = 1
.subckt hold A B v=0 r=1e15 l=1
RHOLD A M   {r}
VHOLD M N   {v}
LHOLD N B   {l}
.ends hold

.param hold_sump = 0 hold_sumn = 0 hold_trp = 0 hold_trn = 0 hold_vctl = 0
XHSP sump           outp hold v={hold_sump} r={rhold} l={lhold}          $ across Cf
XHSN sumn           outn hold v={hold_sumn} r={rhold} l={lhold}
XHTP xarray.trp     outp hold v={hold_trp}  r={rhold} l={lhold}          $ across the fixed trim units
XHTN xarray.trn     outn hold v={hold_trn}  r={rhold} l={lhold}
XHCT vctl_cmfb      outp hold v={hold_vctl} r={rhold} l={lhold}          $ across the sense capacitor

* The holds tie the summing nodes to the outputs at DC, which gives the op
* a second solution at the slow corners: input pair off, both outputs at
* VDDA. The nodeset starts the op from the converting state instead, and the
* offset checks below fail if it lands elsewhere.
.nodeset v(outp)=0.85 v(outn)=0.85 v(sump)=0.55 v(sumn)=0.55

.control
save v(sump) v(sumn) v(gate_p) v(gate_n) v(outp) v(outn) v(vcm) v(vcmi)
save v(xarray.trp) v(xarray.trn) v(vctl_cmfb) v(vctl_ota)
save i(vinjp) i(vinjn) i(vinjc)
save i(v.xhsp.vhold) i(v.xhsn.vhold) i(v.xhtp.vhold) i(v.xhtn.vhold) i(v.xhct.vhold)

* steady conversion
let late = (conversions - 1) * period + 94n
let before = late - period
let stop = late + 1n
tran 0.1n $&stop
let sump_hold = v(sump) - v(outp)
let sumn_hold = v(sumn) - v(outn)
let trp_hold  = v(xarray.trp) - v(outp)
let trn_hold  = v(xarray.trn) - v(outn)
let vctl_hold = v(vctl_cmfb) - v(outp)
meas tran sump_late   find sump_hold at=$&late
meas tran sumn_late   find sumn_hold at=$&late
meas tran trp_late    find trp_hold  at=$&late
meas tran trn_late    find trn_hold  at=$&late
meas tran vctl_late   find vctl_hold at=$&late
meas tran sump_before find sump_hold at=$&before
meas tran vctl_before find vctl_hold at=$&before
let drift_mv = 1e3 * max(abs(sump_late - sump_before), abs(vctl_late - vctl_before))
print drift_mv
if drift_mv > 1
  echo "Error: the held voltages still move by more than 1 mV a conversion, so the conversion is not steady"
end

* hold at the phi2 voltages
alterparam hold_sump = $&sump_late
alterparam hold_sumn = $&sumn_late
alterparam hold_trp  = $&trp_late
alterparam hold_trn  = $&trn_late
alterparam hold_vctl = $&vctl_late
alterparam rhold = 1
alterparam lhold = 1e12
reset

* operating point in phi2
op
let sum_offset_mv = 1e3 * max(abs(v(sump) - v(vcmi)), abs(v(sumn) - v(vcmi)))
let cm_offset_mv = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vcm))
let hold_sump_na = 1e9 * i(v.xhsp.vhold)
let hold_sumn_na = 1e9 * i(v.xhsn.vhold)
let hold_trp_na  = 1e9 * i(v.xhtp.vhold)
let hold_trn_na  = 1e9 * i(v.xhtn.vhold)
let hold_vctl_na = 1e9 * i(v.xhct.vhold)
let hold_na = vector(5)
let hold_na[0] = hold_sump_na
let hold_na[1] = hold_sumn_na
let hold_na[2] = hold_trp_na
let hold_na[3] = hold_trn_na
let hold_na[4] = hold_vctl_na
let hold_max_na = vecmax(abs(hold_na))
print sum_offset_mv cm_offset_mv
print hold_sump_na hold_sumn_na hold_trp_na hold_trn_na hold_vctl_na hold_max_na
if sum_offset_mv > 10
  echo "Error: summing nodes more than 10 mV from VCMI, so the loop gain is not that of steady conversion"
end
if cm_offset_mv > 20
  echo "Error: output common mode more than 20 mV from VCM, so the loop gain is not that of steady conversion"
end
if hold_max_na >= 10
  echo "Error: a hold carries 10 nA or more, so it forces a state other than steady conversion"
end

* differential loop
alter vinjp ac=0.5
alter vinjn ac=-0.5
ac dec 40 1k 10g
let tv = -(v(sump) - v(sumn)) / (v(gate_p) - v(gate_n))
alter vinjp ac=0
alter vinjn ac=0
alter iinjp ac=0.5
alter iinjn ac=-0.5
ac dec 40 1k 10g
let ti = (i(vinjp) - i(vinjn)) / (1 - i(vinjp) + i(vinjn))
set wr_singlescale
set wr_vecnames
let tv = ac1.tv
wrdata loop_differential.txt tv ti

* common-mode loop
alter iinjp ac=0
alter iinjn ac=0
alter vinjc ac=1
ac dec 40 1k 10g
let tv = -v(vctl_cmfb) / v(vctl_ota)
alter vinjc ac=0
alter iinjc ac=1
ac dec 40 1k 10g
let ti = i(vinjc) / (1 - i(vinjc))
let tv = ac3.tv
wrdata loop_common_mode.txt tv ti
.endc
.end
