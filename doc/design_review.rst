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
     - ota_open bench, whose real part of Gm at 10 kHz turns negative when
       the paths subtract (1.14 mS at tt on the extracted OTA; on the
       schematic of the first landing 0.91 of gm2 + (M + N) gm1); loop.pm_deg;
       convert at tt.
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
     - RTL test tests/rtl/tb_stage1_ctrl.sv (make rtl-test), both cases;
       the logic bench around the model (logic.failures 0), which also drops
       EN in phi1 and in phi2.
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
     - model.jump_diff_pct at every corner, 0.0001 to 0.0018 % against 0.03 %
       (model bench of the stage1 run, extracted core). The ratio step per
       code is 0.0954 % (ff) to 0.1020 % (ss).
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

Second round
------------

A second review read the first landing's netlists and decks and reran its
settle and loop decks with their waveforms written out; a further review
read the changed plan and reran copies of the loop deck. Its figures came
from the decks' own outputs recombined or rerun outside CI. The figures in
the last column below are the project's own runs after the repairs:
`signoff run signoff/core.toml` and `signoff run signoff/stage1.toml` on
2026-12-25, on the circuits of commit 16b3426, with the OTA and CMFB
extracted from layout/core.py and the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The loop deck combined its injections as (Tv Ti + 1) / (Tv + Ti),
       which printed 100.7 deg of differential margin at tt where
       Middlebrook's form gives 82.1 deg, and read 96.0 deg on a two-pole
       loop of 73.0 deg.
     - serious
     - tools/loopgain.py combines Tv and Ti as T = (Tv Ti - 1) / (Tv + Ti + 2)
       and prints gain, crossover, phase margin and gain margin of both
       loops.
     - tests/test_loopgain.py: the two-pole loop of 73.0 deg, broken where
       its two sides have unequal impedances, reads within 0.5 deg; a
       positive loop, loops without one crossover and garbled or missing
       files fail. Extracted core: phase margin 78.7 to
       87.5 deg, crossover 44 to 70 MHz, gain margin 22.7 to 27.5 dB; CM
       margin 85.5 to 89.6 deg at 17 to 26 MHz.
   * - V2
     - The 1 Tohm holds needed leakage-balance devices in the product, and
       replacing them by inductors closed a loop of holds or forced a state
       other than steady conversion while the node check passed.
     - serious
     - The balance devices left cmfb.sp and caparray.sp. The loop deck holds
       each floating node once, to a driven node, through a large inductor
       at its phi2 voltage, so the holds form a tree.
     - The loop deck fails when a hold carries 10 nA or more; the largest
       hold current is 0.003 to 0.017 nA over the corners.
   * - V3
     - The output reset opened with phi1, and in the open-loop gap a kick
       on the summing nodes drove the residue to -1.47 V at tt before a
       +0.6 V residue.
     - serious
     - The controller's reset output holds the outputs at VCM through the
       phi1 half and falls on the edge that raises phi2, with its own driver;
       the reset switches are four times wider (design notes, 7.2).
     - Icarus test tests/rtl/tb_stage1_ctrl.sv (make rtl-test). Project row
       reset_residue, the residue 0.5 ns before phi2 within 50 mV: 5.8 to
       15.5 mV over the corners.
   * - V4
     - The residue error at 40 ns followed the output CM at about 1 %, the
       CM crossover was 0.20 to 0.23 of the differential one, and a wider
       M9 did not help. The same tail missed settling_20msps (2.43 mV at
       ss_cold).
     - serious
     - M9 at l = 0.5 um and a quarter of its gate area, CMFB capacitors at
       75 fF, and the CMFB referred to VBC, a replica of one M9 finger
       (design notes, 1.6, 1.7, 2.5, 2.6).
     - settle prints the output CM error 20 and 40 ns into phi2: 0.9 to
       6.4 mV and 1.3 to 8.6 mV. settling 0.0035 to 0.024 mV. CM crossover
       0.37 to 0.39 of the differential one. settling_20msps 0.036 to
       4.95 mV, missed at ss_hot and ss_cold; one attempt is recorded in
       doc/settling_20msps.rst and the row stands in signoff/pending.
   * - V5
     - The wake deck slept 300 ns with CLK running; no case covered a sleep
       longer than the slowest power-down node or a wake with CLK
       restarting.
     - minor
     - A third wake case sleeps 20 us with the clock source stopped and
       restarts CLK before EN, at the corner's temperature; the post script
       fails if a sleeping node still moves 1 mV in the last 4 us.
     - wake.error_mv, worst of the three cases: 0.0003 to 0.0054 mV.
   * - V6
     - Coupling from an output to the summing node of its own feedback path
       adds to Cf, 0.05 fF moving the jump by 0.01 %.
     - serious
     - The drawing keeps the summing nodes away from the outputs; the model
       takes Cs_eff / Cf from the extracted MDAC at the corner and code.
     - layout/coupling.py on the extracted OTA, run by make test, fails at
       0.02 fF: 0.0000 fF on all four output to summing-node pairs.
       model.jump_diff_pct, 0.0001 to 0.0018 % (model bench of the stage1 run),
       with r, beta and Vinj from the extracted MDAC at the corner and code.
   * - V7
     - The model row's budget had no share for incomplete settling.
     - serious
     - The model takes its step response (delay, time constant, slew rate,
       CM dip and its coupling to the residue) from step runs of the MDAC
       with the extracted cells at the corner and code.
     - model.jump_diff_pct at every corner, 0.0001 to 0.0018 % (model bench of
       the stage1 run); doc/settling.png compares the largest step at
       ss_cold.
   * - V8
     - 8 pF of MIM on the comparator taps held the trip points within
       0.25 mV against 150 mV of redundancy; the power bench was over its
       run-time budget.
     - minor
     - 0.5 pF on each tap. The gate-level controller starts awake and the
       power bench averages two whole conversions.
     - comparator bench: trip shift 1.4 to 2.1 mV (design notes, 4.2).
       power 0.87 mW at tt.

