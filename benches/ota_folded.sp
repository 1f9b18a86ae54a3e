* ---------------------------------------------------------------------------
* ota_folded.sp  plain folded-cascode reference for the OTA
* ---------------------------------------------------------------------------

* Reference for the three_path bench only, never used by the stage.
*
* The OTA less its M3 diodes, M4 and M5 mirrors and Cc. M1 and M2 both feed
* Y, and the current of the mirror paths is moved into the folded branches.
* Each Y sink has 12 fingers of 6 um against one diode finger on a leg of two
* bias units. The CM loop makes each Z carry the sink less half the tail, so
* the supply current is the leg plus twice the sink, the OTA's 243 uA at tt.
* The cascodes carry about 68 uA instead of 24 uA and are three times as
* wide, to keep the current densities that VBPC and VBNC are set for. M8 and
* M9 are kept, and M9 still closes the CM loop.
.subckt ota_folded INP INN OUTP OUTN VCTL VBP VBPC VBNC VDDA VSSA

* ---------------------------------------------------------------------------
* Tail and sink bias
* ---------------------------------------------------------------------------
XMT   TAIL  VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=100   l=2    nf=20  ad=15.225  as=15.225  pd=111.09  ps=111.09
XMBL  VBS   VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10    l=2    nf=2   ad=2.175   as=2.175   pd=15.87   ps=15.87
XMBD  VBS   VBS   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=6.08  l=0.5  nf=1   ad=1.7632  as=1.7632  pd=12.74   ps=12.74  $ 1.3 % over a sink finger, for the OTA's current at tt

* ---------------------------------------------------------------------------
* Half P
* ---------------------------------------------------------------------------
XM1P  YP    INP   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.5  nf=8   ad=2.61    as=2.61    pd=20.61   ps=20.61
XM2P  YP    INP   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.5  nf=8   ad=2.61    as=2.61    pd=20.61   ps=20.61
XM5P  YP    VBS   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=72    l=0.5  nf=12  ad=11.31   as=11.31   pd=81.77   ps=81.77
XM6P  OUTN  VBNC  YP    VSSA  sky130_fd_pr__nfet_01v8     w=48    l=1    nf=12  ad=7.54    as=7.54    pd=55.77   ps=55.77
XM7P  OUTN  VBPC  ZP    VDDA  sky130_fd_pr__pfet_01v8_lvt w=60    l=1    nf=12  ad=9.425   as=9.425   pd=68.77   ps=68.77
XM8P  ZP    VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10    l=2    nf=2   ad=2.175   as=2.175   pd=15.87   ps=15.87
XM9P  ZP    VCTL  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10.4  l=0.5  nf=2   ad=2.262   as=2.262   pd=16.47   ps=16.47

* ---------------------------------------------------------------------------
* Half N
* ---------------------------------------------------------------------------
XM1N  YN    INN   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.5  nf=8   ad=2.61    as=2.61    pd=20.61   ps=20.61
XM2N  YN    INN   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.5  nf=8   ad=2.61    as=2.61    pd=20.61   ps=20.61
XM5N  YN    VBS   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=72    l=0.5  nf=12  ad=11.31   as=11.31   pd=81.77   ps=81.77
XM6N  OUTP  VBNC  YN    VSSA  sky130_fd_pr__nfet_01v8     w=48    l=1    nf=12  ad=7.54    as=7.54    pd=55.77   ps=55.77
XM7N  OUTP  VBPC  ZN    VDDA  sky130_fd_pr__pfet_01v8_lvt w=60    l=1    nf=12  ad=9.425   as=9.425   pd=68.77   ps=68.77
XM8N  ZN    VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10    l=2    nf=2   ad=2.175   as=2.175   pd=15.87   ps=15.87
XM9N  ZN    VCTL  VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10.4  l=0.5  nf=2   ad=2.262   as=2.262   pd=16.47   ps=16.47

.ends ota_folded
