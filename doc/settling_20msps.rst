.. ---------------------------------------------------------------------------
.. settling_20msps.rst  attempts at the 20 MS/s settling stretch row
.. ---------------------------------------------------------------------------

Attempts at the 20 MS/s settling row
====================================

The stretch row settling_20msps judges the settle deck at 20 MS/s: the
residue error 20 ns into phi2 after a 0.6 V step, at most 0.5 mV, at every
corner. It gates nothing. This file records each attempt at it, with the
runs that measured it.

Where it stands
---------------

`signoff run signoff/stage1.toml` on 2026-12-25, circuits of commit 16b3426,
extracted OTA and CMFB, other blocks schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 20 ns
     - Output CM error at 20 ns
   * - tt
     - 0.199 mV
     - 3.4 mV
   * - ss_hot
     - 1.064 mV
     - 6.5 mV
   * - ss_cold
     - 4.945 mV
     - 2.7 mV
   * - ff_cold
     - 0.036 mV
     - 1.1 mV

The waveform of the ss_cold case (the same deck rerun with its residue and
output CM written out) shows where the time goes: the residue slews for
about 10 ns, at about 55 mV/ns, overshoots to +0.611 V at 14 ns and is
still 4.5 mV high at 20 ns; the output CM dips to -49 mV at 10 ns and is
11 mV low at 20 ns. Half of the 20 ns goes to slewing, so the linear
settling that the plan gives 32 ns at 10 MS/s has 10 ns.

Attempt 1: twice the OTA current
--------------------------------

Every OTA device at twice its width and finger count, so current densities,
gm/Id and the per-finger geometry stay; Cc at twice its area (19.16 um
square). Bias, CMFB and array unchanged. The power row allows it: 3.6 mW
against 0.87 mW.

Runs, all with `signoff sim` of the project's own benches on a scratch
configuration that is not kept:

- OTA schematic at twice the current (no extraction): settling_20msps
  0.0046 mV at tt, 0.107 mV at ss_hot, 0.103 mV at ss_cold, 0.021 mV at
  ff_cold, so the row is met at every corner. phase_margin 76.0 to 88.0 deg,
  cm_phase_margin 86.3 to 91.8 deg, reset residue 10 to 24 mV, power
  1.31 mW at tt.
- The extracted OTA netlist of commit 16b3426 with every device and every
  wiring capacitance doubled, as a drawing at twice the fingers would give,
  with the extracted CMFB: settling_20msps 0.528 mV at ss_cold (missed by
  6 %) and 0.087 mV at ss_hot; phase_margin 73.3 deg at ff_cold and 79.1 deg
  at tt. The output CM error at 20 ns rose from 2.7 to 14.8 mV at ss_cold:
  M9's gate load doubled while the CMFB's sense capacitors stayed at 75 fF,
  so the sense divider, and with it the CM loop, slowed.

Result: not met on the extracted core. The attempt is not taken into the
design in this landing, because it moves every drawn OTA device, doubles
the VBP load of the bias start-up and moves the CMFB after the core has
been drawn, extracted and run at every corner. The next attempt scales the
CMFB's sense and switched capacitors with M9 (150 fF) together with the
doubled OTA, which addresses the CM tail that the extracted runs show.