Third round
-----------

A third review read the stage that completed the specification and ran
short decks outside the project: an array-only tracking deck with a
coherent tone, the trim deck with a stiff reference, the settle deck at
20 MS/s and the noise deck with its per-device breakdown. A further review
read the plan beyond the specification. The rows below are those that the
bootstrapped front end and the sine bench answer. Their figures come from
the stage1 sign-off run that section 2 of the README names, on schematics
of every block but the OTA and CMFB, which are extracted. The other rows
of that round (the jump against the pin reference, the 20 MS/s mode, the
drawn array and comparators, the crossings kept in the tree and the slow
supply ramp) are built in later steps and are not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The lvt transmission gates of the input sat near threshold around
       VCM at ss, -40 C and 1.71 V. The stage sampled a -1 dBFS tone at
       4.84 MHz with THD of -56.4 dBc at ss_cold and -65.8 dBc at tt (sine
       bench on the landed stage, design notes 14.1), while the sndr row
       sampled ideally.
     - serious
     - Single lvt nfet input switches driven by a bootstrap per side
       (spice/bootstrap.sp), 1.2 pF of boost capacitor, bottom-plate
       sampling kept. The model applies the front end's tracking error,
       fitted from its own array-only run (benches/track.sp), at the
       sampling instant.
     - Project row sine_thd at every corner, at most -70 dBc: -76.6 to
       -80.9 dBc. sndr.sndr_db with the tracking error: see section 8.4 of
       the datasheet.
   * - W6
     - The sndr bench took the sampling capacitance from the VCMI current,
       which counted the trim units at full weight and missed the
       summing-node parasitic.
     - minor
     - Sampling noise is sqrt(2 k T C_node) / C_in, with C_node the total
       capacitance at the summing node and C_in the capacitance through
       which the input charges it, both from an AC run of the array at the
       corner and code. The datasheet states that the noise holds sampling
       and the amplify phase of this stage, and stage 2's sampling through
       its own switch (the noise bench integrates across stage 2's
       capacitors), and no later stage.
     - tests/test_sndr.py: 1 pF of each reads 91.0 uV at 300 K, 1.15 pF
       against 1 pF reads 97.6 uV, a factor of 2 in either capacitance is
       caught. sndr bench: C_node 0.91 to 1.19 pF, C_in 0.88 to 1.16 pF.
   * - X2
     - THD from a 64-conversion coherent record rebuilt with an ideal 9-bit
       back end reads about -71 dBc on an ideal stage, so a perfect front
       end would miss a -70 dBc row about half the time.
     - serious
     - tools/sine.py takes THD (harmonics 2 to 5) from the unquantised
       rebuild (D Vref + Vres) / 2 and SNDR from the 9-bit rebuild.
     - tests/test_sine.py: an ideal record at eight phases reads under
       -90 dBc, known HD3 of -60 and -75 dBc and a known HD2 read within
       0.5 dB, a wrong bin, a swapped D or residue sign and missing or
       garbled records fail.
   * - X3
     - A substrate nfet whose gate rides VDDA above its input has 2.3 to
       2.9 V from gate to body, so a rule on every terminal pair fails at
       every input.
     - serious
     - The rule covers gate-source, gate-drain, drain-source and the
       source and drain junctions of every device of the bootstrap and of
       the switches it drives; gate to body counts only while the channel
       is off. The hold cascode sits in an isolated p-well on its own
       source.
     - Project row bootstrap_stress at ff_cold, input at both ends of its
       range (benches/stress.sp, tools/stress.py): 1.957 V against 1.98 V.
       The planted fault tests/faults/cascode_body_on_substrate.patch is
       caught by it.
   * - X7
     - Holding the bootstrapped gates low in power-down, with the
       controller in its phi1 state, would leave the Cs, Cf and trim bottom
       plates floating.
     - minor
     - XNHSP, XNHFP, XNHSN and XNHFN hold the Cs and Cf bottom plates at
       VCM in power-down; each trim plate is held through its bit switch
       to a Cs plate or to VCM, and the fixed trim units sit on the Cf
       plates.
     - pdcurrent at every corner, 0.007 to 0.33 uA; wake at every corner
       with its long-sleep case, 0.0001 to 0.0003 mV.
   * - X9
     - The noise paragraph of the plan overstated the margin that
       sampling distortion leaves.
     - minor
     - The sndr row now carries the front end's distortion, so the margin
       is measured, not added.
     - sndr.sndr_db at every corner, with the tracking error and the noise:
       see section 8.4 of the datasheet.

