stress: the bootstrap from a wake to a supply shutdown
* ---------------------------------------------------------------------------
* stress.sp  over-range inputs, EN falling in phi1, the supplies going down
* ---------------------------------------------------------------------------
* The stage starts in power-down, with the boost capacitors at the charge
* that power-down leaves, and wakes as the product does. Its first
* conversion starts two CLK edges after EN rises, at t0, at +0.8 V
* differential and the second at -0.8 V, so each input reaches both ends of
* an over-range swing. The next two are at VCM, so the last of these starts
* with its plates at the input. The steps fall in phi2. EN falls 20 ns into
* the fifth phi1, at +0.8 V, and the shutdown follows the datasheet's rule:
* the inputs and references fall 60 ns after EN, then VDDA and VDDD together
* 100 ns after EN, and the run goes on for 1 us, while the boost capacitors'
* charge leaks away. The controller's output bridges keep their fixed logic
* level as VDDD falls.
.include ../spice/leaves.sp
.include ../spice/parents.sp
.include fixture.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 vddd=1.8
.csparam supply_logic = {vddd}
.csparam supply = {vdd}
.options reltol=1e-4 klu

.param t_wake  = 20n
.param t0      = {t_wake + 1.5 * tclk}
.param t_sleep = {t0 + 420n}
.param t_down  = {t_sleep + 100n}
.param t_end   = {t_down + 1050n}
.param drive_end = {t_sleep + 60n}

VDDA  vdda  0 pwl(0 {vdd}  {t_down} {vdd}  {t_down + 50n} 0)
VDDD  vddd  0 pwl(0 {vddd} {t_down} {vddd} {t_down + 50n} 0)
VCLK  clk_source 0 pulse(0 {vddd} {tclk / 2} 0.1n 0.1n {tclk / 2 - 0.1n} {tclk})
RCLK  clk_source clk 50
VEN   en    0 pwl(0 0 {t_wake} 0 {t_wake + 0.5n} {vddd} {t_sleep} {vddd} {t_sleep + 0.5n} 0)
VRST  rst_n 0 {vddd}
VLOAD vload 0 0

VIND vind 0 pwl(0 0.8 {t0 + 72.5n} 0.8 {t0 + 73n} -0.8
+               {t0 + 172.5n} -0.8 {t0 + 173n} 0
+               {t0 + 372.5n} 0 {t0 + 373n} 0.8)

X1 vinp vinn vrefp vrefn vcm outp outn clk rst_n en
+ trim0 trim1 trim2 trim3 trim4 dout0 dout1 dvalid ready vdda 0 vddd 0 stage1

.save vdda vddd vinp vinn inp_source inn_source x1.xcore.p1 x1.xcore.pda
+ x1.xcore.xmdac.gp x1.xcore.xmdac.gn x1.xcore.xmdac.php x1.xcore.xmdac.phn
+ x1.xcore.xmdac.xarray.bsp x1.xcore.xmdac.xarray.bfp
+ x1.xcore.xmdac.xarray.bsn x1.xcore.xmdac.xarray.bfn
+ x1.xcore.xmdac.xbootp.top x1.xcore.xmdac.xbootp.bot x1.xcore.xmdac.xbootp.pg x1.xcore.xmdac.xbootp.ks x1.xcore.xmdac.xbootp.hb
+ x1.xcore.xmdac.xbootp.tr x1.xcore.xmdac.xbootp.pdb x1.xcore.xmdac.xbootp.na x1.xcore.xmdac.xbootp.hn x1.xcore.xmdac.xbootp.hd
+ x1.xcore.xmdac.xbootp.hdb x1.xcore.xmdac.xbootp.t x1.xcore.xmdac.xbootp.tb
+ x1.xcore.xmdac.xbootp.hl x1.xcore.xmdac.xbootp.kp
+ x1.xcore.xmdac.xbootn.top x1.xcore.xmdac.xbootn.bot x1.xcore.xmdac.xbootn.pg x1.xcore.xmdac.xbootn.ks x1.xcore.xmdac.xbootn.hb
+ x1.xcore.xmdac.xbootn.tr x1.xcore.xmdac.xbootn.pdb x1.xcore.xmdac.xbootn.na x1.xcore.xmdac.xbootn.hn x1.xcore.xmdac.xbootn.hd
+ x1.xcore.xmdac.xbootn.hdb x1.xcore.xmdac.xbootn.t x1.xcore.xmdac.xbootn.tb
+ x1.xcore.xmdac.xbootn.hl x1.xcore.xmdac.xbootn.kp
.tran 0.05n {t_end} 0 0.5n

.control
run
echo "supply = $&supply"
set wr_singlescale
set wr_vecnames
wrdata stress.txt vdda vddd vinp vinn inp_source inn_source x1.xcore.p1 x1.xcore.pda
+ x1.xcore.xmdac.gp x1.xcore.xmdac.gn x1.xcore.xmdac.php x1.xcore.xmdac.phn
+ x1.xcore.xmdac.xarray.bsp x1.xcore.xmdac.xarray.bfp
+ x1.xcore.xmdac.xarray.bsn x1.xcore.xmdac.xarray.bfn
+ x1.xcore.xmdac.xbootp.top x1.xcore.xmdac.xbootp.bot x1.xcore.xmdac.xbootp.pg x1.xcore.xmdac.xbootp.ks x1.xcore.xmdac.xbootp.hb
+ x1.xcore.xmdac.xbootp.tr x1.xcore.xmdac.xbootp.pdb x1.xcore.xmdac.xbootp.na x1.xcore.xmdac.xbootp.hn x1.xcore.xmdac.xbootp.hd
+ x1.xcore.xmdac.xbootp.hdb x1.xcore.xmdac.xbootp.t x1.xcore.xmdac.xbootp.tb
+ x1.xcore.xmdac.xbootp.hl x1.xcore.xmdac.xbootp.kp
+ x1.xcore.xmdac.xbootn.top x1.xcore.xmdac.xbootn.bot x1.xcore.xmdac.xbootn.pg x1.xcore.xmdac.xbootn.ks x1.xcore.xmdac.xbootn.hb
+ x1.xcore.xmdac.xbootn.tr x1.xcore.xmdac.xbootn.pdb x1.xcore.xmdac.xbootn.na x1.xcore.xmdac.xbootn.hn x1.xcore.xmdac.xbootn.hd
+ x1.xcore.xmdac.xbootn.hdb x1.xcore.xmdac.xbootn.t x1.xcore.xmdac.xbootn.tb
+ x1.xcore.xmdac.xbootn.hl x1.xcore.xmdac.xbootn.kp
.endc
.end
