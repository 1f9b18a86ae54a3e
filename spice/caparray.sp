* ---------------------------------------------------------------------------
* caparray.sp  MIM sampling array with bridged 5-bit trim
* ---------------------------------------------------------------------------
* Unit MIM: 7.75 x 7.75 um, 124.8 fF at nominal (2 fF/um2 on w+0.15 by l+0.15).
* Trim unit: 2.0 x 2.0 um, 9.25 fF. Bridge: 3.4 x 3.4 um, 25.2 fF.
* Each trim unit reaches the summing node as 9.25 * 25.2 / (25.2 + 440) = 0.50 fF,
* 0.1 % of Cf. Codes 1..31 add to Cs, and a fixed 16 units add to Cf, so code 16
* gives the design ratio, code 0 -1.6 % and code 31 +1.5 %.

.subckt caparray VINP VINN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN
+ GP GN P1E P1EB P2 P2B RS RSB SP SPB SN SNB SZ SZB PHP PHN
+ TR0 TR1 TR2 TR3 TR4 TR0B TR1B TR2B TR3B TR4B VDDA VSSA

* ===========================================================================
* Side P: Cs, Cf
* ===========================================================================
XCSP1 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP2 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP3 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP4 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP1 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP2 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP3 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP4 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* Side P: bottom-plate switches
* Every switch that passes a mid-rail level is lvt: at ss, -40 C and 1.71 V a
* regular pair leaves a dead zone around VCM.
* input, gate bootstrapped to VDDA above VINP, about 40 ohm at tt
XNIP1 VINP GP  BSP  VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNIP2 VINP GP  BFP  VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* power-down hold: the input switches are open, so the plates go to VCM
XNHSP BSP PHP VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNHFP BFP PHP VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* references, Ron with 0.5 pF well above 10x the loop crossover
XNRP1 VREFP SP  BSP VSSA sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XPRP1 VREFP SPB BSP VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNRP2 VREFN SN  BSP VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
XPRP2 VREFN SNB BSP VDDA sky130_fd_pr__pfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XNRP3 VCM   SZ  BSP VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRP3 VCM   SZB BSP VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* flip, inside the amplify loop
XNFP  OUTP P2  BFP  VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPFP  OUTP P2B BFP  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Side P: summing node, output reset
* top-plate switch opens first, at the end of phi1e, so its charge is signal-free
XNSP  SUMP P1E VCMI VSSA sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
* wide, the open-loop OTA pushes its slew current through the reset until phi2
XNOP  OUTP RS  VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPOP  OUTP RSB VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ===========================================================================
* Side P: trim section
* ===========================================================================
XCBP  SUMP TRP sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XNTP  TRP  P1E VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 0..4 units follow Cs when set, rest at VCM when clear
XT0P1  TRP BTP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT1P1  TRP BTP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT1P2  TRP BTP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT2P1  TRP BTP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT2P2  TRP BTP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT2P3  TRP BTP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT2P4  TRP BTP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3P1  TRP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3P2  TRP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3P3  TRP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3P4  TRP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3P5  TRP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3P6  TRP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3P7  TRP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3P8  TRP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P1  TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P2  TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P3  TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P4  TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P5  TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P6  TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P7  TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P8  TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P9  TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P10 TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P11 TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P12 TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P13 TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P14 TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P15 TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4P16 TRP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* fixed 16 units on Cf, so that code 16 is the middle
XTFP1  TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP2  TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP3  TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP4  TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP5  TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP6  TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP7  TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP8  TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP9  TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP10 TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP11 TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP12 TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP13 TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP14 TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP15 TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFP16 TRP BFP sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit switches, static, sized only to settle 150 fF in a few ns
XNB0P BTP0 TR0  BSP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB0P BTP0 TR0B BSP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ0P BTP0 TR0B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPZ0P BTP0 TR0  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1P BTP1 TR1  BSP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1P BTP1 TR1B BSP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ1P BTP1 TR1B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPZ1P BTP1 TR1  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2P BTP2 TR2  BSP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2P BTP2 TR2B BSP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ2P BTP2 TR2B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPZ2P BTP2 TR2  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3P BTP3 TR3  BSP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3P BTP3 TR3B BSP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNZ3P BTP3 TR3B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPZ3P BTP3 TR3  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4P BTP4 TR4  BSP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB4P BTP4 TR4B BSP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNZ4P BTP4 TR4B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPZ4P BTP4 TR4  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ===========================================================================
* Side N: Cs, Cf
* ===========================================================================
XCSN1 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN2 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN3 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN4 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN1 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN2 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN3 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN4 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* Side N: bottom-plate switches
XNIN1 VINN GN  BSN  VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNIN2 VINN GN  BFN  VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNHSN BSN PHN VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNHFN BFN PHN VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* references cross over: D = +1 puts VREFN on side N
XNRN1 VREFP SN  BSN VSSA sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XPRN1 VREFP SNB BSN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNRN2 VREFN SP  BSN VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
XPRN2 VREFN SPB BSN VDDA sky130_fd_pr__pfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XNRN3 VCM   SZ  BSN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRN3 VCM   SZB BSN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNFN  OUTN P2  BFN  VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPFN  OUTN P2B BFN  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Side N: summing node, output reset
XNSN  SUMN P1E VCMI VSSA sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XNON  OUTN RS  VCM  VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPON  OUTN RSB VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ===========================================================================
* Side N: trim section
* ===========================================================================
XCBN  SUMN TRN sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XNTN  TRN  P1E VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

