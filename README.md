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
```

The MDAC is a flip-around stage. In phi1 the input is stored on Cs and Cf
(0.5 pF each side, bottom-plate sampled) through nfet switches whose gates a
bootstrap circuit holds VDDA above the input, and the comparators latch after
the sampling instant. In phi2 Cf closes the loop around the OTA and the bottom
plates of Cs go to VREFP, VREFN or VCM. The OTA is a three-path folded
cascode: two cross-coupled current-mirror paths (ratios M = N = 2) add to the
folded path, and a feed-forward capacitor Cc puts a left-half-plane zero on
the mirror pole, as in "High-Speed High-Gain CMOS OTA for SC Applications",
section III.B.

## 2. Results

The datasheet holds the ports, the electrical characteristics over the
corners, the sampling front end, timing, power-down and wake-up, the trim
procedure and codes, the three-path OTA against a plain folded cascode, the
real-number model with its parameters and agreement, the layout, the
controller's flow results and what is not met, with its plots.

The figures below come from the CI run of commit 4948681 (section 8): one
`signoff run signoff/stage1.toml` and one `signoff run signoff/core.toml`,
at the corners tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, res and cap high),
ss_cold (1.71 V, -40 C, res and cap high) and ff_cold (1.89 V, -40 C, res
and cap low). In both runs the OTA and the CMFB are the cells drawn by
layout/core.py and extracted by signoff (capacitance only); every other
block, the bootstrap and the sampling array included, is its schematic
netlist (hand-written SPICE, kit devices, junction areas, estimated wire
loads). signoff's table says "met on the schematic" for these rows because
the stage is not extracted whole. The model rows come from the real-number
model with parameters from extracted block runs, and the logic and flow
rows from Icarus and OpenROAD. Both runs ended SIGNOFF PASS; signoff/pending
lists the stretch rows and the plan targets still missed.

| Row | Limit | Worst | Where | Range over corners | Run |
|---|---|---|---|---|---|
| convert_typical (input rebuilt from D and residue, error from best-fit line) | at most 1 LSB | 0.53 LSB | tt | | stage1 |
| convert | at most 1 LSB | 0.57 LSB | ff_cold | 0.47 to 0.57 | stage1 |
| settling, 40 ns into phi2 after a 0.6 V step, 10 MS/s | at most 0.5 mV | 0.024 mV | ss_cold | 0.0041 to 0.024 | stage1 |
| phase_margin, differential loop in phi2 | at least 60 deg | 78.7 deg | ff_cold | 78.7 to 87.6 | stage1, core |
| cm_phase_margin, CM loop through the CMFB | at least 45 deg | 85.6 deg | ff_cold | 85.6 to 89.6 | stage1 |
| jump_trimmed, residue jump after trim | at most 0.2 % | 0.048 % | ff_cold | 0.0053 to 0.048 | stage1 |
| jump_trimmed_mismatch, 5 samples at tt and ss_hot | at most 0.2 % | 0.047 % | ss_hot sample 1 | 0.0029 to 0.047 | stage1 |
| wake, sixth phi2 after EN against steady state, worst of three cases | at most 1 mV | 0.0003 mV | ff_cold | 0.0000 to 0.0003 | stage1 |
| power at 10 MS/s, controller as the kit cells' schematic netlists, without junction areas or wiring, which understates the logic's part | at most 3.6 mW | 0.89 mW | tt | | stage1 |
| powerdown_current at 85 C, supplies and reference pins, VDDA = VDDD, kit cells' schematic netlists | at most 2 uA | 0.49 uA | ff_cold | 0.0092 to 0.49 | stage1 |
| bias_startup | at most 200 ns | 141 ns | ss_hot | 104 to 141 | stage1 |
| model_jump, threshold jump of the model against the transistors (model) | at most 0.03 % | 0.00074 % | ss_cold | 0.00019 to 0.00074 | stage1 |
| logic_bench, failed checks of the controller bench around the model | 0 | 0 | | | stage1 |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | | | stage1 |
| flow_routing, detailed-route violations of the controller | 0 | 0 | | | stage1 |
| flow_setup, worst of slow and fast with 5 % derate, 200 MHz | at least 0 ns | 0.50 ns | | | stage1 |
| flow_hold, worst of slow and fast with 5 % derate | at least 0 ns | 0.137 ns | | | stage1 |
| convert_mismatch (project row), 5 samples at tt | at most 1 LSB | 0.63 LSB | tt sample 1 | 0.50 to 0.63 | stage1 |
| comparator_offset_high and _below (project rows), mean +/- 3 sigma of 30 samples at tt, each comparator on its own input, latched every 10 ns | within +/-50 mV | -38.5 mV | tt | -38.5 to +30.1 | stage1 |
| comparator_offset_low and _below (project rows), mean +/- 3 sigma of 30 samples at tt, each comparator on its own input, latched every 10 ns | within +/-50 mV | -31.9 mV | tt | -31.9 to +29.5 | stage1 |
| reset_residue (project row), residue 0.5 ns before phi2 | at most 50 mV | 4.13 mV | ss_hot | 1.19 to 4.13 | stage1 |
| sine_thd (project row), THD of a -1 dBFS tone at 4.84 MHz, harmonics 2 to 5 of the unquantised rebuild, whole stage in transistors without device noise, 10 MS/s | at most -70 dBc | -76.5 dBc | ss_hot | -80.5 to -76.5 | stage1 |
| bootstrap_stress (project row), worst gate-source, gate-drain, drain-source or junction voltage of a bootstrap or input-switch device, from power-down through a wake, +/-0.8 V inputs, EN falling in track and both supplies going down | at most 1.98 V | 1.969 V | ff_cold | 1.780 to 1.969 | stage1 |
| bootstrap_stress_high_supply (project row), the same at ss, 85 C and 1.89 V | at most 1.98 V | 1.966 V | ss_hot, 1.89 V | | stage1 |
| bootstrap_bottom_plate (project row), lowest boost-capacitor bottom plate against VSSA over the same run | at least -0.2 V | -0.144 V | ss_hot | -0.144 to -0.049 | stage1 |
| input_crowbar_rise (project row), charge an input pin draws around the start of track after a conversion at VCM | at most 0.15 pC | 0.061 pC | ss_cold | 0.057 to 0.061 | stage1 |
| input_crowbar_fall (project row), charge an input pin draws around each fall of phi1 | at most 0.05 pC | 0.037 pC | ff_cold | 0.028 to 0.037 | stage1 |
| jump_untrimmed at code 16 (reported) | none | 0.33 % | | 0.28 to 0.33, jump short | stage1 |
| slope_gain after trim (reported) | none | 2.0020 | | 2.0004 to 2.0020 | stage1 |
| settling_20msps (stretch) | at most 0.5 mV | 3.55 mV, missed | ss_cold | 0.044 to 3.55 | stage1 |
| sndr at -1 dBFS near Nyquist, ideal 9-bit back end, front end's tracking error, noise from kT/C and .noise (stretch, model) | at least 58 dB | 58.26 dB | tt | 58.26 to 59.05 | stage1 |
| sine_sndr (stretch), SNDR of the sine_thd record with an ideal 9-bit back end | at least 58 dB | 60.02 dB | ss_cold | 60.02 to 60.92 | stage1 |
| sine_thd_20msps (stretch), 9.69 MHz at 20 MS/s, ss_cold and tt | at most -70 dBc | -60.3 dBc, missed | ss_cold | -75.7 to -60.3 | stage1 |
| sine_sndr_20msps (stretch), same record, ss_cold and tt | at least 58 dB | 55.08 dB, missed | ss_cold | 55.08 to 60.12 | stage1 |

The sine bench converts the tone on the whole stage in transistors with no
device noise, while the sndr row converts on the model with the front end's
tracking error and the estimated noise. The table below sets the two side
by side at each corner (stage1 run).

| Corner | sine SNDR (dB) | sine THD (dBc) | sndr (model, dB) |
|---|---|---|---|
| tt | 60.92 | -80.1 | 58.26 |
| ss_hot | 60.23 | -76.5 | 58.33 |
| ss_cold | 60.02 | -80.5 | 59.05 |
| ff_cold | 60.25 | -77.3 | 58.50 |
| tt, 20 MS/s | 60.12 | -75.7 | |
| ss_cold, 20 MS/s | 55.08 | -60.3 | |

The sine figures are set by the 9-bit back end and the stage's distortion.
The sndr row also carries 244 to 310 uV rms of estimated noise, which costs
it 1.8 to 2.6 dB against its own noiseless figure. At 20 MS/s the ss_cold
record misses because the amplifier does not settle in the shorter phase
(settling_20msps), and since this step also because the repaired bootstrap
opens the input switches 3.6 ns after phi1 falls at ss_cold (2.9 ns at tt),
later than the 2.5 ns gap before phi2 at that rate (design notes, 16.11).
These two rows gate nothing until the 20 MS/s mode exists.

The bootstrap no longer ties an input pin to a rail at either edge of
phi1. In a conversion after one at VCM each pin draws 0.057 to 0.061 pC
around the start of track and 0.028 to 0.037 pC around each fall of phi1,
where the landed bootstrap drew 0.375 to 0.693 pC and 0.068 to 0.154 pC
(design notes, 16.1). The stress bench now starts in power-down, wakes,
swings each input over +/-0.8 V, lowers EN in track and takes the supplies
down by the datasheet's rule.

The setup slack at 400 MHz (20 MS/s), reported by the flow bench and gating
nothing, is -1.88 ns. The four planted faults of the stage1 run are all
caught: the bias start device left out (bias_startup), READY one amplify
phase early (logic_bench), two of the four units of the constant-gm core
left out (settling, 4.72 mV at ss_cold), which also moves the model's slew
rate, time constant and gain, and the hold cascode of the bootstrap with
its body on the substrate in place of its own isolated p-well
(tests/faults/cascode_body_on_substrate.patch, caught by
bootstrap_stress_high_supply at 3.045 V).

The comparator offset rows have a row on each side of the distribution,
because sign-off takes 3 sigma about the mean on the side of the limit.

The trim search of the stage1 run chose code 19 at tt, ss_hot and ss_cold
and 20 at ff_cold. Over the mismatch samples it chose 20, 19, 19, 19, 19 at
tt and 19, 19, 19, 19, 19 at ss_hot. The latch rises 0.11 to 0.20 ns after
the summing-node switches have opened (convert deck's own measure, every
corner).

The drawn core (core run): the OTA covers 3127 um2 with 482.3 fF of
extracted wiring capacitance, the CMFB 1473 um2 with 207.8 fF. DRC (KLayout
and Magic) is clean, LVS matches, and the planted layout fault (the X nets
of the two halves swapped, tests/faults/layout_swap.patch) is caught by LVS.
The extracted coupling of each output to each summing node is 0.0000 fF
(layout/coupling.py, under 0.02 fF a side), and the wiring at X is 45.9 fF
(XP) and 45.7 fF (XN). doc/core.png shows both cells (make plot-core).

The loop deck holds the summing nodes within 1.7 mV of VCMI and the output
common mode within 6.3 mV of VCM at every corner, with no hold carrying more
than 0.02 nA, before it measures the margins (core run). The differential
crossover is 44 to 71 MHz, the gain margin 22.7 to 27.6 dB, and the CM
crossover 17 to 26 MHz, 0.37 to 0.39 of the differential one (stage1 run).
The settle deck gives an output CM error of 1.5 to 6.8 mV 20 ns into phi2,
the largest at ss_hot, and 1.5 to 8.6 mV at 40 ns, the largest at ss_cold
(stage1 run). The OTA
open-loop bench (benches/ota_open.sp, `signoff sim` at tt, extracted OTA)
gives 67.5 dB of DC gain, 158 MHz of unity-gain frequency into 1.05 pF, a
Gm of 1.14 mS, and 243 uA. The comparator bench (`signoff sim` on commit
16b3426, schematic) gives a trip shift from tap kickback of 1.4 to 2.1 mV
and resolve times of 0.56 to 1.09 ns over the four corners. The crossings
beyond the four corners are in the design notes, section 10, and the
attempt at the 20 MS/s row in "Attempts at the 20 MS/s settling row".

## 3. Set-up

The project builds and tests with two commands from the repository root.

```
make          # controller models for ngspice (Icarus) and the gate netlist (Yosys)
make test     # unit tests, RTL test, then signoff run on each configuration in signoff/
```

`make convert` runs the main job at the typical corner and prints the
decision and residue of each input, and `make trim` runs the production trim
at 27 C and 1.8 V for every process corner and mismatch sample and records
the codes in build/trim/codes.txt. `make logic-test` runs the controller's
logic bench and reset test around the model in Icarus, `make flow` takes
the controller through the OpenROAD flow into build/flow, and `make plots`
writes the datasheet's plots from the last stage1 sign-off run (it needs
matplotlib, which CI does not install).

The sign-off tool `signoff` is required. It is installed on the project's
machines and is not part of this repository. It runs the benches at the
corners of signoff/stage1.limits.toml and judges each figure against its
limit. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints. The tools it calls (ngspice 45, Icarus Verilog, Yosys,
OpenROAD with the flow scripts in FLOW_HOME) come with the machine image,
and .ci/run installs the Python and Debian packages.

## 4. Ports

The macro has separate analog and logic supplies, which the benches tie to
one source each.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.71 to 1.89 V | analog supply and ground |
| VDDD, VSSD | supply | 1.71 to 1.89 V | controller and switch-driver supply |
| VINP, VINN | input | VCM +/- 0.3 V | differential input |
| VREFP, VREFN | input | 1.15 V, 0.55 V | reference, 0.6 V differential |
| VCM | input | 0.85 V | common mode of input and output, and the D = 0 level |
| VOUTP, VOUTN | output | VCM +/- 0.3 V | residue, loaded by stage 2 |
| CLK | input | logic | master clock, 20 slots a conversion (200 MHz at 10 MS/s) |
| RST_N | input | logic | asynchronous reset, released on CLK |
| EN | input | logic | low powers down at once and clears the controller |
| TRIM[4:0] | input | logic | trim code, 16 is the middle |
| DOUT[1:0] | output | logic | 00 for D = -1, 01 for 0, 10 for +1 |
| DVALID | output | logic | DOUT valid during the amplify phase |
| READY | output | logic | set at the end of the sixth amplify phase after EN rises |

## 5. Design

The blocks are one SPICE subcircuit each, and the parents only connect them.

| Block | File | Content |
|---|---|---|
| ota | spice/ota.sp, layout/core.py | three-path folded cascode, PMOS lvt input pairs, M = N = 2, Cc 375 fF recomputed from the extracted X node, 243 uA at tt (ota_open bench, extracted); drawn with common-centroid input pairs and dummies, interdigitated unit-finger mirrors, in guard rings |
| cmfb | spice/cmfb.sp, layout/core.py | switched-capacitor CMFB on M9 with 75 fF sense and switched capacitors, referred to VBC, preset switch, plates held in power-down; drawn with equal capacitor units on both sides |
| bias | spice/bias.sp | constant-gm core on res_high_po with start-up, cascode legs, VCMI divider, VBC replica of one M9 finger for the CMFB |
| comparator | spice/comparator.sp | StrongARM with input and threshold pairs, NOR SR latch cleared in power-down |
| ladder | spice/ladder.sp | eight res_high_po segments, 0.5 pF on each tap, switch at the VREFN end |
| bootstrap | spice/bootstrap.sp | one a side: 1.2 pF boost capacitor charged to VDDA in hold and put between the input and the switch gates in phi1, its bottom plate on VSSA until the gates have risen and then on the input through a transmission gate driven from VDDA, never both, the hold pull-down and the pass device overlapping at both edges, hold cascode in an isolated p-well, gates held low and the plate holds released only once they have fallen in power-down |
| caparray | spice/caparray.sp | Cs and Cf of four 125 fF MIM units a side, bridged 5-bit trim, lvt nfet input switches (w = 10 um, l = 0.15 um, one each for Cs and Cf) with bootstrapped gates, Cs and Cf bottom plates held at VCM in power-down (XNHSP, XNHFP, XNHSN, XNHFN), reference, flip and output reset switches |
| drivers | spice/drivers.sp | inverter chains with complementary outputs, latch gated by the driven phi1e, output reset driver |
| stage1_ctrl | rtl/stage1_ctrl.sv | slot counter, phases, output reset, EN synchroniser, wake count, decision register, trim register |
| mdac, subadc, stage1_core | spice/*.sp | parents that connect the leaves |
| stage1, stage1_awake | spice/stage1.sp | core with the controller RTL in ngspice (d_cosim and Icarus) |
| stage1_gates | spice/stage1_gates.sp | core with the controller as kit cells, written by tools/gates.py |
| stage1_model | model/stage1_model.sv | real-number model of the stage around the controller RTL, parameters read from a file |

The trim section adds code x 0.50 fF to Cs through a 25 fF bridge capacitor,
and a fixed 16 units to Cf, so the residue jump scales as
(Cs + code LSB) / (Cf + 16 LSB): code 16 gives the design ratio, code 0
-1.6 % and code 31 +1.5 %. Every bench transient except wake and power-down
starts in slot 0 of an awake conversion with the CMFB preset on
(stage1_awake, and stage1_gates_awake for the power bench), so the stage
converts from its first conversion. Nothing sets the charge of the boost
capacitors at such a start, so the convert, settle, power and sine decks
include benches/awake.sp, which starts each boost capacitor at the level
that charge sharing leaves in steady conversion, read off the woken stress
bench, on the deck's first input level. The stress deck starts in
power-down and wakes, as the product does. The trim
deck and the model's block runs begin with a conversion that no figure
reads. The product charges the capacitors in power-down and in every hold
phase. The output reset holds
the outputs at VCM through the whole phi1 half and opens on the edge that
raises phi2.

The OTA and the CMFB are drawn by layout/core.py, a klayout.db script with
one function for a MOSFET and one for a MIM unit, which `make` runs into
build/layout. Their schematics carry the nf of the drawing and no estimated
wire loads; through the layout keys of signoff/stage1.toml every row
simulates them extracted. signoff/core.toml checks the two cells (DRC, LVS,
extraction, the planted fault) and runs the loop bench for phase_margin.

The real-number model (model/stage1_model.sv) runs in Icarus around the
controller RTL. The model bench (tools/model.py) takes its parameters from
block runs of the MDAC with the extracted OTA and CMFB at each corner, finds
the trim code on the model, and compares its threshold jumps with the
transistor trim deck at that code. The sndr bench (tools/sndr.py) first
runs the array with its bootstraps and drivers alone on a tone near Nyquist
(benches/track.sp) and fits the front end's tracking error
e = (b0 + b1 x + b2 x^2) x' + (c0 + c1 x + c2 x^2) x'', which the model adds
to the input at the sampling instant (parameters track_b0 to track_c2). It
then converts a sine on the model with noise drawn at each sampling
instant: kT/C of sampling, taken as sqrt(2 k T C_node) / C_in from an AC
run of the array at the corner and code (C_node the whole capacitance at
the summing node, C_in the part through which the input charges it), and
the .noise of the MDAC in phi2 (benches/noise.sp) referred to the input.
The logic bench (tests/rtl/tb_stage1_logic.sv) and the reset test
(tests/rtl/tb_stage1_reset.sv) run through tools/logic.py, and flow/run.sh
takes the controller through the stock OpenROAD flow for flow/flow.py.
benches/ota_folded.sp is a plain folded cascode of the OTA's current, used
only by the three_path bench for the datasheet's comparison.

Design failures met on the way are in the design notes, and the review of
the plan, with the run that covers each finding, in the design review.

## 6. Run time

Each bench run is one ngspice process on one core, and a command bench runs
its simulations one after another. CI's budget is CPU time, because CI may
run on a machine of 2 cores: the plan allows the stage1 and core
configurations 11,000 CPU seconds now that the bootstrap stress bench runs
at every corner. The table gives user and system CPU seconds of the runs of
the CI run of section 8 (commit 4948681), taken from /proc every 0.25 s by
each run's folder, with eight runs at a time on an 8-core machine. A planted
fault's run counts with its bench's run of the same corner. The plan's
budget is in minutes of one core a run; it set none for the offset, sine
and stress benches.

| Bench | Runs | CPU of one run | CPU of all runs | Budget of the plan |
|---|---|---|---|---|
| trim (search and check) | 14 | 219 to 402 s | 4,302 s | 6 min |
| sine (64 conversions) | 6 (4 corners at 10 MS/s, ss_cold and tt at 20 MS/s) | 571 to 654 s | 3,661 s | |
| convert (23 conversions) | 9 (4 corners, 5 samples) | 185 to 260 s | 2,136 s | 4 min |
| sndr (as model, plus a tracking run of the array, a .noise run, an AC run and three model conversions) | 4 | 471 to 514 s | 1,937 s | 1 min |
| wake (three cases in one transient) | 4 | 287 to 354 s | 1,300 s | 1.5 min |
| model (two block runs, bias and ladder, model search, trim deck) | 4 | 223 to 250 s | 943 s | 3 min |
| stress (from power-down to a shutdown, its fault with ss_hot at 1.89 V) | 5 | 67 to 162 s | 506 s | |
| settle (10 and 20 MS/s, the settling fault) | 8 | 25 to 68 s | 390 s | 1 min |
| offset (comparator offset, mismatch) | 30 | 9 to 13 s | 320 s | |
| power (logic as kit cells, awake start) | 1 | 135 s | 135 s | 3 min |
| loop | 4 | 27 to 30 s | 112 s | 0.5 min |
| flow (OpenROAD, then timing at 200 and 400 MHz) | 1 | 70 s | 70 s | 4 min with logic |
| pdcurrent | 4 | 8 to 12 s | 38 s | 1 min |
| startup (and the start-up fault) | 4 | 4 to 5 s | 17 s | 0.3 min |
| logic (logic bench and reset test in Icarus) | 1 | 0.2 s | 0.2 s | 4 min with flow |

The runs in folders add up to 15,865 s, and signoff, make, the unit tests
and the builds to about 110 s more. The whole run took 15,977 CPU seconds,
over the plan's 11,000. A CI run of the landed commit ec8aa19 in a fresh
clone on the same day took 11,402 s. Side by side, the repaired bootstrap
costs 14 to 24 % more on each deck that simulates the whole stage, the
stress bench's five runs add about 500 s, and at the ss and ff corners the
operating points of decks that start without the boost capacitors' charge
still need source stepping (design notes, 15.10). The trim, model and sndr
decks run at reltol 1e-4, held against a control run at 1e-5. The block
runs of the model and sndr benches, the settle deck and the power-down
deck open their time step where nothing switches, and the transient decks
solve with KLU (design notes, section 15).

## 7. Repository

| Folder | Content |
|---|---|
| spice/ | leaf blocks, bootstrap included, parents and top levels |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks of the sign-off rows and of the blocks, the sine deck (whole stage on a tone near Nyquist), the stress deck (the bootstrap from a wake to a shutdown), the array-only tracking deck used by the sndr bench (track.sp), the boost capacitors' initial charge for decks that start awake (awake.sp), the noise deck, the three-path comparison and its plain folded cascode |
| model/ | real-number model and its two drivers (trim points, sine) |
| tools/ | residue and loop-gain figures, trim search, model and SNDR benches, sine figures (sine.py), device voltages, bottom plates and input-pin charge of the bootstrap (stress.py), logic bench runner, gate netlist writer |
| flow/ | OpenROAD flow script, design configuration, constraints and timing script of the controller, and its command bench |
| layout/ | drawing script of the OTA and CMFB, coupling figures, picture writer |
| tests/ | unit tests, RTL test, logic bench and reset test, planted faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | datasheet with its plots and their script, design notes, design review, 20 MS/s attempts |

## 8. Continuous integration

.ci/run installs pytest and numpy, into a virtual environment under
build/venv where the interpreter is externally managed (PEP 668), and the
klayout module where the image has no PYTHON_EXE. It checks that ngspice,
Icarus Verilog, Yosys, OpenROAD, Magic, Netgen, KLayout and signoff are on
the machine, runs `make` and `make test`, prints signoff/pending, and last
prints its own wall time and CPU time (user and system of every child).
`make test` runs the unit tests, the RTL test, `signoff run` on
signoff/core.toml and signoff/stage1.toml, and the coupling figures of the
extracted OTA.

Run as CI runs it, in a fresh clone of commit 4948681 with an empty HOME
and CI=true, a copy of the shared workspace beside it, on the 8-core machine
of section 6, under `time`, it took 2237 s of wall time (37.3 minutes) and
15,977 CPU seconds (15,806 user, 170 system). 429 unit tests passed, the
RTL test gave 7300 passed and 0 failed, core and stage1 both ended SIGNOFF
PASS with their planted faults caught (one in core, four in stage1), the
lock check of both passed, and the coupling of each output to each summing
node printed 0.0000 fF. The CPU time is over the plan's 11,000 s, and
signoff/pending keeps it as not met. The landed commit ec8aa19, run the
same way on the same day, took 1750 s and 11,402 CPU seconds (11,255 user,
147 system), with both configurations SIGNOFF PASS. Commit 149c3e8, whose
circuits, decks and scripts are those of 4948681 and whose change is to
the documents alone, run the same way under `time`, took 1916 s and 13,742
CPU seconds (13,590 user, 152 system), with the same checks and every
figure of the stage1 run the same as in the run of 4948681. Commit f828a45,
documents alone again, run the same way under `time`, took 1951 s of wall
time and 14,003 CPU seconds (13,847 user, 156 system), both configurations
SIGNOFF PASS with every planted fault caught, 429 unit tests passed, the
RTL test 7300 passed and 0 failed, the coupling 0.0000 fF, and the same
figures again. Commit fc0f42a, documents alone, run the same way on a
later day, timed by the "CI time" line of .ci/run and with no shared
workspace beside the clone, so that its lock checks read N/A (`signoff
lock` in the working tree printed LOCK PASS), took 4378 s of wall time and
31,380 CPU seconds (31,141 user, 239 system), both configurations SIGNOFF
PASS with every planted fault caught, 429 unit tests passed, the RTL test
7300 passed and 0 failed, the coupling 0.0000 fF, and every figure of the
stage1 run the same as in the run of 4948681 to the digits of section 2.
On that day's machine the offset bench alone at tt (`signoff sim`, 30
runs, under `time`) took 757 CPU seconds against the 320 s of the table of
section 6: the same code took more than twice the time. Commit 7a0125a,
documents alone, run the same day in a fresh clone with an empty HOME,
CI=true and a copy of the shared workspace beside it, under `time`, took
5205 s of wall time and 36,949 CPU seconds (36,680 user, 269 system), both
configurations SIGNOFF PASS with the lock compared and passed and every
planted fault caught, 429 unit tests passed, the RTL test 7300 passed and
0 failed, the coupling 0.0000 fF, and every figure of its stage1 report
equal to that of the run of fc0f42a. That is over three times the plan's
11,000 CPU seconds, and signoff/pending keeps the budget as not met.

The landed stage's CI runs, the same way, took 8,601 to 12,341 CPU seconds:
commit f064856 1545 s and 10,927 s, 6cc5cfa (documents alone) 1240 s and
8,601 s, 2d413c1 (documents alone) 1308 s and 9,214 s, bc2e72b (README
alone, under `time`) 1452 s and 10,449 s, ec2a851 1394 s and 9,744 s, and
7692c22 1797 s and 12,341 s. In the plan's reference run of commit 1291f26
(12,661 CPU seconds) the offset bench took 408 s, against 320 to 462 s in
the runs here.

The install steps of .ci/run and `make unit-test` were also run in a fresh
clone with an empty HOME and the Debian /usr/bin/python3 first on PATH; the
virtual environment was made and the 415 unit tests of that step passed.
