# Stage 1 of a 10-bit pipeline ADC in SKY130

This repository holds stage 1 of a 10-bit, 10 MS/s pipeline ADC in the SKY130
process: a 1.5-bit multiplying DAC with its sub-ADC, bias and conversion
controller. The stage samples a 1.2 V peak-to-peak differential input, decides
D in {-1, 0, +1} against thresholds of +/-0.15 V, and passes the residue
Vres = 2 Vin - D Vref (Vref = 0.6 V) to stage 2. It runs from 1.71 to 1.89 V
and -40 to 85 C, powers down with EN low, and has a 5-bit trim code for the
residue jump.

## 1. Block diagram

The signal path runs across the top and the control path below it.

```
VINP,VINN --+-------------------> caparray ----> ota ----+----> VOUTP,VOUTN
            |                      ^    ^         ^      |        (to stage 2)
            |                      |    |         +----- cmfb
            v                      |    |
VREFP,VREFN,VCM --> ladder --> comparator x2        bias --> ota, cmfb, VCMI
                                   |    |
                                   v    | switch gates
CLK, RST_N, EN, TRIM[4:0] --> stage1_ctrl --> drivers
                                   |
                                   +--> DOUT[1:0], DVALID, READY
```

The MDAC is a flip-around stage. In phi1 the input is stored on Cs and Cf
(0.5 pF each side, bottom-plate sampled) and the comparators latch after the
sampling instant. In phi2 Cf closes the loop around the OTA and the bottom
plates of Cs go to VREFP, VREFN or VCM. The OTA is a three-path folded
cascode: two cross-coupled current-mirror paths (ratios M = N = 2) add to the
folded path, and a feed-forward capacitor Cc puts a left-half-plane zero on
the mirror pole, as in "High-Speed High-Gain CMOS OTA for SC Applications",
section III.B.

RESULTS_GO_HERE
