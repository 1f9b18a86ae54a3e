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
bottom-plate sampled through nfet switches whose gates a bootstrap circuit
holds VDDA above the input, so the sampled tone stays linear near Nyquist. Its amplifier is a three-path folded cascode with two
cross-coupled current-mirror paths (M = N = 2) and a feed-forward capacitor
Cc on the mirror pole, after "High-Speed High-Gain CMOS OTA for SC
Applications", section III. Switched-capacitor CMFB, a constant-gm bias with
start-up, two StrongARM comparators on a resistor ladder, switch drivers and
a SystemVerilog controller complete the macro.

The block diagram shows the signal path at the top and the control path
below it.

.. code-block:: text

   VINP,VINN --+--> bootstrap --> caparray ----> ota ----+----> VOUTP,VOUTN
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
The stage1 run is `signoff run signoff/stage1.toml` in the CI run of commit
d0686d0 (a fresh clone, `.ci/run`), and the core run `signoff run
signoff/core.toml` in the same CI run. The plots are written from the stage1
run's folders by doc/plots.py (`make plots`), and the picture of the drawn
core by layout/plot.py.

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

The table below holds every row of the specification and the project's own
rows. Minimum and maximum are taken over the corners of section 3.1 (and over
the samples where the condition says so), and typical is tt. The limits are
the specification's. Transistor figures come from the stage1 run, which
simulates the extracted OTA and CMFB (signoff labels these rows "on the
schematic", because the stage is not extracted whole).

.. list-table::
   :header-rows: 1
   :widths: 30 20 8 8 8 10 16

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Conversion error, input rebuilt from D and residue against a best-fit line (LSB of 10 bits)
     - 23 DC inputs, code 16
     - 0.47
     - 0.53
     - 0.57
     - 1.0 max
     - convert, extracted
   * - Conversion error with mismatch (LSB)
     - 5 samples at tt
     - 0.51
     -
     - 0.70
     - 1.0 max
     - convert, extracted
   * - Residue settling error 40 ns into phi2 (mV)
     - 0.6 V step from reset, 10 MS/s
     - 0.0035
     - 0.0035
     - 0.024
     - 0.5 max
     - settle, extracted
   * - Residue 0.5 ns before phi2 (mV)
     - outputs held by the reset phase
     - 5.95
     - 9.60
     - 15.5
     - 50 max
     - settle, extracted
   * - Output CM against VCM, 20 ns and 40 ns into phi2 (mV)
     - 0.6 V steps
     - 0.91, 1.33
     - 3.32, 1.68
     - 6.35, 8.62
     -
     - settle, extracted
   * - Phase margin, differential loop in phi2 (deg)
     - switches and loads in place
     - 78.7
     - 83.2
     - 87.5
     - 60 min
     - loop, extracted
   * - Phase margin, CM loop through the CMFB (deg)
     - switches and loads in place
     - 85.5
     - 86.0
     - 89.6
     - 45 min
     - loop, extracted
   * - Residue jump error after trim (%)
     - both thresholds, code trimmed at 27 C, 1.8 V
     - 0.0062
     - 0.0149
     - 0.048
     - 0.2 max
     - trim, extracted
   * - Residue jump error after trim, mismatch (%)
     - 5 samples each at tt and ss_hot
     - 0.0014
     -
     - 0.016
     - 0.2 max
     - trim, extracted
   * - Residue jump error before trim (%)
     - code 16, jump short
     - 0.277
     - 0.310
     - 0.333
     -
     - trim, extracted
   * - Residue slope after trim
     - D = 0 points
     - 2.0004
     - 2.0009
     - 2.0020
     -
     - trim, extracted
   * - Wake error, sixth phi2 after EN against steady state (mV)
     - from supply ramp, short power-down, long sleep with CLK stopped
     - 0.0003
     - 0.0012
     - 0.0054
     - 1.0 max
     - wake, extracted
   * - Power at 10 MS/s, logic included, references excluded (mW)
     - tt only
     -
     - 0.87
     -
     - 3.6 max
     - power, extracted, controller as kit cells
   * - Power-down current, supplies and reference pins, CLK stopped (uA)
     - 85 C
     - 0.0024
     - 0.0039
     - 0.0156
     - 2.0 max
     - pdcurrent, extracted, controller as kit cells
   * - Bias start-up to 1 % of final current (ns)
     - worst of supply ramp and PD
     - 104
     - 124
     - 141
     - 200 max
     - startup, schematic
   * - Comparator trip error, mean -/+ 3 sigma (mV)
     - 30 samples at tt, high / low comparator
     - -38.5 / -38.1
     -
     - +30.1 / +41.9
     - +/-50
     - offset, schematic
   * - Model against transistors, threshold jump difference (%)
     - same corner and trim code
     - 0.0001
     - 0.0004
     - 0.0018
     - 0.03 max
     - model
   * - Settling error at 20 MS/s, 20 ns into phi2 (mV, stretch)
     - 0.6 V step from reset
     - 0.036
     - 0.199
     - 4.95
     - 0.5 max, missed
     - settle, extracted
   * - SNDR at -1 dBFS near Nyquist, ideal 9-bit back end (dB, stretch)
     - 4.978 MHz, 4096 samples, noise estimated from kT/C and .noise
     - 58.28
     - 58.32
     - 59.12
     - 58 min
     - sndr, model

4. Timing
=========

A conversion is 20 slots of CLK, ten for the sample phase and ten for the
amplify phase. The controller registers every phase on the rising edge of
CLK, and the switch drivers follow it. The table gives the slots in which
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
     - comparators decide, gated by the driven phi1e, after sampling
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

The figures below come from the stage1 run (extracted core) and from the
logic bench (controller RTL with the model in Icarus).

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Bias start-up after PD falls or the supply ramps (startup)
     - 104
     - 124
     - 141
     - ns
   * - CMFB presets after EN rises (logic bench)
     - 5
     - 5
     - 5
     - conversions
   * - READY after EN rises: sync, then the end of the sixth phi2 (logic bench)
     - 6
     - 6
     - 6
     - conversions
   * - Residue of the sixth phi2 against steady state (wake)
     - 0.0003
     - 0.0012
     - 0.0054
     - mV
   * - Current in power-down at 85 C, CLK stopped (pdcurrent)
     - 0.0024
     - 0.0039
     - 0.0156
     - uA

The wake bench covers three cases in one transient: a supply ramp with EN
high, EN low for 300 ns with CLK running, and a sleep of 20 us with CLK
stopped two edges after EN falls. The logic bench also drops EN in phi1, in
phi2 with CLK stopped and as a 3 ns pulse, and checks that the controller
clears at once and restarts cleanly each time.

6. Trim
=======

The residue jump at each comparator threshold is trimmed once, at 27 C and
1.8 V. The search applies DC inputs 50 mV either side of
each threshold, measures both jumps on transistors, decides five bits on the
sign of the mean jump error from the top bit, then measures the neighbouring
code and keeps the closer one. A search that ends at code 0 or 31 is a
failed trim. The code is then frozen and the jumps are checked at the
corner's own supply and temperature. Code 16 gives the design ratio, and
each code step moves the jump by the LSB in the table below.

`make trim` runs the trim bench at 27 C and 1.8 V for every process corner
and mismatch sample and writes the codes to build/trim/codes.txt. The codes
below are those of the trim bench in the stage1 run, and `make trim` on
commit df66dca (same circuits) wrote the same codes and errors. ss_hot and
ss_cold share the ss process and therefore search alike. The LSB is the model bench's
ratio step at each corner (extracted core, 27 C, 1.8 V).

.. list-table::
   :header-rows: 1
   :widths: 20 16 22 22 20

   * - Process
     - Code
     - Codes over 5 samples
     - Jump error at the corner (%)
     - LSB per code (%)
   * - tt
     - 19
     - 20, 19, 19, 19, 19
     - 0.0149
     - 0.0988
   * - ss (ss_hot)
     - 19
     - 20, 19, 19, 19, 19
     - 0.0062
     - 0.1020
   * - ss (ss_cold)
     - 19
     -
     - 0.0286
     - 0.1020
   * - ff (ff_cold)
     - 20
     -
     - 0.0476
     - 0.0954

.. image:: trim.png
   :alt: Jump error against trim code, transistors and model

The figure shows the jump error of each search step on transistors (trim
bench) and the model's error over the same codes (model bench), both at 27 C
and 1.8 V. Before trim, code 16 leaves the jump 0.28 to 0.33 % short. About
0.1 % is the finite loop gain (1 / (A beta)), and about 0.2 % is the drop of
the reference pins, because the ladder's 25 uA flows through the bench's
25 ohm at each pin. The trim therefore takes in the source resistance of
the reference, and must be done with the reference driver of the
application.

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

At the same current the mirror paths add 9.1 to 10.9 dB of DC gain and raise
the unity-gain frequency into the load 2.0 to 2.2 times, at a cost of 16 to
19 degrees of open-loop phase margin. The currents were matched at tt and
drift by up to 3.9 % at the other corners, because the reference's sink
mirror tracks the corner differently from the OTA's mirrors. In the stage's
own feedback loop (beta about 0.39) the three-path OTA keeps 78.7 to 87.5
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

8.1 Equations
-------------

model/stage1_model.sv is a SystemVerilog model with real variables. It
instantiates the product's controller, rtl/stage1_ctrl.sv, so the phases,
DOUT, DVALID and READY are the controller's own, and it runs in Icarus. The
input is sampled when phi1e falls, and the comparators decide on the input
at the latch edge against +/-Vref/4 of the reference at the pins, each with
its own offset. In phi2 the residue settles towards::

   Vres (1 + 1 / (A(Vres) beta)) = (1 + r) Vin - D r Vref + Vinj

where r = Cs_eff(code) / Cf = r0 + code dr, beta = Cf / (Cs + Cf + Cp), A is
the OTA's gain at the residue level (a table over the output levels of both
thresholds), and Vinj is the output step of the switch charge and the OTA
offset. The reference at the pins is the bench's, divided by the ladder
against the source resistance of both pins::

   Vref = Vref,bench Rladder / (Rladder + 2 Rsource)

