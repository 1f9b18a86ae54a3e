drivers bench: edges, pair skew and latch gating over one conversion
* ---------------------------------------------------------------------------
* drivers.sp  switch driver edges and the gated latch enable
* ---------------------------------------------------------------------------

.include ../spice/drivers.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.csparam vdd={vdd}

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
VDDD vddd 0 {vdd}

* ---------------------------------------------------------------------------
* Controller outputs
* ---------------------------------------------------------------------------
* One conversion from phi1: phi1e and latch switch on the same edge at 40 ns.
VPHI1  phi1_src  0 PWL(0 {vdd} 45n {vdd} 45.5n 0 100n 0 100.5n {vdd})
VPHI1E phi1e_src 0 PWL(0 {vdd} 40n {vdd} 40.5n 0 100n 0 100.5n {vdd})
VLATCH latch_src 0 PWL(0 0 40n 0 40.5n {vdd} 45n {vdd} 45.5n 0)
VPHI2  phi2_src  0 PWL(0 0 50n 0 50.5n {vdd} 95n {vdd} 95.5n 0)
VRESET reset_src 0 PWL(0 {vdd} 50n {vdd} 50.5n 0 100n 0 100.5n {vdd})
VSELP  selp_src  0 PWL(0 0 50n 0 50.5n {vdd} 95n {vdd} 95.5n 0)
VPRE   pre_src   0 PWL(0 {vdd} 45n {vdd} 45.5n 0 100n 0 100.5n {vdd})
VLOW   low       0 0
VHIGH  high      0 {vdd}

RPHI1  phi1_src  phi1  100
RPHI1E phi1e_src phi1e 100
RLATCH latch_src latch 100
RPHI2  phi2_src  phi2  100
RRESET reset_src reset 100
RSELP  selp_src  selp  100
RPRE   pre_src   pre   100

* ---------------------------------------------------------------------------
* Drivers at trim code 16
* ---------------------------------------------------------------------------
XDRV phi1 phi1e phi2 latch reset selp low low pre low low low low low high
+    p1 p1b p1e p1eb p2 p2b rs rsb lat sp spb sn snb sz szb pr prb pda pdab
+    tr0 tr1 tr2 tr3 tr4 tr0b tr1b tr2b tr3b tr4b vddd 0 drivers

* ---------------------------------------------------------------------------
* Switch gate loads
* ---------------------------------------------------------------------------
CP1   p1   0 200f
CP1B  p1b  0 200f
CP1E  p1e  0 60f
CP1EB p1eb 0 60f
CP2   p2   0 100f
CP2B  p2b  0 100f
CRS   rs   0 50f
CRSB  rsb  0 150f
CSP   sp   0 60f
CSPB  spb  0 60f
CSN   sn   0 60f
CSNB  snb  0 60f
CSZ   sz   0 60f
CSZB  szb  0 60f
CLAT  lat  0 40f
CPR   pr   0 20f
CPRB  prb  0 20f
CPDA  pda  0 50f
CPDAB pdab 0 50f
CTR0  tr0  0 20f
CTR1  tr1  0 20f
CTR2  tr2  0 20f
CTR3  tr3  0 20f
CTR4  tr4  0 20f
CTR0B tr0b 0 20f
CTR1B tr1b 0 20f
CTR2B tr2b 0 20f
CTR3B tr3b 0 20f
CTR4B tr4b 0 20f

.control
save p1 p1b p1e p1eb p2 p2b rs rsb sp spb pr prb lat vddd#branch
tran 10p 110n
let low_level  = 0.1*vdd
let high_level = 0.9*vdd
let half       = 0.5*vdd

* 10-90 % edges
let edge = 0
foreach node p1 p1b p1e p1eb p2 p2b rs rsb sp spb pr prb lat
  meas tran t_rise trig v($node) val=low_level  rise=1 targ v($node) val=high_level rise=1
  meas tran t_fall trig v($node) val=high_level fall=1 targ v($node) val=low_level  fall=1
  let edge = max(edge, max(t_rise, t_fall))
end
let edge_ns = 1e9*edge

* pair skew at mid-supply
let skew = 0
meas tran t_true when v(p1)=half cross=1
meas tran t_comp when v(p1b)=half cross=1
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(p1)=half cross=2
meas tran t_comp when v(p1b)=half cross=2
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(p1e)=half cross=1
meas tran t_comp when v(p1eb)=half cross=1
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(p1e)=half cross=2
meas tran t_comp when v(p1eb)=half cross=2
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(p2)=half cross=1
meas tran t_comp when v(p2b)=half cross=1
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(p2)=half cross=2
meas tran t_comp when v(p2b)=half cross=2
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(rs)=half cross=1
meas tran t_comp when v(rsb)=half cross=1
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(rs)=half cross=2
meas tran t_comp when v(rsb)=half cross=2
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(sp)=half cross=1
meas tran t_comp when v(spb)=half cross=1
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(sp)=half cross=2
meas tran t_comp when v(spb)=half cross=2
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(pr)=half cross=1
meas tran t_comp when v(prb)=half cross=1
let skew = max(skew, abs(t_true - t_comp))
meas tran t_true when v(pr)=half cross=2
meas tran t_comp when v(prb)=half cross=2
let skew = max(skew, abs(t_true - t_comp))
let skew_ns = 1e9*skew

* crossing level of the phi1 pair
meas tran p1_cross find v(p1) when v(p1)=v(p1b) cross=1
let p1_cross_v = p1_cross

* latch enable after the driven phi1e
meas tran t_p1e_fall when v(p1e)=half fall=1
meas tran t_lat_rise when v(lat)=half rise=1
let lat_after_p1e_ns = 1e9*(t_lat_rise - t_p1e_fall)

* reset released against phi2 closing, at mid-supply
meas tran t_p2_rise when v(p2)=half rise=1
meas tran t_rs_fall when v(rs)=half fall=1
let rs_after_p2_ns = 1e9*(t_rs_fall - t_p2_rise)

* supply power over the conversion
meas tran supply_current avg vddd#branch from=0 to=100n
let power_mw = -1e3*vdd*supply_current

print edge_ns
print lat_after_p1e_ns
print rs_after_p2_ns
print skew_ns
print p1_cross_v
print power_mw
.endc

.end
