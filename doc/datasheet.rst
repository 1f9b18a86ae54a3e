.. ---------------------------------------------------------------------------
.. datasheet.rst  stage 1 of the 10-bit pipeline ADC
.. ---------------------------------------------------------------------------

=================================================
Stage 1 of a 10-bit, 10 MS/s pipeline ADC, SKY130
=================================================

1. Description
==============

Stage 1 is the 1.5-bit first stage of a 10-bit, 10 MS/s pipeline ADC. It
samples a 1.2 V peak-to-peak differential input, decides D in {-1, 0, +1}
against thresholds at +/-Vref/4, and drives the residue
Vres = 2 Vin - D Vref into stage 2 within 40 ns of the amplify phase. Vref is
the 0.6 V differential reference from the pins. The stage runs from a 1.71 to
1.89 V supply over -40 to 85 C, powers down with EN low, wakes in six
conversions with a READY flag, and holds a 5-bit trim code of the residue
jump that is set once in production.

The MDAC is a flip-around stage with 0.5 pF of Cs and 0.5 pF of Cf a side,
bottom-plate sampled. Its amplifier is a three-path folded cascode with two
cross-coupled current-mirror paths (M = N = 2) and a feed-forward capacitor
Cc on the mirror pole, after "High-Speed High-Gain CMOS OTA for SC
Applications", section III. Switched-capacitor CMFB, a constant-gm bias with
start-up, two StrongARM comparators on a resistor ladder, switch drivers and
a SystemVerilog controller complete the macro.

The block diagram shows the signal path at the top and the control path
below it.

.. code-block:: text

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

Every figure below names its run. "Extracted" means the OTA and CMFB drawn
by layout/core.py and extracted by signoff (capacitance only) with every
other block as its schematic (kit devices, junction areas, estimated wire
loads); "schematic" means every block as its schematic; "model" means the
real-number model of section 8 with parameters from extracted block runs.
The stage1 run is `signoff run signoff/stage1.toml` on the circuits of
commit ef4b41e.

2. Ports
========

The macro has separate analog and logic supplies. The logic levels are those
of VDDD.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 1.71 to 1.89 V
     - analog supply and ground
   * - VDDD, VSSD
     - supply
     - 1.71 to 1.89 V
     - controller and switch-driver supply
   * - VINP, VINN
     - input
     - VCM +/- 0.3 V
     - differential input, 1.2 V peak-to-peak full scale
   * - VREFP, VREFN
     - input
     - 1.15 V, 0.55 V
     - reference, 0.6 V differential, feeds the ladder and the DAC
   * - VCM
     - input
     - 0.85 V
     - common mode of input and output, and the D = 0 level
   * - VOUTP, VOUTN
     - output
     - VCM +/- 0.3 V
     - residue, loaded by stage 2 (0.5 pF a side)
   * - CLK
     - input
     - logic
     - master clock, 20 slots a conversion, 200 MHz at 10 MS/s
   * - RST_N
     - input
     - logic
     - asynchronous reset, released on CLK
   * - EN
     - input
     - logic
     - low powers the stage down at once and clears the controller
   * - TRIM[4:0]
     - input
     - logic
     - trim code, 16 is the middle, loaded at the start of a conversion
   * - DOUT[1:0]
     - output
     - logic
     - 00 for D = -1, 01 for 0, 10 for +1
   * - DVALID
     - output
     - logic
     - DOUT valid, high with the amplify phase
   * - READY
     - output
     - logic
     - set at the end of the sixth amplify phase after EN rises

3. Electrical characteristics
=============================

3.1 Conditions
--------------

The corners below are those of the sign-off. Mismatch is drawn with fixed
seeds where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - -40 C
     - low

3.2 Characteristics
-------------------

@@CHARACTERISTICS@@

4. Timing
=========

A conversion is 20 slots of CLK, ten for the sample phase and ten for the
amplify phase. The controller registers every phase on the rising edge of
CLK, and the drivers add about 0.3 ns. The table gives the slots in which
each phase is high.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Phase
     - Slots
     - Use
   * - phi1
     - 0 to 8
     - bottom plates of Cs and Cf follow the input
   * - phi1e
     - 0 to 7
     - summing nodes at VCMI; its fall fixes the sampled charge
   * - latch
     - 8
     - comparators decide, gated by the driven phi1e so they latch after sampling
   * - reset
     - 0 to 9
     - outputs held at VCM, falls on the edge that raises phi2
   * - phi2
     - 10 to 18
     - Cf flipped around the OTA, Cs to VREFP, VREFN or VCM as D selects
   * - DVALID
     - 10 to 18
     - DOUT of this conversion valid
   * - preset
     - 0 to 8 of conversions 1 to 5 after EN rises
     - CMFB capacitors preset while the bias starts

