* coupling_garbled.spice  a capacitor whose value is cut off
.subckt ota INP INN OUTP OUTN VCTL VBP VBPC VBNC VDDA VSSA
Cw0 OUTP INN 1.5e-17
Cw1 xp xn 2.5e-1x5
Cw2 xn VSSA 10f
.ends ota
