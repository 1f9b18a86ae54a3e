* ---------------------------------------------------------------------------
* ota.sp  three-path folded-cascode OTA
* ---------------------------------------------------------------------------

* Half P takes INP and drives OUTN, half N takes INN and drives OUTP. The
* diode X of each half drives the mirrors of the other half, so the mirror
* paths add to the folded path, and Cc runs from the other half's input to X.
.subckt ota INP INN OUTP OUTN VCTL VBP VBPC VBNC VDDA VSSA

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------
XMT   TAIL  VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=100 l=2 nf=20 ad=15.225 as=15.225 pd=111.09  ps=111.09   $ 20 bias units, no differential signal

* ---------------------------------------------------------------------------
* Half P
* ---------------------------------------------------------------------------
XM1P  XP    INP   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8  ad=2.61   as=2.61   pd=20.61   ps=20.61    $ 1.5 uA/um, leaves 0.35 V for the tail at ss cold
XM2P  YP    INP   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8  ad=2.61   as=2.61   pd=20.61   ps=20.61    $ equal to M1 so I2 tracks I1
XM3P  XP    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87    $ mirror unit, gm/Id above M1
XM5PA YP    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87    $ M = 2 units
XM5PB YP    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87
XM4PA ZP    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87    $ N = 2 units
XM4PB ZP    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87
XM6P  OUTN  VBNC  YP    VSSA  sky130_fd_pr__nfet_01v8     w=16 l=1 nf=4  ad=2.9    as=2.9    pd=21.45   ps=21.45    $ long for gm*ro
XM7P  OUTN  VBPC  ZP    VDDA  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4  ad=3.625  as=3.625  pd=26.45   ps=26.45    $ long for gm*ro of the weak lvt device
XM8P  ZP    VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10 l=2 nf=2  ad=2.175  as=2.175  pd=15.87   ps=15.87    $ 2 bias units, most of Z current goes through M9
XM9P  ZP    VCTL  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10.4 l=0.5 nf=2  ad=2.262  as=2.262  pd=16.47   ps=16.47    $ short, a quarter of the l = 1 um gate load on VCTL; each finger matches the VBC replica
XCCP  INN   XP    sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55                                                  $ gm1 Cx / (gm3 - gm1) with the drawn Cx, 375 fF and 15 fF of fringe to XP

* ---------------------------------------------------------------------------
* Half N
* ---------------------------------------------------------------------------
XM1N  XN    INN   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8  ad=2.61   as=2.61   pd=20.61   ps=20.61
XM2N  YN    INN   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8  ad=2.61   as=2.61   pd=20.61   ps=20.61
XM3N  XN    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87
XM5NA YN    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87
XM5NB YN    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87
XM4NA ZN    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87
XM4NB ZN    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12 l=0.5 nf=2  ad=2.61   as=2.61   pd=18.87   ps=18.87
XM6N  OUTP  VBNC  YN    VSSA  sky130_fd_pr__nfet_01v8     w=16 l=1 nf=4  ad=2.9    as=2.9    pd=21.45   ps=21.45
XM7N  OUTP  VBPC  ZN    VDDA  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4  ad=3.625  as=3.625  pd=26.45   ps=26.45
XM8N  ZN    VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10 l=2 nf=2  ad=2.175  as=2.175  pd=15.87   ps=15.87
XM9N  ZN    VCTL  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10.4 l=0.5 nf=2  ad=2.262  as=2.262  pd=16.47   ps=16.47
XCCN  INP   XN    sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55

.ends ota
