bias start-up after a supply ramp and after power-down
* ---------------------------------------------------------------------------
* startup.sp  bias start-up time, worst of two cases
* ---------------------------------------------------------------------------
.include ../spice/bias.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* ---------------------------------------------------------------------------
* Case a: supply ramp with PD low
* ---------------------------------------------------------------------------
VDDRAMP vddramp 0     pwl(0 0 100n {vdd})
VPDA    pda     0     pwl(0 0 1u 0)
VPDBA   pdba    0     pwl(0 {vdd} 1u {vdd})
XBIASA  vbpa vbca vbpca vbnca vcmia pda pdba vddramp 0 bias
CGATEA  vbpa    0     1.2p
CCASPA  vbpca   0     0.2p
CCASNA  vbnca   0     0.2p
CREFA   vbca    0     0.15p
CSUMA   vcmia   0     2.3p

* ---------------------------------------------------------------------------
* Case b: PD falls at 300 ns with the supply up
* ---------------------------------------------------------------------------
* The gate loads stand for the OTA tail, M8 and cascodes, the CMFB's switched
* capacitors on VBC, and the summing nodes that phi1e holds on VCMI during wake.
VDDUP   vddup   0     {vdd}
VPDB_   pdb     0     pwl(0 0 300n 0 300.5n {vdd})
VPD_    pd      0     pwl(0 {vdd} 300n {vdd} 300.5n 0)
XBIASB  vbpb vbcb vbpcb vbncb vcmib pd pdb vddup 0 bias
CGATEB  vbpb    0     1.2p
CCASPB  vbpcb   0     0.2p
CCASNB  vbncb   0     0.2p
CREFB   vbcb    0     0.15p
CSUMB   vcmib   0     2.3p

.tran 0.1n 900n
.control
save i(vddramp) i(vddup) v(vddramp) v(vbpa) v(vddup) v(vbpb)
run
let ia = -i(vddramp)
let ib = -i(vddup)
meas tran ia_final find ia at=800n
meas tran ib_final find ib at=800n
meas tran ib_off avg ib from=200n to=290n
let erra = abs(ia/ia_final-1)-0.01
let errb = abs(ib/ib_final-1)-0.01
meas tran ta when erra=0 cross=last
meas tran tb when errb=0 cross=last
let ramp_ns = 1e9*ta-100
let wake_ns = 1e9*tb-300.5
* A bias left in the zero state, or in a state of its own in one case, has
* no start-up time: both cases must end with the mirror gate on and with the
* same current.
let gate_a = v(vddramp) - v(vbpa)
let gate_b = v(vddup) - v(vbpb)
meas tran vsg_a find gate_a at=800n
meas tran vsg_b find gate_b at=800n
let same = abs(ia_final / ib_final - 1) lt 0.01
let started = (vsg_a gt 0.9) * (vsg_b gt 0.9) * same
let later = ramp_ns gt wake_ns
let time_ns = started * (later * ramp_ns + (1 - later) * wake_ns) + (1 - started) * 1e4
let bias_ua = 1e6*ib_final
let pd_na = 1e9*ib_off
print time_ns ramp_ns wake_ns bias_ua pd_na
.endc
.end
