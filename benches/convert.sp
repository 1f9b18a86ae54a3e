convert: stage 1 decision and residue over DC inputs at mid trim code
* ---------------------------------------------------------------------------
* convert.sp  DC inputs across full scale, both sides of each threshold
* ---------------------------------------------------------------------------
.include ../spice/leaves.sp
.include ../spice/parents.sp
.include fixture.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 vddd=1.8
.csparam supply_logic = {vddd}
.csparam conversions  = 23
.options reltol=1e-4 klu

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VCLK  clk_source 0 pulse(0 {vddd} {tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk})
RCLK  clk_source clk 50
VEN   en    0 {vddd}
VRST  rst_n 0 {vddd}
VLOAD vload 0 0

* inputs alternate in sign, so each residue follows one of the other polarity
VIND vind 0 pwl(0 0.6 99.5n 0.6 100n -0.6 199.5n -0.6 200n 0.5
+ 299.5n 0.5 300n -0.5 399.5n -0.5 400n 0.4 499.5n 0.4 500n -0.4
+ 599.5n -0.4 600n 0.3 699.5n 0.3 700n -0.3 799.5n -0.3 800n 0.2
+ 899.5n 0.2 900n -0.2 999.5n -0.2 1000n 0.155 1099.5n 0.155 1100n -0.155
+ 1199.5n -0.155 1200n 0.145 1299.5n 0.145 1300n -0.145
+ 1399.5n -0.145 1400n 0.1 1499.5n 0.1 1500n -0.1 1599.5n -0.1 1600n 0.05
+ 1699.5n 0.05 1700n -0.05 1799.5n -0.05 1800n 0 1899.5n 0 1900n 0.25
+ 1999.5n 0.25 2000n -0.25 2099.5n -0.25 2100n 0.575
+ 2199.5n 0.575 2200n -0.575)

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1_awake

.param vind_start = 0.6
.include awake.sp

.save v(outp) v(outn) v(vinp) v(vinn) v(dout0) v(dout1) v(x1.xcore.p1e) v(x1.xcore.lat)
.tran 0.5n 2.3u

.control
run
let residue = v(outp) - v(outn)
let input = v(vinp) - v(vinn)
echo "vddd $&supply_logic"
let index = 0
while index < conversions
  let judged = tfirst + index * tconversion + tjudge
  meas tran vres find residue at=$&judged
  meas tran vin find input at=$&judged
  meas tran high find v(dout1) at=$&judged
  meas tran low find v(dout0) at=$&judged
  echo "conversion $&index $&vin $&vres $&high $&low"
  let index = index + 1
end

* the comparators latch only after the summing-node switches have opened
meas tran p1e_open when v(x1.xcore.p1e)=0.18 fall=1
meas tran lat_start when v(x1.xcore.lat)=0.18 rise=1
let lat_after_p1e_ns = (lat_start - p1e_open) * 1e9
print lat_after_p1e_ns
.endc
.end
