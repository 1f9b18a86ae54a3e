stress: terminal voltages of the bootstrap and its switches over conversions
* ---------------------------------------------------------------------------
* stress.sp  full-scale inputs of both signs, every bootstrap node written
* ---------------------------------------------------------------------------
.include ../spice/leaves.sp
.include ../spice/parents.sp
.include fixture.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 vddd=1.8
.csparam supply_logic = {vddd}
.csparam supply = {vdd}
.options reltol=1e-4 klu

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vddd}
VCLK  clk_source 0 pulse(0 {vddd} {tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk})
RCLK  clk_source clk 50
VEN   en    0 {vddd}
VRST  rst_n 0 {vddd}
VLOAD vload 0 0

* each side at both ends of its range, two conversions each; the step
* falls in phi2 of the second, so the next phi1 starts from the far end
VIND vind 0 pwl(0 0.6 170n 0.6 170.5n -0.6 370n -0.6 370.5n 0.6)

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1_awake

.param vind_start = 0.6
.include awake.sp

.save vdda vinp vinn x1.xcore.p1 x1.xcore.pda
+ x1.xcore.xmdac.gp x1.xcore.xmdac.gn
+ x1.xcore.xmdac.xarray.bsp x1.xcore.xmdac.xarray.bfp
+ x1.xcore.xmdac.xarray.bsn x1.xcore.xmdac.xarray.bfn
+ x1.xcore.xmdac.xbootp.top x1.xcore.xmdac.xbootp.bot x1.xcore.xmdac.xbootp.pg
+ x1.xcore.xmdac.xbootp.ks x1.xcore.xmdac.xbootp.hb x1.xcore.xmdac.xbootp.tr
+ x1.xcore.xmdac.xbootp.pdb x1.xcore.xmdac.xbootp.na
+ x1.xcore.xmdac.xbootp.hn x1.xcore.xmdac.xbootp.hd x1.xcore.xmdac.xbootp.kp
+ x1.xcore.xmdac.xbootn.top x1.xcore.xmdac.xbootn.bot x1.xcore.xmdac.xbootn.pg
+ x1.xcore.xmdac.xbootn.ks x1.xcore.xmdac.xbootn.hb x1.xcore.xmdac.xbootn.tr
+ x1.xcore.xmdac.xbootn.pdb x1.xcore.xmdac.xbootn.na
+ x1.xcore.xmdac.xbootn.hn x1.xcore.xmdac.xbootn.hd x1.xcore.xmdac.xbootn.kp
.tran 0.05n 500n

.control
run
echo "supply = $&supply"
set wr_singlescale
set wr_vecnames
wrdata stress.txt vdda vinp vinn x1.xcore.p1 x1.xcore.pda
+ x1.xcore.xmdac.gp x1.xcore.xmdac.gn
+ x1.xcore.xmdac.xarray.bsp x1.xcore.xmdac.xarray.bfp
+ x1.xcore.xmdac.xarray.bsn x1.xcore.xmdac.xarray.bfn
+ x1.xcore.xmdac.xbootp.top x1.xcore.xmdac.xbootp.bot x1.xcore.xmdac.xbootp.pg
+ x1.xcore.xmdac.xbootp.ks x1.xcore.xmdac.xbootp.hb x1.xcore.xmdac.xbootp.tr
+ x1.xcore.xmdac.xbootp.pdb x1.xcore.xmdac.xbootp.na
+ x1.xcore.xmdac.xbootp.hn x1.xcore.xmdac.xbootp.hd x1.xcore.xmdac.xbootp.kp
+ x1.xcore.xmdac.xbootn.top x1.xcore.xmdac.xbootn.bot x1.xcore.xmdac.xbootn.pg
+ x1.xcore.xmdac.xbootn.ks x1.xcore.xmdac.xbootn.hb x1.xcore.xmdac.xbootn.tr
+ x1.xcore.xmdac.xbootn.pdb x1.xcore.xmdac.xbootn.na
+ x1.xcore.xmdac.xbootn.hn x1.xcore.xmdac.xbootn.hd x1.xcore.xmdac.xbootn.kp
.endc
.end
