noise: MDAC output noise in phi2 with switches and loads in place
* ---------------------------------------------------------------------------
* noise.sp  differential output noise of the MDAC, frozen in phi2
* ---------------------------------------------------------------------------
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp
.include ../spice/caparray.sp
.include stage2_load.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* vdd and vddd come only from the corner: a default here would follow the
* header of a script that reuses this deck, and win over it.
.param period = 100n
.param edge   = 0.2n
.param conversions = 10
.csparam period = {period}
.csparam conversions = {conversions}

* ---------------------------------------------------------------------------
* Supplies, references, input at VCM
* ---------------------------------------------------------------------------
* The source resistors stand in for the drivers outside the stage, whose
* noise is not the stage's, so they are noiseless. The AC level of VCMS is
* only there because .noise needs an input source.
VDDA   vdda        0     {vdd}
VREFPS refp_source 0     1.15
RREFP  refp_source vrefp 25 noisy=0
VREFNS refn_source 0     0.55
RREFN  refn_source vrefn 25 noisy=0
VCMS   cm_source   0     dc 0.85 ac 1
RCM    cm_source   vcm   25 noisy=0
RINP   cm_source   vinp  50 noisy=0
RINN   cm_source   vinn  50 noisy=0

* ---------------------------------------------------------------------------
* Switch gates, D = 0 and trim code 16
* ---------------------------------------------------------------------------
* Each phase source gives its phi2 level in op and noise and the clocked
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
* MDAC in phi2
* ---------------------------------------------------------------------------
Xbias vbp vbc vbpc vbnc vcmi pd pdb vdda 0 bias
Xarray vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ p1 p1 p1e p1eb p2 p2b rs rsb sp spb sn snb sz szb pd pd
+ tr0 tr1 tr2 tr3 tr4 tr0b tr1b tr2b tr3b tr4b vdda 0 caparray
Xota  sumn sump outp outn vctl vbp vbpc vbnc vdda 0 ota
Xcmfb outp outn vctl vcm vbp vbc p1 p1b p2 p2b pr prb pd pdb vdda 0 cmfb

* stage 2 sampling in phi2
VTOP2 top2 0 0.55
XLP outp vcm top2 p2 p2b p1 p1b vdda 0 stage2_side
XLN outn vcm top2 p2 p2b p1 p1b vdda 0 stage2_side

* ---------------------------------------------------------------------------
* Holds of the floating nodes
* ---------------------------------------------------------------------------
* As in the loop deck, each floating node is held once, to the output
* across its own capacitor, at its voltage late in a clocked phi2. The
* series resistor keeps the holds open while the circuit converts in tran,
* and drops to 1 ohm for op and noise. The inductor is a short in op and
* open over the noise sweep, so the holds add neither load nor noise.
.param rhold = 1e15 lhold = 1
.subckt hold A B v=0 r=1e15 l=1
RHOLD A M   {r}
VHOLD M N   {v}
LHOLD N B   {l}
.ends hold

.param hold_sump = 0 hold_sumn = 0 hold_trp = 0 hold_trn = 0 hold_vctl = 0
XHSP sump           outp hold v={hold_sump} r={rhold} l={lhold}
XHSN sumn           outn hold v={hold_sumn} r={rhold} l={lhold}
XHTP xarray.trp     outp hold v={hold_trp}  r={rhold} l={lhold}
XHTN xarray.trn     outn hold v={hold_trn}  r={rhold} l={lhold}
XHCT vctl           outp hold v={hold_vctl} r={rhold} l={lhold}

.nodeset v(outp)=0.85 v(outn)=0.85 v(sump)=0.55 v(sumn)=0.55

.control
save v(sump) v(sumn) v(outp) v(outn) v(vcm) v(vcmi)
save v(xarray.trp) v(xarray.trn) v(vctl)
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
let vctl_hold = v(vctl) - v(outp)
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
let hold_na = vector(5)
let hold_na[0] = 1e9 * i(v.xhsp.vhold)
let hold_na[1] = 1e9 * i(v.xhsn.vhold)
let hold_na[2] = 1e9 * i(v.xhtp.vhold)
let hold_na[3] = 1e9 * i(v.xhtn.vhold)
let hold_na[4] = 1e9 * i(v.xhct.vhold)
let hold_max_na = vecmax(abs(hold_na))
print sum_offset_mv cm_offset_mv hold_max_na
if sum_offset_mv > 10
  echo "Error: summing nodes more than 10 mV from VCMI, so the noise is not that of steady conversion"
end
if cm_offset_mv > 20
  echo "Error: output common mode more than 20 mV from VCM, so the noise is not that of steady conversion"
end
if hold_max_na >= 10
  echo "Error: a hold carries 10 nA or more, so it forces a state other than steady conversion"
end

* noise that stage 2 samples, across its capacitors, up to 1 GHz, then to
* 10 GHz; its switch and 0.5 pF band-limit what the outputs carry beyond
noise v(xlp.bot,xln.bot) vcms dec 40 1k 1g
set out_1g = "$&onoise_total"
noise v(xlp.bot,xln.bot) vcms dec 40 1k 10g
let out_uv = 1e6 * onoise_total
let input_uv = out_uv / 2
let top_decade_pct = 100 * (1 - ($out_1g / onoise_total)^2)
print out_uv input_uv top_decade_pct
if top_decade_pct > 10
  echo "Error: the decade below 10 GHz holds more than 10 % of the noise power, so the integral has not converged"
end

setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