XT0N1  TRN BTN0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT1N1  TRN BTN1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT1N2  TRN BTN1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT2N1  TRN BTN2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT2N2  TRN BTN2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT2N3  TRN BTN2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT2N4  TRN BTN2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3N1  TRN BTN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3N2  TRN BTN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3N3  TRN BTN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3N4  TRN BTN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3N5  TRN BTN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3N6  TRN BTN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3N7  TRN BTN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT3N8  TRN BTN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N1  TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N2  TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N3  TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N4  TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N5  TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N6  TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N7  TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N8  TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N9  TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N10 TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N11 TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N12 TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N13 TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N14 TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N15 TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT4N16 TRN BTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

XTFN1  TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN2  TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN3  TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN4  TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN5  TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN6  TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN7  TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN8  TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN9  TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN10 TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN11 TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN12 TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN13 TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN14 TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN15 TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XTFN16 TRN BFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2

XNB0N BTN0 TR0  BSN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB0N BTN0 TR0B BSN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ0N BTN0 TR0B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPZ0N BTN0 TR0  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1N BTN1 TR1  BSN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1N BTN1 TR1B BSN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ1N BTN1 TR1B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPZ1N BTN1 TR1  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2N BTN2 TR2  BSN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2N BTN2 TR2B BSN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ2N BTN2 TR2B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPZ2N BTN2 TR2  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3N BTN3 TR3  BSN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3N BTN3 TR3B BSN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNZ3N BTN3 TR3B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPZ3N BTN3 TR3  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4N BTN4 TR4  BSN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB4N BTN4 TR4B BSN VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNZ4N BTN4 TR4B VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPZ4N BTN4 TR4  VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ===========================================================================
* Reference decoupling, 1 pF on each pin
* ===========================================================================
XDRP1 VREFP VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XDRP2 VREFP VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XDRN1 VREFN VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XDRN2 VREFN VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XDCM1 VCM   VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XDCM2 VCM   VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ===========================================================================
* Estimated wire loads
* ===========================================================================
* The MIM model has no bottom-plate capacitance: about 3 % of a unit on
* every bottom plate, plus routing.
CWSP  SUMP VSSA 20f
CWSN  SUMN VSSA 20f
CWBSP BSP  VSSA 20f
CWBSN BSN  VSSA 20f
CWBFP BFP  VSSA 25f
CWBFN BFN  VSSA 25f
CWTP  TRP  VSSA 5f
CWTN  TRN  VSSA 5f
CWB0P BTP0 VSSA 1f
CWB1P BTP1 VSSA 1.5f
CWB2P BTP2 VSSA 2f
CWB3P BTP3 VSSA 3.5f
CWB4P BTP4 VSSA 6f
CWB0N BTN0 VSSA 1f
CWB1N BTN1 VSSA 1.5f
CWB2N BTN2 VSSA 2f
CWB3N BTN3 VSSA 3.5f
CWB4N BTN4 VSSA 6f
CWOP  OUTP VSSA 20f
CWON  OUTN VSSA 20f

.ends caparray
