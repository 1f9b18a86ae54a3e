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

## 2. Results

RESULTS_TABLE

## 3. Set-up

The project builds and tests with two commands from the repository root.

```
make          # controller models for ngspice (Icarus) and the gate netlist (Yosys)
make test     # unit tests, RTL test, then signoff run on each configuration in signoff/
```

`make convert` runs the main job at the typical corner and prints the
decision and residue of each input, and `make trim` runs the production trim
at 27 C and 1.8 V for every process corner and mismatch sample.

The sign-off tool `signoff` is required. It is installed on the project's
machines and is not part of this repository. It runs the benches at the
corners of signoff/stage1.limits.toml and judges each figure against its
limit. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints. The tools it calls (ngspice 45, Icarus Verilog, Yosys) come
with the machine image, and .ci/run installs the Python and Debian packages.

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
| ota | spice/ota.sp | three-path folded cascode, PMOS lvt input pairs, M = N = 2, Cc 356 fF, 240 uA |
| cmfb | spice/cmfb.sp | switched-capacitor CMFB on M9, preset switch, plates held in power-down |
| bias | spice/bias.sp | constant-gm core on res_high_po with start-up, cascode legs, VCMI divider |
| comparator | spice/comparator.sp | StrongARM with input and threshold pairs, NOR SR latch |
| ladder | spice/ladder.sp | eight res_high_po segments, 4 pF on each tap, switch at the VREFN end |
| caparray | spice/caparray.sp | Cs and Cf of four 125 fF MIM units a side, bridged 5-bit trim, switches |
| drivers | spice/drivers.sp | inverter chains with complementary outputs, latch gated by the driven phi1e |
| stage1_ctrl | rtl/stage1_ctrl.sv | slot counter, phases, EN synchroniser, wake count, decision register, trim register |
| mdac, subadc, stage1_core | spice/*.sp | parents that connect the leaves |
| stage1, stage1_awake | spice/stage1.sp | core with the controller RTL in ngspice (d_cosim and Icarus) |
| stage1_gates | spice/stage1_gates.sp | core with the controller as kit cells, written by tools/gates.py |

The trim section adds code x 0.50 fF to Cs through a 25 fF bridge capacitor,
and a fixed 16 units to Cf, so the residue jump scales as
(Cs + code LSB) / (Cf + 16 LSB): code 16 gives the design ratio, code 0
-1.6 % and code 31 +1.5 %. Every benches' transient except wake and power
starts in slot 0 of an awake conversion with the CMFB preset on
(stage1_awake), so the stage converts from its first conversion.

Design failures met on the way are in doc/design_notes.rst, and the review of
the plan, with the run that covers each finding, in doc/design_review.rst.

RUNTIME_SECTION

## 7. Repository

| Folder | Content |
|---|---|
| spice/ | leaf blocks, parents and top levels |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks of the sign-off rows and of the blocks |
| tools/ | residue figures, trim search, gate netlist writer |
| tests/ | unit tests, RTL test, planted faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design notes and design review |