Fourth round
------------

A fourth review read the bootstrapped front end and the CI run that landed
it, ran that run again in a fresh clone pinned to 2 cores, and read the
repair plan. The rows below are those of the run-time step and of the
bootstrap's repair. Those of the sine against the reference at the pins
(Y4 and Z3) come with the step that judges the trim and the sine against
the pins, which builds their fixes, and are not listed here yet. The last
row, Z8, was found after that review, in the datasheet's conditions.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y5
     - CI took 12,661 CPU seconds in a fresh clone of 1291f26, 29.8 minutes
       on 8 cores and 108 of its 120 minutes when pinned to 2 cores, and the
       drawn array's and comparators' configurations add about 1,550 CPU
       seconds.
     - serious
     - CPU time is the budget. .ci/run prints its own wall and CPU time
       (user and system of every child), and the README records both with
       each bench's CPU seconds. The transients are lighter with every row,
       corner, sample, input point and fault kept (design notes, section
       15).
     - The "CI time" line of .ci/run in the CI run of f064856: 1545 s of
       wall time and 10,927 CPU seconds on 8 cores, over the 10,000 s aimed
       at, and 1240 s and 8,601 s in that of 6cc5cfa with the same code;
       the aim stays in signoff/pending (README, sections 6 and 8).
   * - Y8
     - .ci/run installed pytest and numpy into whatever python3 came first
       on PATH, which the Debian interpreter refuses as externally managed
       (PEP 668). tools/sine.py and tools/sndr.py imported each other.
     - minor
     - .ci/run makes a virtual environment in build/venv where the
       interpreter's standard library is marked EXTERNALLY-MANAGED, and
       installs the packages there. The spectral functions, the tone
       readers and the ideal back end are in tools/spectrum.py, which both
       scripts import.
     - The install steps of .ci/run and `make unit-test` in a fresh clone
       with an empty HOME and /usr/bin/python3 (3.13) first on PATH: the
       environment was made and 415 unit tests passed. The imports were
       read: sine.py and sndr.py import spectrum, residue and (sndr) model
       and trim, and not each other.
   * - Z4
     - A budget of 9,500 CPU seconds cannot be met without dropping
       coverage, because the trim and model decks need reltol 1e-5 unless
       a control run shows otherwise, and the stress bench from a wake at
       every corner adds about 850 s.
     - serious
     - 11,000 CPU seconds for the stage1 and core configurations, with
       this step at 10,000. The trim, model and sndr decks run at reltol
       1e-4, held against a control run at 1e-5 at every corner, and their
       block runs take a maximum step that opens through the holds.
     - The control run of the design notes, section 15.5, where every
       figure moved by under a tenth of its margin; the CPU time of the CI
       runs of this step, 8,601 to 12,341 s (design notes, section 15.9).
   * - Y1
     - The bootstrap tied VIN to BOT through a device driven by G while
       MBD still held BOT at VSSA, at both edges of phi1: a crowbar of
       about 2 mA for about 1 ns from the input pins.
     - serious
     - The device driven by G is gone. BOT reaches VIN through a gate
       driven from VDDA, and the signals of that gate and of MBD each wait
       for the other to fall. Track ends by opening the gate, returning
       BOT to VSSA and only then pulling G down (design notes, 16.1 and
       16.2).
     - input_crowbar_rise and input_crowbar_fall at every corner: the
       charge a pin draws around the rise of track after a conversion at
       VCM, at most 0.15 pC, and around each fall of phi1, at most
       0.05 pC: 0.057 to 0.061 pC and 0.028 to 0.037 pC in the stage1 run
       of the CI run of 4948681. The landed bootstrap on the first form of
       the deck reads 0.375 to 0.693 pC and 0.068 to 0.154 pC over the four
       corners (`signoff sim` of the stress bench, design notes, 16.1).
   * - Y2
     - With VDDA lost during phi1, G and TOP stay near 2.8 V with nothing
       to discharge them; no bench lowered a supply and the datasheet gave
       no sequencing rule.
     - serious
     - The datasheet's sequencing rule: EN low at least 100 ns before
       either supply falls, VDDA and VDDD together, inputs and references
       only while VDDA is up. The stress bench runs that sequence. A
       discharge of G alone would leave TOP charged across MCH, so none is
       added.
     - bootstrap_stress over the stress bench's shutdown at every corner;
       the uncontrolled loss, a variant of the deck at ff_cold, reads
       2.72 V across MCH and MCS and 3.6 mA into VINP (design notes, 16.7).
   * - Y3
     - The stress row ran at ff_cold alone on a first conversion that
       awake.sp over-boosted; MCS is worst slow and hot at 1.89 V; the
       margin at ff_cold came from PG's fall kicking G while nothing drove
       it.
     - serious
     - The stress bench starts in power-down and wakes, swings the inputs
       over +/-0.8 V and runs at every corner. The hold pull-down lets go
       of G only once PG has fallen (HL), and takes it at the end while
       MPS still holds it. awake.sp starts at the charge-shared level.
       The edge logic has no stacks, so the stage's operating point
       converges at once (design notes, 16.10).
     - bootstrap_stress at every corner from a wake, 1.780 to 1.969 V in
       the stage1 run of the CI run of 4948681; the 1.92 V aim is missed by
       the edge logic's kicks and stays in signoff/pending (design notes,
       16.4).
   * - Y6
     - P1 and PDA come at VDDD level and drive pfets on VDDA; the benches
       never split the supplies.
     - minor
     - The split supplies are run and recorded; the crossings keep them
       when their configuration is built.
     - The stress and power-down current benches at ff_cold with VDDA and
       VDDD at 1.89 and 1.71 V and the reverse (design notes, 16.8).
   * - Y7
     - benches/track.sp reads the bottom plates where phi1e crosses half
       the supply, not where the summing-node switch freezes the charge;
       the comments of bootstrap.sp, awake.sp and drivers.sp claimed what
       the runs do not show.
     - minor
     - track.sp says what it leaves out: a delay common to every sample,
       which the fit takes into its b0 term and which moves neither the
       THD nor the SNDR. The comments of bootstrap.sp (no voltage claim,
       the boost level), awake.sp (the charge-shared level and its run)
       and drivers.sp (about 20 fF on P1) follow the runs.
     - Reading.
   * - Z1
     - Releasing BOT before G has drawn its charge lets BOT dip below
       VSSA, the failure of design note 14.2.
     - serious
     - BOT is held on VSSA until G has risen and reaches VIN only through
       the gate driven from VDDA, which draws nothing on the boost
       capacitor. An lvt MBD of 16 um holds BOT as the supplies fall
       (design notes, 16.5).
     - bootstrap_bottom_plate at every corner, at least -0.2 V: -0.144 to
       -0.049 V in the stage1 run of the CI run of 4948681, worst at ss_hot
       1 us after the supplies' fall, and -0.044 V at worst while VDDA is
       up.
   * - Z2
     - A crowbar figure taken at the fall alone passes a crowbar left at
       the rise, where the plates' normal charge hides it.
     - serious
     - Both edges are judged, the rise in a conversion that follows one at
       VCM.
     - input_crowbar_rise and input_crowbar_fall at every corner (Y1).
   * - Z5
     - No corner joins heat with 1.89 V.
     - serious
     - A stress row at ss_hot with VDDA and VDDD at 1.89 V.
     - bootstrap_stress_high_supply: 1.966 V in the stage1 run of the CI
       run of 4948681; the planted fault of the hold cascode's body is
       caught there at 3.045 V.
   * - Z6
     - VREFP on a dead VDDA forward-biases the reference pfets; the stress
       case ramped VDDA alone; a rule counted in conversions fails with
       CLK stopped; EN falling during phi1 closed the plate holds with G
       still high.
     - minor
     - The rule in ns with inputs and references only while VDDA is up,
       run by the stress bench; the plate holds take PH from the
       bootstrap, which rises only once G has fallen (design notes, 16.6).
     - The stress bench's shutdown and its EN fall in the fifth phi1.
   * - Z7
     - The hand-set charge of benches/awake.sp drifts once the array is
       extracted.
     - minor
     - awake.sp sets the charge-shared level read off the woken stress
       run and says so; the drawn step checks it against a woken run.
     - The first conversion of the woken stress run against its steady
       ones: the same within 2 mV (design notes, 16.9).
   * - Z8
     - Power, power-down current and comparator trip error were given
       without their conditions: kit cells' schematic netlists, equal
       supplies, one latch every 10 ns.
     - minor
     - The datasheet and the README state them.
     - Reading of both documents.
