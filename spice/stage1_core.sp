* ---------------------------------------------------------------------------
* stage1_core.sp  analog core of stage 1 with switch drivers
* ---------------------------------------------------------------------------

.subckt stage1_core VINP VINN VREFP VREFN VCM OUTP OUTN
+ PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ CMPH CMPL VDDA VSSA VDDD VSSD

Xdrivers PHI1 PHI1E PHI2 LATCH RESET SELP SELN SELZ PRE PD TQ0 TQ1 TQ2 TQ3 TQ4
+ P1 P1B P1E P1EB P2 P2B RS RSB LAT SP SPB SN SNB SZ SZB PR PRB PDA PDAB
+ TR0 TR1 TR2 TR3 TR4 TR0B TR1B TR2B TR3B TR4B VDDD VSSD drivers

Xbias VBP VBC VBPC VBNC VCMI PDA PDAB VDDA VSSA bias

Xmdac VINP VINN VREFP VREFN VCM VCMI OUTP OUTN VBP VBC VBPC VBNC
+ P1 P1B P1E P1EB P2 P2B RS RSB SP SPB SN SNB SZ SZB PR PRB PDA PDAB
+ TR0 TR1 TR2 TR3 TR4 TR0B TR1B TR2B TR3B TR4B VDDA VSSA mdac

Xsubadc VINP VINN VREFP VREFN LAT PDA PDAB CMPH CMPL VDDA VSSA subadc

.ends stage1_core
