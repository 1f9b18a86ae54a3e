.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

Design notes
============

Each entry is a failure met while designing a block, its cause and the fix.
Figures come from the schematic netlists unless an entry says extracted, at
the corners named: from each block's own decks while it was designed
(benches/ota_open.sp, benches/startup.sp, benches/comparator.sp,
benches/drivers.sp and scratch decks that are not kept), and from
`signoff run signoff/stage1.toml` and `signoff sim` of its benches for the
stage. Extracted figures come from `signoff run signoff/core.toml`, or from
`signoff sim` of a stage bench, which simulates the OTA and CMFB extracted
from build/layout.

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

1.4 Extracted operating point off the schematic
   The first extraction of the drawn OTA gave 8 % more tail current than the
   schematic, VCTL 15 mV lower and the output common mode 25 mV off. The
   schematic gave each device as one wide gate, which the kit's models bin
   differently from the drawn fingers. Every OTA and bias device now carries
   the nf of its drawing (MT 20, M1 and M2 8, M6 and M7 4, the rest 2), with
   the areas and perimeters of shared diffusion, and the extracted and
   schematic operating points agree within 0.1 mV.

1.5 Cc against the drawn X node
   Cc = gm1 Cx / (gm3 - gm1) was sized on an estimated Cx. The extraction
   gives 45.9 fF of wiring at X, 16 fF of it the fringe from Cc's top plate
   (INN) to X. Cc went to 13.55 um square, 375 fF of plate and 15 fF of
   fringe. Differential phase margin on the extracted core: 78.7 to
   87.5 deg (`signoff run signoff/core.toml`).

1.6 Common-mode dip at the start of phi2
   At the start of phi2 the output common mode dips. During slewing the sink side carries M times 2 I1, about 95 uA, and the source
   side I8 + I9, about 69 uA, so each output loses about 13 uA of common-mode
   current until the loop is linear. N = 3 balanced the two currents (a dip
   of 53 mV in that scratch run), but the common mode then rang (+20 mV at 10 ns, 2.2 mV left at
   20 ns at ss, -40 C), and that change was dropped. The dip is now carried
   by a faster CM loop (2.5 and 2.6).

1.7 Path from output common mode to residue
   The residue error 40 ns into phi2 followed the output CM at about 1 %. In
   a scratch deck an ideal CM servo moved the static residue by less than
   0.01 mV for a 20 mV CM offset, so the path is dynamic: the residue tail
   follows the CM transient through the summing nodes, where Cc and the
   array load the CM loop. The same deck with an ideal, fast CM servo cut the
   40 ns error at tt from 0.021 to 0.0006 mV. The fix is a faster CM loop and
   the reset phase (2.5, 2.6, 7.2); the settle deck prints the CM error 20
   and 40 ns into phi2 beside the residue error.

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

2.4 Leakage-balance devices removed
   The balance devices of 2.3 were tuned to the kit model with no margin for
   real junctions, and existed only for the loop deck. The loop deck now
   holds each floating node once, to a driven node, through a large inductor
   at its phi2 voltage in steady conversion, so the holds form a tree and
   carry no DC error; it fails if any hold carries 10 nA or more. The
   devices left cmfb.sp and caparray.sp. The hold currents are 0.003 to
   0.017 nA on the extracted core.