The step from reset starts delay after phi2 rises, slews at the slew rate
until the error is slew x tau, and then decays with the closed-loop time
constant tau. The output CM dips at the start of phi2 in proportion to the
square of the step, and recovers with tau_cm; the residue follows the CM
error by cm_coupling per volt of residue and volt of CM. The bias is up
bias_start after EN; a CMFB preset before that stores a CM error, which
each later refresh reduces.

8.2 Parameters
--------------

The model bench (tools/model.py) takes every parameter from runs of the
MDAC at the corner through the sign-off header and netlist, so the OTA and
CMFB are the extracted cells. The block run holds the MDAC with its bias,
drivers and the controller, with D forced through the comparator inputs and
the stage 2 load in place. It stops CLK for 100 ns in each phi2 so that the
residue and the summing nodes reach their static values. The charge at the
summing nodes gives r, beta and Vinj by least squares from the static
points, and A at each residue level is the residue over the summing-node
difference. tau and delay come from 0.2 V steps, the slew rate from the
0.6 V steps (the rate that brings the model within 5 % of the step when the
transistors get there), and the CM dip, tau_cm and cm_coupling from the
same steps. A short run of the bias gives bias_start and one of the ladder
its resistance.

The trim code is found on the model as in production: the block run at
27 C and 1.8 V measures r at codes 8 and 24, which sets r0 and dr, and the
search of section 6 runs on the model. A second block run at the corner's own
supply and temperature and at that code gives the parameters below. The
comparator offsets are left at zero, because the jump is taken 50 mV from
the thresholds, and the CM error of an early preset (0.75 V) and the share
of it that one refresh removes (0.5, the capacitor ratio of the CMFB) are
design values.

