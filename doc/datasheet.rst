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
other block, the bootstrap and the sampling array included, as its
schematic (kit devices, junction areas, estimated wire loads); "schematic"
means every block as its schematic; "model" means the real-number model of
section 8 with parameters from extracted block runs. The stage1 run is
`signoff run signoff/stage1.toml` in the CI run of commit 4948681 (a fresh
clone, `.ci/run`, on an 8-core machine), and the core run `signoff run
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
     - 0.50
     -
     - 0.63
     - 1.0 max
     - convert, extracted
   * - Residue settling error 40 ns into phi2 (mV)
     - 0.6 V step from reset, 10 MS/s
     - 0.0041
     - 0.0041
     - 0.024
     - 0.5 max
     - settle, extracted
   * - Residue 0.5 ns before phi2 (mV)
     - outputs held by the reset phase
     - 1.19
     - 2.28
     - 4.13
     - 50 max
     - settle, extracted
   * - Output CM against VCM, 20 ns and 40 ns into phi2 (mV)
     - 0.6 V steps
     - 1.46, 1.49
     - 3.79, 1.82
     - 6.76, 8.62
     -
     - settle, extracted
   * - Phase margin, differential loop in phi2 (deg)
     - switches and loads in place
     - 78.7
     - 83.2
     - 87.6
     - 60 min
     - loop, extracted
   * - Phase margin, CM loop through the CMFB (deg)
     - switches and loads in place
     - 85.6
     - 86.1
     - 89.6
     - 45 min
     - loop, extracted
   * - Residue jump error after trim (%)
     - both thresholds, code trimmed at 27 C, 1.8 V
     - 0.0053
     - 0.0148
     - 0.048
     - 0.2 max
     - trim, extracted
   * - Residue jump error after trim, mismatch (%)
     - 5 samples each at tt and ss_hot
     - 0.0029
     -
     - 0.047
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
     - 0.0000
     - 0.0000
     - 0.0003
     - 1.0 max
     - wake, extracted
   * - Power at 10 MS/s, logic included, references excluded (mW)
     - tt only, controller as the kit cells' schematic netlists, without
       junction areas or wiring, which understates the logic's part
     -
     - 0.89
     -
     - 3.6 max
     - power, extracted
   * - Power-down current, supplies and reference pins, CLK stopped (uA)
     - 85 C, VDDA = VDDD, kit cells' schematic netlists
     - 0.0092
     - 0.060
     - 0.49
     - 2.0 max
     - pdcurrent, extracted
   * - Bias start-up to 1 % of final current (ns)
     - worst of supply ramp and PD
     - 104
     - 124
     - 141
     - 200 max
     - startup, schematic
   * - Comparator trip error, mean -/+ 3 sigma (mV)
     - 30 samples at tt, high / low comparator, each comparator on its own
       input, latched every 10 ns
     - -38.5 / -31.9
     -
     - +30.1 / +29.5
     - +/-50
     - offset, schematic
   * - Model against transistors, threshold jump difference (%)
     - same corner and trim code
     - 0.0002
     - 0.0002
     - 0.0007
     - 0.03 max
     - model
   * - THD at -1 dBFS, harmonics 2 to 5 of the unquantised rebuild (dBc)
     - 4.84 MHz, 10 MS/s, 64 conversions, code 19, no device noise
     - -80.5
     - -80.1
     - -76.5
     - -70 max
     - sine, extracted
   * - Bootstrap and input-switch device voltage, worst terminal pair (V)
     - from power-down through a wake, +/-0.8 V inputs, EN low in track, shutdown
     - 1.780
     - 1.875
     - 1.969
     - 1.98 max
     - stress, extracted
   * - The same at ss, 85 C and 1.89 V (V)
     - as above
     -
     -
     - 1.966
     - 1.98 max
     - stress, extracted
   * - Lowest boost-capacitor bottom plate against VSSA (V)
     - as above, 1 us past the supplies' fall
     - -0.144
     - -0.106
     - -0.049
     - -0.2 min
     - stress, extracted
   * - Charge an input pin draws at the start of track (pC)
     - after a conversion at VCM, 1 ns before to 4 ns after
     - 0.057
     - 0.059
     - 0.061
     - 0.15 max
     - stress, extracted
   * - Charge an input pin draws at the end of phi1 (pC)
     - DC input, 1 ns before to 4 ns after
     - 0.028
     - 0.035
     - 0.037
     - 0.05 max
     - stress, extracted
   * - Settling error at 20 MS/s, 20 ns into phi2 (mV, stretch)
     - 0.6 V step from reset
     - 0.044
     - 0.081
     - 3.55
     - 0.5 max, missed
     - settle, extracted
   * - SNDR at -1 dBFS near Nyquist, ideal 9-bit back end (dB, stretch)
     - 4.978 MHz, 4096 samples, front end's tracking error, noise estimated from kT/C and .noise
     - 58.26
     - 58.26
     - 59.05
     - 58 min
     - sndr, model
   * - SNDR of the sine record, ideal 9-bit back end (dB, stretch)
     - 4.84 MHz, 10 MS/s, no device noise
     - 60.02
     - 60.92
     - 60.92
     - 58 min
     - sine, extracted
   * - THD at -1 dBFS at 20 MS/s (dBc, stretch)
     - 9.69 MHz, ss_cold and tt only
     - -75.7
     - -75.7
     - -60.3
     - -70 max, missed
     - sine, extracted
   * - SNDR at -1 dBFS at 20 MS/s, ideal 9-bit back end (dB, stretch)
     - 9.69 MHz, ss_cold and tt only
     - 55.08
     - 60.12
     - 60.12
     - 58 min, missed
     - sine, extracted

The trip error at one latch every 100 ns, the conversion's rate, was not
measured.

3.3 Sampling
------------

Each input switch is a single lvt nfet (w = 10 um, l = 0.15 um), one for Cs
and one for Cf on each side, and one bootstrap circuit a side drives the
gates of both. In the hold phase the bootstrap charges its 1.2 pF boost
capacitor to VDDA with the bottom plate on VSSA, and holds the switch gates
at VSSA through a cascode in an isolated p-well. As phi1 rises, the pass
pfet joins the top plate to the gates while the hold pull-down still holds
them, the gates rise with the bottom plate still on VSSA, the bottom plate
is released, and a transmission gate driven from VDDA lifts it to the
input. The gates then sit 0.93 VDDA - 0.026 VIN above the input in steady
conversion (0.928 to 0.945 VDDA over the corners, design notes, 16.9), so
the on-resistance no longer follows the signal. Charge sharing with the
gate load takes about 7 % of the drive, which with the 1.2 pF capacitor
puts that load near 85 fF (estimated from the share, not extracted). As phi1 falls
the order reverses: the transmission gate opens, the bottom plate returns
to VSSA, and the pull-down takes the gates while the pass pfet still holds
them. The signal that ties the bottom plate to the input and the one that
holds it on VSSA each wait for the other to fall, so no input pin ever has a
path to a rail, and the switch gates are driven at every instant.

Sampling stays bottom-plate. The summing-node switches open at the fall of
phi1e, one slot before the input switches open at the fall of phi1, so the
charge of the input switches does not enter the sampled value. In
power-down the bootstrap holds the switch gates at VSSA and keeps its
capacitor charged, and the switches XNHSP, XNHFP, XNHSN and XNHFN hold the
Cs and Cf bottom plates at VCM. Their gates come from the bootstrap, which
raises them only once the switch gates have fallen, so EN falling in track
never ties an input to VCM. Each trim plate is then held through its
bit switch to a Cs plate or to VCM, and the fixed trim units sit on the Cf
plates.

The sine bench converts 64 conversions of a coherent -1 dBFS tone of 31
cycles (4.84 MHz at 10 MS/s, 9.69 MHz at 20 MS/s) on the whole stage, with
the controller in ngspice and no device noise. THD is taken over harmonics
2 to 5 of the unquantised rebuild (D Vref + Vres) / 2, and SNDR of the
rebuild through an ideal 9-bit back end. The bench runs at code 19, the
trimmed code of tt and ss, which leaves the jump about 0.05 % short at
ff_cold, where the trim chooses 20. The table gives the sine bench of the
stage1 run (extracted OTA and CMFB, bootstrap and array schematic). The
last two columns are the same bench on the landed stage, whose input
switches were lvt transmission gates driven from VDDD (circuits of commit
ff4bc57, design notes, 14.1).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 12 12

   * - Corner, rate
     - THD (dBc)
     - HD2 (dBc)
     - HD3 (dBc)
     - SFDR (dBc)
     - SNDR (dB)
     - THD, transmission gates (dBc)
     - SNDR, transmission gates (dB)
   * - tt, 10 MS/s
     - -80.1
     - -87.3
     - -83.3
     - 83.3
     - 60.92
     - -65.8
     - 58.5
   * - ss_hot, 10 MS/s
     - -76.5
     - -86.9
     - -77.4
     - 77.4
     - 60.23
     - -69.9
     - 60.5
   * - ss_cold, 10 MS/s
     - -80.5
     - -87.1
     - -84.2
     - 84.2
     - 60.02
     - -56.4
     - 54.0
   * - ff_cold, 10 MS/s
     - -77.3
     - -87.8
     - -79.2
     - 79.2
     - 60.25
     - -72.9
     - 60.3
   * - tt, 20 MS/s
     - -75.7
     - -86.1
     - -76.5
     - 76.5
     - 60.12
     - -60.5
     - 57.6
   * - ss_cold, 20 MS/s
     - -60.3
     - -84.6
     - -62.0
     - 62.0
     - 55.08
     - -48.7
     - 47.6

At 10 MS/s every corner meets the -70 dBc of the sine_thd row, by 6.5 dB at
ss_hot, where the array alone tracks the tone with -84.5 dBc of THD (the
sndr bench's tracking run, section 8.4). The ss_cold record at 20 MS/s
reads -60.3 dBc, mostly the third and fifth harmonics (HD5 -65.2 dBc). The
amplifier does not settle at 20 MS/s (3.55 mV at ss_cold, section 11), and
the input switches open 3.6 ns after phi1 falls at ss_cold, after phi2 has
begun at that rate (design notes, 16.11). In the stage1 run the array alone
tracks at ss_cold with -97.5 dBc of THD at 10 MS/s (section 8.4). The
stage1 run holds no tracking run at 20 MS/s. The 20 MS/s rows gate nothing
until the 20 MS/s mode exists.

.. image:: sine.png
   :alt: Spectrum of the sine record at the corner of the worst THD

The figure shows the unquantised rebuild of the sine record at ss_hot, the
corner of the worst THD at 10 MS/s, from the sine bench of the stage1 run
(transistors, extracted OTA and CMFB, no device noise).

The stress bench starts in power-down and wakes as the product does, with
the charge that power-down leaves on the boost capacitors. Its first
conversion is at +0.8 V differential and its second at -0.8 V, so each
input reaches both ends of an over-range swing. Two conversions at VCM
follow, then EN falls 20 ns into the fifth phi1 and the inputs, references
and supplies go down by the rule of section 5.1, after which the run goes
on for 1 us. The bootstrap_stress row takes the worst gate-source,
gate-drain, drain-source and source or drain junction voltage of every
device of both bootstraps and of the input switches over that run, at every
corner, and bootstrap_stress_high_supply the same at ss, 85 C and 1.89 V,
which no corner joins. Gate to body counts only while the channel is off,
since a conducting nfet whose gate rides VDDA above its input has up to
2.9 V from gate to body across its channel. The stage1 run gives 1.969 V
at ff_cold and 1.966 V at ss, 85 C and 1.89 V against 1.98 V. The nearest
pairs are those of the delay inverter HN and the gate HD that it drives
(1.969 V, HN 40 mV below VSSA at the first edge after power-down) and the
transmission gate's pfet against a bottom plate kicked below VSSA
(1.964 V). The plan's aim of 1.92 V, which would leave the drawn bootstrap
room for its wiring, is not met (section 11).

The bootstrap_bottom_plate row takes the lowest bottom plate of either
boost capacitor against VSSA. It is lowest at the end of the run, after
the supplies have gone, when the refill pfet drains the top plate into the
dead VDDA faster than the bottom plate's pull-down, which has lost its gate
drive, can hold it: -0.144 V at ss_hot, and -0.049 to -0.106 V at the
other corners (stage1 run, design notes, 16.5). In operation it stays
within 45 mV of VSSA (lowest -0.044 V, at ss_cold).

Each input pin draws the charge below (stress bench of the stage1 run), for
whoever designs the driver. The charge per conversion is the largest net
charge from one start of track to the next, over the bench's over-range
steps of 0.8 V a side; the peak current is the largest current over the
run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Charge per conversion (pC)
     - Peak current (mA)
     - Start of track after VCM (pC)
     - End of phi1 (pC)
   * - tt
     - 1.29
     - 2.50
     - 0.059
     - 0.035
   * - ss_hot
     - 1.49
     - 1.82
     - 0.059
     - 0.028
   * - ss_cold
     - 1.50
     - 1.97
     - 0.061
     - 0.029
   * - ff_cold
     - 1.09
     - 3.33
     - 0.057
     - 0.037
   * - ss, 85 C, 1.89 V
     - 1.53
     - 2.50
     - 0.055
     - 0.034

The stress bench also prints the highest n-well voltage to the substrate
(well_v), 3.06 V at ss, 85 C and 1.89 V and 3.03 V at ff_cold. It comes
from the pfets whose wells sit on the capacitor's top plate (MCH, MPS and
MOF), which rides 0.93 VDDA above a 1.25 V input. The row does not judge
it, because the rule covers the terminals of the 1.8 V devices and the
well junction to the substrate is none of them. The netlist holds no
diodes of these wells, so their junction leakage is not simulated either,
and no bench of the stage1 run checks the junction's rating.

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
comparators' outputs are cleared, the
input switch gates are held low with the Cs and Cf bottom plates at VCM,
the summing nodes and the outputs are held, and READY and DVALID fall. CLK may
stop at any time after EN falls. EN high is synchronised in two CLK edges and
the first conversion starts at once. The CMFB is preset in phi1 of each of
the first five conversions, the last after the bias has started, and READY
rises at the end of the sixth amplify phase.

The figures below come from the stage1 run (extracted OTA and CMFB) and
from the logic bench (controller RTL with the model in Icarus).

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
     - 0.0001
     - 0.0001
     - 0.0003
     - mV
   * - Current in power-down at 85 C, CLK stopped, VDDA = VDDD, kit cells'
       schematic netlists (pdcurrent)
     - 0.0092
     - 0.060
     - 0.49
     - uA

With VDDA at 1.89 V and VDDD at 1.71 V the current is 1.22 uA at ff and 85 C
(`signoff sim` of pdcurrent, extracted OTA and CMFB; design notes, 16.8).

The wake bench covers three cases in one transient: a supply ramp with EN
high, EN low for 300 ns with CLK running, and a sleep of 20 us with CLK
stopped two edges after EN falls. The logic bench also drops EN in phi1, in
phi2 with CLK stopped and as a 3 ns pulse, and checks that the controller
clears at once and restarts cleanly each time.

The power-down current is largest at ff_cold, where 0.48 uA of the 0.49 uA
is drawn from VDDA (pdcurrent, stage1 run). With VDDD 0.18 V above VDDA it
read 48 uA until each comparator cleared its output latch in power-down
(design notes, 16.8).

5.1 Supply sequencing
---------------------

The stage must be in power-down before a supply falls. EN falls at least
100 ns before VDDA or VDDD starts to fall, VDDA and VDDD rise and fall
together, and the references (VREFP, VREFN, VCM) and the inputs are driven
only while VDDA is up. A reference or an input on a dead VDDA
forward-biases the drains of the pfets on it into their wells. In
power-down the bootstrap holds the switch gates at VSSA and keeps its
capacitors charged to VDDA, and they discharge with VDDA as it falls. The
stress bench runs this sequence at every corner, after an EN fall in the
middle of phi1.

If VDDA is lost while the stage converts, nothing discharges the switch
gates and the boost capacitors' top plates, which stay near 2.7 V: a run at
ff_cold with VDDA falling in 10 ns during phi1 read 2.72 V across the
refill and hold devices of the bootstrap, and a 1.25 V input drew 3.6 mA
(design notes, 16.7). The rule above keeps the stage out of that case.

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
below are those of the trim bench in the stage1 run (extracted OTA and
CMFB). ss_hot and ss_cold share the ss process and therefore search alike.
The LSB is the model bench's ratio step at each corner (27 C, 1.8 V).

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
     - 0.0148
     - 0.0988
   * - ss (ss_hot)
     - 19
     - 19, 19, 19, 19, 19
     - 0.0053
     - 0.1020
   * - ss (ss_cold)
     - 19
     -
     - 0.0282
     - 0.1020
   * - ff (ff_cold)
     - 20
     -
     - 0.0475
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
own feedback loop (beta about 0.39) the three-path OTA keeps 78.7 to 87.6
degrees of phase margin (section 3.2).

The gain comes at a price in noise, because the mirror paths copy the
noise current of the diodes M3 to the outputs with the gain M + N that they
give the signal. The noise deck (benches/noise.sp), which the sndr bench of
the stage1 run runs at each corner with the extracted OTA and CMFB, freezes
the MDAC in phi2 and integrates .noise across the stage 2 capacitors from
1 kHz to 10 GHz. ngspice has no periodic noise analysis, so this is an
estimate.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Output (uV rms)
     - Input-referred (uV rms)
     - Last decade of the power (%)
   * - tt
     - 591.2
     - 295.6
     - 0.97
   * - ss_hot
     - 589.8
     - 294.9
     - 0.55
   * - ss_cold
     - 463.1
     - 231.6
     - 0.36
   * - ff_cold
     - 564.5
     - 282.3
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
(extracted OTA and CMFB), each at its corner's supply, temperature and trim
code.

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
     - 1.00306
     - 1.00306
     - 1.00382
   * - dr per code (%, at 27 C, 1.8 V)
     - 0.0988
     - 0.1020
     - 0.1020
     - 0.0954
   * - beta
     - 0.393
     - 0.400
     - 0.406
     - 0.389
   * - A at residue -0.1 and +0.1 V
     - 2437, 2437
     - 1924, 1924
     - 2714, 2715
     - 2911, 2911
   * - A at residue -0.2 and +0.2 V (the jump points)
     - 2417, 2417
     - 1879, 1879
     - 2700, 2696
     - 2901, 2901
   * - A at residue -0.6 and +0.6 V
     - 2127, 2127
     - 1253, 1254
     - 2543, 2544
     - 2782, 2782
   * - Vinj (uV)
     - -1.83
     - -1.20
     - 1.60
     - -2.35
   * - delay, tau (ns)
     - 0.92, 2.39
     - 0.44, 3.46
     - 0.87, 2.97
     - 1.66, 1.28
   * - Slew rate (V/ns)
     - 0.251
     - 0.173
     - 0.084
     - 0.174
   * - CM dip of a 0.6 V step at 10 ns (mV), tau_cm (ns)
     - -21.4, 4.08
     - -24.3, 6.25
     - -58.1, 6.27
     - -17.9, 2.40
   * - CM against VCM in steady conversion (mV)
     - -2.05
     - -1.41
     - 9.02
     - -1.72
   * - cm_coupling (per V of residue and V of CM)
     - 0.0188
     - 0.0079
     - -0.0020
     - 0.0253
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
The sndr bench adds the six coefficients of the front end's tracking error
(section 8.4).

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
     - -0.0148 / -0.0146
     - 0.0002
   * - ss_hot
     - 19
     - -0.0049 / -0.0049
     - -0.0053 / -0.0053
     - 0.0004
   * - ss_cold
     - 19
     - +0.0274 / +0.0274
     - +0.0282 / +0.0282
     - 0.0007
   * - ff_cold
     - 20
     - +0.0475 / +0.0475
     - +0.0473 / +0.0475
     - 0.0002

The model finds the same codes as the transistor trim bench at every corner.
With the planted bias fault (tests/faults/bias_half_core.patch, half the
bias current) applied to a copy, the model bench at tt gave 0.06 %, because
the weaker OTA's D steps settle less than the model's single time constant
says. The settling row catches that fault at ss_cold, 4.72 mV in the fault
run of the stage1 run.

.. image:: settling.png
   :alt: Largest step at ss_cold, transistors against the model

The figure shows the largest step (0.6 V from reset) at ss_cold, from the
model bench's block run in the stage1 run, against the model with that
run's parameters. The transistors ring after slewing (about 7 mV of overshoot
near 16 ns) and the model does not. Both are within 0.01 mV of the final
value at 40 ns.

.. image:: loop_gain.png
   :alt: Differential and CM loop gains at every corner

The loop gains come from the loop bench of the stage1 run, combined from
voltage and current injection by Middlebrook's formula.

8.4 SNDR
--------

The sndr bench takes the model's parameters as the model bench does, adds
the front end's tracking error and the noise, and converts a -1 dBFS sine
at 4.978 MHz (2039 cycles in 4096 conversions, coherent) with an ideal 9-bit
back end over +/-Vref on the residue. The input is rebuilt as
(D Vref + Q(Vres)) / 2.

The tracking error comes from a run of the array with its bootstraps and
drivers alone (benches/track.sp, schematic, no amplifier) at the corner, on
a -1 dBFS tone of 31 cycles in 64 conversions at 10 MS/s. The bench fits
the sampled value's error as::

   e = (b0 + b1 x + b2 x^2) x' + (c0 + c1 x + c2 x^2) x''

with x the input, x' and x'' its first and second derivatives, and the model
adds e to the input at the fall of phi1e. The slope term b0 is a lag of 51
to 75 ps. The fit holds the second and third harmonics but not the fourth
and fifth, so the bench fails a fit that misses or adds more than -84 dBc of
distortion against the run's own samples. The worst miss is -90.6 dBc at
ff_cold.

The noise is an estimate, since ngspice has no periodic noise analysis and
its devices are silent in transient. Sampling noise is kT/C of both summing
nodes, sqrt(2 k T C_node) / C_in, where C_node is the whole capacitance at
the summing node and C_in the part of it through which the input charges
the node, both from an AC run of the array at the corner and code. The
amplify-phase noise is the noise deck's .noise of the MDAC in phi2 referred
to the input (section 7). That deck integrates across stage 2's sampling
capacitors through stage 2's own switch, so the total holds this stage's
sampling and amplify noise and stage 2's sampling noise, and no noise of
the later stages. The root-sum-square of the two is drawn as one seeded
normal sample at each sampling instant.

The table gives the sndr bench of the stage1 run at each corner. SNDR with
ideal sampling leaves out both the tracking error and the noise, and the
noiseless SNDR has the tracking error only.

.. list-table::
   :header-rows: 1
   :widths: 10 7 13 10 10 10 10 10 10 10

   * - Corner
     - Code
     - C_node, C_in (pF)
     - Sampling noise (uV rms)
     - Amplify noise, input-referred (uV rms)
     - Total (uV rms)
     - Tracking THD (dBc)
     - SNDR, ideal sampling (dB)
     - SNDR, noiseless (dB)
     - SNDR (dB)
   * - tt
     - 19
     - 1.044, 1.016
     - 91.6
     - 295.6
     - 309.5
     - -91.5
     - 60.84
     - 60.86
     - 58.26
   * - ss_hot
     - 19
     - 1.190, 1.161
     - 93.5
     - 294.9
     - 309.3
     - -84.5
     - 60.96
     - 60.95
     - 58.33
   * - ss_cold
     - 19
     - 1.190, 1.161
     - 75.4
     - 231.6
     - 243.5
     - -97.5
     - 60.84
     - 60.82
     - 59.05
   * - ff_cold
     - 20
     - 0.909, 0.883
     - 86.7
     - 282.3
     - 295.3
     - -87.6
     - 60.83
     - 60.81
     - 58.50

With ideal sampling and no noise the model comes within 0.2 dB of an ideal
10-bit converter at -1 dBFS (61.0 dB), and the tracking error costs at most
0.03 dB. With the estimated noise the model meets the stretch row of 58 dB
at every corner, by 0.26 dB at tt. The amplify phase holds about 90 %
of the noise power.

.. image:: spectrum.png
   :alt: Output spectrum of the model at tt

9. Layout
=========

The OTA and the CMFB are drawn by layout/core.py, a short klayout.db script,
and extracted by signoff with capacitance only. The other blocks, the
bootstrap and the sampling array among them, are schematics with junction
areas and estimated wire loads. The figures below
come from the core run (`signoff run signoff/core.toml`, the CI run of
commit 4948681) and from layout/coupling.py on its extracted OTA.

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

Every binding row of the specification and every project row is met at
every corner. The items below are not. All but the last stand in
signoff/pending with their best figures (the 20 MS/s sine as two entries),
and the last is a reported figure that gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - Item
     - Figure
     - Reason
   * - Settling at 20 MS/s (stretch)
     - 3.55 mV at ss_cold and 1.48 mV at ss_hot against 0.5 mV, 20 ns into
       phi2, met at tt (0.081 mV) and ff_cold (0.044 mV), stage1 run,
       extracted
     - The CM loop and the slewing of the largest step take most of the
       22.5 ns phase at the slow corners. One attempt, twice the OTA current,
       is recorded in "Attempts at the 20 MS/s settling row" and was not
       adopted.
   * - THD and SNDR of the sine at 20 MS/s (stretch)
     - -60.3 dBc and 55.08 dB at ss_cold against -70 dBc and 58 dB, met at
       tt (-75.7 dBc, 60.12 dB), stage1 run, extracted
     - The amplifier does not settle at 20 MS/s at ss_cold (the item
       above), and the bootstrap opens the input switches only after phi2
       has begun at that rate (section 3.3). The rows gate nothing until
       the 20 MS/s mode exists.
   * - Bootstrap device voltage against the plan's aim
     - 1.969 V at ff_cold and 1.966 V at ss, 85 C and 1.89 V against the
       aim of 1.92 V, stage1 run; the 1.98 V rows are met
     - The edge logic's nodes are kicked up to about 40 mV past the rails
       at 1.89 V. Three attempts are recorded in the design notes, 16.4.
   * - CI time against the plan's budget
     - 15,977 CPU seconds in the CI run of 4948681 and 13,742 s in that
       of 149c3e8, the same code, against 11,000 s (README, section 8)
     - The repaired bootstrap makes each whole-stage transient 14 to 24 %
       longer, and the stress bench adds five runs (design notes, 15.10).
   * - Noise of the amplify phase against the plan's budget
     - 231.6 to 295.6 uV rms input-referred against the plan's 95 uV (sndr
       bench of the stage1 run, extracted). The SNDR stretch row is still
       met, 58.26 dB worst, with the front end's tracking error included.
     - The mirror paths of the three-path OTA carry the noise of the M3
       diodes to the outputs with the signal's gain (design notes, 12).
   * - Pole placement of the plan
     - Z pole about 3.9 times, Y pole 5.4 times and the mirror doublet 1.5
       times the loop crossover against 6 times (schematic estimates at tt of
       the first landing, not recomputed on the extracted OTA)
     - Phase margin (78.7 deg worst) and settling are met.
   * - Controller at 20 MS/s (reported only)
     - -1.88 ns of setup slack at 400 MHz (flow bench)
     - The comparator budget takes the whole 2.5 ns slot.
