// ---------------------------------------------------------------------------
// tb_stage1_ctrl.sv  self-checking testbench of the stage 1 controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_stage1_ctrl;

  localparam int  SLOTS      = 20;
  localparam real HALF_CYCLE = 2.5;

  logic       clk      = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n, en, cmp_hi, cmp_lo;
  logic [4:0] trim;
  logic       phi1, phi1e, phi2, latch, reset, sel_p, sel_n, sel_z, preset, pd;
  logic [4:0] trim_q;
  logic [1:0] dout;
  logic       dvalid, ready;

  int passed = 0;
  int failed = 0;

  // ---------------------------------------------------------------------------
  // Clock and device
  // ---------------------------------------------------------------------------
  always begin
    #HALF_CYCLE;
    if (clock_on) clk = ~clk;
  end

  stage1_ctrl dut (.*);

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic check(input logic condition, input string what);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic logic [18:0] outputs();
    return {phi1, phi1e, phi2, latch, reset, sel_p, sel_n, sel_z, preset, pd,
            trim_q, dout, dvalid, ready};
  endfunction

  // Power-down state: phi1 switches held, outputs reset, nothing else
  // driven, flags low
  // $isunknown is taken on a variable, because Icarus reports a function
  // result as unknown whatever its value.
  task automatic check_idle(input string when);
    logic [18:0] state;

    state = outputs();
    check(!$isunknown(state), {when, ": no unknown output"});
    check(pd === 1'b1,                         {when, ": pd high"});
    check(phi1 === 1'b1 && phi1e === 1'b1,     {when, ": phi1 and phi1e held high"});
    check(reset === 1'b1,                      {when, ": reset held high"});
    check(phi2 === 1'b0 && latch === 1'b0,     {when, ": phi2 and latch low"});
    check({sel_p, sel_n, sel_z} === 3'b000,    {when, ": selects low"});
    check(preset === 1'b0,                     {when, ": preset low"});
    check(dvalid === 1'b0 && ready === 1'b0,   {when, ": dvalid and ready low"});
  endtask

  // ---------------------------------------------------------------------------
  // Reset against phi2
  // ---------------------------------------------------------------------------
  // Both are register outputs of one edge, so they may overlap for no time
  // at all; any overlap that lasts fails.
  real  reset_fell  = -1.0;
  real  phi2_rose   = -2.0;
  real  overlap_from;
  logic overlapping = 1'b0;

  always @(negedge reset) reset_fell = $realtime;
  always @(posedge phi2)  phi2_rose  = $realtime;

  always @(reset or phi2)
    if (reset === 1'b1 && phi2 === 1'b1) begin
      if (!overlapping) overlap_from = $realtime;
      overlapping = 1'b1;
    end else if (overlapping) begin
      overlapping = 1'b0;
      check($realtime == overlap_from, "reset and phi2 never both high");
    end

  // ---------------------------------------------------------------------------
  // Comparator cases
  // ---------------------------------------------------------------------------
  // Four cases in turn: above +0.15 V, between, below -0.15 V, and the
  // inconsistent pair, which must read as D = 0.
  function automatic logic [1:0] comparator_case(input int conversion);
    case (conversion % 4)
      0:       return 2'b11;
      1:       return 2'b01;
      2:       return 2'b00;
      default: return 2'b10;
    endcase
  endfunction

  function automatic logic [1:0] expected_code(input logic [1:0] comparators);
    case (comparators)
      2'b11:   return 2'b10;
      2'b00:   return 2'b00;
      default: return 2'b01;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Conversion sequence
  // ---------------------------------------------------------------------------
  // Called just after the first CLK edge that sees EN (or RST_N) released.
  // The controller must leave power-down on the next edge, which also starts
  // slot 0, and READY must wait for the end of the sixth phi2.
  task automatic run_conversions(input int count);
    logic [1:0]  code_previous, code_now;
    logic [4:0]  trim_now;
    logic [18:0] snapshot;
    logic        amplify;
    string       where;

    check(pd === 1'b1 && preset === 1'b0, "one edge after release: still powered down");
    check(reset === 1'b1, "one edge after release: outputs still reset");
    code_previous = dout;

    for (int conversion = 1; conversion <= count; conversion++) begin
      code_now = expected_code(comparator_case(conversion));
      trim_now = trim;

      for (int slot = 0; slot < SLOTS; slot++) begin
        @(posedge clk);
        #1;
        where   = $sformatf("conversion %0d slot %0d", conversion, slot);
        amplify = slot >= 10 && slot <= 18;

        check(pd === 1'b0,                                      {where, ": pd low"});
        check(phi1   === (slot <= 8),                           {where, ": phi1"});
        check(phi1e  === (slot <= 7),                           {where, ": phi1e"});
        check(latch  === (slot == 8),                           {where, ": latch"});
        check(reset  === (slot <= 9),                           {where, ": reset"});
        check(phi2   === amplify,                               {where, ": phi2"});
        check(dvalid === amplify,                               {where, ": dvalid"});
        check(preset === (conversion <= 5 && slot <= 8),        {where, ": preset"});
        check(ready  === (conversion > 6 || (conversion == 6 && slot == 19)),
              {where, ": ready"});
        check(dout   === (slot >= 9 ? code_now : code_previous), {where, ": dout"});
        check(sel_p  === (amplify && code_now == 2'b10),        {where, ": sel_p"});
        check(sel_n  === (amplify && code_now == 2'b00),        {where, ": sel_n"});
        check(sel_z  === (amplify && code_now == 2'b01),        {where, ": sel_z"});
        if (slot == 10)
          check(reset_fell == phi2_rose,                        {where, ": reset falls as phi2 rises"});
        check(trim_q === trim_now,                              {where, ": trim_q"});

        // Comparators settle before the decision edge and move again in phi2,
        // and the trim pins change inside the conversion.
        if (slot == 4) {cmp_hi, cmp_lo} = comparator_case(conversion);
        if (slot == 12) {cmp_hi, cmp_lo} = ~comparator_case(conversion);
        if (slot == 3) trim = trim + 5'd11;

        snapshot = outputs();
        #(2 * HALF_CYCLE - 1.5);
        check(outputs() === snapshot, {where, ": outputs steady between edges"});
      end
      code_previous = code_now;
    end
  endtask

  // Raise EN away from a CLK edge and wait for the first edge that sees it
  task automatic wake(input real delay);
    #delay;
    en = 1'b1;
    @(posedge clk);
    #1;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    rst_n  = 1'b0;
    en     = 1'b1;
    trim   = 5'd9;
    cmp_hi = 1'b0;
    cmp_lo = 1'b1;

    // reset with no clock edge seen yet
    #1.2;
    check_idle("reset before any edge");
    check(trim_q === 5'd16 && dout === 2'b01, "reset: trim_q 16 and dout 01");
    repeat (3) @(posedge clk);
    #1.7;
    check_idle("reset held over three edges");

    // release of RST_N is synchronised: two edges to the first conversion
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    run_conversions(8);

    // R4 case a: EN falls in phi2 and CLK stops after one more edge
    repeat (11) @(posedge clk);
    #2;
    check(ready === 1'b1 && dvalid === 1'b1, "before EN low: ready and dvalid high");
    en = 1'b0;
    #0.1;
    check_idle("EN low, at once");
    @(posedge clk);
    #0.5;
    clock_on = 1'b0;
    #300;
    check_idle("EN low, CLK stopped");
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_idle("EN low, CLK running");
    wake(1.3);
    run_conversions(7);

    // R4 case b: a 3 ns EN low pulse between two edges
    repeat (13) @(posedge clk);
    #0.8;
    check(ready === 1'b1 && dvalid === 1'b1, "before EN pulse: ready and dvalid high");
    en = 1'b0;
    #0.2;
    check_idle("EN pulse, at once");
    #2.8;
    en = 1'b1;
    #0.2;
    check_idle("EN pulse, after it ends");
    @(posedge clk);
    #1;
    run_conversions(7);

    // RST_N low during a conversion behaves as EN low
    repeat (5) @(posedge clk);
    #3.1;
    rst_n = 1'b0;
    #0.2;
    check_idle("RST_N low, at once");
    check(trim_q === 5'd16 && dout === 2'b01, "RST_N low: trim_q 16 and dout 01");
    #7.3;
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    run_conversions(2);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
