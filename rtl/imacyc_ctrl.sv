// Conversion controller of the imacyc cyclic ADC.
// A step counter runs an 8-clock wake window after reset or power-down, then 12-clock conversions
// back to back, and decodes its next value into the mode lines of the clock generator: the P2 group
// on the rising CLK edge that starts its clock, the P1 group on the falling edge before its clock.
// The comparator decisions are shifted in on falling edges and the finished word is registered
// into RAW, with VALID high for one clock, on the rising edge after clock 11.
`timescale 1ns/1ns
`default_nettype none

module imacyc_ctrl (
  input  wire         CLK,
  input  wire         RST_N,
  input  wire         PD,
  input  wire         QP,
  input  wire         QN,
  input  wire         SHORT,
  input  wire         FORCE,
  input  wire         FUP,
  input  wire         FDN,
  output logic        SAMP1,
  output logic        SHORT1,
  output logic        RST1,
  output logic        FLIP1,
  output logic        HOLD1,
  output logic        SAMP2,
  output logic        SHORT2,
  output logic        RST2,
  output logic        FLIP2,
  output logic        AMP2,
  output logic        BPR2,
  output logic        FORCE2,
  output logic        FUP2,
  output logic        FDN2,
  output logic [19:0] RAW,
  output logic        VALID
);

  localparam logic [4:0] WAKE_CLOCKS = 5'd8;
  localparam logic [4:0] LAST_STEP = 5'd19;

  // Power-down and reset synchroniser
  // Both flops are set at once by PD or RST_N and clear through two rising edges, so the
  // schedule restarts cleanly after any PD pulse, however short.
  logic       stop;
  logic [1:0] halt_sync;
  logic       halt;

  assign stop = PD | ~RST_N;

  always_ff @(posedge CLK or posedge stop)
    if (stop) halt_sync <= 2'b11;
    else      halt_sync <= {halt_sync[0], 1'b0};

  assign halt = halt_sync[1];

  // Step counter
  // Steps 0 to 7 are the wake window and steps 8 to 19 are conversion clocks 0 to 11.
  logic [4:0] step;
  logic [4:0] step_next;

  assign step_next = (step == LAST_STEP) ? WAKE_CLOCKS : step + 5'd1;

  always_ff @(posedge CLK or posedge halt)
    if (halt) step <= 5'd0;
    else      step <= step_next;

  // Conversion settings
  // These are taken on the falling edge that launches clock 0's P1 lines, because SHORT1 already
  // belongs to that phase. They stay fixed for the whole conversion.
  logic short_conv, force_conv, fup_conv, fdn_conv;

  always_ff @(negedge CLK or posedge halt)
    if (halt) {short_conv, force_conv, fup_conv, fdn_conv} <= 4'b0000;
    else if (step_next == WAKE_CLOCKS) {short_conv, force_conv, fup_conv, fdn_conv} <= {SHORT, FORCE, FUP, FDN};

  // P1 mode lines for the next clock
  logic [4:0] p1_next;

  always_comb begin
    p1_next = 5'b00100;
    if (step_next >= WAKE_CLOCKS)
      case (step_next - WAKE_CLOCKS)
        5'd0:    p1_next = {~SHORT, SHORT, 3'b100};
        5'd1:    p1_next = 5'b00100;
        5'd2:    p1_next = 5'b00010;
        default: p1_next = 5'b00001;
      endcase
  end

  always_ff @(negedge CLK or posedge halt)
    if (halt) {SAMP1, SHORT1, RST1, FLIP1, HOLD1} <= 5'b00100;
    else      {SAMP1, SHORT1, RST1, FLIP1, HOLD1} <= p1_next;

  // P2 mode lines for the clock now starting
  logic [8:0] p2_next;

  always_comb begin
    p2_next = 9'b001000000;
    if (step_next >= WAKE_CLOCKS)
      case (step_next - WAKE_CLOCKS)
        5'd0:    p2_next = {~short_conv, short_conv, 7'b1000000};
        5'd1:    p2_next = 9'b000100000;
        5'd2:    p2_next = {6'b000010, force_conv, force_conv & fup_conv, force_conv & fdn_conv};
        5'd11:   p2_next = 9'b001001000;
        default: p2_next = 9'b000010000;
      endcase
  end

  always_ff @(posedge CLK or posedge halt)
    if (halt) {SAMP2, SHORT2, RST2, FLIP2, AMP2, BPR2, FORCE2, FUP2, FDN2} <= 9'b001000000;
    else      {SAMP2, SHORT2, RST2, FLIP2, AMP2, BPR2, FORCE2, FUP2, FDN2} <= p2_next;

  // Decision capture
  // The decision d(m-1) is valid during P1 of clock m, so it is shifted in on that clock's
  // falling edge. A forced first decision is recorded as FUP 11, FDN 00, neither 01.
  logic [19:0] word;
  logic [1:0]  decision;

  always_comb begin
    decision = {QP, QN};
    if (step == WAKE_CLOCKS + 5'd2 && force_conv)
      decision = fup_conv ? 2'b11 : (fdn_conv ? 2'b00 : 2'b01);
  end

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N)                          word <= '0;
    else if (step >= WAKE_CLOCKS + 5'd2) word <= {word[17:0], decision};

  // Output word
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      RAW   <= '0;
      VALID <= 1'b0;
    end else begin
      VALID <= (step == LAST_STEP);
      if (step == LAST_STEP) RAW <= word;
    end

endmodule

`default_nettype wire
