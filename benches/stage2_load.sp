* ---------------------------------------------------------------------------
* stage2_load.sp  one side of the half-scale stage 2 input
* ---------------------------------------------------------------------------
* Cs2 and Cf2 of 0.25 pF each. S2 connects them to the stage 1 output while
* stage 2 samples; S1 puts their bottom plates at DRIVE while it amplifies.
.subckt stage2_side OUT DRIVE TOP S2 S2B S1 S1B VDD VSS
XCS   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCF   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XNS   OUT  S2   BOT  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS   OUT  S2B  BOT  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XND   DRIVE S1  BOT  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD   DRIVE S1B BOT  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
CWB   BOT  VSS  15f
.ends stage2_side
