* ---------------------------------------------------------------------------
* awake.sp  boost capacitors charged for a stage that starts awake
* ---------------------------------------------------------------------------
* A stage that starts awake is in phi1 at its operating point, where nothing
* sets the charge on the boost capacitors, so the first conversion would
* sample through an unboosted switch. Each capacitor starts at VDDA across,
* as in steady conversion, on the input level vind_start that the deck sets.
.ic v(x1.xcore.xmdac.xbootp.top) = {vdd + 0.85 + vind_start / 2}
+   v(x1.xcore.xmdac.xbootp.bot) = {0.85 + vind_start / 2}
+   v(x1.xcore.xmdac.gp)         = {vdd + 0.85 + vind_start / 2}
+   v(x1.xcore.xmdac.xbootp.pg)  = {0.85 + vind_start / 2}
+   v(x1.xcore.xmdac.xbootn.top) = {vdd + 0.85 - vind_start / 2}
+   v(x1.xcore.xmdac.xbootn.bot) = {0.85 - vind_start / 2}
+   v(x1.xcore.xmdac.gn)         = {vdd + 0.85 - vind_start / 2}
+   v(x1.xcore.xmdac.xbootn.pg)  = {0.85 - vind_start / 2}
