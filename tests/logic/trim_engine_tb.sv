// Self-checking testbench of trim_engine against hand-worked fits.
`timescale 1ns / 1ps

module trim_engine_tb;

  localparam int TIMEOUT_CYCLES = 1000;

  localparam logic [2:0] NONE    = 3'd0;
  localparam logic [2:0] MISSING = 3'd1;
  localparam logic [2:0] SIGN    = 3'd2;
  localparam logic [2:0] SLOPE   = 3'd3;
  localparam logic [2:0] MIDDLE  = 3'd4;
  localparam logic [2:0] RANGE   = 3'd5;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic signed [23:0] r8 = '0, r16 = '0, r24 = '0;
  logic               v8 = 1'b0, v16 = 1'b0, v24 = 1'b0;
  logic               busy, done, fail;
  logic [2:0]         reason;
  logic [4:0]         code;
  logic signed [31:0] unclamped_milli;

  int passed = 0;
  int failed = 0;

  trim_engine #(.LSB_UV(5720)) engine (.*);

  always #5 clk = ~clk;

  // Icarus 13 gives a false 1 for $isunknown of a concatenation wider than 32 bits, so each output is checked alone.
  function automatic logic any_unknown();
    return $isunknown(busy) || $isunknown(done) || $isunknown(fail) || $isunknown(reason)
        || $isunknown(code) || $isunknown(unclamped_milli);
  endfunction

  // Inputs are driven unknown while the engine is busy, so a result that still reads them turns up as an x.
  task automatic run_case(
    input string              name,
    input int                 reading8, reading16, reading24,
    input logic [2:0]         present,   // {v8, v16, v24}
    input logic               expect_fail,
    input logic [2:0]         expect_reason,
    input int                 expect_code,
    input int                 expect_milli
  );
    logic finished;

    @(posedge clk);
    r8    <= 24'(reading8);
    r16   <= 24'(reading16);
    r24   <= 24'(reading24);
    {v8, v16, v24} <= present;
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    r8    <= 'x;
    r16   <= 'x;
    r24   <= 'x;
    {v8, v16, v24} <= 'x;

    finished = 1'b0;
    for (int cycle = 0; cycle < TIMEOUT_CYCLES && !finished; cycle++) begin
      @(posedge clk);
      #1 finished = done;
    end

    if (!finished) begin
      $display("FAIL %s: no done after %0d cycles", name, TIMEOUT_CYCLES);
      failed++;
    end else if (any_unknown()) begin
      $display("FAIL %s: unknown output busy=%b fail=%b reason=%b code=%b milli=%b",
               name, busy, fail, reason, code, unclamped_milli);
      failed++;
    end else if (busy || fail !== expect_fail || reason !== expect_reason
                 || code !== 5'(expect_code) || unclamped_milli !== expect_milli) begin
      $display("FAIL %s: got busy=%0d fail=%0d reason=%0d code=%0d milli=%0d, expected fail=%0d reason=%0d code=%0d milli=%0d",
               name, busy, fail, reason, code, unclamped_milli,
               expect_fail, expect_reason, expect_code, expect_milli);
      failed++;
    end else begin
      $display("PASS %s", name);
      passed++;
    end
  endtask

  initial begin
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;

    // KNOWN OFFSETS
    // Readings lie on a line r(c) = s (c - u) in uV at the output, with u the exact answer.
    // +3.75 LSB at code 16, s = 5720: u = 16 - 21450/5720 = 12.25. A doubled slope gives 14.125,
    // a halved one 8.5 and a swapped sign 19.75.
    run_case("offset_positive", -24310, 21450, 67210, 3'b111, 0, NONE, 12, 12250);
    // -4.6 LSB at code 16, s = 5720: u = 16 + 4.6 = 20.6. A doubled slope gives 18.3, a swapped sign 11.4.
    run_case("offset_negative", -72072, -26312, 19448, 3'b111, 0, NONE, 21, 20600);
    // Slope 4000 uV per code, +30400 at code 16: u = 16 - 7.6 = 8.4. Using 5720 in place of the
    // fitted slope gives 10.69.
    run_case("offset_weak_slope", -1600, 30400, 62400, 3'b111, 0, NONE, 8, 8400);
    // Same slope at +30000: u = 8.5 exactly, which rounds up.
    run_case("offset_half_code", -2000, 30000, 62000, 3'b111, 0, NONE, 9, 8500);
    // Readings off the line: D = 91600, S = 8800, u = 16 - 16 S / 3D = 16 - 0.51237 = 15.48763.
    run_case("offset_scattered", -42800, 2800, 48800, 3'b111, 0, NONE, 15, 15488);
    // +22 mV at the column line is +88000 at the output: u = 16 - 88000/5720 = 0.61538.
    run_case("offset_22mv_nominal", 42240, 88000, 133760, 3'b111, 0, NONE, 1, 615);

    // RANGE ENDS
    // +15.6 LSB: u = 0.4.
    run_case("low_end_inside", 43472, 89232, 134992, 3'b111, 0, NONE, 0, 400);
    // +16.4 LSB: u = -0.4, inside the range.
    run_case("low_end_below_zero", 48048, 93808, 139568, 3'b111, 0, NONE, 0, -400);
    // +16.5 LSB: u = -0.5 exactly, the closed end of the range.
    run_case("low_end_edge", 48620, 94380, 140140, 3'b111, 0, NONE, 0, -500);
    // -15.4 LSB: u = 31.4.
    run_case("high_end_inside", -133848, -88088, -42328, 3'b111, 0, NONE, 31, 31400);
    // +94500 at code 16: u = 16 - 16.52098 = -0.52098.
    run_case("low_end_beyond", 48740, 94500, 140260, 3'b111, 1, RANGE, 16, -521);
    // +22 mV at the column line with a slope of 5000 uV per code: u = 16 - 88000/5000 = -1.6.
    run_case("offset_22mv_weak_slope", 48000, 88000, 128000, 3'b111, 1, RANGE, 16, -1600);
    // -88800 at code 16: u = 16 + 15.52448 = 31.52448. The rounded code 32 wraps to 0 in five bits.
    run_case("high_end_beyond", -134560, -88800, -43040, 3'b111, 1, RANGE, 16, 31524);
    // -15.5 LSB: u = 31.5 exactly rounds to 32, the open end of the range.
    run_case("high_end_edge", -134420, -88660, -42900, 3'b111, 1, RANGE, 16, 31500);

    // Full-scale readings: u = 16 - 16 x 24890261 / (3 x 183040) = -709.24071 and
    // u = 16 + 16 x 25097184 / (3 x 45760) = 2941.07972, both far outside the five-bit code.
    run_case("full_scale_high", 8205567, 8296087, 8388607, 3'b111, 1, RANGE, 16, -709241);
    run_case("full_scale_low", -8388608, -8365728, -8342848, 3'b111, 1, RANGE, 16, 2941080);

    // MISSING READINGS
    run_case("offset_positive_again", -24310, 21450, 67210, 3'b111, 0, NONE, 12, 12250);
    run_case("missing_r8", -24310, 21450, 67210, 3'b011, 1, MISSING, 16, 0);
    run_case("missing_r16", -24310, 21450, 67210, 3'b101, 1, MISSING, 16, 0);
    run_case("missing_r24", -24310, 21450, 67210, 3'b110, 1, MISSING, 16, 0);
    run_case("missing_all", 0, 0, 0, 3'b000, 1, MISSING, 16, 0);

    // SLOPE SIGN
    run_case("slope_reversed", 67210, 21450, -24310, 3'b111, 1, SIGN, 16, 0);
    run_case("slope_flat", 1000, 1000, 1000, 3'b111, 1, SIGN, 16, 0);

    // SLOPE BOUNDS
    // D = r24 - r8 must lie within 8 x 5720 = 45760 and 32 x 5720 = 183040.
    run_case("slope_low_outside", -22880, 0, 22879, 3'b111, 1, SLOPE, 16, 0);
    run_case("slope_low_inside", -22880, 0, 22880, 3'b111, 0, NONE, 16, 16000);
    run_case("slope_high_outside", -91520, 0, 91521, 3'b111, 1, SLOPE, 16, 0);
    run_case("slope_high_inside", -91520, 0, 91520, 3'b111, 0, NONE, 16, 16000);

    // MIDDLE READING
    // Stale middle: -42800, +2800, +48800 read as -42800, +48800, +48800. The fit alone still
    // passes, u = 16 - 16 x 54800 / (3 x 91600) = 12.80932, against 15.48763 for the true readings.
    run_case("middle_stale", -42800, 48800, 48800, 3'b111, 1, MIDDLE, 16, 12809);
    // A middle reading one LSB from the mean of the outer two passes: u = 16 -+ 1/3.
    run_case("middle_edge_high", -45760, 5720, 45760, 3'b111, 0, NONE, 16, 15667);
    run_case("middle_edge_low", -45760, -5720, 45760, 3'b111, 0, NONE, 16, 16333);
    run_case("middle_beyond_high", -45760, 5721, 45760, 3'b111, 1, MIDDLE, 16, 15667);
    run_case("middle_beyond_low", -45760, -5721, 45760, 3'b111, 1, MIDDLE, 16, 16333);

    // PRIORITY
    // A missing reading is reported ahead of a reversed slope, and a bad slope ahead of a stale middle.
    run_case("priority_missing", 67210, 21450, -24310, 3'b110, 1, MISSING, 16, 0);
    run_case("priority_slope", -100000, 500000, 100000, 3'b111, 1, SLOPE, 16, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
