* coupling_over_n.spice  hand-written netlist, one feedback coupling over 0.02 fF
.subckt ota INP INN OUTP OUTN VCTL VBP VBPC VBNC VDDA VSSA
Cw0 OUTP INN 0.01f
Cw1 INP OUTN 0.03f
Cw2 OUTP INP 2.0e-16
Cw3 inn outn 0.03f
Cw4 OUTN INN 0.02fF
Cw5 xp VSSA 10f
Cw6 xp INN 1.5e-14
Cw7 XP xn 2.5f
Cw8 xn VSSA 0.012p
Cw9 xn
+ VDDA 1e-15
Cw10 xp xp 4f
X0 xn xn VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X1 INP xn sky130_fd_pr__cap_mim_m3_1 l=13.2 w=13.2
.ends ota
