* ---------------------------------------------------------------------------
* bias.sp  constant-gm bias with start-up and VCMI
* ---------------------------------------------------------------------------

* VBP   gate of a pfet_01v8 w=5 l=2 unit carrying about 5 uA (tt, 1.8 V, 27 C)
* VBPC  gate of a pfet_01v8_lvt cascode at 0.7 uA/um, l=1, source 0.33 V below VDDA
* VBNC  gate of an nfet_01v8 cascode at 1 uA/um, l=1, source 0.33 V above VSSA
* VBC   gate of one M9 finger carrying its share of the OTA's CM current; the
*       CMFB's reference, so VCTL settles where M9 gives the designed current
* VCMI  0.55 V at 1.8 V, a fixed fraction of VDDA
.subckt bias VBP VBC VBPC VBNC VCMI PD PDB VDDA VSSA

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------
XMPA  VBP   VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=20   l=2    nf=4 ad=3.625  as=3.625  pd=27.45 ps=27.45  $ 4 bias units, gm settles the VBP load fast
XMPB  VBN   VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=20   l=2    nf=4 ad=3.625  as=3.625  pd=27.45 ps=27.45  $ 4 bias units
XMNB  VBN   VBN   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ gm reference, near weak inversion
XMNA1 VBP   VBN   SRC   VSSA  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ K = 4 from four units
XMNA2 VBP   VBN   SRC   VSSA  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
XMNA3 VBP   VBN   SRC   VSSA  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
XMNA4 VBP   VBN   SRC   VSSA  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58
XRS   SRC   VSSA  VSSA        sky130_fd_pr__res_high_po   w=1.41 l=11                                             $ about 2.8 kohm for 20 uA

* ---------------------------------------------------------------------------
* Cascode legs
* ---------------------------------------------------------------------------
XRPC  VDDA  PCS   VSSA        sky130_fd_pr__res_high_po   w=0.35 l=70                                             $ about 0.33 V left for M8 and M9
XMPC  PCS   VBPC  VBPC  VDDA  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ M7 density
XMNC  VBPC  VBN   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ quarter of XMNB, 5 uA

XMPN  VBNC  VBP   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=5    l=2    ad=1.45   as=1.45   pd=10.58 ps=10.58  $ bias unit
XMNN  VBNC  VBNC  NCS   VSSA  sky130_fd_pr__nfet_01v8     w=6.4  l=1    ad=1.856  as=1.856  pd=13.38 ps=13.38  $ M6 density
XRNC  NCS   VSSA  VSSA        sky130_fd_pr__res_high_po   w=0.35 l=60                                             $ 0.33 V left for M5

* CMFB reference: a replica of one M9 finger at its design current. With VBP
* as the reference, M9 (l=0.5) and the bias units (l=2) drift apart over
* corners and the output CM missed VCM by 22 mV at ss, 85 C, low resistors.
XMPR  VBC   VBC   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=5.2  l=0.5  ad=1.508  as=1.508  pd=10.98 ps=10.98  $ one M9 finger
XMNR  VBC   VBN   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=25.6 l=1    ad=7.424  as=7.424  pd=51.78 ps=51.78  $ 6.4 units, half of M9's current

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* While VBNC is low the weak pull-up raises START and XMST pulls VBP down.
* Once running, VBNC shuts the pull-up and VBN holds START at ground, so
* the branch carries only leakage.
XMSE  SEN   PD    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ open in power-down
XMSU  START VBNC  SEN   VDDA  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, loses to XMSD
XMSD  START VBN   VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMST  VBP   START VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ start device

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XMDP  VBP   PDB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMDC  VBPC  PDB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMDR  VBC   PDB   VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMDN  VBNC  PD    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMDB  VBN   PD    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMDS  START PD    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDM  VCMI  PD    VSSA  VSSA  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* VCMI divider
* ---------------------------------------------------------------------------
XMDT  DIV   PD    VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=10   l=0.5  ad=2.9    as=2.9    pd=20.58 ps=20.58  $ l=0.5, at l=0.15 it leaked 0.12 uA at ff, 85 C
XRT   DIV   VCMI  VSSA        sky130_fd_pr__res_high_po   w=0.35 l=19
XRB   VCMI  VSSA  VSSA        sky130_fd_pr__res_high_po   w=0.35 l=8.3                                            $ sets 0.55 V at 1.8 V
XCM   VCMI  VSSA  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                            $ 1.8 pF holds VCMI against phi1e kicks

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
CWBN  VBN   VSSA  5f
CWST  START VSSA  2f
.ends bias
