// ---------------------------------------------------------------------------
// stage1_ctrl.sv  stage 1 conversion controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module stage1_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [4:0] trim,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  output logic       phi1,
  output logic       phi1e,
  output logic       phi2,
  output logic       latch,
  output logic       reset,
  output logic       sel_p,
  output logic       sel_n,
  output logic       sel_z,
  output logic       preset,
  output logic       pd,
  output logic [4:0] trim_q,
  output logic [1:0] dout,
  output logic       dvalid,
  output logic       ready
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  // A conversion is two halves of ten slots: phi1 half (slots 0 to 9) and
  // phi2 half (slots 10 to 19), counted by half and step.
  localparam logic [3:0] PHI1E_LAST_STEP = 4'd7;
  localparam logic [3:0] LATCH_STEP      = 4'd8;
  localparam logic [3:0] LAST_STEP       = 4'd9;
  localparam logic [2:0] PRESETS         = 3'd5;
  localparam logic [2:0] WAKE_DONE       = 3'd6;
  localparam logic [4:0] TRIM_RESET      = 5'd16;

  localparam logic [1:0] CODE_MINUS      = 2'b00;
  localparam logic [1:0] CODE_ZERO       = 2'b01;
  localparam logic [1:0] CODE_PLUS       = 2'b10;

  // EN low and RST_N low act alike: both clear the synchroniser and the
  // sequence state without a clock, so a host that stops CLK right after
  // EN falls still leaves the controller idle with READY low.
  logic clear_n;
  assign clear_n = rst_n & en;

  // ---------------------------------------------------------------------------
  // Enable synchroniser
  // ---------------------------------------------------------------------------
  logic en_meta;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) en_meta <= 1'b0;
    else          en_meta <= 1'b1;

  // pd is the inverted second flop, so it falls on the edge that starts slot 0
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) pd <= 1'b1;
    else          pd <= ~en_meta;

  // ---------------------------------------------------------------------------
  // Slot counter
  // ---------------------------------------------------------------------------
  // Held at slot 0 while pd is high. Every flop below then has D equal to its
  // clear value when clear_n rises at an arbitrary time, so only en_meta can
  // go metastable.
  logic       half;
  logic [3:0] step;
  logic       half_end, last_slot;

  assign half_end  = step == LAST_STEP;
  assign last_slot = half_end && half;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      step <= 4'd0;
      half <= 1'b0;
    end else if (pd) begin
      step <= 4'd0;
      half <= 1'b0;
    end else begin
      step <= half_end ? 4'd0 : step + 4'd1;
      half <= half ^ half_end;
    end

  // ---------------------------------------------------------------------------
  // Wake counter and READY
  // ---------------------------------------------------------------------------
  // wake counts the phi1 phases ended since EN rose, saturating at six
  logic [2:0] wake;
  logic       decide;

  assign decide = !pd && !half && step == LATCH_STEP;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)                         wake <= 3'd0;
    else if (decide && wake != WAKE_DONE) wake <= wake + 3'd1;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)                                             ready <= 1'b0;
    else if (half && step == LATCH_STEP && wake == WAKE_DONE) ready <= 1'b1;

  // ---------------------------------------------------------------------------
  // Phases
  // ---------------------------------------------------------------------------
  logic half_next, phase1_next, phase2_next;

  assign half_next   = !pd && (half ^ half_end);
  assign phase1_next = !half_next && step != LATCH_STEP;
  assign phase2_next = half_next && step != LATCH_STEP;

  // reset holds the outputs at VCM through the whole phi1 half and falls on
  // the edge that raises phi2, so the open loop never sees the gap.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      phi1   <= 1'b1;
      phi1e  <= 1'b1;
      phi2   <= 1'b0;
      latch  <= 1'b0;
      reset  <= 1'b1;
      dvalid <= 1'b0;
      preset <= 1'b0;
    end else begin
      phi1   <= phase1_next;
      phi1e  <= phase1_next && step != PHI1E_LAST_STEP;
      phi2   <= phase2_next;
      latch  <= !half && step == PHI1E_LAST_STEP;
      reset  <= !half_next;
      dvalid <= phase2_next;
      preset <= en_meta && phase1_next && wake < PRESETS;
    end

  // ---------------------------------------------------------------------------
  // Decision register and DAC selects
  // ---------------------------------------------------------------------------
  // cmp_hi without cmp_lo cannot come from one input and is taken as D = 0
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      dout <= CODE_ZERO;
    else if (decide) dout <= {cmp_hi & cmp_lo, cmp_hi ^ cmp_lo};

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      sel_p <= 1'b0;
      sel_n <= 1'b0;
      sel_z <= 1'b0;
    end else begin
      sel_p <= phase2_next && dout == CODE_PLUS;
      sel_n <= phase2_next && dout == CODE_MINUS;
      sel_z <= phase2_next && dout == CODE_ZERO;
    end

  // ---------------------------------------------------------------------------
  // Trim register
  // ---------------------------------------------------------------------------
  // Loaded on entry to slot 0 only, so a pin change waits for the next
  // conversion and power-down holds the last code.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                            trim_q <= TRIM_RESET;
    else if (en_meta && (pd || last_slot)) trim_q <= trim;

endmodule
