.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan, fixes and covering runs
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by working concrete cases through
it. The table below lists each fault found, its severity, the fix taken into
the plan, and the test or run that covers it. Figures are from schematic runs
at tt: ota_open and the operating point from `signoff sim` of the block
benches, the rest from the sign-off run that section 2 of the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With each diode X feeding the mirrors of its own half, the mirror paths
       subtract from the folded path, Gm = gm2 - (M + N) gm1 turns negative
       for M + N of 2 or more, and the MDAC latches.
     - serious
     - Cross-coupled mirrors, X of each half drives Y and Z of the other
       half; Cc from the opposite summing node to X.
     - ota_open bench (gain_db 71.7 dB, gm_paths_ratio 0.91, both positive);
       loop.pm_deg; convert at tt.
   * - R2
     - Cc counted in Cx moves the mirror pole to gm3 / (Cx + Cc), and with
       gm1 = 2 gm3 the phase margin at ss_hot comes out at 46 to 55 degrees.
     - serious
     - Cc = gm1 Cx / (gm3 - gm1) with gm3 above gm1 (M3 at gm/Id 16.9, M1 at
       11.1, operating point at tt). Y, Z and doublet above 6 times crossover.
     - loop.pm_deg and settle.error_mv at every corner. The 6 times placement
       is not met yet and stands in signoff/pending.
   * - R3
     - A CMFB preset in conversion 1 only stores the wrong charge while the
       bias is still starting at ss_cold, and the CM error lasts past the
       sixth phi2.
     - serious
     - Preset in phi1 of each of the first five conversions; M9 off and
       every CMFB plate held in power-down.
     - wake.error_mv at every corner, from a supply ramp and from EN.
   * - R4
     - EN low seen only through the synchroniser leaves READY and DVALID high
       when CLK stops within two edges, or after a 3 ns EN pulse.
     - serious
     - EN low clears the synchroniser, counters, READY and DVALID at once;
       release takes two edges.
     - RTL test tests/rtl/tb_stage1_ctrl.sv (make rtl-test), both cases.
   * - R5
     - The ladder draws 37.5 uA from the reference pins in sleep, which a
       bench summing only VDDA and VDDD does not see.
     - serious
     - Series switch at the VREFN end opens in power-down; the figure sums
       VDDA, VDDD, VREFP, VREFN and VCM.
     - pdcurrent.current_ua at 85 C at every corner.
   * - R6
     - Frozen in phi2, the summing nodes and VCTL have no operating point, so
       loop margins belong to a state that never occurs.
     - serious
     - Each phi2 capacitor shunted by at least 1 Tohm, scaled as 1/C, in
       series with the voltage it holds; the deck checks the summing nodes
       within 10 mV of VCMI and the output CM within 20 mV of VCM.
     - The loop bench's own check, printed as sum_offset_mv and
       cm_offset_mv; the run fails outside the bounds.
   * - R7
     - A trim run that wakes the stage at every step takes 12.5 minutes, and
       CI overruns its limit on 2 cores.
     - serious
     - Every transient but wake and power-down starts awake in slot 0 with
       the preset on; a trim run stays within 40 conversions.
     - Run times recorded in the README, section 6.
   * - R8
     - A model on design ratios is off by 0.13 % at the capacitor corners.
     - serious
     - The model takes A, Cs_eff(code) / Cf and the injection step from
       block runs at the same corner and code.
     - model.jump_diff_pct; the model is not built yet (signoff/pending).
   * - R9
     - Five sign decisions leave up to a whole LSB, and the last decision
       resolves 0.2 mV, finer than the default reltol.
     - serious
     - Neighbour check after the search; reltol 1e-5 in trim decks; a
       search ending at code 0 or 31 fails.
     - trim.jump_error_pct; tests/test_trim.py on known linear jumps with
       the crossing either side of a code.
   * - R10
     - latch rises and phi1e falls on one edge, so deciding after the
       sampling instant rests on matched driver chains.
     - minor
     - The drivers gate latch with the driven phi1e.
     - convert deck measure lat_after_p1e_ns (0.145 ns at tt).
   * - R11
     - Five bits of 0.1 % around code 16 span -1.6 % to +1.5 %, not
       -1.5 % to +1.6 %.
     - minor
     - The caparray targets state code 16 at nominal, -1.6 % at code 0 and
       +1.5 % at code 31.
     - trim.untrimmed_error_pct at code 16.
   * - S1
     - The settling load keeps the previous residue through phi1, so charge
       sharing starts phi2 close to the final value and a weak OTA passes.
     - serious
     - During phi1 the stage 2 load's bottom plates are driven to the
       residue of the opposite polarity, as stage 2's amplify phase would
       leave them, and settling is judged in the phi2 that follows.
     - settle.error_mv (benches/fixture.sp drives the load from vload).
   * - S2
     - Without a true final value, the settling error is taken between 40
       and 45 ns into phi2, which hides a slow doublet tail.
     - serious
     - The settle deck stops CLK in slot 18, so phi2 stays high, and takes
       the final value 240 to 290 ns after the judged instant.
     - settle.error_mv.
