// Self-checking testbench of the conversion controller
`timescale 1ns/1ps

module imacyc_ctrl_tb;

  localparam real HALF = 41.667;
  localparam real PERIOD = 2.0 * HALF;
  localparam int WAKE_CLOCKS = 8;
  localparam real VALID_LIMIT = 23.0 * PERIOD;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic PD = 1'b0;
  logic QP = 1'b0;
  logic QN = 1'b0;
  logic SHORT = 1'b0;
  logic FORCE = 1'b0;
  logic FUP = 1'b0;
  logic FDN = 1'b0;

  wire SAMP1, SHORT1, RST1, FLIP1, HOLD1;
  wire SAMP2, SHORT2, RST2, FLIP2, AMP2, BPR2, FORCE2, FUP2, FDN2;
  wire [19:0] RAW;
  wire VALID;

  imacyc_ctrl dut (.*);

  always #(HALF) CLK = ~CLK;

  wire [4:0]  p1 = {SAMP1, SHORT1, RST1, FLIP1, HOLD1};
  wire [8:0]  p2 = {SAMP2, SHORT2, RST2, FLIP2, AMP2, BPR2, FORCE2, FUP2, FDN2};
  wire [34:0] outputs = {p1, p2, RAW, VALID};

  int failures = 0;
  int reset_unknowns = 0;

  task automatic miss(input string what);
    failures++;
    $display("MISS at %0.1f ns: %s", $realtime, what);
  endtask

  // Expected mode lines
  // P1 group {SAMP1 SHORT1 RST1 FLIP1 HOLD1}, P2 group {SAMP2 SHORT2 RST2 FLIP2 AMP2 BPR2 FORCE2 FUP2 FDN2}
  localparam logic [4:0] P1_WAKE   = 5'b00_1_0_0;
  localparam logic [4:0] P1_SAMPLE = 5'b10_1_0_0;
  localparam logic [4:0] P1_SHORT  = 5'b01_1_0_0;
  localparam logic [4:0] P1_FLOAT  = 5'b00_1_0_0;
  localparam logic [4:0] P1_FLIP   = 5'b00_0_1_0;
  localparam logic [4:0] P1_HOLD   = 5'b00_0_0_1;

  localparam logic [8:0] P2_WAKE   = 9'b00_1_0_0_0_000;
  localparam logic [8:0] P2_SAMPLE = 9'b10_1_0_0_0_000;
  localparam logic [8:0] P2_SHORT  = 9'b01_1_0_0_0_000;
  localparam logic [8:0] P2_FLIP   = 9'b00_0_1_0_0_000;
  localparam logic [8:0] P2_AMP    = 9'b00_0_0_1_0_000;
  localparam logic [8:0] P2_RESET  = 9'b00_1_0_0_1_000;

  typedef struct packed {
    logic short_mode;
    logic force_mode;
    logic up;
    logic down;
  } settings_t;

  function automatic logic [4:0] p1_expected(input int k, input settings_t s);
    if (k == 0) return s.short_mode ? P1_SHORT : P1_SAMPLE;
    if (k == 1) return P1_FLOAT;
    if (k == 2) return P1_FLIP;
    return P1_HOLD;
  endfunction

  function automatic logic [8:0] p2_expected(input int k, input settings_t s);
    if (k == 0) return s.short_mode ? P2_SHORT : P2_SAMPLE;
    if (k == 1) return P2_FLIP;
    if (k == 11) return P2_RESET;
    if (k == 2 && s.force_mode) return P2_AMP | {6'b0, 1'b1, s.up, s.down};
    return P2_AMP;
  endfunction

  // Decision codes {QP, QN}
  // A pattern is written as ten characters, d1 first: "+0-" are +1, 0 and -1.
  function automatic logic [1:0] code(input byte d);
    if (d == "+") return 2'b11;
    if (d == "-") return 2'b00;
    return 2'b01;
  endfunction

  function automatic logic [1:0] forced_code(input settings_t s);
    if (s.up) return 2'b11;
    if (s.down) return 2'b00;
    return 2'b01;
  endfunction

  // Bench state
  logic [19:0] raw_expected = '0;
  bit          valid_due = 1'b0;
  bit          watching = 1'b0;
  logic [34:0] unknown_seen = '0;
  realtime     last_rise = -1.0;
  realtime     last_fall = -1.0;
  realtime     last_async = -1.0;
  realtime     first_valid = -1.0;

  always @(posedge CLK) last_rise = $realtime;
  always @(negedge CLK) last_fall = $realtime;
  always @(posedge PD or negedge RST_N) last_async = $realtime;
  always @(posedge VALID) if (first_valid < 0.0) first_valid = $realtime;

  // Edge discipline
  // Only an asserted PD or RST_N may move a line away from its own edge.
  always @(p1)
    if (watching && $realtime != last_fall && $realtime != last_async)
      miss($sformatf("P1 lines changed to %b away from a falling CLK edge", p1));

  always @(p2)
    if (watching && $realtime != last_rise && $realtime != last_async)
      miss($sformatf("P2 lines changed to %b away from a rising CLK edge", p2));

  always @(RAW or VALID)
    if (watching && $realtime != last_rise && $realtime != last_async)
      miss("RAW or VALID changed away from a rising CLK edge");

  // Unknown outputs
  task automatic look_for_unknowns;
    for (int i = 0; i < 35; i++)
      if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;
  endtask

  always @(CLK)
    if (watching) look_for_unknowns;

  // One clock
  // Starts on the rising edge that opens the clock. The right decision is driven only around the
  // falling edge on which it must be taken, and its complement elsewhere, so a capture on the
  // wrong edge shows up in RAW.
  task automatic run_clock(input string name, input logic [4:0] p1_want, input logic [8:0] p2_want,
                           input bit capture, input logic [1:0] decision);
    #5;
    {QP, QN} = capture ? decision : ~decision;
    #15;
    if (p1 !== p1_want) miss($sformatf("%s: P1 lines %b, expected %b", name, p1, p1_want));
    if (VALID !== valid_due) miss($sformatf("%s: VALID %b, expected %b", name, VALID, valid_due));
    if (RAW !== raw_expected) miss($sformatf("%s: RAW %h, expected %h", name, RAW, raw_expected));
    valid_due = 1'b0;
    @(negedge CLK);
    #5;
    {QP, QN} = ~decision;
    #15;
    if (p2 !== p2_want) miss($sformatf("%s: P2 lines %b, expected %b", name, p2, p2_want));
    @(posedge CLK);
  endtask

  task automatic run_wake(input string name);
    for (int w = 1; w <= WAKE_CLOCKS; w++)
      run_clock($sformatf("%s wake clock %0d", name, w), P1_WAKE, P2_WAKE, 1'b0, 2'b01);
  endtask

  // One conversion
  // The settings for the next conversion are applied during clock 1, so a controller that
  // samples them more than once per conversion is caught.
  task automatic run_conversion(input string name, input string decisions, input settings_t s,
                                input settings_t next, input int last_clock = 11);
    logic [19:0] word;
    for (int j = 0; j < 10; j++)
      word[19 - 2*j -: 2] = code(decisions[j]);
    if (s.force_mode) word[19:18] = forced_code(s);

    for (int k = 0; k <= last_clock; k++) begin
      if (k == 1) fork
        begin
          #7;
          {SHORT, FORCE, FUP, FDN} = {next.short_mode, next.force_mode, next.up, next.down};
        end
      join_none
      run_clock($sformatf("%s clock %0d", name, k), p1_expected(k, s), p2_expected(k, s),
                k >= 2, k >= 2 ? code(decisions[k - 2]) : 2'b01);
    end

    if (last_clock == 11) begin
      raw_expected = word;
      valid_due = 1'b1;
    end
  endtask

  // Wait for the synchronised release: the wake window opens on the second rising edge.
  task automatic run_release(input string name);
    run_clock({name, " release clock 1"}, P1_WAKE, P2_WAKE, 1'b0, 2'b01);
  endtask

  // Test sequence
  // {SHORT, FORCE, FUP, FDN}
  settings_t normal      = 4'b0000;
  settings_t shorted_up  = 4'b1110;
  settings_t forced_down = 4'b0101;
  settings_t forced_zero = 4'b0100;
  settings_t shorted     = 4'b1000;

  string pattern_a = "+0--+00+-+";
  string pattern_b = "-++0--0+0-";
  string pattern_c = "0-0++-+0-0";
  realtime released;

  initial begin
    // Reset
    #1 RST_N = 1'b0;
    watching = 1'b1;
    #1;
    look_for_unknowns;
    if (p1 !== P1_WAKE || p2 !== P2_WAKE || RAW !== '0 || VALID !== 1'b0)
      miss($sformatf("reset state P1 %b P2 %b RAW %h VALID %b", p1, p2, RAW, VALID));
    repeat (3) @(posedge CLK);
    #10 RST_N = 1'b1;
    released = $realtime;
    @(posedge CLK);

    // Normal conversions, back to back
    run_release("reset");
    run_wake("reset");
    run_conversion("normal", pattern_a, normal, shorted_up);

    // Forced first decisions and the calibration short
    run_conversion("forced up", pattern_b, shorted_up, forced_down);
    if (first_valid < 0.0 || first_valid - released > VALID_LIMIT)
      miss($sformatf("first VALID %0.1f ns after RST_N release", first_valid - released));
    run_conversion("forced down", pattern_c, forced_down, forced_zero);
    run_conversion("forced zero", pattern_a, forced_zero, shorted);
    run_conversion("shorted", pattern_b, shorted, normal);

    // Long PD in clock 5, released 1 ns after a rising edge
    run_conversion("abandoned by PD", pattern_c, normal, normal, 4);
    #10 PD = 1'b1;
    #1;
    if (p1 !== P1_WAKE || p2 !== P2_WAKE) miss($sformatf("PD: P1 %b P2 %b", p1, p2));
    @(posedge CLK);
    repeat (3) run_clock("PD held", P1_WAKE, P2_WAKE, 1'b0, 2'b01);
    #1 PD = 1'b0;
    released = $realtime;
    first_valid = -1.0;
    @(posedge CLK);
    run_release("PD");
    run_wake("PD");
    run_conversion("after PD", pattern_a, normal, normal);

    // PD pulse of 5 ns during P2 of clock 7
    run_conversion("cut by a short PD", pattern_b, normal, normal, 6);
    if (first_valid < 0.0 || first_valid - released > VALID_LIMIT)
      miss($sformatf("VALID %0.1f ns after PD release", first_valid - released));
    else
      $display("VALID came %0.1f ns after the PD release (limit %0.1f ns)", first_valid - released,
               VALID_LIMIT);

    #50 PD = 1'b1;
    #5 PD = 1'b0;
    #1;
    if (p1 !== P1_WAKE || p2 !== P2_WAKE) miss($sformatf("short PD: P1 %b P2 %b", p1, p2));
    @(posedge CLK);
    run_release("short PD");
    run_wake("short PD");
    run_conversion("after a short PD", pattern_c, normal, normal, 2);

    // PD pulse of 1 ns during P1 of clock 3
    #20 PD = 1'b1;
    #1 PD = 1'b0;
    if (p1 !== P1_WAKE || p2 !== P2_WAKE) miss($sformatf("1 ns PD: P1 %b P2 %b", p1, p2));
    @(posedge CLK);
    run_release("1 ns PD");
    run_wake("1 ns PD");
    run_conversion("after a 1 ns PD", pattern_b, normal, normal);
    run_clock("last clock 0", P1_SAMPLE, P2_SAMPLE, 1'b0, 2'b01);

    watching = 1'b0;
    reset_unknowns = $countones(unknown_seen);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // A hang must never look like a pass.
  initial begin
    #100000;
    $display("bench timed out");
    $fatal(1);
  end

endmodule
