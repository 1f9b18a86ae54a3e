* coupling_missing_net.spice  no net XN
.subckt ota INP INN OUTP OUTN VCTL VBP VBPC VBNC VDDA VSSA
Cw0 OUTP INN 1.5e-17
Cw1 xp VSSA 10f
.ends ota
