// ---------------------------------------------------------------------------
// tb_stage1_reset.sv  unknown controller outputs around reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_stage1_reset;

  localparam int  OUTPUTS    = 15;
  localparam real HALF_CYCLE = 2.5;

  // Pads are undefined until the host drives them
  logic       clk   = 1'bx;
  logic       rst_n = 1'bx;
  logic       en    = 1'bx;
  logic [4:0] trim  = 5'bx;
  real        vin   = 0.0;
  real        vres, vcm_error;
  logic [1:0] dout;
  logic       dvalid, ready;

  logic       clock_on = 1'b0;

  int checks  = 0;
  int unknown = 0;
  bit seen [OUTPUTS];

  // ---------------------------------------------------------------------------
  // Clock and device
  // ---------------------------------------------------------------------------
  always begin
    #HALF_CYCLE;
    if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  stage1_model dut (.*);

  initial begin
    #20000;
    $fatal(1, "tb_stage1_reset: sequence did not finish in 20 us");
  end

  // ---------------------------------------------------------------------------
  // Output sampling
  // ---------------------------------------------------------------------------
  // Each output that is ever unknown counts once and is reported where it
  // was first seen. $isunknown is taken on a variable, because Icarus
  // reports a function result as unknown whatever its value.
  task automatic look(input int index, input string name, input logic [4:0] value,
                      input string when);
    logic [4:0] copy;

    copy = value;
    checks++;
    if ($isunknown(copy) && !seen[index]) begin
      seen[index] = 1'b1;
      unknown++;
      $display("FAIL %0.3f ns: %s unknown (%b), %s", $realtime, name, copy, when);
    end
  endtask

  task automatic sample(input string when);
    look(0,  "dout",           {3'b000, dout},                                           when);
    look(1,  "dvalid",         {4'b0000, dvalid},                                        when);
    look(2,  "ready",          {4'b0000, ready},                                         when);
    look(3,  "phi1",           {4'b0000, dut.controller.phi1},                           when);
    look(4,  "phi1e",          {4'b0000, dut.controller.phi1e},                          when);
    look(5,  "phi2",           {4'b0000, dut.controller.phi2},                           when);
    look(6,  "latch",          {4'b0000, dut.controller.latch},                          when);
    look(7,  "reset",          {4'b0000, dut.controller.reset},                          when);
    look(8,  "sel_p",          {4'b0000, dut.controller.sel_p},                          when);
    look(9,  "sel_n",          {4'b0000, dut.controller.sel_n},                          when);
    look(10, "sel_z",          {4'b0000, dut.controller.sel_z},                          when);
    look(11, "preset",         {4'b0000, dut.controller.preset},                         when);
    look(12, "pd",             {4'b0000, dut.controller.pd},                             when);
    look(13, "trim_q",         dut.controller.trim_q,                                    when);
    look(14, "cmp_hi, cmp_lo", {3'b000, dut.controller.cmp_hi, dut.controller.cmp_lo},   when);
  endtask

  // Samples 1 ns after each of the next edges
  task automatic sample_edges(input int count, input string when);
    repeat (count) begin
      @(posedge clk);
      #1;
      sample(when);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    // power-up: CLK, EN and TRIM undefined, reset applied
    #3;
    rst_n = 1'b0;
    #0.5;
    sample("reset applied, CLK, EN and TRIM undefined");

    clock_on = 1'b1;
    sample_edges(3, "reset held, CLK running, EN and TRIM undefined");

    // host drives the pads, then releases reset with EN low
    #0.7;
    en   = 1'b0;
    trim = 5'd9;
    #0.2;
    sample("reset held, pads driven");
    sample_edges(2, "reset held, pads driven");
    #1.1;
    rst_n = 1'b1;
    #0.2;
    sample("reset released, EN low");
    sample_edges(5, "reset released, EN low");

    // wake through READY and beyond
    #1.3;
    en = 1'b1;
    sample_edges(160, "reset released, converting");

    // reset applied in a conversion with EN high, then released
    #1.6;
    rst_n = 1'b0;
    #0.2;
    sample("reset applied while converting");
    sample_edges(3, "reset held, EN high");
    #2.2;
    rst_n = 1'b1;
    #0.2;
    sample("reset released, EN high");
    sample_edges(160, "reset released, EN high, converting");

    $display("logic checks %0d", checks);
    $display("logic unknown_outputs %0d", unknown);
    $finish;
  end

endmodule
