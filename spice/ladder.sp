* ---------------------------------------------------------------------------
* ladder.sp  comparator threshold ladder with power-down switch
* ---------------------------------------------------------------------------

.subckt ladder VREFP VREFN T38 T58 EN VSSA

* ---------------------------------------------------------------------------
* Resistor string
* ---------------------------------------------------------------------------
* Each segment is about 3 kohm at typical, 25 uA through the string.
XR8 VREFP TAP7  VSSA sky130_fd_pr__res_high_po w=1.41 l=12 $ 3 kohm, wide for matching
XR7 TAP7  TAP6  VSSA sky130_fd_pr__res_high_po w=1.41 l=12 $ same segment
XR6 TAP6  T58   VSSA sky130_fd_pr__res_high_po w=1.41 l=12 $ same segment
XR5 T58   TAP4  VSSA sky130_fd_pr__res_high_po w=1.41 l=12 $ same segment
XR4 TAP4  T38   VSSA sky130_fd_pr__res_high_po w=1.41 l=12 $ same segment
XR3 T38   TAP2  VSSA sky130_fd_pr__res_high_po w=1.41 l=12 $ same segment
XR2 TAP2  TAP1  VSSA sky130_fd_pr__res_high_po w=1.41 l=12 $ same segment
XR1 TAP1  BOTTOM VSSA sky130_fd_pr__res_high_po w=1.41 l=12 $ same segment

* ---------------------------------------------------------------------------
* Power-down switch
* ---------------------------------------------------------------------------
* The switch resistance adds to the string and shrinks the tap spacing, so it
* is kept under 2% of a segment.
XM1 BOTTOM EN VREFN VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 17 to 53 ohm over the corners

* ---------------------------------------------------------------------------
* Tap decoupling
* ---------------------------------------------------------------------------
* The comparator gate on T58 draws more channel charge at each latch than the
* one on T38, which moves the threshold during the decision. 0.5 pF per tap
* keeps that shift to a few mV, well inside the 150 mV of redundancy, and the
* tap recovers in a few ns through the string.
XC1 T38 VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, trip shift far below the redundancy
XC2 T58 VSSA sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same as XC1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
CW1 T38    VSSA 20f
CW2 T58    VSSA 20f
CW3 BOTTOM VSSA 5f

.ends ladder
