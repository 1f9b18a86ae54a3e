three_path: three-path OTA against a plain folded cascode of the same current
* ---------------------------------------------------------------------------
* three_path.sp  three-path OTA and plain folded cascode, open loop
* ---------------------------------------------------------------------------
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ota_folded.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* Each OTA has its own supply, to read its current, and its own bias, so
* that neither loads the other.
VDDA  vdda   0     {vdd}
VDDT  vddt   0     {vdd}
VDDF  vddf   0     {vdd}
VPD   pd     0     0
VPDB  pdb    0     {vdd}
XBIAST vbpt vbct vbpct vbnct vcmit pd pdb vdda 0 bias
XBIASF vbpf vbcf vbpcf vbncf vcmif pd pdb vdda 0 bias
VAC   acin   0     dc 0 ac 1

* ---------------------------------------------------------------------------
* Three-path OTA
* ---------------------------------------------------------------------------
* Set up as in the ota_open bench: BCM stands in for the CMFB at 0.85 V and a
* slow servo holds the differential output at VTARGETT.
VTARGETT targett 0  0
BSERVOT  errort  0  v=v(targett)-(v(outpt)-v(outnt))
RSERVOT  errort  servot 1Meg
CSERVOT  servot  0  1
BINPT    inpt    0  v=v(vcmit)+v(servot)/2+v(acin)/2
BINNT    innt    0  v=v(vcmit)-v(servot)/2-v(acin)/2
BCMT     vctlt   0  v=v(vbct)+20*((v(outpt)+v(outnt))/2-0.85)
XTHREE   inpt innt outpt outnt vctlt vbpt vbpct vbnct vddt 0 ota
CLOADPT  outpt   0  1.05p
CLOADNT  outnt   0  1.05p

* ---------------------------------------------------------------------------
* Plain folded cascode
* ---------------------------------------------------------------------------
VTARGETF targetf 0  0
BSERVOF  errorf  0  v=v(targetf)-(v(outpf)-v(outnf))
RSERVOF  errorf  servof 1Meg
CSERVOF  servof  0  1
BINPF    inpf    0  v=v(vcmif)+v(servof)/2+v(acin)/2
BINNF    innf    0  v=v(vcmif)-v(servof)/2-v(acin)/2
BCMF     vctlf   0  v=v(vbcf)+20*((v(outpf)+v(outnf))/2-0.85)
XFOLDED  inpf innf outpf outnf vctlf vbpf vbpcf vbncf vddf 0 ota_folded
CLOADPF  outpf   0  1.05p
CLOADNF  outnf   0  1.05p

.control
save v(outpt) v(outnt) v(inpt) v(innt) v(outpf) v(outnf) v(inpf) v(innf)
save i(vddt) i(vddf)

* DC gain between -0.3 V and +0.3 V differential output
alter VTARGETT dc=0.3
alter VTARGETF dc=0.3
op
let vod_three = v(outpt)-v(outnt)
let vid_three = v(inpt)-v(innt)
let vod_folded = v(outpf)-v(outnf)
let vid_folded = v(inpf)-v(innf)
set vod_three = "$&vod_three"
set vid_three = "$&vid_three"
set vod_folded = "$&vod_folded"
set vid_folded = "$&vid_folded"
alter VTARGETT dc=-0.3
alter VTARGETF dc=-0.3
op
let three_gain_db = 20*log10(( $vod_three - (v(outpt)-v(outnt)) )/( $vid_three - (v(inpt)-v(innt)) ))
let folded_gain_db = 20*log10(( $vod_folded - (v(outpf)-v(outnf)) )/( $vid_folded - (v(inpf)-v(innf)) ))
set three_gain_db = "$&three_gain_db"
set folded_gain_db = "$&folded_gain_db"

* supply current at zero differential output
alter VTARGETT dc=0
alter VTARGETF dc=0
op
let three_ua = -1e6*i(vddt)
let folded_ua = -1e6*i(vddf)
set three_ua = "$&three_ua"
set folded_ua = "$&folded_ua"

* small signal into the load
ac dec 40 1k 10g
let three_ad = (v(outpt)-v(outnt))/(v(inpt)-v(innt))
let folded_ad = (v(outpf)-v(outnf))/(v(inpf)-v(innf))
let three_db = db(three_ad)
let folded_db = db(folded_ad)
let three_deg = 180/pi*cph(three_ad)
let folded_deg = 180/pi*cph(folded_ad)
meas ac three_ugf when three_db=0
meas ac folded_ugf when folded_db=0
meas ac three_phase find three_deg when three_db=0
meas ac folded_phase find folded_deg when folded_db=0
meas ac three_phase_low find three_deg at=1k
meas ac folded_phase_low find folded_deg at=1k

* A single pole is 18 dB down at eight times the crossover. A gain that
* comes back to within 10 dB of unity above that is feed-through or a second
* crossover, not the amplifier.
let three_beyond = 8*three_ugf
let folded_beyond = 8*folded_ugf
meas ac three_tail_db max three_db from=$&three_beyond to=10g
meas ac folded_tail_db max folded_db from=$&folded_beyond to=10g
if three_tail_db > -10 or folded_tail_db > -10
  echo "Error: the open-loop gain returns to within 10 dB of unity above eight times the crossover"
end
if abs(three_phase_low) > 5 or abs(folded_phase_low) > 5
  echo "Error: the phase at 1 kHz is off zero, so the gain is inverted or not yet flat"
end

set wr_singlescale
set wr_vecnames
wrdata three_path_bode.txt three_db three_deg folded_db folded_deg

let three_ugf_mhz = three_ugf/1e6
let folded_ugf_mhz = folded_ugf/1e6
let three_pm_deg = 180+three_phase
let folded_pm_deg = 180+folded_phase
let three_gain_db = $three_gain_db
let folded_gain_db = $folded_gain_db
let three_ua = $three_ua
let folded_ua = $folded_ua
print three_gain_db three_ugf_mhz three_pm_deg three_ua
print folded_gain_db folded_ugf_mhz folded_pm_deg folded_ua
.endc
.end
