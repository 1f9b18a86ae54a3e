* ---------------------------------------------------------------------------
* awake.sp  boost capacitors charged for a stage that starts awake
* ---------------------------------------------------------------------------
* A stage that starts awake is in track at its operating point, where
* nothing sets the charge on the boost capacitors, so the first conversion
* would sample through an unboosted switch. Each capacitor starts at the
* level that charge sharing leaves in steady conversion: charged to VDDA in
* hold, shared with the gate load as G rises, then lifted with BOT to the
* input against the top plate's own load, so that G and TOP sit
* boost_share VDDA - boost_follow VIN above the input. The woken stress
* bench (benches/stress.sp, schematic bootstrap) reads 0.934 VDDA and 0.026
* at tt, 0.928 to 0.945 VDDA and 0.023 to 0.029 over the corners; the values
* below are those of tt. BOT and PG start on the input, on the level
* vind_start that the deck sets.
.param boost_share  = 0.934
.param boost_follow = 0.026
.param vin_p_start  = {0.85 + vind_start / 2}
.param vin_n_start  = {0.85 - vind_start / 2}
.ic v(x1.xcore.xmdac.xbootp.top) = {vin_p_start + boost_share * vdd - boost_follow * vin_p_start}
+   v(x1.xcore.xmdac.gp)         = {vin_p_start + boost_share * vdd - boost_follow * vin_p_start}
+   v(x1.xcore.xmdac.xbootp.bot) = {vin_p_start}
+   v(x1.xcore.xmdac.xbootp.pg)  = {vin_p_start}
+   v(x1.xcore.xmdac.xbootn.top) = {vin_n_start + boost_share * vdd - boost_follow * vin_n_start}
+   v(x1.xcore.xmdac.gn)         = {vin_n_start + boost_share * vdd - boost_follow * vin_n_start}
+   v(x1.xcore.xmdac.xbootn.bot) = {vin_n_start}
+   v(x1.xcore.xmdac.xbootn.pg)  = {vin_n_start}