The parameters below come from the model bench of the stage1 run
(extracted core), each at its corner's supply, temperature and trim code.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Trim code found on the model
     - 19
     - 19
     - 19
     - 20
   * - r = Cs_eff / Cf at that code
     - 1.00296
     - 1.00308
     - 1.00308
     - 1.00381
   * - dr per code (%, at 27 C, 1.8 V)
     - 0.0988
     - 0.1020
     - 0.1020
     - 0.0954
   * - beta
     - 0.392
     - 0.395
     - 0.397
     - 0.390
   * - A at residue -0.1 and +0.1 V
     - 2437, 2437
     - 1924, 1924
     - 2714, 2715
     - 2910, 2910
   * - A at residue -0.2 and +0.2 V (the jump points)
     - 2417, 2417
     - 1879, 1879
     - 2702, 2702
     - 2901, 2901
   * - A at residue -0.6 and +0.6 V
     - 2127, 2127
     - 1253, 1254
     - 2543, 2543
     - 2782, 2782
   * - Vinj (uV)
     - -1.70
     - -0.77
     - 2.83
     - -2.28
   * - delay, tau (ns)
     - 1.02, 2.33
     - 0.42, 3.44
     - 0.95, 2.96
     - 1.88, 1.18
   * - Slew rate (V/ns)
     - 0.240
     - 0.177
     - 0.087
     - 0.170
   * - CM dip of a 0.6 V step at 10 ns (mV), tau_cm (ns)
     - -21.0, 4.04
     - -23.8, 6.24
     - -57.9, 6.31
     - -18.0, 2.37
   * - CM against VCM in steady conversion (mV)
     - -1.93
     - -1.40
     - 8.94
     - -1.62
   * - cm_coupling (per V of residue and V of CM)
     - 0.0157
     - 0.0008
     - -0.0026
     - 0.0240
   * - bias_start (ns)
     - 124
     - 141
     - 133
     - 104
   * - Rladder (kohm)
     - 24.4
     - 28.4
     - 26.8
     - 20.4

