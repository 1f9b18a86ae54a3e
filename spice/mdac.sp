* ---------------------------------------------------------------------------
* mdac.sp  flip-around MDAC: array, OTA, CMFB
* ---------------------------------------------------------------------------
* The side-P summing node drives the OTA's inverting input, so Cf of side P
* closes the loop from OUTP.

.subckt mdac VINP VINN VREFP VREFN VCM VCMI OUTP OUTN VBP VBC VBPC VBNC
+ P1 P1B P1E P1EB P2 P2B RS RSB SP SPB SN SNB SZ SZB PR PRB PDA PDAB
+ TR0 TR1 TR2 TR3 TR4 TR0B TR1B TR2B TR3B TR4B VDDA VSSA

Xbootp VINP GP P1 PDA PHP VDDA VSSA bootstrap
Xbootn VINN GN P1 PDA PHN VDDA VSSA bootstrap

Xarray VINP VINN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN
+ GP GN P1E P1EB P2 P2B RS RSB SP SPB SN SNB SZ SZB PHP PHN
+ TR0 TR1 TR2 TR3 TR4 TR0B TR1B TR2B TR3B TR4B VDDA VSSA caparray

Xota   SUMN SUMP OUTP OUTN VCTL VBP VBPC VBNC VDDA VSSA ota

Xcmfb  OUTP OUTN VCTL VCM VBP VBC P1 P1B P2 P2B PR PRB PDA PDAB VDDA VSSA cmfb

.ends mdac
