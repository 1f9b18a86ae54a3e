* ---------------------------------------------------------------------------
* cmfb.sp  switched-capacitor common-mode feedback
* ---------------------------------------------------------------------------

* Transmission gate, nmos gate G, pmos gate GB
.subckt cmfb_tgate A B G GB VDDA VSSA
XMN   A     G     B     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small, CM charge only; lvt for mid-rail levels at ss cold
XMP   A     GB    B     VDDA  sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice the nmos width
.ends cmfb_tgate

* NMOS switch with a half-size dummy on side B, for nodes below 0.7 V where
* the regular pmos of a transmission gate is off. The dummy takes back the
* channel charge that the switch leaves on B when it opens.
.subckt cmfb_nswitch A B G GB VSSA
XMN   A     G     B     VSSA  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD   B     GB    B     VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ dummy
.ends cmfb_nswitch

.subckt cmfb OUTP OUTN VCTL VCM VBP VBC PHI1 PHI1B PHI2 PHI2B PRE PREB PD PDB VDDA VSSA

* ---------------------------------------------------------------------------
* Sense capacitors
* ---------------------------------------------------------------------------
XCSP  OUTP  VCTL  sky130_fd_pr__cap_mim_m3_1 w=6 l=6                       $ 75 fF, three times the M9 gate load on VCTL
XCSN  OUTN  VCTL  sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ---------------------------------------------------------------------------
* Switched capacitors
* ---------------------------------------------------------------------------
XCRP  TOPP  BOTP  sky130_fd_pr__cap_mim_m3_1 w=6 l=6                       $ equal to the sense capacitor
XCRN  TOPN  BOTN  sky130_fd_pr__cap_mim_m3_1 w=6 l=6

XS1P  TOPP  VCM   PHI1  PHI1B VDDA VSSA cmfb_tgate
XS2P  VBC   BOTP  PHI1  PHI1B VSSA      cmfb_nswitch
XS3P  TOPP  OUTP  PHI2  PHI2B VDDA VSSA cmfb_tgate
XS4P  BOTP  VCTL  PHI2  PHI2B VSSA      cmfb_nswitch

XS1N  TOPN  VCM   PHI1  PHI1B VDDA VSSA cmfb_tgate
XS2N  VBC   BOTN  PHI1  PHI1B VSSA      cmfb_nswitch
XS3N  TOPN  OUTN  PHI2  PHI2B VDDA VSSA cmfb_tgate
XS4N  BOTN  VCTL  PHI2  PHI2B VSSA      cmfb_nswitch

* ---------------------------------------------------------------------------
* Preset
* ---------------------------------------------------------------------------
* VCTL is tied to VBC while phi1 holds the outputs at VCM, which puts the
* operating charge on the sense capacitors before the first amplify phase.
XSPR  VBC   VCTL  PRE   PREB  VSSA      cmfb_nswitch

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* The pull-ups take VBP, which the bias holds at VDDA in power-down, so in
* operation their gates sit a volt above source and drain. A pull-up to VDDA
* had 1.2 V from gate to drain and its gate-induced drain leakage, about
* 9 fA at -40 C, moved the output common mode by 60 mV through the hold.
XMDC  VCTL  PDB   VBP   VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ M9 off; minimum, no dc current
XMDBP BOTP  PDB   VBP   VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDBN BOTN  PDB   VBP   VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDTP TOPP  PD    VCM   VSSA  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDTN TOPN  PD    VCM   VSSA  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends cmfb