Slot 9 and slot 19 are the non-overlap gaps. Stage 2 samples the residue
during phi2 and holds it at its end, 45 ns after phi2 rises. The residue is
specified 40 ns into phi2. The controller's own timing is in section 10.

5. Power-down and wake-up
=========================

EN low clears the controller at once, without a clock, and powers the analog
down: the bias gates go to their rails, the ladder's switch opens, the
summing nodes and the outputs are held, and READY and DVALID fall. CLK may
stop at any time after EN falls. EN high is synchronised in two CLK edges and
the first conversion starts at once. The CMFB is preset in phi1 of each of
the first five conversions, the last after the bias has started, and READY
rises at the end of the sixth amplify phase.

@@WAKE@@

6. Trim
=======

The residue jump at each comparator threshold is trimmed once, at 27 C and
1.8 V, by `make trim`. The search applies DC inputs 50 mV either side of
each threshold, measures both jumps on transistors, decides five bits on the
sign of the mean jump error from the top bit, then measures the neighbouring
code and keeps the closer one. A search that ends at code 0 or 31 is a
failed trim. The code is then frozen and the jumps are checked at the
corner's own supply and temperature. Code 16 gives the design ratio, and
each code step moves the jump by the LSB in the table below.

@@TRIM@@

7. Three-path OTA against a plain folded cascode
================================================

The table compares the OTA with a plain folded cascode of the same current,
as Table I of the three-path paper does. The reference is the OTA netlist
with the mirror paths and Cc taken out and their current given to the
folding branches (benches/ota_folded.sp, kept beside its bench and never used
by the stage). Both drive 1.05 pF a side with the stage's bias and an ideal
CM servo, and the three_path bench (`signoff sim signoff/stage1.toml
three_path`, commit ef4b41e) reads each at every corner. The three-path
figures are of the extracted OTA, the folded cascode's of its schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - Three-path gain (dB)
     - Folded gain (dB)
     - Three-path UGF (MHz)
     - Folded UGF (MHz)
     - Three-path PM (deg)
     - Folded PM (deg)
     - Three-path current (uA)
     - Folded current (uA)
   * - tt
     - 67.5
     - 58.2
     - 158
     - 73.5
     - 65.4
     - 82.4
     - 243
     - 243
   * - ss_hot
     - 65.1
     - 55.7
     - 143
     - 64.8
     - 66.3
     - 82.5
     - 236
     - 240
   * - ss_cold
     - 68.6
     - 57.7
     - 140
     - 68.8
     - 63.5
     - 82.0
     - 166
     - 172
   * - ff_cold
     - 69.2
     - 60.1
     - 181
     - 88.7
     - 63.0
     - 82.0
     - 249
     - 242

At the same current the mirror paths add 9.1 to 10.9 dB of DC gain and
raise the unity-gain frequency into the load 2.0 to 2.2 times, at a cost of 16 to 19
degrees of open-loop phase margin. The currents were matched at tt and drift
by up to 3.9 % at the other corners, because the reference's sink mirror
tracks the corner differently from the OTA's mirrors. In the stage's own
feedback loop (beta about 0.39) the three-path OTA keeps 78.7 to 87.5
degrees of phase margin (section 3.2).

The gain comes at a price in noise, because the mirror paths copy the
noise current of the diodes M3 to the outputs with the gain M + N that they
give the signal. The noise bench (`signoff sim signoff/stage1.toml noise`,
commit ef4b41e, extracted core) freezes the MDAC in phi2 and integrates
.noise across the stage 2 capacitors from 1 kHz to 10 GHz. ngspice has no
periodic noise analysis, so this is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Output (uV rms)
     - Input-referred (uV rms)
     - Last decade of the power (%)
   * - tt
     - 590
     - 295
     - 0.97
   * - ss_hot
     - 589
     - 295
     - 0.55
   * - ss_cold
     - 463
     - 231
     - 0.36
   * - ff_cold
     - 564
     - 282
     - 1.31

The plan allowed 95 uV at the input for the amplify phase. About 95 % of the
noise is the OTA's and about a third of the power is flicker noise of the
nfet mirrors (design notes, section 12).

8. Real-number model
====================

@@MODEL@@

9. Layout
=========

@@LAYOUT@@

10. Controller implementation
=============================

@@FLOW@@

11. Not met
===========

@@NOTMET@@
