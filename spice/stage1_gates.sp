* ---------------------------------------------------------------------------
* stage1_gates.sp  stage 1 with the controller as kit logic cells
* ---------------------------------------------------------------------------
* stage1_gates starts from reset. stage1_gates_awake starts in slot 0 of an
* awake conversion with the CMFB preset on, as stage1_awake, and needs CLK
* low at the start.

.subckt stage1_gates VINP VINN VREFP VREFN VCM OUTP OUTN CLK RST_N EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT0 DOUT1 DVALID READY VDDA VSSA VDDD VSSD

Xctrl CLK RST_N EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMPH CMPL
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ DOUT0 DOUT1 DVALID READY VDDD VSSD stage1_ctrl_gates

Xcore VINP VINN VREFP VREFN VCM OUTP OUTN
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ CMPH CMPL VDDA VSSA VDDD VSSD stage1_core

.ends stage1_gates

.subckt stage1_gates_awake VINP VINN VREFP VREFN VCM OUTP OUTN CLK RST_N EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT0 DOUT1 DVALID READY VDDA VSSA VDDD VSSD

Xctrl CLK RST_N EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMPH CMPL
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ DOUT0 DOUT1 DVALID READY VDDD VSSD stage1_ctrl_gates_awake

Xcore VINP VINN VREFP VREFN VCM OUTP OUTN
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ CMPH CMPL VDDA VSSA VDDD VSSD stage1_core

.ends stage1_gates_awake
