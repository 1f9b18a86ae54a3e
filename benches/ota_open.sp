ota open-loop gain, unity-gain frequency and path transconductance
* ---------------------------------------------------------------------------
* ota_open.sp  OTA open loop with its bias
* ---------------------------------------------------------------------------
.include ../spice/ota.sp
.include ../spice/bias.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
VDDA  vdda   0     {vdd}
VDDO  vddo   0     {vdd}
VPD   pd     0     0
VPDB  pdb    0     {vdd}
XBIAS vbp vbc vbpc vbnc vcmi pd pdb vdda 0 bias

* ---------------------------------------------------------------------------
* Open-loop OTA
* ---------------------------------------------------------------------------
* The fixture BCM stands in for the CMFB and sets the output common mode to
* 0.85 V. A slow servo through RSERVO and CSERVO holds the differential
* output at VTARGET, so the gain is taken between two output levels.
VTARGET target 0   0
BSERVO  error  0   v=v(target)-(v(outp)-v(outn))
RSERVO  error  servo 1Meg
CSERVO  servo  0   1
VAC     acin   0   dc 0 ac 1
BINP    inp    0   v=v(vcmi)+v(servo)/2+v(acin)/2
BINN    inn    0   v=v(vcmi)-v(servo)/2-v(acin)/2
BCM     vctl   0   v=v(vbc)+20*((v(outp)+v(outn))/2-0.85)
XOPEN   inp inn outp outn vctl vbp vbpc vbnc vddo 0 ota
CLOADP  outp   0   1.05p
CLOADN  outn   0   1.05p

* ---------------------------------------------------------------------------
* Short-circuit OTA for Gm
* ---------------------------------------------------------------------------
VSHORTP shortp 0   0.85
VSHORTN shortn 0   0.85
XSHORT  inp inn shortp shortn vctl vbp vbpc vbnc vdda 0 ota

.control
* Figures at the ports only: with the drawn OTA the devices are the
* extractor's fingers, so no device is probed by name.
save v(outp) v(outn) v(inp) v(inn) i(vddo) i(vshortp) i(vshortn)

* gain between -0.3 V and +0.3 V differential output
alter VTARGET dc=0.3
op
let vod_high = v(outp)-v(outn)
let vid_high = v(inp)-v(inn)
set vod_high = "$&vod_high"
set vid_high = "$&vid_high"
alter VTARGET dc=-0.3
op
let vod_low = v(outp)-v(outn)
let vid_low = v(inp)-v(inn)
let gain_db = 20*log10(( $vod_high - vod_low )/( $vid_high - vid_low ))
set gain_db = "$&gain_db"

* operating point
alter VTARGET dc=0
op
let ota_ua = -1e6*i(vddo)
set ota_ua = "$&ota_ua"

* small signal, M + N = 4
ac dec 40 1k 10g
let ad = (v(outp)-v(outn))/(v(inp)-v(inn))
let addb = db(ad)
let adph = 180/pi*cph(ad)
let gmd = (i(vshortp)-i(vshortn))/(v(inp)-v(inn))
let gmmag = mag(gmd)
meas ac ugf when addb=0
meas ac phase_ugf find adph when addb=0
meas ac gm_s find gmmag at=10k
let gmreal = real(gmd)
meas ac gm_re find gmreal at=10k
let ugf_mhz = ugf/1e6
let pm_deg = 180+phase_ugf
let gm_ms = 1e3*gm_s
* the real part of Gm at 10 kHz is positive when the mirror paths add to
* the folded path, and negative when they subtract (design review, R1)
let gm_re_ms = 1e3*gm_re
let gain_db = $gain_db
let ota_ua = $ota_ua
print gain_db ugf_mhz pm_deg gm_ms gm_re_ms ota_ua
.endc
.end
