* ---------------------------------------------------------------------------
* subadc.sp  1.5-bit sub-ADC: ladder and two comparators
* ---------------------------------------------------------------------------

.subckt subadc VINP VINN VREFP VREFN LAT PDA PDAB CMPH CMPL VDDA VSSA

Xladder VREFP VREFN T38 T58 PDAB VSSA ladder

* high threshold +Vref/4, low threshold -Vref/4
Xhigh VINP VINN T58 T38 LAT PDA CMPH CMPHB VDDA VSSA comparator
Xlow  VINP VINN T38 T58 LAT PDA CMPL CMPLB VDDA VSSA comparator

.ends subadc
