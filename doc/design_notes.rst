.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

Design notes
============

Each entry is a failure met while designing a block, its cause and the fix.
Every figure comes from the schematic netlists, at the corners named: from
each block's own decks while it was designed (benches/ota_open.sp,
benches/startup.sp, benches/comparator.sp, benches/drivers.sp and scratch
decks that are not kept), and from `signoff run signoff/stage1.toml` and
`signoff sim` of its benches for the stage.

1. OTA
------

1.1 Low DC gain
   The first draft gave 62 dB. The lvt cascode M7 at l = 0.5 um had a gm ro
   of about 22, and M8 sat near triode. M6 and M7 went to l = 1 um, and M8
   and M9 to pfet_01v8 with 0.33 V of headroom, which gives 72 to 74 dB.

1.2 Input length mismatch
   M1 at l = 0.35 um, to widen gm3 - gm1, broke the I1 to I2 ratio against
   M2 at l = 0.5 um. Both pairs stay at l = 0.5 um.

1.3 Output common mode late in phi2
   The output common mode was 60 to 80 mV low 40 ns into phi2, because M9 at
   l = 2 um made the CM loop slow. M9 went to l = 1 um and carries most of
   the Z current, and the low-voltage CMFB switches became NMOS with dummies.

2. CMFB
-------

2.1 Loop deck operating point, leakage at tt
   In the loop deck, frozen in phi2, VCTL is held only by the 1 Tohm shunts
   of the CMFB capacitors. The power-down pull-ups on VCTL and on the switched
   capacitors (pfet_01v8, l = 0.15 um, to VDDA) leaked about 1 pA, which moved
   VCTL to the rail and the outputs to 0.07 V, and the deck's operating-point
   check failed. Long hvt pull-ups fixed tt only.

2.2 Loop deck operating point, cold corners
   With hvt pull-ups to VDDA the check still failed at ss and ff, -40 C, by
   44 and 69 mV of output common mode. Their 1.2 V from gate to drain gave
   about 9 fA each of gate-induced drain leakage, which the shunts turn into
   tens of mV. The pull-ups are now pfet_01v8_lvt sourced from VBP, which the
   bias holds at VDDA in power-down, so in operation their gates sit a volt
   above source and drain and carry no current. The rest of the error was
   VCTL - VBP, the offset the switched-capacitor CMFB leaves when M9 needs a
   gate voltage other than VBP; M9 at w = 23 um puts it near VBP at every
   corner (6.3 mV of output common mode at ss, -40 C).

2.3 Loop deck operating point, 85 C
   At ss, 85 C the n+ junctions of the switches leak about 6 pA from the
   CMFB's held node and 1 pA from each summing node, against the 4 fA and
   20 fA that the 1 Tohm shunts tolerate. p+ diodes (hvt devices with every
   terminal on the node and the body at VDDA) now return that current, with
   widths that balance the two in the kit model. The balance has no margin
   for real junction mismatch. In operation the nodes are refreshed every
   conversion, so a residual leak of a few pA moves them by microvolts only.

3. Bias
-------

3.1 Zero state
   Without a start-up the bias settled in the zero-current state at the
   operating point. A start-up pulled up while VBNC is low now turns the
   core on, and carries only leakage once the core runs.

3.2 Slow start
   Start-up took 283 ns: a 5 uA diode drove the 1.2 pF VBP load and the start
   device overshot. The core now runs four units (20 uA a branch) with a
   stronger START discharge, giving 113 to 122 ns.

3.3 Power-down leakage
   The VCMI divider's l = 0.15 um top switch leaked 122 nA at ff, 85 C. At
   w = 2 um, l = 0.5 um VCMI fell to 0.42 V at ss, -40 C. w = 10 um,
   l = 0.5 um gives 0.29 nA, with VCMI between 0.52 and 0.58 V.

3.4 Start-up bench blind to a missing start device
   With the start device removed the bias still came up after the supply
   ramp, by coupling, and settled in a second state of 60 uA after power-down.
   The bench then reported a start-up time within the limit. It now requires
   both cases to end with the mirror gate on and with the same current, and
   reports no start-up otherwise.

4. Comparator and ladder
------------------------

4.1 SR latch loading
   A NAND SR latch on the latch nodes pulled +1 mV decisions toward the state
   it held. Inverters now buffer the latch nodes, and the SR latch is NOR.

4.2 Tap decoupling
   With 1 pF on each tap, the threshold pair drew more channel charge from
   T58 than from T38 and moved the trip point by about 2 mV. 4 pF on each tap
   keeps the shift within 0.25 mV.

5. Drivers
----------

5.1 Leakage in power-down
   pfet_01v8 at l = 0.15 um leaks 44 nA/um at ff, 85 C, so the drivers drew
   2.9 uA and one comparator 167 nA in power-down. Static pfets went to
   l = 0.2 um (0.12 nA/um), giving 3.3 nA and 0.5 nA.

5.2 Slow rising edges
   After the length change, rising edges reached 0.287 ns at ss, -40 C. The
   pfet to nfet ratio went from 3 to 4.

5.3 Pair skew
   With an equal-size transmission gate in the true path, X led XB by 10 to
   30 ps; at half size it lagged by up to 89 ps at ss, -40 C. Three-quarter
   size gives 27 ps or less.

5.4 Parameters inside a subcircuit
   driver_pair computed its inner widths with .param lines inside the
   subcircuit, which the sign-off netlist reader passed on as broken
   subcircuit parameters, so every deck with the drivers failed to parse.
   The widths are now instance parameters.

6. Controller and logic
-----------------------

6.1 Merged flops
   Yosys merges the identical phi2 and dvalid flops, and a subcircuit cannot
   join two ports without an element. The netlist writer adds a buf_1 for
   DVALID.

6.2 Tie cell pin
   The conb_1 tie cell for the synchroniser's constant leaves LO open. The
   writer names open output pins from the Liberty pin directions.

6.3 Bridge delays
   adc_bridge and d_cosim default to 1 ns delays and dac_bridge to 1 ns edges.
   Every bridge and the d_cosim model now set their own.

6.4 Operating point of the co-simulation
   d_cosim starts every output at 0, and the operating point sees that. The
   wrappers send the bits that start at 1 inverted, and the netlist inverts
   them back, so the operating point is the reset state (stage1) or slot 0 of
   an awake conversion (stage1_awake).

6.5 One co-simulation a run
   The wake deck first ran its two cases with alterparam and reset. The
   second run lost the Icarus model (mismatched input counts 10/0). Both
   wakes now share one transient.

7. Switches
-----------

7.1 Dead zone at ss, -40 C
   The first full run missed convert at ss, 1.71 V, -40 C by 40 LSB and the
   trim by 14.5 %. The regular transmission gates that pass mid-rail levels
   (input, VCM, output reset, flip and the CMFB's gates) had both devices near
   threshold around VCM, so the input was not sampled within phi1. These
   switches are now nfet_01v8_lvt and pfet_01v8_lvt (l = 0.35 um), and convert
   gives 0.39 LSB at that corner.

8. Benches
----------

8.1 Stopped clock in the wrong slot
   The settle deck first stopped CLK one clock late, in the gap after phi2,
   where the open-loop OTA rails. The awake start is inside slot 0, so a
   conversion starts half a clock before its nominal time; the stop now falls
   in slot 18.
