* ---------------------------------------------------------------------------
* bootstrap.sp  gate bootstrap of the input switches, one side
* ---------------------------------------------------------------------------
* G rides the boost capacitor about 0.93 VDDA above VIN in track and sits at
* VSSA in hold. The pfets that touch TOP have their wells on TOP, so those
* n-wells reach about 3 V against the substrate. The cascode MCS that pulls
* G down sits in an isolated p-well on its own source, inside a deep n-well
* on VDDA; the netlist holds no diodes of these wells.
*
* At the start of track the pass device MPS takes G while the hold
* pull-down still holds it, and G rises with BOT held at VSSA. BOT is then
* released and MTN/MTP tie it to VIN. At the end MTN/MTP open first and BOT
* returns to VSSA, so G and TOP fall by VIN. Only then does the pull-down
* take G, while MPS still holds it, so G's charge comes from VSSA and not
* from VIN. No device that G drives joins VIN to BOT, so VIN has no path to
* a rail.

.subckt bootstrap VIN G P1 PDA PH VDDA VSSA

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
* Order of the edges
* ===========================================================================
* Each gate below pulls up through one pfet whose source is the signal it
* must wait for, and pulls down through parallel nfets, so no stack holds a
* node that floats.

* HN: BOT stays on VSSA until G has risen
XNH1 HN  HB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH1 HN  HB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow rise
XCHN VSSA HN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF, sets the delay and holds the kick from HB under 40 mV

* HD holds BOT on VSSA: low once HN rises, high only once TB is, so only
* once both halves of MTN/MTP are off
XNDH HD  HN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDH HD  HN  TB   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: BOT falls slowly enough for G to follow
XNDB HDB HD  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDB HDB HD  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* T ties BOT to VIN: low at once when HB rises, high only once HD has fallen
XNT  T   HB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT2 T   HD  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds T low until HD falls
XPT  T   HB  HDB  VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT  VSSA T  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF, holds T within the rails while HD falls
XNTB TB  T   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTB TB  T   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HL drives the hold pull-down: it lets go of G only once PG has fallen,
* and takes it again only once HD has put BOT on VSSA
XNL  HL  TR  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall
XNL2 HL  HDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds HL low until HD rises
XPL  HL  TR  HD   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small for its kick on HL
XCHL VSSA HL VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF, holds HL within the rails while neither side drives it

* PH closes the array's power-down plate holds only once G has fallen, so
* EN falling in track never ties VIN to VCM
XNP  PH  PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP2 PH  HDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds PH low until HD rises
XPP  PH  PDB HD   VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ===========================================================================
* Boost capacitor and its charge path
* ===========================================================================
* 1.2 pF, ten times the gate load of G
XCB1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XCB2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XMCH TOP G   VDDA TOP  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills TOP in hold, off once G rides TOP
XMBD BOT HD  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ empties BOT before G is pulled down, holds it while G draws on TOP; lvt and wide, so it holds BOT longest as VDDA goes down

* ===========================================================================
* Track: TOP onto G, VIN onto BOT
* ===========================================================================
XMPS G   PG  TOP  TOP  sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ lifts 120 fF of gate in 1 ns; 0.25 um for its leakage from TOP to G in power-down
XMK1 PG  TR  KP   VSSA sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts MPS
XMKD KP  HD  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only until BOT is released
XMK2 PG  G   BOT  VSSA sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds PG on BOT once G is up
XMOF PG  G   TOP  TOP  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns MPS off once G has fallen

* BOT onto VIN, gated from VDDA and never from G
XMTN VIN T   BOT  VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ low half of the input range
XMTP VIN TB  BOT  VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high half

* ===========================================================================
* Hold: G to VSSA through a cascode
* ===========================================================================
* MCS body is its own source in an isolated p-well. MLO is eight times
* weaker, so KS stays near VDDA - Vt while G falls and MCS never sees more
* than about VDDA across drain and source.
XMCS G   VDDA KS   KS   sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLO KS  HL   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ G falls in about 1 ns, so the charge it draws from TOP moves BOT little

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
CWHDB HDB VSSA 1f
CWPH  PH  VSSA 5f
CWHD  HD  VSSA 2f
CWT   T   VSSA 2f
CWTB  TB  VSSA 2f
CWHL  HL  VSSA 1f
CWKP  KP  VSSA 1f

.ends bootstrap