A at tt, 2417 to 2437 over residues of 0.1 to 0.2 V (67.7 dB), lies within
3 % of the OTA open-loop bench's 67.5 dB between -0.3 and +0.3 V (ota_open,
`signoff sim` at tt, extracted OTA), which takes the gain without the array.

At tt the 0.6 V step reaches 5 % of its final value as fast as linear
settling with tau does, so the slew rate given is the smallest that does not
slew (0.6 V / tau, averaged with the other sign).

8.3 Agreement with the transistors
----------------------------------

The model bench then runs the model and the transistor trim deck (the whole
stage with the controller in ngspice) at the same code, supply and
temperature, and compares the threshold jumps. The row allows 0.03 %.

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 22 16

   * - Corner
     - Code
     - Model jump error, low / high (%)
     - Transistor jump error, low / high (%)
     - Difference (%)
   * - tt
     - 19
     - -0.0145 / -0.0145
     - -0.0149 / -0.0148
     - 0.0004
   * - ss_hot
     - 19
     - -0.0044 / -0.0044
     - -0.0060 / -0.0062
     - 0.0018
   * - ss_cold
     - 19
     - +0.0276 / +0.0276
     - +0.0286 / +0.0283
     - 0.0010
   * - ff_cold
     - 20
     - +0.0475 / +0.0475
     - +0.0476 / +0.0474
     - 0.0001

The model finds the same codes as the transistor trim bench at every corner.
With the planted bias fault (tests/faults/bias_half_core.patch, half the
bias current) applied to a copy, the model bench at tt gives 0.06 %, because
the weaker OTA's D steps settle less than the model's single time constant
says; the settling row catches that fault at ss_cold.

.. image:: settling.png
   :alt: Largest step at ss_cold, transistors against the model

The figure shows the largest step (0.6 V from reset) at ss_cold, from the
model bench's block run, against the model with that run's parameters. The
transistors ring after slewing (6 mV of overshoot near 15 ns) and the model
does not; both are within 0.02 mV of the final value at 40 ns.

.. image:: loop_gain.png
   :alt: Differential and CM loop gains at every corner

The loop gains come from the loop bench of the stage1 run, combined from
voltage and current injection by Middlebrook's formula.

8.4 SNDR
--------

The sndr bench takes the model's parameters as the model bench does, adds
the noise, and converts a -1 dBFS sine at 4.978 MHz (2039 cycles in 4096
conversions, coherent) with an ideal 9-bit back end over +/-Vref on the
residue. The input is rebuilt as (D Vref + Q(Vres)) / 2. The noise is an
estimate, since ngspice has no periodic noise analysis and its devices are
silent in transient: kT/C of sampling, with C the capacitance that the input
charges through the top-plate switches in phi1 (an AC run of the array at
the corner, which counts the trim section at full weight; design notes,
12.2), and the noise bench's amplify-phase .noise referred to the input. Their root-sum-square is drawn as one seeded normal sample at
each sampling instant. The later stages' own noise is not counted.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Code
     - Sampling noise, kT/C (uV rms)
     - Amplify-phase noise, input-referred (uV rms)
     - Total (uV rms)
     - SNDR, noiseless (dB)
     - SNDR (dB)
   * - tt
     - 19
     - 80.3 (1.287 pF)
     - 295.2
     - 306.0
     - 60.84
     - 58.32
   * - ss_hot
     - 19
     - 82.2 (1.463 pF)
     - 294.5
     - 305.8
     - 60.97
     - 58.28
   * - ss_cold
     - 19
     - 66.2 (1.471 pF)
     - 231.4
     - 240.6
     - 60.85
     - 59.12
   * - ff_cold
     - 20
     - 76.3 (1.106 pF)
     - 281.9
     - 292.0
     - 60.83
     - 58.46

