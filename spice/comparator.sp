* ---------------------------------------------------------------------------
* comparator.sp  StrongARM comparator with threshold pair and SR latch
* ---------------------------------------------------------------------------

.subckt comparator INP INN REFP REFN CLK PD Q QB VDDA VSSA

* ---------------------------------------------------------------------------
* Input and threshold pairs
* ---------------------------------------------------------------------------
* INP and REFN pull the left side, INN and REFP the right side. The four
* devices are equal, so the trip point is (INP - INN) = (REFP - REFN) whatever
* the input level, as each side then holds the same pair of gate voltages.
XM1  XP INP  TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ WL of 1 um2 for 5 mV sigma
XM2  XN INN  TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM1
XM3  XP REFN TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal gm to the input pair
XM4  XN REFP TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal gm to the input pair

* tail switch
XM0  TAIL CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast integration at ss_cold

* ---------------------------------------------------------------------------
* Regenerative latch
* ---------------------------------------------------------------------------
XM5  OL OR XP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm against latch load
XM6  OR OL XN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM5
XM7  OL OR VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the losing side to VDDA
XM8  OR OL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM7

* reset to VDDA while CLK is low
XM9  OL CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, reset has the 95 ns low time
XM10 OR CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM9
XM11 XP CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the memory of the last decision
XM12 XN CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM11

* ---------------------------------------------------------------------------
* Output buffers
* ---------------------------------------------------------------------------
* The latch outputs see only these inverters, which sit in the same state on
* both sides at every reset. A NAND latch on OL and OR loaded them by its held
* state and turned 1 mV decisions toward the state it held.
* The static gates use 0.2 um pfets, which leak far less than 0.15 um ones
* at ff and 85 C while the comparator sits in reset through power-down.
XM13 SET OL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.2  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on OL
XM14 SET OL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on OL
XM15 CLR OR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.2  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM13
XM16 CLR OR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XM14

* ---------------------------------------------------------------------------
* Output SR latch
* ---------------------------------------------------------------------------
* NOR pair: SET high sets Q, CLR high clears it, both low during reset hold it.
XM17 QP  CLR VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled
XM18 Q   QB  QP   VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled
XM19 Q   CLR VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of logic
XM20 Q   QB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 fF of logic

XM21 QBP SET VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XM17
XM22 QB  Q   QBP  VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XM18
XM23 QB  SET VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM19
XM24 QB  Q   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM20

* Power-down holds the StrongARM in reset, so the latch alone would keep
* either state or, from an operating point, sit between the rails and half
* turn on the logic that reads Q. PD clears it.
XM25 Q   PD   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outdrives the series pfets XM17 and XM18
XM26 QB  VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, equal load on QB

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
CW1 XP   VSSA 1f
CW2 XN   VSSA 1f
CW3 OL   VSSA 2f
CW4 OR   VSSA 2f
CW5 TAIL VSSA 2f
CW6 SET  VSSA 1f
CW7 CLR  VSSA 1f
CW8 Q    VSSA 2f
CW9 QB   VSSA 2f

.ends comparator
