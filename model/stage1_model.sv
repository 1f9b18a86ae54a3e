// ---------------------------------------------------------------------------
// stage1_model.sv  real-number model of stage 1
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module stage1_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [4:0] trim,
  input  real        vin,
  output real        vres,
  output real        vcm_error,
  output logic [1:0] dout,
  output logic       dvalid,
  output logic       ready
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // Design values of the plan. The model bench replaces those that its block
  // runs measure with their figures at the corner (+model_params=FILE).
  localparam int LEVELS = 8;

  real vref_source    = 0.6;     // bench reference, V
  real source_ohm     = 25.0;    // bench reference source, each pin
  real ladder_ohm     = 24.0e3;  // threshold ladder, VREFP to VREFN
  real offset_high    = 0.0;     // comparator trip errors, V
  real offset_low     = 0.0;
  real ratio_code0    = 0.984;   // Cs_eff / Cf at trim code 0
  real ratio_step     = 0.001;   // Cs_eff / Cf per trim code
  real beta           = 0.43;    // Cf / (Cs + Cf + Cp)
  real injection      = 0.0;     // output step of the switch charge and OTA offset, V
  integer levels      = LEVELS;  // entries of the gain table in use
  real gain_level [LEVELS];      // residue levels of the gain table, V
  real gain       [LEVELS];      // OTA gain A at those levels
  real delay_ns       = 0.0;     // phi2 edge to the start of the step
  real slew_v_ns      = 0.08;    // slew rate, V/ns
  real tau_ns         = 3.2;     // closed-loop time constant
  real cm_coupling    = 0.0167;  // residue change per volt of residue and volt of CM error
  real tau_cm_ns      = 5.0;     // CM recovery
  real cm_final       = 0.0;     // output CM against VCM in steady conversion, V
  real cm_dip         = 0.0;     // CM dip of a 0.6 V step at cm_dip_ns, V
  real cm_dip_ns      = 10.0;
  real bias_start_ns  = 150.0;   // EN to bias within 1 %, OTA lines settled
  real cm_unready     = 0.75;    // CM error stored by a preset before the bias is up, V
  real cmfb_refresh   = 0.5;     // share of the CM error that one refresh removes
  real noise_rms      = 0.0;     // input-referred noise, V rms, drawn at each sample
  integer seed        = 1;

  // Tracking error of the front end at the sampling instant,
  //   e = (b0 + b1 x + b2 x^2) x' + (c0 + c1 x + c2 x^2) x''
  // with x in V, x' in V/ns and x'' in V/ns^2
  real track_b0       = 0.0;     // ns
  real track_b1       = 0.0;     // ns/V
  real track_b2       = 0.0;     // ns/V^2
  real track_c0       = 0.0;     // ns^2
  real track_c1       = 0.0;     // ns^2/V
  real track_c2       = 0.0;     // ns^2/V^2

  initial begin : defaults
    integer index;
    gain_level = '{-0.6, -0.3, -0.2, -0.1, 0.1, 0.2, 0.3, 0.6};
    for (index = 0; index < LEVELS; index++) gain[index] = 2000.0;
  end

  // "name value" lines; an unknown name or an unreadable line stops the run
  initial begin : load
    string  path, name, line;
    integer file, index, count;
    real    value;

    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "stage1_model: cannot open %s", path);
      while (!$feof(file)) begin
        line = "";
        count = $fgets(line, file);
        if (count > 1 && line.substr(0, 0) != "#") begin
          if ($sscanf(line, "%s %f", name, value) != 2)
            $fatal(1, "stage1_model: unreadable line '%s' in %s", line, path);
          if (!assign_parameter(name, value))
            $fatal(1, "stage1_model: unknown parameter %s in %s", name, path);
        end
      end
      $fclose(file);
    end
  end

  // Icarus cannot take a case on a string, hence the chain
  function automatic bit assign_parameter(input string name, input real value);
    integer index;
    assign_parameter = 1'b1;
    if      (name == "vref_source")   vref_source   = value;
    else if (name == "source_ohm")    source_ohm    = value;
    else if (name == "ladder_ohm")    ladder_ohm    = value;
    else if (name == "offset_high")   offset_high   = value;
    else if (name == "offset_low")    offset_low    = value;
    else if (name == "ratio_code0")   ratio_code0   = value;
    else if (name == "ratio_step")    ratio_step    = value;
    else if (name == "beta")          beta          = value;
    else if (name == "injection")     injection     = value;
    else if (name == "delay_ns")      delay_ns      = value;
    else if (name == "slew_v_ns")     slew_v_ns     = value;
    else if (name == "tau_ns")        tau_ns        = value;
    else if (name == "cm_coupling")   cm_coupling   = value;
    else if (name == "tau_cm_ns")     tau_cm_ns     = value;
    else if (name == "cm_final")      cm_final      = value;
    else if (name == "cm_dip")        cm_dip        = value;
    else if (name == "cm_dip_ns")     cm_dip_ns     = value;
    else if (name == "bias_start_ns") bias_start_ns = value;
    else if (name == "cm_unready")    cm_unready    = value;
    else if (name == "cmfb_refresh")  cmfb_refresh  = value;
    else if (name == "noise_rms")     noise_rms     = value;
    else if (name == "seed")          seed          = $rtoi(value);
    else if (name == "track_b0")      track_b0      = value;
    else if (name == "track_b1")      track_b1      = value;
    else if (name == "track_b2")      track_b2      = value;
    else if (name == "track_c0")      track_c0      = value;
    else if (name == "track_c1")      track_c1      = value;
    else if (name == "track_c2")      track_c2      = value;
    else if (name == "gain_levels")   levels        = $rtoi(value);
    else begin
      assign_parameter = 1'b0;
      for (index = 0; index < LEVELS; index++) begin
        if (name == $sformatf("gain_level%0d", index)) begin
          gain_level[index] = value;
          assign_parameter  = 1'b1;
        end
        if (name == $sformatf("gain%0d", index)) begin
          gain[index]      = value;
          assign_parameter = 1'b1;
        end
      end
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Controller
  // ---------------------------------------------------------------------------
  logic       phi1, phi1e, phi2, latch, reset, sel_p, sel_n, sel_z, preset, pd;
  logic [4:0] trim_q;
  logic       cmp_hi, cmp_lo;

  stage1_ctrl controller (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .trim   (trim),
    .cmp_hi (cmp_hi),
    .cmp_lo (cmp_lo),
    .phi1   (phi1),
    .phi1e  (phi1e),
    .phi2   (phi2),
    .latch  (latch),
    .reset  (reset),
    .sel_p  (sel_p),
    .sel_n  (sel_n),
    .sel_z  (sel_z),
    .preset (preset),
    .pd     (pd),
    .trim_q (trim_q),
    .dout   (dout),
    .dvalid (dvalid),
    .ready  (ready)
  );

  // ---------------------------------------------------------------------------
  // Reference at the pins and thresholds
  // ---------------------------------------------------------------------------
  // The ladder draws its current through the bench's source resistance.
  function automatic real vref_pins();
    return vref_source * ladder_ohm / (ladder_ohm + 2.0 * source_ohm);
  endfunction

  // ---------------------------------------------------------------------------
  // Sampling and sub-ADC
  // ---------------------------------------------------------------------------
  // The charge is fixed when the top-plate switch opens at the end of phi1e.
  // The comparators latch on the input at the latch edge, after sampling.
  real vin_sampled = 0.0;

  function automatic real normal();
    real first, second;
    first  = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    second = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // Slope and curvature come from the last three input updates. Unless all
  // three fall within STILL_NS of the sampling instant the input is taken as
  // held, so a stepped DC input samples with no tracking error.
  localparam real STILL_NS = 1.0;

  real    input_value [3];
  real    input_time  [3];
  integer input_updates = 0;

  always @(vin) begin
    input_value[2] = input_value[1];
    input_time[2]  = input_time[1];
    input_value[1] = input_value[0];
    input_time[1]  = input_time[0];
    input_value[0] = vin;
    input_time[0]  = $realtime;
    if (input_updates < 3) input_updates++;
  end

  function automatic real tracking_error(input real x);
    real early, late, slope, curve;
    if (input_updates < 3 || $realtime - input_time[2] > STILL_NS) return 0.0;
    if (input_time[0] <= input_time[1] || input_time[1] <= input_time[2]) return 0.0;

    // quadratic through the three updates, taken at the latest
    late  = (input_value[0] - input_value[1]) / (input_time[0] - input_time[1]);
    early = (input_value[1] - input_value[2]) / (input_time[1] - input_time[2]);
    curve = 2.0 * (late - early) / (input_time[0] - input_time[2]);
    slope = late + curve / 2.0 * (input_time[0] - input_time[1]);

    return (track_b0 + track_b1 * x + track_b2 * x * x) * slope
         + (track_c0 + track_c1 * x + track_c2 * x * x) * curve;
  endfunction

  always @(negedge phi1e)
    if (!pd) vin_sampled = vin + tracking_error(vin) + (noise_rms > 0.0 ? noise_rms * normal() : 0.0);

  always @(posedge latch) begin
    cmp_hi = vin > vref_pins() / 4.0 + offset_high;
    cmp_lo = vin > -vref_pins() / 4.0 + offset_low;
  end

  initial begin
    cmp_hi = 1'b0;
    cmp_lo = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Static residue
  // ---------------------------------------------------------------------------
  //   Vres (1 + 1 / (A(Vres) beta)) = (1 + r) Vin - D r Vref + injection
  // with r = Cs_eff(code) / Cf and A taken from the table at the residue.
  function automatic real ratio(input logic [4:0] code);
    return ratio_code0 + ratio_step * code;
  endfunction

  function automatic real gain_at(input real level);
    integer index;
    real    share;
    if (level <= gain_level[0]) return gain[0];
    for (index = 1; index < levels; index++)
      if (level <= gain_level[index]) begin
        share = (level - gain_level[index - 1]) / (gain_level[index] - gain_level[index - 1]);
        return gain[index - 1] + share * (gain[index] - gain[index - 1]);
      end
    return gain[levels - 1];
  endfunction

  function automatic real static_residue(input real sample, input integer d, input logic [4:0] code);
    real ideal, level;
    integer pass;
    ideal = (1.0 + ratio(code)) * sample - d * ratio(code) * vref_pins() + injection;
    level = ideal;
    for (pass = 0; pass < 4; pass++)
      level = ideal / (1.0 + 1.0 / (gain_at(level) * beta));
    return level;
  endfunction

  // ---------------------------------------------------------------------------
  // Settling in phi2
  // ---------------------------------------------------------------------------
  // Slewing until the error is slew * tau, then the closed-loop time
  // constant. The CM dip of the step recovers with the CM loop, and the
  // residue follows the CM error in proportion to its own size.
  function automatic real settling_error(input real step, input real time_ns);
    real linear_from, span, start;
    start = time_ns - delay_ns;
    if (start <= 0.0) return step;
    linear_from = slew_v_ns * tau_ns;
    if ((step > 0.0 ? step : -step) > linear_from) begin
      span = ((step > 0.0 ? step : -step) - linear_from) / slew_v_ns;
      if (start < span) return step - (step > 0.0 ? 1.0 : -1.0) * slew_v_ns * start;
      return (step > 0.0 ? linear_from : -linear_from) * $exp(-(start - span) / tau_ns);
    end
    return step * $exp(-start / tau_ns);
  endfunction

  function automatic real cm_tail(input real step, input real time_ns);
    if (time_ns < cm_dip_ns) return cm_dip * (step / 0.6) * (step / 0.6);
    return cm_dip * (step / 0.6) * (step / 0.6) * $exp(-(time_ns - cm_dip_ns) / tau_cm_ns);
  endfunction

  // ---------------------------------------------------------------------------
  // Bias and CMFB state
  // ---------------------------------------------------------------------------
  // The bias is up bias_start_ns after pd falls. A preset before that stores
  // a CM error of cm_unready, and each refresh after it removes a share.
  realtime bias_up_at = 0.0;
  real     cm_stored  = 0.75;

  always @(negedge pd) bias_up_at = $realtime + bias_start_ns;
  always @(posedge pd) cm_stored  = cm_unready;

  function automatic bit biased();
    return !pd && $realtime >= bias_up_at;
  endfunction

  // The preset and phi1 fall on one edge, so the preset is judged where it
  // ends and its effect taken at the next phi2.
  bit preset_done   = 1'b0;
  bit preset_biased = 1'b0;

  always @(negedge preset) begin
    preset_done   = 1'b1;
    preset_biased = biased();
  end

  always @(posedge phi2) begin
    if (preset_done)
      cm_stored = preset_biased ? 0.0 : cm_unready;
    else if (biased())
      cm_stored = cm_stored * (1.0 - cmfb_refresh);
    preset_done = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Residue
  // ---------------------------------------------------------------------------
  // reset holds the outputs at VCM in phi1 and in power-down; in phi2 the
  // residue settles from there. An unbiased OTA leaves the outputs where the
  // reset put them.
  // D is read from the decision register, which settles in phi1; the
  // selects change on the very edge that raises phi2.
  realtime phi2_rose   = 0.0;
  real     final_value = 0.0;
  integer  decision    = 0;

  always @(posedge phi2) begin
    phi2_rose   = $realtime;
    decision    = dout == 2'b10 ? 1 : dout == 2'b00 ? -1 : 0;
    final_value = biased() ? static_residue(vin_sampled, decision, trim_q) : 0.0;
  end

  initial begin
    vres      = 0.0;
    vcm_error = 0.0;
  end

  always begin : evaluate
    real elapsed;
    #0.1;
    elapsed = $realtime - phi2_rose;
    if (pd || reset) begin
      vres      = 0.0;
      vcm_error = 0.0;
    end else if (phi2 && biased()) begin
      vcm_error = cm_final + cm_stored + cm_tail(final_value, elapsed);
      vres      = final_value - settling_error(final_value, elapsed)
                  + cm_coupling * final_value * (vcm_error - cm_final);
    end
  end

endmodule
