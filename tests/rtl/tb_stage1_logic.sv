// ---------------------------------------------------------------------------
// tb_stage1_logic.sv  controller sequencing around the stage 1 model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_stage1_logic;

  localparam int  SLOTS      = 20;
  localparam real HALF_CYCLE = 2.5;
  localparam real JUDGE_NS   = 40.0;
  localparam real TOLERANCE  = 3.0e-3;
  localparam real MARGIN     = 2.0e-3;

  // The model's reference at the pins: its 24 kohm ladder loads the bench's
  // two 25 ohm sources, so the thresholds sit at about +/-0.1497 V.
  localparam real VREF      = 0.6 * 24.0e3 / (24.0e3 + 50.0);
  localparam real THRESHOLD = VREF / 4.0;

  logic       clk      = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n, en;
  logic [4:0] trim;
  real        vin = 0.0;
  real        vres, vcm_error;
  logic [1:0] dout;
  logic       dvalid, ready;

  logic       phi1, phi1e, phi2, latch, reset, sel_p, sel_n, sel_z, preset, pd;
  logic [4:0] trim_q;

  int checks   = 0;
  int failures = 0;

  // ---------------------------------------------------------------------------
  // Clock and device
  // ---------------------------------------------------------------------------
  always begin
    #HALF_CYCLE;
    if (clock_on) clk = ~clk;
  end

  stage1_model dut (.*);

  assign phi1   = dut.controller.phi1;
  assign phi1e  = dut.controller.phi1e;
  assign phi2   = dut.controller.phi2;
  assign latch  = dut.controller.latch;
  assign reset  = dut.controller.reset;
  assign sel_p  = dut.controller.sel_p;
  assign sel_n  = dut.controller.sel_n;
  assign sel_z  = dut.controller.sel_z;
  assign preset = dut.controller.preset;
  assign pd     = dut.controller.pd;
  assign trim_q = dut.controller.trim_q;

  // simulated-time bound, so a sequence that never reaches its slot ends
  initial begin
    #50000;
    $fatal(1, "tb_stage1_logic: sequence did not finish in 50 us");
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic [1:0] code_of(input real value);
    if (value > THRESHOLD)  return 2'b10;
    if (value > -THRESHOLD) return 2'b01;
    return 2'b00;
  endfunction

  function automatic int decision_of(input logic [1:0] code);
    case (code)
      2'b10:   return 1;
      2'b00:   return -1;
      default: return 0;
    endcase
  endfunction

  // {sel_p, sel_n, sel_z} in the amplify phase
  function automatic logic [2:0] selects_of(input logic [1:0] code);
    case (code)
      2'b10:   return 3'b100;
      2'b00:   return 3'b010;
      default: return 3'b001;
    endcase
  endfunction

  // Power-down state: phi1 switches held, outputs reset, flags low
  task automatic check_idle(input string when);
    check(pd === 1'b1,                       {when, ": pd high"});
    check(phi1 === 1'b1 && phi1e === 1'b1,   {when, ": phi1 and phi1e held high"});
    check(reset === 1'b1,                    {when, ": reset held high"});
    check(phi2 === 1'b0 && latch === 1'b0,   {when, ": phi2 and latch low"});
    check({sel_p, sel_n, sel_z} === 3'b000,  {when, ": selects low"});
    check(preset === 1'b0,                   {when, ": preset low"});
    check(dvalid === 1'b0 && ready === 1'b0, {when, ": dvalid and ready low"});
  endtask

  // ---------------------------------------------------------------------------
  // Edge times
  // ---------------------------------------------------------------------------
  realtime cleared_at  = -1.0;
  realtime phi1_rose   = -1.0, phi1_fell   = -1.0;
  realtime phi1e_rose  = -1.0, phi1e_fell  = -1.0;
  realtime latch_rose  = -1.0, latch_fell  = -1.0;
  realtime phi2_rose   = -1.0, phi2_fell   = -1.0;
  realtime reset_fell  = -1.0;
  realtime dvalid_rose = -1.0;
  realtime dout_moved  = -1.0;
  realtime ready_rose  = -1.0;

  always @(posedge phi1)   phi1_rose   = $realtime;
  always @(negedge phi1)   phi1_fell   = $realtime;
  always @(posedge phi1e)  phi1e_rose  = $realtime;
  always @(negedge phi1e)  phi1e_fell  = $realtime;
  always @(posedge latch)  latch_rose  = $realtime;
  always @(negedge latch)  latch_fell  = $realtime;
  always @(posedge phi2)   phi2_rose   = $realtime;
  always @(negedge phi2)   phi2_fell   = $realtime;
  always @(negedge reset)  reset_fell  = $realtime;
  always @(posedge dvalid) dvalid_rose = $realtime;
  always @(dout)           dout_moved  = $realtime;
  always @(posedge ready)  ready_rose  = $realtime;

  // ---------------------------------------------------------------------------
  // Phase order
  // ---------------------------------------------------------------------------
  // Each check waits 0.2 ns, so every register output of the edge has moved
  // and the times above are those of this edge.
  always @(negedge phi1) begin
    #0.2;
    check(phi1e_rose < phi1e_fell && phi1e_fell < phi1_fell, "phi1e falls before phi1");
  end

  always @(posedge latch) begin
    #0.2;
    check(phi1e_rose < phi1e_fell && phi1e_fell <= latch_rose, "latch rises after phi1e falls");
    check(phi1 === 1'b1 && phi2 === 1'b0, "latch inside phi1, phi2 low");
  end

  always @(posedge phi2) begin
    #0.2;
    check(latch_rose < latch_fell && latch_fell < phi2_rose, "latch falls before phi2 rises");
    check(phi1 === 1'b0 && phi1_fell < phi2_rose, "gap between phi1 falling and phi2 rising");
    check(reset_fell == phi2_rose, "reset falls on the edge that raises phi2");
  end

  always @(negedge reset) begin
    #0.2;
    check(phi2 === 1'b1 && phi2_rose == reset_fell, "phi2 rises on the edge that drops reset");
  end

  // EN low raises phi1 as it drops phi2; only a conversion needs the gap
  always @(posedge phi1) begin
    #0.2;
    if (phi1_rose != cleared_at)
      check(phi2 === 1'b0 && phi2_fell < phi1_rose, "gap between phi2 falling and phi1 rising");
  end

  always begin
    @(posedge dvalid);
    @(negedge dvalid);
    #0.2;
    check(dout_moved < dvalid_rose, "DOUT steady while DVALID is high");
  end

  // ---------------------------------------------------------------------------
  // Overlaps
  // ---------------------------------------------------------------------------
  // Two register outputs of one edge may meet for no time at all; a
  // conflict that lasts fails.
  localparam int CONFLICTS = 7;

  logic [CONFLICTS-1:0] conflict;

  assign conflict = {phi1 & phi2, phi1e & ~phi1, latch & phi1e, latch & phi2,
                     reset & phi2, preset & ~phi1, dvalid ^ phi2};

  function automatic string conflict_name(input int index);
    case (index)
      6:       return "phi1 and phi2 high together";
      5:       return "phi1e high outside phi1";
      4:       return "latch high with phi1e";
      3:       return "latch high with phi2";
      2:       return "reset high with phi2";
      1:       return "preset high outside phi1";
      default: return "dvalid differs from phi2";
    endcase
  endfunction

  for (genvar index = 0; index < CONFLICTS; index++) begin : watch
    realtime since;
    bit      active = 1'b0;

    always @(conflict[index])
      if (conflict[index] !== 1'b0) begin
        if (!active) since = $realtime;
        active = 1'b1;
      end else if (active) begin
        active = 1'b0;
        check($realtime == since, $sformatf("%s for %0.3f ns", conflict_name(index), $realtime - since));
      end
  end

  // ---------------------------------------------------------------------------
  // Reference sequence
  // ---------------------------------------------------------------------------
  // Everything expected follows from the count of CLK edges seen with EN and
  // RST_N high: power-down for two edges, then 20 slots a conversion.
  int         edges        = 0;
  int         slot         = -1;
  int         conversion   = 0;
  logic [1:0] code         = 2'b01;
  logic [4:0] trim_loaded  = 5'd16;
  logic [4:0] trim_at_edge;
  real        vin_at_edge;
  real        vin_latched  = 0.0;
  real        vin_decided  = 0.0;

  always @(negedge en or negedge rst_n) begin
    edges      = 0;
    cleared_at = $realtime;
  end

  always @(negedge rst_n) begin
    code        = 2'b01;
    trim_loaded = 5'd16;
  end

  always @(posedge clk) begin
    if (en === 1'b1 && rst_n === 1'b1) edges++;
    trim_at_edge = trim;
    vin_at_edge  = vin;
    #1;
    score();
  end

  task automatic score();
    string where;
    logic  amplify;

    if (edges < 2) begin
      slot       = -1;
      conversion = 0;
      check_idle("power-down");
      check(dout === code,        "power-down: dout holds");
      check(trim_q === trim_loaded, "power-down: trim_q holds");
      return;
    end

    slot       = (edges - 2) % SLOTS;
    conversion = (edges - 2) / SLOTS + 1;
    where      = $sformatf("conversion %0d slot %0d", conversion, slot);
    amplify    = slot >= 10 && slot <= 18;

    if (slot == 0) trim_loaded = trim_at_edge;
    if (slot == 8) vin_latched = vin_at_edge;
    if (slot == 9) begin
      code        = code_of(vin_latched);
      vin_decided = vin_latched;
    end

    check(pd     === 1'b0,                                          {where, ": pd low"});
    check(phi1   === (slot <= 8),                                   {where, ": phi1"});
    check(phi1e  === (slot <= 7),                                   {where, ": phi1e"});
    check(latch  === (slot == 8),                                   {where, ": latch"});
    check(reset  === (slot <= 9),                                   {where, ": reset"});
    check(phi2   === amplify,                                       {where, ": phi2"});
    check(dvalid === amplify,                                       {where, ": dvalid"});
    check(preset === (conversion <= 5 && slot <= 8),                {where, ": preset"});
    check(ready  === (conversion > 6 || (conversion == 6 && slot == 19)), {where, ": ready"});
    check(dout   === code,                                          {where, ": dout"});
    check({sel_p, sel_n, sel_z} === (amplify ? selects_of(code) : 3'b000), {where, ": selects"});
    check(trim_q === trim_loaded,                                   {where, ": trim_q"});
  endtask

  // READY rises on the edge that ends the sixth phi2 after EN rises
  always @(posedge ready) begin
    #0.2;
    check(edges == 1 + 6 * SLOTS && ready_rose == phi2_fell,
          $sformatf("READY rises at the end of the sixth phi2, not at edge %0d", edges));
  end

  // ---------------------------------------------------------------------------
  // Residue
  // ---------------------------------------------------------------------------
  // Judged 40 ns into phi2 once READY is high, loosely: the bench checks the
  // decision that reaches the model, not the model's accuracy.
  int judged = 0;

  always @(posedge phi2) begin : judge
    realtime rose;
    real     expected;

    rose = $realtime;
    #(JUDGE_NS);
    if (phi2 === 1'b1 && cleared_at < rose && ready === 1'b1) begin
      expected = 2.0 * vin_decided - decision_of(code) * VREF;
      check(magnitude(vres - expected) < TOLERANCE,
            $sformatf("residue %.4f V for vin %.4f V, not %.4f V", vres, vin_decided, expected));
      judged++;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence steps
  // ---------------------------------------------------------------------------
  // Returns 1.5 ns after the edge that starts the slot
  task automatic to_slot(input int target);
    do begin
      @(posedge clk);
      #1.5;
    end while (slot != target);
  endtask

  // One conversion of the given input, set in slot 1; returns in phi2
  task automatic convert(input real value);
    to_slot(1);
    vin = value;
    to_slot(10);
  endtask

  task automatic sleep(input string when);
    en = 1'b0;
    #0.1;
    check_idle({when, ", at once"});
  endtask

  // Raise EN away from a CLK edge
  task automatic wake(input real delay);
    @(posedge clk);
    #delay;
    en = 1'b1;
  endtask

  real RANGE [13] = '{-0.6, -0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6};
  real NEAR  [4]  = '{-THRESHOLD - MARGIN, -THRESHOLD + MARGIN, THRESHOLD - MARGIN, THRESHOLD + MARGIN};
  real WAKING [7] = '{0.25, -0.25, 0.05, 0.6, -0.6, 0.1, -0.1};

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    rst_n = 1'b0;
    en    = 1'b0;
    trim  = 5'd16;

    // reset, then released with EN low
    #1.2;
    check_idle("reset");
    check(dout === 2'b01 && trim_q === 5'd16, "reset: dout 01 and trim_q 16");
    repeat (3) @(posedge clk);
    #2.0;
    rst_n = 1'b1;

    // power-down with CLK running; TRIM moves and trim_q holds
    repeat (4) @(posedge clk);
    #2.1;
    trim = 5'd21;
    repeat (4) @(posedge clk);
    #1.1;
    trim = 5'd16;

    // wake: decisions from the first conversion, READY after the sixth phi2
    wake(1.3);
    foreach (WAKING[index]) convert(WAKING[index]);

    // decisions and residues across the range and either side of each threshold
    foreach (RANGE[index]) convert(RANGE[index]);
    foreach (NEAR[index]) convert(NEAR[index]);

    // TRIM moves in phi1 and in phi2; trim_q follows in slot 0 only
    vin = 0.05;
    to_slot(3);
    trim = 5'd12;
    to_slot(14);
    trim = 5'd19;
    to_slot(5);
    trim = 5'd14;
    to_slot(17);
    trim = 5'd18;
    to_slot(3);

    // EN low in phi1 with CLK running, TRIM moved while asleep
    to_slot(4);
    #0.8;
    sleep("EN low in phi1");
    repeat (3) @(posedge clk);
    #1.4;
    trim = 5'd13;
    repeat (3) @(posedge clk);
    wake(1.7);
    foreach (WAKING[index]) convert(WAKING[index]);
    convert(0.2);

    // EN low in phi2, CLK stopped one edge later (CLK held high for 300 ns)
    to_slot(13);
    check(ready === 1'b1 && dvalid === 1'b1, "before EN low in phi2: ready and dvalid high");
    #0.9;
    sleep("EN low in phi2");
    @(posedge clk);
    #0.5;
    clock_on = 1'b0;
    #150;
    trim = 5'd20;
    #150;
    check_idle("EN low, CLK stopped");
    check(trim_q === 5'd13, "EN low, CLK stopped: trim_q holds");
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    wake(2.2);
    foreach (WAKING[index]) convert(WAKING[index]);
    convert(-0.2);

    // a 3 ns EN low pulse between two edges of phi2
    to_slot(15);
    check(ready === 1'b1 && dvalid === 1'b1, "before EN pulse: ready and dvalid high");
    #0.3;
    sleep("EN pulse");
    #2.8;
    en = 1'b1;
    #0.1;
    check_idle("EN pulse, after it ends");
    foreach (WAKING[index]) convert(WAKING[index]);
    convert(0.3);

    check(judged >= $size(RANGE) + $size(NEAR) + 3, $sformatf("residue judged in %0d conversions", judged));
    $display("logic checks %0d", checks);
    $display("logic failures %0d", failures);
    $finish;
  end

endmodule
