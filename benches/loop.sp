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

.param vdd=1.8 vddd=1.8

* Frozen in phi2, the summing nodes, the trim nodes and VCTL see only
* capacitors and gates. Each such capacitor gets a shunt of 1 Tohm times
* 0.5 pF / C in series with the voltage it holds in steady conversion, and
* gmin is lowered so that junction gmin cannot outweigh the shunts.
.options gmin=1e-18
.subckt hold A B HIGH LOW r=1e12
RHOLD A M {r}
EHOLD M B HIGH LOW 1
.ends hold

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VREFPS refp_source 0 1.15
RREFP  refp_source vrefp 25
VREFNS refn_source 0 0.55
RREFN  refn_source vrefn 25
VCMS   cm_source   0 0.85
RCM    cm_source   vcm   25
RINP   cm_source   vinp  50
RINN   cm_source   vinn  50

* phi2 with D = 0 and trim code 16, bias on
VP1   p1   0 0
VP1B  p1b  0 {vddd}
VP1E  p1e  0 0
VP1EB p1eb 0 {vddd}
VP2   p2   0 {vddd}
VP2B  p2b  0 0
VSP   sp   0 0
VSPB  spb  0 {vddd}
VSN   sn   0 0
VSNB  snb  0 {vddd}
VSZ   sz   0 {vddd}
VSZB  szb  0 0
VPR   pr   0 0
VPRB  prb  0 {vddd}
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

Xbias vbp vbpc vbnc vcmi pd pdb vdda 0 bias
Xarray vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ p1 p1b p1e p1eb p2 p2b p1 p1b sp spb sn snb sz szb
+ tr0 tr1 tr2 tr3 tr4 tr0b tr1b tr2b tr3b tr4b vdda 0 caparray

* loops broken at the OTA inputs and at its VCTL, closed at DC; each is
* measured by voltage and by current injection, since both sides of each
* break are capacitive (T = (Tv Ti + 1) / (Tv + Ti))
VINJP gate_p sump dc 0 ac 0
VINJN gate_n sumn dc 0 ac 0
VINJC vctl_ota vctl_cmfb dc 0 ac 0
IINJP 0 gate_p dc 0 ac 0
IINJN 0 gate_n dc 0 ac 0
IINJC 0 vctl_ota dc 0 ac 0
Xota  gate_n gate_p outp outn vctl_ota vbp vbpc vbnc vdda 0 ota
Xcmfb outp outn vctl_cmfb vcm vbp p1 p1b p2 p2b pr prb pd pdb vdda 0 cmfb

* stage 2 sampling
VTOP2 top2 0 0.55
XLP outp vcm top2 p2 p2b p1 p1b vdda 0 stage2_side
XLN outn vcm top2 p2 p2b p1 p1b vdda 0 stage2_side

* held voltages
XHCSP sump xarray.bsp vcmi vcm hold r=1e12
XHCFP sump xarray.bfp vcmi vcm hold r=1e12
XHCBP sump xarray.trp vcmi vcmi hold r=20e12
XHTFP xarray.trp xarray.bfp vcmi vcm hold r=3.4e12
XHT0P xarray.trp xarray.btp0 vcmi vcm hold r=54e12
XHT1P xarray.trp xarray.btp1 vcmi vcm hold r=27e12
XHT2P xarray.trp xarray.btp2 vcmi vcm hold r=13.5e12
XHT3P xarray.trp xarray.btp3 vcmi vcm hold r=6.8e12
XHT4P xarray.trp xarray.btp4 vcmi vcm hold r=3.4e12
XHCSN sumn xarray.bsn vcmi vcm hold r=1e12
XHCFN sumn xarray.bfn vcmi vcm hold r=1e12
XHCBN sumn xarray.trn vcmi vcmi hold r=20e12
XHTFN xarray.trn xarray.bfn vcmi vcm hold r=3.4e12
XHT0N xarray.trn xarray.btn0 vcmi vcm hold r=54e12
XHT1N xarray.trn xarray.btn1 vcmi vcm hold r=27e12
XHT2N xarray.trn xarray.btn2 vcmi vcm hold r=13.5e12
XHT3N xarray.trn xarray.btn3 vcmi vcm hold r=6.8e12
XHT4N xarray.trn xarray.btn4 vcmi vcm hold r=3.4e12
XHSP  outp vctl_cmfb vcm vbp hold r=9.4e12
XHSN  outn vctl_cmfb vcm vbp hold r=9.4e12
XHRP  xcmfb.topp xcmfb.botp vcm vbp hold r=9.4e12
XHRN  xcmfb.topn xcmfb.botn vcm vbp hold r=9.4e12

.control
op
let sum_offset_mv = 1e3 * max(abs(v(sump) - v(vcmi)), abs(v(sumn) - v(vcmi)))
let cm_offset_mv = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vcm))
print sum_offset_mv cm_offset_mv
if sum_offset_mv > 10
  echo "Error: summing nodes more than 10 mV from VCMI, so the loop gain is not that of steady conversion"
end
if cm_offset_mv > 20
  echo "Error: output common mode more than 20 mV from VCM, so the loop gain is not that of steady conversion"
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
let loop = (ac1.tv * ti + 1) / (ac1.tv + ti)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac crossover when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover
let pm_deg = 180 + crossover_phase
let crossover_mhz = crossover / 1e6
print loop_gain_db crossover_mhz pm_deg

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
let cm_loop = (ac3.tv * ti + 1) / (ac3.tv + ti)
let cm_loop_db = db(cm_loop)
let cm_loop_phase = 180 / pi * cph(cm_loop)
meas ac cm_gain_db find cm_loop_db at=1k
meas ac cm_crossover when cm_loop_db=0 fall=1
meas ac cm_crossover_phase find cm_loop_phase at=cm_crossover
let cm_pm_deg = 180 + cm_crossover_phase
let cm_crossover_mhz = cm_crossover / 1e6
print cm_gain_db cm_crossover_mhz cm_pm_deg
.endc
.end
