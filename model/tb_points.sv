// ---------------------------------------------------------------------------
// tb_points.sv  model driven through the trim deck's input points
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_points;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [4:0] trim;
  real        vin = 0.0;
  real        vres, vcm_error;
  logic [1:0] dout;
  logic       dvalid, ready;

  // warm-up, then 50 mV either side of each threshold
  real points [5] = '{0.0, -0.2, -0.1, 0.1, 0.2};

  stage1_model dut (.*);

  always #2.5 clk = ~clk;

  initial begin : run
    integer code, index;

    if (!$value$plusargs("code=%d", code)) $fatal(1, "tb_points: no +code=N");
    trim = code[4:0];

    #12 rst_n = 1'b1;
    #10 en = 1'b1;
    wait (ready === 1'b1);

    // the input moves early in phi1, and the residue is read 40 ns into phi2
    for (index = 0; index < 5; index++) begin
      @(posedge dut.phi1);
      #2 vin = points[index];
      @(posedge dut.phi2);
      #40;
      if (index > 0) $display("point %.6f %.9f %0d %0d", vin, vres, dout[1], dout[0]);
    end
    $display("points done");
    $finish;
  end

endmodule
