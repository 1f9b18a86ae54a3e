* ---------------------------------------------------------------------------
* stage1.sp  stage 1 with the controller RTL in d_cosim
* ---------------------------------------------------------------------------
* stage1 starts from reset, as after power-up. stage1_awake starts in slot 0
* of an awake conversion with the CMFB preset on, so a bench converts from its
* first conversion without a wake sequence.

.subckt stage1 VINP VINN VREFP VREFN VCM OUTP OUTN CLK RST_N EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT0 DOUT1 DVALID READY VDDA VSSA VDDD VSSD

Xctrl CLK RST_N EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMPH CMPL
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ DOUT0 DOUT1 DVALID READY VDDD VSSD stage1_ctrl_cosim

Xcore VINP VINN VREFP VREFN VCM OUTP OUTN
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ CMPH CMPL VDDA VSSA VDDD VSSD stage1_core

.ends stage1

.subckt stage1_awake VINP VINN VREFP VREFN VCM OUTP OUTN CLK RST_N EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT0 DOUT1 DVALID READY VDDA VSSA VDDD VSSD

Xctrl CLK RST_N EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMPH CMPL
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ DOUT0 DOUT1 DVALID READY VDDD VSSD stage1_ctrl_awake

Xcore VINP VINN VREFP VREFN VCM OUTP OUTN
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ CMPH CMPL VDDA VSSA VDDD VSSD stage1_core

.ends stage1_awake
