// ---------------------------------------------------------------------------
// tb_sine.sv  model converting a coherently sampled sine
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sine;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [4:0] trim;
  real        vin = 0.0;
  real        vres, vcm_error;
  logic [1:0] dout;
  logic       dvalid, ready;

  integer  code, samples, cycles;
  real     amplitude, frequency;
  realtime start;

  stage1_model dut (.*);

  always #2.5 clk = ~clk;

  // The input moves on the 0.1 ns grid of the clock edges, so every sample
  // is taken at the same point of the grid.
  always begin
    #0.1;
    if (start > 0.0)
      vin = amplitude * $sin(6.283185307179586 * frequency * ($realtime - start));
  end

  initial begin : run
    integer index;

    start = 0.0;
    if (!$value$plusargs("code=%d", code))         $fatal(1, "tb_sine: no +code=N");
    if (!$value$plusargs("samples=%d", samples))   $fatal(1, "tb_sine: no +samples=N");
    if (!$value$plusargs("cycles=%d", cycles))     $fatal(1, "tb_sine: no +cycles=N");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb_sine: no +amplitude=V");
    trim      = code[4:0];
    frequency = cycles / (samples * 100.0);

    #12 rst_n = 1'b1;
    #10 en = 1'b1;
    wait (ready === 1'b1);
    @(posedge dut.phi1);
    start = $realtime;

    // stage 2 samples the residue at the end of phi2
    for (index = 0; index < samples; index++) begin
      @(negedge dut.phi2);
      $display("sample %0d %0d %.9f", dout[1], dout[0], vres);
    end
    $display("sine done");
    $finish;
  end

endmodule
