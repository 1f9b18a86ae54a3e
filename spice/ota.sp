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
XMT   TAIL  VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=100 l=2   ad=29    as=29    pd=200.58 ps=200.58  $ 20 bias units, no differential signal

* ---------------------------------------------------------------------------
* Half P
* ---------------------------------------------------------------------------
XM1P  XP    INP   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5 ad=4.64  as=4.64  pd=32.58  ps=32.58   $ 1.5 uA/um, leaves 0.35 V for the tail at ss cold
XM2P  YP    INP   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5 ad=4.64  as=4.64  pd=32.58  ps=32.58   $ equal to M1 so I2 tracks I1
XM3P  XP    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ mirror unit, gm/Id above M1
XM5PA YP    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ M = 2 units
XM5PB YP    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58
XM4PA ZP    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58   $ N = 2 units
XM4PB ZP    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58
XM6P  OUTN  VBNC  YP    VSSA  sky130_fd_pr__nfet_01v8     w=16  l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58   $ long for gm*ro
XM7P  OUTN  VBPC  ZP    VDDA  sky130_fd_pr__pfet_01v8_lvt w=20  l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58   $ long for gm*ro of the weak lvt device
XM8P  ZP    VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10  l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 2 bias units, most of Z current goes through M9
XM9P  ZP    VCTL  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=23  l=1   ad=6.67  as=6.67  pd=46.58  ps=46.58   $ short, keeps VCTL light for a fast CM loop; width puts VCTL on VBP
XCCP  INN   XP    sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2                                                    $ gm1 Cx / (gm3 - gm1), about 355 fF

* ---------------------------------------------------------------------------
* Half N
* ---------------------------------------------------------------------------
XM1N  XN    INN   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5 ad=4.64  as=4.64  pd=32.58  ps=32.58
XM2N  YN    INN   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5 ad=4.64  as=4.64  pd=32.58  ps=32.58
XM3N  XN    XN    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58
XM5NA YN    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58
XM5NB YN    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58
XM4NA ZN    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58
XM4NB ZN    XP    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=12  l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58
XM6N  OUTP  VBNC  YN    VSSA  sky130_fd_pr__nfet_01v8     w=16  l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58
XM7N  OUTP  VBPC  ZN    VDDA  sky130_fd_pr__pfet_01v8_lvt w=20  l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58
XM8N  ZN    VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10  l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58
XM9N  ZN    VCTL  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=23  l=1   ad=6.67  as=6.67  pd=46.58  ps=46.58
XCCN  INP   XN    sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
CWXP  XP    VSSA  3f
CWXN  XN    VSSA  3f
CWYP  YP    VSSA  3f
CWYN  YN    VSSA  3f
CWZP  ZP    VSSA  3f
CWZN  ZN    VSSA  3f
CWOP  OUTP  VSSA  10f
CWON  OUTN  VSSA  10f
CWCC  XP    VSSA  8f                                                                                            $ MIM bottom plate of XCCP
CWCD  XN    VSSA  8f                                                                                            $ MIM bottom plate of XCCN
.ends ota
