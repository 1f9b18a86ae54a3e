sine: coherent -1 dBFS tone near Nyquist converted by the whole stage
* ---------------------------------------------------------------------------
* sine.sp  64 conversions of a 31-cycle tone, decision and residue
* ---------------------------------------------------------------------------
.include ../spice/leaves.sp
.include ../spice/parents.sp
.include fixture.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 vddd=1.8
.csparam supply_logic = {vddd}
.options reltol=1e-4 klu

* Code 19 is the production code of the tt and ss processes (trim table of
* the datasheet); at ff the trimmed code is 20, so this code leaves the jump
* about 0.05 % short there. A jump error shows in the unquantised rebuild as
* a step at each threshold (0.3 % gives about -67 dBc of HD3), so the bench
* must not run at the untrimmed middle code.
.param trim0=1 trim1=1 trim2=0 trim3=0 trim4=1
.csparam trim_code = {trim0 + 2 * trim1 + 4 * trim2 + 8 * trim3 + 16 * trim4}

* tone
.param cycles      = 31
.param conversions = 64
.param amplitude   = {0.6 * pwr(10, -1 / 20)}
.param phase       = 0.3
.param fin         = {cycles / conversions * rate_msps * 1e6}
.csparam tone_cycles = {cycles}
.csparam count       = {conversions}
.csparam tone_peak   = {amplitude}
.csparam rate        = {rate_msps}

* phi1e falls at the end of slot 7: sample k is taken near tsample + k tconversion
.csparam tsample = {-tclk / 2 + 8 * tclk}
.param   tzero   = {-tclk / 2 + 8 * tclk}

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VCLK  clk_source 0 pulse(0 {vddd} {tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk})
RCLK  clk_source clk 50
VEN   en    0 {vddd}
VRST  rst_n 0 {vddd}
VLOAD vload 0 0

BIND  vind  0 v = {amplitude} * sin(2 * pi * {fin} * (time - {tzero}) + {phase})

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1_awake

.param vind_start = {amplitude * sin(phase - 6.283185307 * fin * tzero)}
.include awake.sp

.save v(outp) v(outn) v(vinp) v(vinn) v(dout0) v(dout1)
.tran 0.25n {((conversions - 1) * 20 + 18.5) * tclk}

.control
run
let residue = v(outp) - v(outn)
let input = v(vinp) - v(vinn)
echo "tone $&tone_cycles $&count $&tone_peak"
echo "rate_msps = $&rate"
echo "vddd $&supply_logic"
echo "trim_code = $&trim_code"
let index = 0
while index < count
  let sampled = tsample + index * tconversion
  let judged = tfirst + index * tconversion + tjudge
  meas tran vin find input at=$&sampled
  meas tran vres find residue at=$&judged
  meas tran high find v(dout1) at=$&judged
  meas tran low find v(dout0) at=$&judged
  echo "sample $&index $&vin $&vres $&high $&low"
  let index = index + 1
end
.endc
.end
