* ---------------------------------------------------------------------------
* drivers.sp  switch gate drivers on the logic supply
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Complementary pair driver
* ---------------------------------------------------------------------------
* X and XB both come from node A. XB goes through one more inverter, X through
* an always-on transmission gate three quarters of its size, so both edges
* reach the final stages together and the pair crosses near mid-supply.
* The pfets are 0.2 um long because these gates hold their state through
* power-down, and at ff and 85 C a 0.15 um pfet leaks 44 nA/um against
* 0.12 nA/um at 0.2 um.
* wi = max(wn/4, 0.42) and wt = max(3 wn/16, 0.42), given by each instance
.subckt driver_pair IN X XB VDDD VSSD wn=1 wi=0.42 wt=0.42

* input inverter
XM1 A  IN   VDDD VDDD sky130_fd_pr__pfet_01v8 w={4*wi}   l=0.2  nf=1 ad={1.16*wi}  as={1.16*wi}  pd={8*wi+0.58} ps={8*wi+0.58} $ 4 times the nfet for equal edges
XM2 A  IN   VSSD VSSD sky130_fd_pr__nfet_01v8 w={wi}     l=0.15 nf=1 ad={0.29*wi}  as={0.29*wi}  pd={2*wi+0.58} ps={2*wi+0.58} $ a quarter of the final stage

* delay match for X
XM3 B  VSSD A    VDDD sky130_fd_pr__pfet_01v8 w={4*wt}   l=0.2  nf=1 ad={1.16*wt}  as={1.16*wt}  pd={8*wt+0.58} ps={8*wt+0.58} $ 3/4 of XM5, sets the X delay
XM4 B  VDDD A    VSSD sky130_fd_pr__nfet_01v8 w={wt}     l=0.15 nf=1 ad={0.29*wt}  as={0.29*wt}  pd={2*wt+0.58} ps={2*wt+0.58} $ 3/4 of XM6, sets the X delay

* extra inversion for XB
XM5 C  A    VDDD VDDD sky130_fd_pr__pfet_01v8 w={4*wi}   l=0.2  nf=1 ad={1.16*wi}  as={1.16*wi}  pd={8*wi+0.58} ps={8*wi+0.58} $ fanout of four into the final stage
XM6 C  A    VSSD VSSD sky130_fd_pr__nfet_01v8 w={wi}     l=0.15 nf=1 ad={0.29*wi}  as={0.29*wi}  pd={2*wi+0.58} ps={2*wi+0.58} $ fanout of four into the final stage

* final stages
XM7 X  B    VDDD VDDD sky130_fd_pr__pfet_01v8 w={4*wn}   l=0.2  nf=1 ad={1.16*wn}  as={1.16*wn}  pd={8*wn+0.58} ps={8*wn+0.58} $ set by wn for the switch load
XM8 X  B    VSSD VSSD sky130_fd_pr__nfet_01v8 w={wn}     l=0.15 nf=1 ad={0.29*wn}  as={0.29*wn}  pd={2*wn+0.58} ps={2*wn+0.58} $ set by wn for the switch load
XM9 XB C    VDDD VDDD sky130_fd_pr__pfet_01v8 w={4*wn}   l=0.2  nf=1 ad={1.16*wn}  as={1.16*wn}  pd={8*wn+0.58} ps={8*wn+0.58} $ same as XM7
XM10 XB C   VSSD VSSD sky130_fd_pr__nfet_01v8 w={wn}     l=0.15 nf=1 ad={0.29*wn}  as={0.29*wn}  pd={2*wn+0.58} ps={2*wn+0.58} $ same as XM8

* estimated wire loads
CW1 A  VSSD 1f
CW2 B  VSSD 1f
CW3 C  VSSD 1f
CW4 X  VSSD 5f
CW5 XB VSSD 5f
.ends driver_pair

* ---------------------------------------------------------------------------
* Latch enable gated by the driven phi1e
* ---------------------------------------------------------------------------
* LAT = LATCH and not P1E. P1E is read at the driver output, after its load,
* so the comparators cannot latch before the summing-node switches are open.
.subckt latch_gate LATCH P1E LAT VDDD VSSD

