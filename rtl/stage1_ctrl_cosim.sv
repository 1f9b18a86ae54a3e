// ---------------------------------------------------------------------------
// stage1_ctrl_cosim.sv  d_cosim wrapper of the stage 1 controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the instance's pins onto one input and one output vector, the
// first pin on the left index. The vectors ascend so that pin n is bit n.
//
// AWAKE = 1 starts the controller where benches that do not test wake-up
// begin: EN synchronised, slot 0 of the first conversion, CMFB preset on.
// Its registers are loaded at time 0, and its clear is held off for the first
// picosecond so that the inputs' first values cannot clear it again.
module stage1_ctrl_cosim #(
  parameter bit AWAKE = 1'b0
) (
  input  logic [0:9]  pins_in,
  output logic [0:18] pins_out
);

  logic       clk, rst_n, en, cmp_hi, cmp_lo;
  logic       starting = AWAKE;
  logic [4:0] trim;
  logic       phi1, phi1e, phi2, latch, reset, sel_p, sel_n, sel_z, preset, pd;
  logic [4:0] trim_q;
  logic [1:0] dout;
  logic       dvalid, ready;

  // ---------------------------------------------------------------------------
  // Pin map
  // ---------------------------------------------------------------------------
  assign clk    = pins_in[0];
  assign rst_n  = pins_in[1] | starting;
  assign en     = pins_in[2] | starting;
  assign trim   = {pins_in[7], pins_in[6], pins_in[5], pins_in[4], pins_in[3]};
  assign cmp_hi = pins_in[8];
  assign cmp_lo = pins_in[9];

  // d_cosim starts every output at 0, and the operating point sees that.
  // Bits that start at 1 are sent inverted and inverted back by the netlist
  // (~ on the pin), so the operating point is the starting state.
  localparam logic [0:18] RESET_ONES = 19'b1100100001000011000;
  localparam logic [0:18] AWAKE_ONES = 19'b1100100010000011000;

  assign pins_out = {phi1, phi1e, phi2, latch, reset, sel_p, sel_n, sel_z, preset,
                     pd, trim_q[0], trim_q[1], trim_q[2], trim_q[3], trim_q[4],
                     dout[0], dout[1], dvalid, ready}
                  ^ (AWAKE ? AWAKE_ONES : RESET_ONES);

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
  // Awake start
  // ---------------------------------------------------------------------------
  if (AWAKE) begin : awake
    initial begin
      controller.en_meta = 1'b1;
      controller.pd      = 1'b0;
      controller.half    = 1'b0;
      controller.step    = 4'd0;
      controller.wake    = 3'd0;
      controller.ready   = 1'b0;
      controller.phi1    = 1'b1;
      controller.phi1e   = 1'b1;
      controller.phi2    = 1'b0;
      controller.latch   = 1'b0;
      controller.reset   = 1'b1;
      controller.dvalid  = 1'b0;
      controller.preset  = 1'b1;
      controller.sel_p   = 1'b0;
      controller.sel_n   = 1'b0;
      controller.sel_z   = 1'b0;
      controller.dout    = 2'b01;
      controller.trim_q  = 5'd16;
      #0.001 starting = 1'b0;
    end
  end

endmodule
