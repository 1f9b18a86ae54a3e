* ---------------------------------------------------------------------------
* bootstrap.sp  gate bootstrap of the input switches, one side
* ---------------------------------------------------------------------------
* Every device sees at most VDDA between gate, source and drain and across
* its source and drain junctions. The pfets that touch TOP have their wells
* on TOP, so those n-wells reach about 2.9 V against the substrate. The
* cascode MCS that pulls G down sits in an isolated p-well on its own
* source, inside a deep n-well on VDDA; the netlist holds no diodes of
* these wells.

.subckt bootstrap VIN G P1 PDA VDDA VSSA

* ===========================================================================
* Track = P1 and not power-down, on VDDA
* ===========================================================================
XNA1 HB  P1  NA  VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNA2 NA  PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPA1 HB  P1  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPA2 HB  PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNPD PDB PDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPD PDB PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNTR TR  HB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XPTR TR  HB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* ===========================================================================
* Boost capacitor and its charge path
* ===========================================================================
* 1.2 pF, ten times the gate load of G
XCB1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XCB2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XMCH TOP G   VDDA TOP  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills TOP in hold, off once G rides TOP
XMBD BOT HD  VSSA VSSA sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ empties BOT from VIN within the gap

* BOT is released only once G has risen, and PG is discharged to VSSA, not
* into BOT. With BOT floating while G draws its charge from TOP and PG dumps
* its own, BOT dipped 0.27 V below VSSA and MK1 saw 2.17 V.
XNH1 HN  HB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH1 HN  HB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow rise delays the release
XCHN VSSA HN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF, also damps the kick from HB
XNH2 HD  HN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2 HD  HN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* Track: TOP onto G, VIN onto BOT
* ===========================================================================
XMPS G   PG  TOP  TOP  sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ lifts 120 fF of gate in 1 ns; 0.25 um for its leakage from TOP to G in power-down
XMIN VIN G   BOT  VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bootstrapped like the switches
XMK1 PG  TR  KP   VSSA sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts MPS while G is still low
XMKD KP  HD  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only until BOT is released
XMK2 PG  G   BOT  VSSA sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds PG on BOT near the top of the range
XMOF PG  G   TOP  TOP  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns MPS off once G has fallen

* ===========================================================================
* Hold: G to VSSA through a cascode
* ===========================================================================
* MCS body is its own source in an isolated p-well. MLO is four times
* weaker, so KS stays near VDDA - Vt while G falls and MCS never sees more
* than about VDDA across drain and source.
XMCS G   VDDA KS   KS   sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLO KS  HB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* Estimated wire loads
* ===========================================================================
* bottom plate of the MIM about 3 %, the TOP wells, the isolated well of KS
CWBOT BOT VSSA 40f
CWTOP TOP VSSA 15f
CWG   G   VSSA 10f
CWPG  PG  VSSA 2f
CWKS  KS  VSSA 5f
CWHB  HB  VSSA 2f
CWTR  TR  VSSA 2f
CWHN  HN  VSSA 1f
CWHD  HD  VSSA 2f
CWKP  KP  VSSA 1f

.ends bootstrap