* latch inverted
XM1 LB  LATCH VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.2  nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ light input load
XM2 LB  LATCH VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ light input load

* NOR of LB and P1E
XM3 NS  LB    VDDD VDDD sky130_fd_pr__pfet_01v8 w=3    l=0.2  nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ series pair, doubled
XM4 G   P1E   NS   VDDD sky130_fd_pr__pfet_01v8 w=3    l=0.2  nf=1 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ series pair, doubled
XM5 G   LB    VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ pull-down needs no speed-up
XM6 G   P1E   VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ light load on P1E

* output buffer
XM7 GB  G     VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.2  nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ fanout of three
XM8 GB  G     VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ fanout of three
XM9 LAT GB    VDDD VDDD sky130_fd_pr__pfet_01v8 w=4.5  l=0.2  nf=1 ad=1.305  as=1.305  pd=9.58 ps=9.58 $ 40 fF of comparator clock
XM10 LAT GB   VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ 40 fF of comparator clock

* estimated wire loads
CW1 LB  VSSD 1f
CW2 G   VSSD 1f
CW3 GB  VSSD 1f
CW4 LAT VSSD 5f
.ends latch_gate

* ---------------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------------
.subckt drivers PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD T0 T1 T2 T3 T4
+               P1 P1B P1E P1EB P2 P2B RS RSB LAT SP SPB SN SNB SZ SZB PR PRB
+               PDA PDAB
+               TR0 TR1 TR2 TR3 TR4 TR0B TR1B TR2B TR3B TR4B VDDD VSSD

* phases
XPHI1  PHI1  P1  P1B  VDDD VSSD driver_pair wn=6 wi=1.5 wt=1.125 $ sized for 200 fF each side; the bootstraps' NAND inputs and the CMFB switches load it with about 20 fF
XPHI1E PHI1E P1E P1EB VDDD VSSD driver_pair wn=2 wi=0.5 wt=0.42 $ 60 fF each side
XPHI2  PHI2  P2  P2B  VDDD VSSD driver_pair wn=3 wi=0.75 wt=0.5625 $ 100 fF each side
XRESET RESET RS  RSB  VDDD VSSD driver_pair wn=5 wi=1.25 wt=0.9375 $ 150 fF on RSB, two 24 um pfets and wire

* reference selection
XSELP  SELP  SP  SPB  VDDD VSSD driver_pair wn=2 wi=0.5 wt=0.42 $ 60 fF each side
XSELN  SELN  SN  SNB  VDDD VSSD driver_pair wn=2 wi=0.5 wt=0.42 $ 60 fF each side
XSELZ  SELZ  SZ  SZB  VDDD VSSD driver_pair wn=2 wi=0.5 wt=0.42 $ 60 fF each side

* preset, power-down and trim
XPRE   PRE   PR  PRB  VDDD VSSD driver_pair wn=1 wi=0.42 wt=0.42 $ 20 fF, smallest pair
XPD    PD    PDA PDAB VDDD VSSD driver_pair wn=1 wi=0.42 wt=0.42 $ 50 fF, static in use
XT0    T0    TR0 TR0B VDDD VSSD driver_pair wn=1 wi=0.42 wt=0.42 $ 20 fF, static trim
XT1    T1    TR1 TR1B VDDD VSSD driver_pair wn=1 wi=0.42 wt=0.42 $ 20 fF, static trim
XT2    T2    TR2 TR2B VDDD VSSD driver_pair wn=1 wi=0.42 wt=0.42 $ 20 fF, static trim
XT3    T3    TR3 TR3B VDDD VSSD driver_pair wn=1 wi=0.42 wt=0.42 $ 20 fF, static trim
XT4    T4    TR4 TR4B VDDD VSSD driver_pair wn=1 wi=0.42 wt=0.42 $ 20 fF, static trim

* comparator clock
XLAT   LATCH P1E LAT VDDD VSSD latch_gate

.ends drivers
