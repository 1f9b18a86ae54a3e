* ---------------------------------------------------------------------------
* stage1_ctrl_cosim.sp  stage 1 controller RTL through d_cosim
* ---------------------------------------------------------------------------

.subckt stage1_ctrl_cosim CLK RST_N EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMPH CMPL
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4 DOUT0
+ DOUT1 DVALID READY VDDD VSSD

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------
ainputs [CLK RST_N EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMPH CMPL]
+ [clk_d rst_n_d en_d trim0_d trim1_d trim2_d trim3_d trim4_d cmph_d cmpl_d]
+ logic_in

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
* Pin order is the bit order of the wrapper's two vectors. The wrapper sends
* the bits that reset to 1 inverted, so that the operating point, which sees
* d_cosim's initial zeros, is the reset state.
acontroller [clk_d rst_n_d en_d trim0_d trim1_d trim2_d trim3_d trim4_d cmph_d
+ cmpl_d]
+ [~phi1_d ~phi1e_d phi2_d latch_d ~reset_d selp_d seln_d selz_d pre_d ~pd_d
+ tq0_d tq1_d tq2_d tq3_d ~tq4_d ~dout0_d dout1_d dvalid_d ready_d]
+ controller

* ---------------------------------------------------------------------------
* Output bridges
* ---------------------------------------------------------------------------
aoutputs [phi1_d phi1e_d phi2_d latch_d reset_d selp_d seln_d selz_d pre_d pd_d
+ tq0_d tq1_d tq2_d tq3_d tq4_d dout0_d dout1_d dvalid_d ready_d]
+ [PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4 DOUT0
+ DOUT1 DVALID READY]
+ logic_out

* ---------------------------------------------------------------------------
* Models
* ---------------------------------------------------------------------------
* The bridge defaults are 1 ns edges and delays, so every level and edge is
* set here. delay stands for the clock-to-output time of a kit flop.
.model logic_in   adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p
.model logic_out  dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2}
+                 t_rise=0.1n t_fall=0.1n
.model controller d_cosim simulation="ivlng" delay=0.2n
+                 sim_args=["$ROOT/build/rtl/stage1_ctrl.vvp"]

.ends

* Same controller, starting in slot 0 of an awake conversion with the
* CMFB preset on. The pins sent inverted follow that state.
.subckt stage1_ctrl_awake CLK RST_N EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMPH CMPL
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4 DOUT0
+ DOUT1 DVALID READY VDDD VSSD

* ---------------------------------------------------------------------------
* Input bridges
* ---------------------------------------------------------------------------
ainputs [CLK RST_N EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMPH CMPL]
+ [clk_d rst_n_d en_d trim0_d trim1_d trim2_d trim3_d trim4_d cmph_d cmpl_d]
+ logic_in

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
* Pin order is the bit order of the wrapper's two vectors. The wrapper sends
* the bits that reset to 1 inverted, so that the operating point, which sees
* d_cosim's initial zeros, is the reset state.
acontroller [clk_d rst_n_d en_d trim0_d trim1_d trim2_d trim3_d trim4_d cmph_d
+ cmpl_d]
+ [~phi1_d ~phi1e_d phi2_d latch_d ~reset_d selp_d seln_d selz_d ~pre_d pd_d
+ tq0_d tq1_d tq2_d tq3_d ~tq4_d ~dout0_d dout1_d dvalid_d ready_d]
+ controller

* ---------------------------------------------------------------------------
* Output bridges
* ---------------------------------------------------------------------------
aoutputs [phi1_d phi1e_d phi2_d latch_d reset_d selp_d seln_d selz_d pre_d pd_d
+ tq0_d tq1_d tq2_d tq3_d tq4_d dout0_d dout1_d dvalid_d ready_d]
+ [PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4 DOUT0
+ DOUT1 DVALID READY]
+ logic_out

* ---------------------------------------------------------------------------
* Models
* ---------------------------------------------------------------------------
* The bridge defaults are 1 ns edges and delays, so every level and edge is
* set here. delay stands for the clock-to-output time of a kit flop.
.model logic_in   adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p
.model logic_out  dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2}
+                 t_rise=0.1n t_fall=0.1n
.model controller d_cosim simulation="ivlng" delay=0.2n
+                 sim_args=["$ROOT/build/rtl/stage1_ctrl_awake.vvp"]

.ends