2.5 A wider M9 does not speed the CM loop
   The CM crossover was 0.20 to 0.23 of the differential one, and doubling
   M9's width left the CM loop gain flat: the sense-capacitor divider
   Cs / (Cs + Cgs9) falls as fast as gm9 rises. M9 went to l = 0.5 um at a
   quarter of its gate area (10.4 um in two fingers a side, most of the Z
   current), and the sense and switched capacitors from 5 to 6 um square
   (75 fF, three times M9's gate load on VCTL). The CM crossover is now 17 to
   26 MHz, 0.37 to 0.39 of the differential one, with 85 to 90 deg of CM
   margin, on the extracted core.

2.6 CMFB reference
   With VBP as the CMFB's reference, VCTL settles where M9 carries the
   current that a bias unit's gate voltage gives, and M9 (l = 0.5 um) and the
   bias units (l = 2 um) drift apart over process, temperature and resistor
   corners. At ss, 85 C, 1.71 V with resistors and capacitors low, the output
   CM missed VCM by 22 mV and the loop deck's 20 mV check failed. The
   reference is now VBC, the gate of a replica of one M9 finger at its design
   current in the bias (XMPR, XMNR). The loop deck's output CM offset is 1.4
   to 6.3 mV at the four corners on the extracted core, and 1.1 to 7.8 mV at
   the crossings in a scratch run on the schematic.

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
   kept the shift within 0.25 mV, against a redundancy of 150 mV: 8 pF of MIM
   for a shift the redundancy absorbs 70 times over. The taps now carry
   0.5 pF each. The comparator deck takes the DUT's threshold from sources at
   the tap levels through 50 ohm and loads the real taps with the second
   comparator, and prints the shift: 1.4 to 2.1 mV over the four corners,
   with resolve times of 0.56 to 1.09 ns.

4.3 Comparator offset
   The offset deck ramps the input past each threshold with the ladder in
   place. Over 30 mismatch samples at tt, mean -/+ 3 sigma of the trip
   error spans -38.5 to +30.1 mV (high) and -38.1 to +41.9 mV (low), within
   a third of the 150 mV redundancy (`signoff sim signoff/stage1.toml offset
   --corner tt`, schematic). Because the sign-off statistic takes 3 sigma
   about the mean on the side of the limit, each comparator has a row on
   each side. The deck first printed the low comparator's error with its
   sign reversed; the two sides of its distribution are now the right way
   round.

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

7.2 Output reset against the open-loop OTA
   The output reset opened with phi1, so in the gap before phi2 the loop was
   open, and a kick on the floating summing nodes drove the residue to
   -1.47 V at tt before a +0.6 V residue. The controller now has a reset
   output that holds the outputs at VCM through the whole phi1 half and falls
   on the edge that raises phi2. With the reset switches at w = 3 um (nfet)
   and 6 um (pfet) the residue 0.5 ns before phi2 was still 81 mV at ss,
   -40 C: the open-loop OTA drives its slew current into the reset until
   phi2. At four times the width it is 5.8 to 15.5 mV over the corners
   (settle deck, extracted core), and a driver of its own (wn = 5) drives the 150 fF of RSB.

8. Benches
----------

8.1 Stopped clock in the wrong slot
   The settle deck first stopped CLK one clock late, in the gap after phi2,
   where the open-loop OTA rails. The awake start is inside slot 0, so a
   conversion starts half a clock before its nominal time; the stop now falls
   in slot 18.

8.2 Loop deck at a latched operating point
   With the holds of 2.4 the DC operating point at the slow corners has a
   second solution, with the outputs at the rails and the summing nodes off
   VCMI, and ngspice found it from its default start. A .nodeset at the
   steady-conversion levels starts the solver on the right side. A hold drawn
   as an inductor, a source and a resistor with an inner node of its own left
   that node floating at DC; the elements now run in series with no
   floating node.

8.3 Power bench over its run-time budget
   The power bench woke the stage from reset and took 366 s at tt. The
   gate-level controller now starts awake in slot 0, as the behavioural one
   does, and the bench averages two whole conversions, one of each decision,
   from the first phi2. It ran in 88 s alone on the machine, before the
   reference of 2.6, and in 133 s within the sign-off run, which gives
   0.87 mW at tt.

8.4 Wake after a long sleep
   The wake deck slept 300 ns with CLK running. A third case sleeps 20 us
   with the clock source stopped (two pulse sources in series with a limited
   count), restarts CLK 100 ns before EN, and prints the drift of 13 nodes
   over the last 4 us of the sleep; the post script fails if any still moves
   by 1 mV. .tran takes a maximum step of 100 ns, so the sleep is not cut
   into print steps.

9. Layout
---------

9.1 Output to summing-node coupling
   Each output of the OTA runs beside the summing node of its own feedback
   path, and coupling between them adds to Cf (0.05 fF moves the jump by
   0.01 %). The drawing keeps the summing nodes away from the outputs, and the
   extracted netlist of `signoff run signoff/core.toml` has no coupling
   element between an output and a summing node: layout/coupling.py prints
   0.0000 fF for all four pairs, against 0.02 fF a side.

10. Crossings
-------------

Outside CI, once, each block's shortest bench ran at the crossings that the
specification's ranges allow beyond the four sign-off corners: ss at
-40 C and 1.89 V with resistors and capacitors high (ss_cold_1v89); ff at
85 C and 1.71 V (ff_hot_1v71); ss at 85 C and 1.71 V with resistors and
capacitors low (ss_hot_rc_low); ff at -40 C and 1.89 V with resistors and
capacitors high (ff_cold_rc_high). The runs are `signoff sim` of the
project's benches on 2026-12-25, on the circuits of commit 16b3426 with the
OTA and CMFB extracted, from a scratch configuration that differs from
signoff/stage1.toml only in its corners (not kept). Every row that these
benches carry is met at every crossing; settling_20msps, a stretch row, is
missed as at the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold_1v89
     - ff_hot_1v71
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - ota_open: DC gain, UGF into 1.05 pF, Gm, current
     - 69.8 dB, 147 MHz, 1.09 mS, 173 uA
     - 63.1 dB, 152 MHz, 1.04 mS, 273 uA
     - 60.6 dB, 169 MHz, 1.23 mS, 334 uA
     - 70.7 dB, 148 MHz, 1.08 mS, 175 uA
   * - loop: phase margin, CM phase margin
     - 82.0, 88.7 deg
     - 85.7, 86.2 deg
     - 84.8, 84.4 deg
     - 81.9, 87.8 deg
   * - loop: summing-node and output CM offsets, largest hold
     - 1.3, 5.4 mV, 0.006 nA
     - 1.8, 3.1 mV, 0.018 nA
     - 3.7, 8.4 mV, 0.016 nA
     - 0.01, 1.7 mV, 0.006 nA
   * - startup: bias start-up, bias current
     - 128 ns, 123 uA
     - 127 ns, 148 uA
     - 118 ns, 183 uA
     - 129 ns, 119 uA
   * - comparator: trip shift, resolve time
     - 1.54 mV, 0.84 ns
     - 1.91 mV, 0.63 ns
     - 1.85 mV, 0.90 ns
     - 1.72 mV, 0.56 ns
   * - drivers: slowest edge, pair skew, RS fall before P2 rise
     - 0.199 ns, 59 ps, 29 ps
     - 0.202 ns, 62 ps, 45 ps
     - 0.256 ns, 57 ps, 98 ps
     - 0.160 ns, 50 ps, 5 ps
   * - pdcurrent at 85 C
     - 0.0030 uA
     - 0.0128 uA
     - 0.0024 uA
     - 0.0156 uA
   * - settle at 10 MS/s: error at 40 ns, reset residue, CM at 20 and 40 ns
     - 0.014 mV, 5.2 mV, 0.13 and 7.5 mV
     - 0.008 mV, 11.1 mV, 5.2 and 4.0 mV
     - 0.002 mV, 21.0 mV, 11.2 and 10.8 mV
     - 0.007 mV, 4.2 mV, 3.0 and 2.7 mV
   * - settle at 20 MS/s: error at 20 ns (stretch)
     - 4.04 mV, missed
     - 0.94 mV, missed
     - 0.14 mV
     - 2.86 mV, missed

At ss_hot_rc_low the bias runs high (low resistors) and hot, and the OTA's
gain falls to 60.6 dB; the loop gain there is 53.4 dB. The reset switch
opens up to 98 ps before phi2 closes the loop, both driven from one clock
edge; the reset residue stays within 21 mV. No block stopped working, so no
crossing was added as a row.

10.1 OTA open-loop deck against the drawn OTA
   benches/ota_open.sp probed the gm of M1 and M2 by device name, which the
   extracted netlist does not have (its devices are the extractor's
   fingers), and the deck failed at every crossing. It now prints figures
   at the ports only: gain, UGF, Gm and its real part at 10 kHz, which is
   negative when the mirror paths subtract.

11. Real-number model and its bench
-----------------------------------

11.1 Reference droop of the ladder
   The first model took its reference at the pins equal to the bench's
   0.6 V. The transistor jump at tt, code 19, was then 0.2 % below the
   model's, because the ladder (24 kohm) draws 25 uA through the 25 ohm
   source of each reference pin. The MDAC block run has no ladder, so the
   model now takes the ladder's resistance from its own run at the corner
   and divides the bench reference as the pins do. The difference fell to
   0.0004 % (model bench at tt).

11.2 Parameter file read as a string case
   Icarus 13 takes a case statement on a string variable with a run-time
   "VVP ERROR" per line and carries on with the design values, so the first
   model runs ignored every parameter. The reader is now an if chain, and
   the bench fails a model run whose output holds "ERROR".

11.3 Selects read on their own edge
   The model took D from sel_p and sel_n on the rising edge of phi2, the
   edge on which the controller changes them. Icarus happened to update the
   selects first. D is now read from the decision register, which settles
   in phi1.

11.4 Slew rate from the steepest slope
   The steepest 1 ns of the 0.6 V step holds the kick of the switches as
   phi2 closes, and the rate read there (0.124 V/ns at ss_cold) brought the
   model's step in 3 ns early. The transistors ring after slewing, so no
   rate read off the slope places the end of the step. The bench now takes
   the rate that brings the model within 5 % of the step when the
   transistors get there (0.087 V/ns at ss_cold). The model still does not
   ring: the largest step at ss_cold overshoots by 6 mV near 15 ns on
   transistors and not in the model (doc/settling.png), and both are within
   0.02 mV of final at 40 ns.

12. Noise
---------

12.1 Amplify-phase noise three times the plan
   .noise of the MDAC frozen in phi2, taken across the stage 2 capacitors,
   gives 463 to 590 uV rms at the output, 231 to 295 uV at the input,
   against 95 uV in the plan (noise bench, extracted core). A breakdown by
   device at tt puts 95 % of it in the OTA. The M3 diodes alone give 65 % of
   the output noise power, then M1, M4 and M5. The mirror paths copy the
   diode's noise current to the outputs with the gain M + N that they give
   the signal, and M3 runs at a higher gm than M1 by design (R2), so it adds
   more input-referred noise than the input pair. About a third of the
   power is flicker noise of the l = 0.5 um nfet mirrors, integrated from
   1 kHz. The plan's budget counted the OTA as a plain folded cascode. The
   SNDR stretch row is met at tt with this noise (section 8 of the
   datasheet). The figure stands in signoff/pending against the plan's
   budget; a longer M3 and mirror devices would lower the flicker part at
   the cost of the X pole.

12.2 Sampling noise that did not converge
   The first sndr bench took the sampling noise as .noise across Cs with the
   array in phi1. Its integral kept rising with the upper limit (91 uV at
   1 GHz, 109 uV at 10 GHz, 115 uV at 1 THz at tt), because the small
   parasitic nodes of the switches and bottom plates add noise of their own
   far above any sampling bandwidth. The bench now takes kT/C, with C the
   capacitance that the input charges through the top-plate switches in
   phi1, from an AC run of the array at the corner. That C counts the trim
   section's units at full weight although they reach the summing node
   through the bridge, so the figure is a little low: 80 uV at tt against
   91 uV for Cs and Cf alone (kT/C of 1 pF), which changes the total noise
   with the amplify phase's 295 uV by 1 %.

13. Controller flow
-------------------

13.1 Comparator budget at 20 MS/s
   At 2.5 ns a slot, the comparator outputs reach the decision register
   2.5 ns after the latch edge at the slow corner (latch driver and resolve
   time), which is the whole slot. The routed controller then has -1.88 ns
   of setup slack on cmp_hi to dout[0] at 400 MHz (flow bench), while it
   closes with 0.50 ns at 200 MHz. A 20 MS/s stage would give the
   comparators two slots.

14. Sampling near Nyquist
-------------------------

14.1 Transmission gates near threshold
   The sine bench (benches/sine.sp, 64 conversions of a -1 dBFS tone at
   31/64 of the sample rate, code 19) was first run on the landed stage,
   whose input switches were lvt transmission gates driven from VDDD. The
   runs are `signoff sim signoff/stage1.toml sine` at each corner on the
   circuits of commit ff4bc57 with the sine deck added, the OTA and CMFB
   extracted. THD is taken from the unquantised rebuild, harmonics 2 to 5.

   .. list-table::
      :header-rows: 1

      * - Corner, rate
        - THD (dBc)
        - HD3 (dBc)
        - SNDR, 9-bit back end (dB)
      * - tt, 10 MS/s
        - -65.8
        - -66.1
        - 58.5
      * - ss_hot, 10 MS/s
        - -69.9
        - -75.2
        - 60.5
      * - ss_cold, 10 MS/s
        - -56.4
        - -56.5
        - 54.0
      * - ff_cold, 10 MS/s
        - -72.9
        - -73.5
        - 60.3
      * - tt, 20 MS/s
        - -60.5
        - -60.8
        - 57.6
      * - ss_cold, 20 MS/s
        - -48.7
        - -48.8
        - 47.6

   At ss, -40 C and 1.71 V both devices of each gate sit near threshold
   around VCM, so the on-resistance follows the input and the sampled value
   lags the tone by an input-dependent amount. The input switches of Cs and
   Cf are now single lvt nfets whose gates a bootstrap per side drives
   VDDA above the input (spice/bootstrap.sp).

14.2 Boost node below ground at the start of track
   In the first bootstrap the bottom plate BOT was released as the track
   phase began. While G drew its charge from TOP and PG discharged into BOT,
   BOT floated and dipped 0.27 V below VSSA, so the start device MK1 saw
   2.17 V from gate to source at ff_cold (`signoff sim` of the stress bench,
   schematic). BOT is now held
   until G has risen, through a slow inverter (HD), and PG is discharged to
   VSSA through MKD during the same window, not into BOT. The worst device
   voltage fell to 2.00 V, then to 1.95 V with MBD twice as wide, and reads
   1.957 V in the stage1 run of the CI run of 2406b3c.

14.3 Kick on the delay node
   The slow inverter that delays BOT's release had only its own 1 fF, and
   HB's rising edge coupled through its gate overlap to 2.09 V, above
   VDDA. A 10 fF MOS capacitor on HN holds the kick under VDDA and sets the
   delay.

14.4 First conversion of an awake start
   A bench that starts awake sits in phi1 at its operating point, where
   nothing sets the charge on the boost capacitors. The first conversion
   then sampled through a switch with about half its gate drive, 104 mV
   wrong at ss_hot, which the sine record showed as a flat spectrum of
   harmonics near -46 dBc. The benches that start awake now include
   benches/awake.sp, which starts each boost capacitor at VDDA across on the
   deck's first input level, as in steady conversion. The product itself
   charges the capacitors in power-down and in every hold phase.

14.5 Floor of the sine record
   The unquantised rebuild of the sine bench shows a floor of about
   -85 dBc in every bin, which puts about -79 dBc into the four harmonic
   bins. The same ss_hot record run again with reltol at 1e-5 in place of
   1e-4 (the run folder of `signoff sim` with only that option changed,
   run by hand with signoff's ngspice settings) gave THD within 0.03 dB
   (-76.63 against -76.60 dBc), so the floor is the stage's own
   conversion-to-conversion error and not the simulator's tolerance. The
   bench keeps 1e-4, which takes half the time.

14.6 Tracking fit against the record's THD
   The sndr bench fits the front end's tracking error as
   (b0 + b1 x + b2 x^2) x' + (c0 + c1 x + c2 x^2) x'', which holds the
   second and third harmonics in both phases but not the fourth and fifth.
   Its first check asked the fitted THD to agree with the record's within
   1.5 dB, and at ff_cold the fit gave -89.7 dBc against -87.1 dBc, so the
   sndr row gave no value in the first sign-off run with the bootstrap
   (the fifth harmonic of the record, about -93 dBc, is what the fit
   leaves out). The check now bounds the distortion power that the fit
   misses or adds, at -84 dBc, 10 dB under the front end's budget of
   -74 dBc, where it moves a 58 dB SNDR by under 0.01 dB; the bench prints
   it as track_missed_dbc.

14.7 Leakage of the pass device in power-down
   In power-down the bootstrap keeps TOP at VDDA and G at VSSA, so the pass
   pfet MPS stands off with the whole supply across it. At w = 8 um and
   l = 0.15 um it raised the power-down current at ff and 85 C from
   0.016 uA to 0.91 uA (pdcurrent, `signoff sim` at ff_cold). At l = 0.25 um
   and w = 10 um it is 0.33 uA, within the 2 uA limit and the plan's
   0.6 uA of analog leakage.

15. Sign-off run time
---------------------

The entries below come from runs of the stage1 benches at tt, by
`signoff sim` or by hand in its run folders with its ngspice settings, on
the circuits of commit 1291f26, OTA and CMFB extracted. CPU seconds are
user and system time of the runs, taken with other runs sharing the
machine's 8 cores, so they compare with each other and not with the
README's table.

15.1 Print step taken as the maximum step
   With no maximum step on .tran, ngspice takes the print step as the
   largest step. The model bench's block runs (print step 0.1 ns) therefore
   crossed each of their 100 ns holds in 1000 steps, and the settle deck
   (0.2 ns) its two 300 ns holds in 3000. The clock of both decks was a
   free-running pulse gated by a B source, whose breakpoints every 2.5 ns
   stayed while the clock was stopped. The block runs now take their clock
   as a PWL of its edges with none in a hold, and the settle deck as three
   pulse sources in series with a count each, as the wake deck does. Each
   deck gives .tran a maximum step of its own. The corner block run at tt
   gave the figures below (reltol 1e-4 except the first row).

   .. list-table::
      :header-rows: 1

      * - Block run
        - CPU (s)
        - tau_ns
        - delay_ns
        - Model jump error (%)
      * - 0.1 ns steps, reltol 1e-5, as before
        - 128
        - 2.5004
        - 0.866
        - -0.014510
      * - 0.1 ns steps
        - 93
        - 2.5005
        - 0.866
        - -0.014510
      * - 0.25 ns
        - 77
        - 2.4994
        - 0.868
        - -0.014509
      * - 1 ns
        - 63
        - 2.4848
        - 0.897
        - -0.014506
      * - 5 ns
        - 53
        - 2.4841
        - 0.899
        - -0.014506

   Above 0.25 ns the time constant reads short, because its fit takes the
   residue between time points, where the straight line between two steps
   lies off the exponential. The corner run keeps 0.25 ns. The search run is
   read only at its held points, and at 5 ns it took 46 s against 114 s
   with the same jump errors to 1e-6 %. Holds of 50 ns in place of 100 ns
   saved nothing more once the step had opened and moved cm_coupling by
   7 %, so the holds stay. The settle deck at 5 ns took 42 s against 93 s
   for its two rates at tt and gave the same settling error within 0.1 uV
   (0.0044 and 0.0404 mV). The power-down current deck switches nothing.
   With a 50 ns step it took 8 s a run against 50 s at ff_cold, where it
   read 0.33126 uA with either step, and at tt and ss it gave the
   datasheet's 0.042 and 0.0071 uA.

15.2 Offset bench against its step
   The offset bench was tried with a 0.5 ns maximum step in place of its
   50 ps print step. Over its 30 samples at tt, mean - 3 sigma of the high
   comparator moved from -38.5 to -41.9 mV and mean + 3 sigma of the low
   one from +41.9 to +42.7 mV. Each trip point is the first latch that
   decides past the threshold, and near the trip the decision follows the
   time step. The bench keeps its 50 ps step.

15.3 Sine and tracking decks
   The sine deck's runs at tt (10 and 20 MS/s) took 735 s with a 0.5 ns
   maximum step and 755 s with 1 ns, against 791 s with its 0.25 ns print
   step, and their SNDR moved by 0.35 to 1.5 dB, so the deck keeps its
   print step. The array-only tracking deck of the sndr bench took 100 s
   with a 0.25 ns step against 172 s with its 0.1 ns print step, and its
   record's THD moved from -92.9 to -91.4 dBc at tt. The record holds the
   tracking error only to about 2 dB near -90 dBc, and the sndr row, which
   adds a seeded noise draw to a 9-bit quantiser, follows any change of the
   record: with 0.25 ns and KLU it read 58.313 dB at ss_hot in a CI run,
   and with KLU alone at 0.1 ns 58.316 dB (`signoff sim` of the sndr
   bench), against 58.264 dB with the deck as it was, more than a tenth of
   the row's 0.26 dB margin. The tracking deck therefore keeps its step and
   the Sparse solver.

15.4 Bias and ladder run twice at tt
   The model and sndr benches ran the bias start and ladder deck at the
   search conditions (27 C, 1.8 V) and again at the corner, which at tt are
   the same conditions. The corner now takes the search's run.

15.5 reltol of the trim, model and sndr decks
   The trim deck, the model bench's block runs and trim deck, and the sndr
   bench's block runs take reltol 1e-4, where they had 1e-5. The control
   run is `signoff sim signoff/stage1.toml BENCH --at reltol=1e-5` for the
   trim, model and sndr benches at every corner and sample, and the 1e-4
   run `signoff run signoff/stage1.toml` in the work tree, both on the
   decks of commit 7692c22 (Sparse, the tracking deck at a 0.25 ns step).
   Each figure moved by under a tenth of its margin, as the table shows
   (jump error, model difference and SNDR at each corner, 1e-5 against
   1e-4).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - Jump error after trim (%)
        - Model difference (%)
        - SNDR, model (dB)
      * - tt
        - 19, 19
        - 0.01433, 0.01433
        - 0.000343, 0.000343
        - 58.272, 58.272
      * - ss_hot
        - 19, 19
        - 0.00433, 0.00433
        - 0.001340, 0.001340
        - 58.279, 58.279
      * - ss_cold
        - 19, 19
        - 0.02967, 0.02967
        - 0.002226, 0.002224
        - 59.042, 59.042
      * - ff_cold
        - 20, 20
        - 0.04783, 0.04783
        - 0.000312, 0.000309
        - 58.465, 58.465

   The ten mismatch samples chose the same codes at both tolerances (19 in
   every tt sample, 19, 18, 19, 18, 19 at ss_hot) with the same jump errors
   to the printed digit but one, ss_hot sample 1, which read 0.05217 % at
   1e-5 and 0.05225 % at 1e-4. A tenth of the margins is 0.015 % for
   jump_trimmed, 0.013 % for jump_trimmed_mismatch, 0.0028 % for model_jump
   and 0.026 dB for the sndr stretch row.

15.6 Sparse matrix solver
   The decks solved their matrices with ngspice's default Sparse package.
   With KLU (`.options klu`) the tt runs of the convert, wake, trim and
   sine decks gave the same printed figures (to the seventh digit but for
   a few of the wake deck's sleep levels) in 91, 82, 77 and 78 % of the CPU
   time, each run beside its copy on Sparse, and the loop deck gave the
   same margins in 85 %. The transient decks, the loop deck and the block
   runs now take KLU. The noise deck keeps Sparse, because KLU breaks
   .noise (tool and kit notes, section 2), and so does the tracking deck
   (15.3). The offset deck took as long with KLU as without and keeps
   Sparse; the start-up and power-down decks, of 2 to 8 s a run, were not
   tried.

15.7 First step of the settle deck at ss_cold
   The settle deck's first judged conversion is its first conversion from
   the awake start, and the deck did not include benches/awake.sp, so the
   boost capacitors started uncharged (design note 14.4). At tt the step
   still came out at +0.6005 V, but at ss_cold the first input was sampled
   wrong and the +0.6 V step read -0.297 V with Sparse and +0.552 V with
   KLU, whose operating points of the floating boost nodes differed. The
   settling row at ss_cold had therefore judged a 0.3 V step (0.048 mV in
   the stage1 runs of the landings since the bootstrap). The deck now
   includes benches/awake.sp at its first input level. Both steps reach
   +/-0.6005 V at every corner, KLU and Sparse give the same ss_cold
   figures (0.0251 mV, `signoff sim` of the settle bench), and the worst
   settling error is 0.025 mV at ss_cold.

15.8 Runs past their last reading
   The trim deck ran 17.5 ns past its last residue, 3 % of each of its
   runs, and the wake deck 100 ns past the steady point of its third case.
   Both now end a few ns after their last reading, with the same figures
   to the printed digit at tt, ss_hot and every wake corner. The offset
   bench ramped each comparator's input 100 mV either side of its threshold,
   where the worst sample of 30 trips 36.5 mV away; it now ramps 75 mV, 1.5
   times the offset rows' 50 mV, on the same 1 mV grid of input levels at
   the latch edges, and gave the same offsets at every sample.


15.9 CPU time of the CI runs
   The table gives the CPU seconds of the main benches, all runs of each,
   in the CI runs of this step (a fresh clone, `.ci/run`, 8 cores, taken
   from /proc by run folder) beside the plan's reference run of 1291f26.
   7692c22 holds reltol 1e-4, the opened steps, the single bias run and
   the tracking deck at 0.25 ns (15.1, 15.3 to 15.5), ec2a851 adds KLU
   (15.6), also in the tracking deck, and
   f064856 takes the tracking deck back to its own step and Sparse (15.3),
   starts the settle deck's boost capacitors charged (15.7) and shortens
   the trim, wake and offset runs (15.8). 6cc5cfa changes documents alone.

   .. list-table::
      :header-rows: 1

      * - Bench
        - 1291f26 (plan)
        - 7692c22
        - ec2a851
        - f064856
        - 6cc5cfa
      * - trim
        - 4,071
        - 3,026
        - 2,584
        - 3,081
        - 2,031
      * - sine
        - 2,395
        - 3,268
        - 2,285
        - 2,308
        - 2,082
      * - sndr
        - 1,978
        - 1,401
        - 1,143
        - 1,558
        - 1,363
      * - convert
        - 1,206
        - 1,527
        - 1,224
        - 1,535
        - 1,100
      * - model
        - 1,194
        - 779
        - 574
        - 542
        - 429
      * - wake
        - 775
        - 1,067
        - 760
        - 849
        - 663
      * - offset
        - 408
        - 462
        - 458
        - 341
        - 307
      * - whole CI run
        - 12,661
        - 12,341
        - 9,744
        - 10,927
        - 8,601

   The convert and sine decks were the same in the runs of ec2a851 and
   f064856, yet the convert bench took 1,224 s in one and 1,535 s in the
   other, so a bench's CPU time on this machine moves by up to a quarter
   between CI runs, with eight runs sharing the cores. Alone, the trim deck
   at tt took 34 s, against 43 s with three other runs beside it. The
   plan's reference run also ran the unchanged decks faster: the sine
   bench's runs, on Sparse there and here, took 2,395 s there against 3,268
   s in the run of 7692c22. The same code took 10,927 s in the CI run of
   f064856 and 8,601 s in that of 6cc5cfa, so the 10,000 s aimed at is met
   in one run of two, and the aim stays in signoff/pending. The further
   cuts that were tried moved figures (the sine deck's step, 15.3; the
   offset deck's step, 15.2; the tracking deck, 15.3) and were not kept.

15.10 CPU time of the bootstrap repair
   The CI run of 4948681, with the repaired bootstrap, the stress bench
   from a wake at every corner and its fault, took 15,977 CPU seconds
   (2237 s of wall time), against the plan's 11,000, and that of 149c3e8,
   the same code, 13,742 s (1916 s) with the same figures. A CI run of the
   landed commit ec8aa19 in a fresh clone on the same day took 11,402 CPU
   seconds (1750 s), so the repair costs about 2,300 to 4,600 s in CI
   runs. Pairs
   of runs side by side, each with the landed and the repaired circuits,
   give the cost of the circuit itself: the trim bench at tt 280 s against
   245 s (`signoff sim` under `time`), the wake deck at tt 371 s against
   298 s and the sine deck at tt 540 s against 457 s (ngspice by hand in
   the CI runs' folders, `rusage`), so 14 to 24 % more, with 6 to 8 % more time points and Newton
   iterations and about 16 % more device evaluation per iteration, from
   the edge logic's added devices. The stress bench's five runs add about
   500 s. At the ss and ff corners the operating point of decks that start
   without the boost capacitors' charge still fails Newton and gmin
   stepping and takes source stepping, 10 to 13 s each time, seven times
   in most trim runs (trim logs of the CI run), which the landed bootstrap
   needed in three runs of fourteen. The rest is the run-to-run spread of
   CPU time under eight concurrent runs, which moved the same landed decks
   by up to a quarter (15.9). Two cuts are left for the next step: the
   boost capacitors' charge (benches/awake.sp) in the trim and model decks,
   whose first conversion no figure reads, so their operating points need
   no stepping, and fewer devices in the edge logic, whose MOS capacitors
   could be MIM units. The aim stays in signoff/pending.

16. Bootstrap repairs
---------------------

The runs below are `signoff sim signoff/stage1.toml stress` on the
schematic bootstrap and array of this step, OTA and CMFB extracted, with
the stress deck that starts in power-down and wakes (benches/stress.sp).
"The landed bootstrap" is that of commit ec8aa19, run on the first form of
that deck (seven conversions, the same edges judged) with the same figures
(tools/stress.py).

16.1 Crowbar from the input pins at both phi1 edges
   The landed bootstrap tied VIN to BOT through MIN, whose gate is G, while
   MBD still held BOT at VSSA: as phi1 rose, BOT was held until G had
   risen, and as phi1 fell, MBD took BOT back while G was still falling. In
   a conversion after one at VCM, where the plates draw almost nothing, each
   pin drew 0.375 to 0.693 pC around the rise of track (tt, ss_hot,
   ss_cold, ff_cold), and 0.068 to 0.154 pC around the fall of phi1, with up
   to 1.95 mA at ff_cold. MIN is gone. BOT now reaches VIN through a gate
   MTN/MTP driven from VDDA. T, which closes it, rises only once HD has
   fallen, and HD, which holds BOT on VSSA, rises only once TB has, so
   neither conducts until the other is off and the input pins have no path
   to a rail. The same figures read 0.057 to 0.061 pC and 0.028 to
   0.037 pC in the stage1 run of the CI run of 4948681. What remains at the rise is the charge that lifts BOT with the
   capacitor to the input; at the fall, the channel charge of the input
   switches.

16.2 Boost charge drawn from the pin at the end of track
   The first cut of the repair ended track as before, pulling G down while
   BOT still rode on VIN. The pull-down drew G's charge out of TOP through
   MPS, and BOT, tied to the pin, made it up from the input: 0.25 to
   0.35 pC at the fall at ff_cold. The end of track now opens MTN/MTP
   first, returns BOT to VSSA with G still up, and only then lets the
   pull-down take G (HL waits for HD), so that charge comes from VSSA.

16.3 G behind a falling BOT
   With BOT returned to VSSA by the full 8 um of MBD, G and TOP followed
   through the capacitor but G lagged behind MPS, and MK2 saw 2.03 V from
   gate to source at ff_cold. HD now rises through a pfet of 0.42 um, so
   MBD turns on over about half a nanosecond and G keeps up.

16.4 Kicks on the edge logic
   The new gates brought nodes that the fast edges of TR, HB and TB push
   beyond the rails, and at 1.89 V only 90 mV separate a rail from the
   1.98 V rule. The worst device read 2.114 V at ff_cold on the first cut
   (HLM and HL kicked up as TR rose), then, in three attempts at the
   plan's aim of 1.92 V: 2.008 V with 10 fF on HL; 1.964 V with the pfet
   stacks reordered (the internal node of T's NOR had floated at 2.008 V
   once both pfets were off), XPL1 narrowed and 5 fF on TD; 1.950 V with
   HN's capacitor doubled to 20 fF, MLO halved and MBD doubled (ss_hot at
   1.89 V: 2.111, 2.009, 1.964, 1.950 V). Each time the worst pair was a
   gate-drain or drain-source pair of the edge logic or MTP's gate
   against a BOT kicked below VSSA. The gates were then rebuilt for 16.10,
   and the first form without stacks read 2.22 V: HL, left undriven
   between the fall of TR and the rise of HD, took the channel charge of
   the long XNL and sat at -0.19 V. With a pull-down on each gate that
   holds its output until the signal it waits for arrives, and 10 fF on
   HL and on T, it reads 1.969 V at ff_cold and 1.966 V at ss_hot at
   1.89 V (HN and HD at the first edge after power-down). The aim is not
   met and stays in signoff/pending.

16.5 Bottom plate below VSSA as the supplies go down
   When VDDA falls, the hold pull-down loses its gate drive and the falling
   gate of MCS pulls G below VSSA through its gate capacitance, to -0.14
   to -0.2 V. MCH, whose gate is G, then keeps draining TOP into the dead
   VDDA after MBD has lost its own gate drive, and BOT follows TOP down
   through the capacitor. 70 ns after the supplies reached 0 it read
   -0.158 V at tt and -0.17 V at ss_hot with MBD a regular 8 um nfet. An
   hvt MCH alone gave -0.153 V at tt, an lvt MBD -0.113 to -0.12 V, and an
   lvt MBD of 16 um, kept, -0.083 V at tt and -0.114 V at ss_hot, the worst
   corner. BOT was still falling there, so the stress deck now runs 1 us
   past the supplies' fall: at ss_hot BOT reads -0.123 V after 100 ns,
   -0.139 V after 500 ns and -0.144 V after 1 us, still falling by about
   1 mV every 100 ns as the capacitor's charge leaks away.

16.6 EN falling in track
   EN low raises PDA at once, and the array's plate holds, gated by PDA,
   tied the plates to VCM while G was still up: VINN, at 0.45 V, took
   -0.164 pC from VCM around the edge at ff_cold. The holds now take PH =
   PDA and HD from the bootstrap, which rises only once G has fallen and
   BOT is back on VSSA, and the same pin draws +0.125 pC, which is the
   summing nodes following VCMI down as the switches let go. tools/stress.py
   prints this edge and does not judge it as a fall of phi1.

16.7 VDDA lost with EN high
   A variant of the stress deck (VDDA from 1.89 V to 0 in 10 ns in the
   fourth phi1 at ff_cold, EN, CLK, VDDD and the +0.8 V input kept), run by
   `signoff sim` on the first form of the repair, whose MCH, MCS and NAND
   of P1 are those kept, leaves
   G and TOP at 2.71 V with nothing to discharge them: MCH reads 2.72 V
   from gate to source and MCS from gate to drain, the NAND of P1 2.10 V,
   and VINP draws 3.6 mA through the n-wells of its pfets on the dead VDDA.
   A discharge of G alone would not help, since MCH sits between TOP and
   VDDA and TOP would keep its charge, so none is added. The datasheet's
   sequencing rule keeps the stage out of this case (EN low at least
   100 ns before either supply falls, inputs and references only while
   VDDA is up).

16.8 Split supplies
   The stress bench was run once at ff_cold with VDDA and VDDD apart
   (`signoff sim signoff/stage1.toml stress --corner ff_cold --at vdd=1.89
   --at vddd=1.71`, and the reverse), and the power-down current bench at
   ff and 85 C the same way. With VDDD at 1.89 V and VDDA at 1.71 V the
   power-down current read 48.3 uA (86.6 uA with the landed bootstrap),
   far over the specification's 2 uA. In power-down the StrongARM sits in
   reset, so both inputs of its output SR latch are low and the latch has
   no set state. From the operating point the high comparator's latch sat
   at its middle point, Q and QB at 0.775 V, which the bench's 50 ns steps
   held through the run: the latch drew 32 uA from VDDA, and CMPH half
   turned on the controller's NAND that reads it, 16 uA from VDDD. With
   equal supplies the same point costs far less. Each comparator now
   clears Q through an nfet driven by PD, with a dummy on QB. The table
   gives the figures with that change.

   .. list-table::
      :header-rows: 1

      * - VDDA, VDDD (V)
        - Worst device (V)
        - Power-down current (uA)
      * - 1.89, 1.89
        - 1.969
        - 0.491
      * - 1.89, 1.71
        - 1.966
        - 1.220
      * - 1.71, 1.89
        - 1.937
        - 0.291

   The equal-supply row is the stage1 run of the CI run of 4948681, the
   others `signoff sim` runs of the same circuits. The equal-supply figure
   rose from 0.331 to 0.491 uA with the repaired bootstrap (not split
   further by device), within the plan's 0.6 uA of analog leakage. The two devices added to each comparator take mismatch
   draws, so the low comparator's 30 offset samples are new draws: mean
   -/+ 3 sigma -31.9 and +29.5 mV against -38.1 and +41.9 mV before
   (`signoff sim` of the offset bench at tt); the high comparator, drawn
   first, reads as before.

16.9 Initial charge of a stage that starts awake
   benches/awake.sp started each boost capacitor at VDDA above the input,
   which over-boosted the first conversion of every deck that starts awake.
   In steady conversion the woken stress run (stage1 run of the CI run of
   4948681, schematic bootstrap) reads G - VIN = 0.934 VDDA - 0.026 VIN at
   tt (0.928 to 0.945 VDDA and 0.023 to 0.029 over the corners), and its
   first conversion after power-down reads the same within 2 mV, since power-down leaves the capacitor charged as a hold
   phase does. awake.sp now starts G and TOP at that level.

16.10 Operating point of the edge logic
   The first CI run of the repair used 2.2 times the CPU seconds of the
   landed stage on the convert, trim and wake benches (a fresh clone of
   f0631cb, stopped before its end). An operating point of the stage in
   track failed plain Newton and gmin stepping and took 5,432 iterations
   of source stepping, 13 s, against 35 iterations with the landed
   bootstrap, and every deck pays it at least once, the trim deck at each
   search step. The cause was the NOR gates of the edge logic: in track
   both inputs of three of them are high, so the node inside each pfet
   stack floats, and the cross-coupled pair of HD and T is a loop of
   positive feedback. Initial guesses on the floating nodes alone brought
   the point to 48 iterations. The gates now have no stacks. Each pulls up
   through one pfet whose source is the signal it waits for (HD from TB,
   T from HDB, HL and PH from HD) and pulls down through parallel nfets,
   one of which holds the output until that signal arrives. The operating
   point takes 45 iterations, 0.14 s, and the settle deck at tt 56 s of
   CPU for its two runs against 64 s with the landed bootstrap and 98 s
   with the NOR gates (`signoff sim`, with other runs beside them).

16.11 Switch turn-off at 20 MS/s
   The end of track now takes three steps before the pull-down reaches G
   (the gate opens, BOT returns to VSSA through a slowly rising HD, then
   HL rises), so the input switches are off (G within 0.3 V of the lower
   of VIN and 0.45 V) 3.6 ns after phi1 falls at ss_cold, 2.9 ns at tt
   and 2.1 ns at ff_cold (stress bench of the CI run of 4948681), against
   about 1 ns with the landed bootstrap. At 10 MS/s phi2 begins 5 ns after
   phi1 falls. At 20 MS/s the gap is 2.5 ns, so at ss_cold and tt the
   input switches still conduct as phi2 connects the Cs plates to the
   references. In that run sine_thd_20msps reads -60.3 dBc and
   sine_sndr_20msps 55.08 dB at ss_cold, against -62.5 dBc and 57.56 dB
   before, and settling_20msps 3.55 mV against 3.91 mV. Both sine rows are
   stretch rows that the 20 MS/s mode must close, and that mode needs the
   end of track within its gap at ss_cold.
