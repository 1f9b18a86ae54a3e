track: sampled input of the array alone, coherent tone near Nyquist
* ---------------------------------------------------------------------------
* track.sp  bootstrapped sampling of a -1 dBFS tone, no amplifier
* ---------------------------------------------------------------------------
.include ../spice/drivers.sp
.include ../spice/bootstrap.sp
.include ../spice/caparray.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 vddd=1.8
.param rate_msps = 10
.param tclk      = {1u / (20 * rate_msps)}
.options reltol=1e-4

* tone
.param cycles      = 31
.param conversions = 64
.param amplitude   = {0.6 * pwr(10, -1 / 20)}
.param phase       = 0.3
.param fin         = {cycles / conversions * rate_msps * 1e6}
.csparam tone_cycles = {cycles}
.csparam count       = {conversions}
.csparam tone_peak   = {amplitude}
.csparam tconversion = {20 * tclk}
.csparam tsample     = {8 * tclk}
.csparam half        = {vddd / 2}
.csparam rate        = {rate_msps}

* ===========================================================================
* Sources as in the stage benches
* ===========================================================================
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vddd}
VREFPS refp_source 0 1.15
RREFP  refp_source vrefp 25
VREFNS refn_source 0 0.55
RREFN  refn_source vrefn 25
VCMS   cm_source   0 0.85
RCM    cm_source   vcm   25
VCMIS  cmi_source  0 0.55
RCMI   cmi_source  vcmi  100

* the tone starts one conversion before the first sample, which warms the
* array up from its operating point
.param tzero = {28 * tclk}
BIND vind 0 v = {amplitude} * sin(2 * pi * {fin} * (time - {tzero}) + {phase})
BINP inp_source 0 v = 0.85 + v(vind) / 2
RINP inp_source vinp 50
BINN inn_source 0 v = 0.85 - v(vind) / 2
RINN inn_source vinn 50

* ===========================================================================
* Controller phases, register edges of 0.1 ns
* ===========================================================================
* phi1 slots 0 to 8, phi1e 0 to 7, reset 0 to 9, phi2 and the VCM select
* 10 to 18; the Cs plates go to VCM in phi2, as for D = 0
VPHI1  phi1  0 pulse(0 {vddd} 0 0.1n 0.1n {9 * tclk - 0.1n} {20 * tclk})
VPHI1E phi1e 0 pulse(0 {vddd} 0 0.1n 0.1n {8 * tclk - 0.1n} {20 * tclk})
VRESET reset 0 pulse(0 {vddd} 0 0.1n 0.1n {10 * tclk - 0.1n} {20 * tclk})
VPHI2  phi2  0 pulse(0 {vddd} {10 * tclk} 0.1n 0.1n {9 * tclk - 0.1n} {20 * tclk})
VLOW   low   0 0
VTR4   tq4   0 {vddd}
VTR0   tq0   0 {vddd}
VTR1   tq1   0 {vddd}

* code 19, as in the sine bench
Xdrivers phi1 phi1e phi2 low reset low low phi2 low low tq0 tq1 low low tq4
+ p1 p1b p1e p1eb p2 p2b rs rsb lat sp spb sn snb sz szb pr prb pda pdab
+ tr0 tr1 tr2 tr3 tr4 tr0b tr1b tr2b tr3b tr4b vddd 0 drivers

Xbootp vinp gp p1 pda php vdda 0 bootstrap
Xbootn vinn gn p1 pda phn vdda 0 bootstrap

Xarray vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ gp gn p1e p1eb p2 p2b rs rsb sp spb sn snb sz szb php phn
+ tr0 tr1 tr2 tr3 tr4 tr0b tr1b tr2b tr3b tr4b vdda 0 caparray

* the outputs held at VCM stand in for the amplifier in phi2
ROUTP outp vcm 1k
ROUTN outn vcm 1k

* Each sample is read where the driven phi1e crosses half the supply. The
* summing-node switches freeze the charge a little later (about 0.5 ns, by
* the design review of the stage 1 plan, fourth round, Y7). That delay is
* the same for every sample: the fit takes it into its b0 term as a linear
* phase, which moves neither the record's THD nor the SNDR of the sndr
* bench, so the deck leaves it in.
.save v(vind) v(p1e) v(xarray.bsp) v(xarray.bsn)
.tran 0.1n {(conversions + 1) * 20 * tclk}

.control
run
let sampled = v(xarray.bsp) - v(xarray.bsn)
echo "tone $&tone_cycles $&count $&tone_peak"
echo "rate_msps = $&rate"
let index = 0
while index < count
  let crossing = index + 2
  meas tran instant when v(p1e)=$&half fall=$&crossing
  meas tran vin find v(vind) at=$&instant
  meas tran vsampled find sampled at=$&instant
  echo "track $&index $&vin $&vsampled"
  let index = index + 1
end
.endc
.end