Without noise the model comes within 0.2 dB of an ideal 10-bit converter at
-1 dBFS (61.0 dB). With the estimated noise it meets the stretch row of
58 dB at every corner, by 0.28 dB at ss_hot.

.. image:: spectrum.png
   :alt: Output spectrum of the model at tt

9. Layout
=========

The OTA and the CMFB are drawn by layout/core.py, a short klayout.db script,
and extracted by signoff with capacitance only. The other blocks are
schematics with junction areas and estimated wire loads. The figures below
come from the core run (`signoff run signoff/core.toml`, the CI run of
commit d0686d0) and from layout/coupling.py on its extracted OTA.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - ota
     - cmfb
   * - Area
     - 3127 um2
     - 1473 um2
   * - Extracted wiring capacitance
     - 482.3 fF
     - 207.8 fF
   * - DRC, KLayout and Magic
     - clean
     - clean
   * - LVS
     - match
     - match
   * - Output to summing-node coupling, each pair
     - 0.0000 fF (held under 0.02 fF)
     -

The input pairs are common-centroid with dummies, the mirrors are built from
equal unit fingers, interdigitated, so that M and N are whole numbers, and
each half is drawn alike, so the wiring at X is 45.9 fF (XP) and 45.7 fF
(XN). The summing nodes run on their own shielded lane away from the
outputs. Cc was recomputed from the extracted X node. The planted layout
fault, the X nets of the two halves swapped, is caught by LVS.

.. image:: core.png
   :alt: Drawn OTA (left) and CMFB (right)

10. Controller implementation
=============================

The controller (rtl/stage1_ctrl.sv) goes through the kit's stock OpenROAD
flow for sky130_fd_sc_hd by flow/run.sh, at a 5 ns clock with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners and a 5 % derate.
The routed block is then timed again at 2.5 ns for 20 MS/s. The figures come
from the flow bench of the stage1 run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Cells after synthesis
     - 99
     -
   * - Detailed-route violations
     - 0
     - 0
   * - Worst setup slack at 200 MHz, both corners, 5 % derate
     - 0.50 ns
     - 0 min
   * - Worst hold slack at 200 MHz, both corners, 5 % derate
     - 0.137 ns
     - 0 min
   * - Worst setup slack at 400 MHz (20 MS/s), reported only
     - -1.88 ns
     -
   * - Worst hold slack at 400 MHz, reported only
     - 0.137 ns
     -

The comparator outputs are budgeted 2.5 ns after the latch edge, for the
latch driver and the comparators' resolve time, so at 400 MHz they take the
whole slot and setup fails on cmp_hi to DOUT[0]. The controller's logic
bench (tests/rtl/tb_stage1_logic.sv around the model) and its reset test
pass with no failed check and no unknown output.

11. Not met
===========

Every binding row of the specification is met at every corner. The items
below are not. The first three stand in signoff/pending with their best
figures, and the last is a reported figure that gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - Item
     - Figure
     - Reason
   * - Settling at 20 MS/s (stretch)
     - 4.95 mV at ss_cold and 1.06 mV at ss_hot against 0.5 mV, 20 ns into
       phi2; met at tt (0.20 mV) and ff_cold (0.036 mV); stage1 run,
       extracted core
     - The CM loop and the slewing of the largest step take most of the
       22.5 ns phase at the slow corners. One attempt, twice the OTA current,
       is recorded in doc/settling_20msps.rst and was not adopted.
   * - Noise of the amplify phase against the plan's budget
     - 231 to 295 uV rms input-referred against the plan's 95 uV (noise
       bench, extracted core); the SNDR stretch row is still met
     - The mirror paths of the three-path OTA carry the noise of the M3
       diodes to the outputs with the signal's gain (design notes, 12).
   * - Pole placement of the plan
     - Z pole about 3.9 times, Y pole 5.4 times and the mirror doublet 1.5
       times the loop crossover against 6 times (schematic estimates at tt of
       the first landing)
     - Phase margin (78.7 deg worst) and settling are met.
   * - Controller at 20 MS/s (reported only)
     - -1.88 ns of setup slack at 400 MHz (flow bench)
     - The comparator budget takes the whole 2.5 ns slot.
