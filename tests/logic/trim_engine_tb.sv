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
  logic [18:0]        r8 = '0, r16 = '0, r24 = '0;
  logic               v8 = 1'b0, v16 = 1'b0, v24 = 1'b0;
  logic               busy, done, fail;
  logic [2:0]         reason;
  logic [4:0]         code;
  logic [17:0]        unclamped_milli;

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
  task automatic run_engine(
    input  int         reading8, reading16, reading24,
    input  logic [2:0] present,   // {v8, v16, v24}
    output logic       finished
  );
    @(posedge clk);
    r8    <= 19'(reading8);
    r16   <= 19'(reading16);
    r24   <= 19'(reading24);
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
  endtask

  // Returns an empty string when the result is the expected one.
  function automatic string mismatch(
    input logic       finished,
    input logic       expect_fail,
    input logic [2:0] expect_reason,
    input int         expect_code,
    input int         expect_milli
  );
    if (!finished)
      return $sformatf("no done after %0d cycles", TIMEOUT_CYCLES);
    if (any_unknown())
      return $sformatf("unknown output busy=%b fail=%b reason=%b code=%b milli=%b",
                       busy, fail, reason, code, unclamped_milli);
    if (busy || fail !== expect_fail || reason !== expect_reason
        || code !== 5'(expect_code) || $signed(unclamped_milli) !== expect_milli)
      return $sformatf("got busy=%0d fail=%0d reason=%0d code=%0d milli=%0d, expected fail=%0d reason=%0d code=%0d milli=%0d",
                       busy, fail, reason, code, $signed(unclamped_milli),
                       expect_fail, expect_reason, expect_code, expect_milli);
    return "";
  endfunction

  task automatic run_case(
    input string      name,
    input int         reading8, reading16, reading24,
    input logic [2:0] present,
    input logic       expect_fail,
    input logic [2:0] expect_reason,
    input int         expect_code,
    input int         expect_milli
  );
    logic  finished;
    string problem;

    run_engine(reading8, reading16, reading24, present, finished);
    problem = mismatch(finished, expect_fail, expect_reason, expect_code, expect_milli);
    if (problem != "") begin
      $display("FAIL %s: %s", name, problem);
      failed++;
    end else begin
      $display("PASS %s", name);
      passed++;
    end
  endtask

  // REFERENCE FIT
  // The procedure in wide integers: code 16 + floor((3D - 32 S) / 6D), milli-code
  // 16000 + floor((3D - 32000 S) / 6D), with the checks in the engine's order.
  function automatic longint floor_div(input longint numerator, input longint denominator);
    longint quotient;
    quotient = numerator / denominator;
    if (numerator % denominator != 0 && (numerator < 0) != (denominator < 0)) quotient--;
    return quotient;
  endfunction

  task automatic reference_fit(
    input  int         reading8, reading16, reading24,
    output logic       expect_fail,
    output logic [2:0] expect_reason,
    output int         expect_code,
    output int         expect_milli
  );
    longint diff, sum, middle, code_raw;
    diff   = longint'(reading24) - reading8;
    sum    = longint'(reading8) + reading16 + reading24;
    middle = 2 * longint'(reading16) - reading8 - reading24;
    expect_fail   = 1'b1;
    expect_code   = 16;
    expect_milli  = 0;
    if (diff <= 0) begin
      expect_reason = SIGN;
      return;
    end
    if (diff < 8 * 5720 || diff > 32 * 5720) begin
      expect_reason = SLOPE;
      return;
    end
    code_raw     = 16 + floor_div(3 * diff - 32 * sum, 6 * diff);
    expect_milli = int'(16000 + floor_div(3 * diff - 32000 * sum, 6 * diff));
    if (middle > 2 * 5720 || middle < -2 * 5720) begin
      expect_reason = MIDDLE;
    end else if (code_raw < 0 || code_raw > 31) begin
      expect_reason = RANGE;
    end else begin
      expect_fail   = 1'b0;
      expect_reason = NONE;
      expect_code   = int'(code_raw);
    end
  endtask

  int seed = 20240611;

  function automatic int pick(input int lowest, input int highest);
    return lowest + int'({1'b0, 31'($random(seed))} % (highest - lowest + 1));
  endfunction

  function automatic int clip(input int reading);
    if (reading > 262143) return 262143;
    if (reading < -262144) return -262144;
    return reading;
  endfunction

  // Lines through a chosen answer with a chosen slope, with scatter on the middle reading and now
  // and then a slope outside its bounds. Readings beyond the ports are pulled back to their ends.
  // The lines count as one check, and the first few wrong ones are printed.
  task automatic run_random_fits(input int cases);
    int         reading8, reading16, reading24;
    int         slope, answer_milli, scatter;
    logic       expect_fail;
    logic [2:0] expect_reason;
    int         expect_code, expect_milli;
    logic       finished;
    string      problem;
    int         wrong;

    wrong = 0;
    for (int index = 0; index < cases; index++) begin
      slope        = (index % 8 == 0) ? pick(2000, 13000) : pick(2860, 11440);
      answer_milli = (index % 4 == 0) ? pick(-90000, 110000) : pick(-2000, 34000);
      scatter      = (index % 5 == 0) ? pick(-6 * 5720, 6 * 5720) : pick(-2 * 5720, 2 * 5720);
      reading16 = int'(longint'(16000 - answer_milli) * slope / 1000);
      reading8  = clip(reading16 - 8 * slope);
      reading24 = clip(reading16 + 8 * slope);
      reading16 = clip(reading16 + scatter / 2);

      reference_fit(reading8, reading16, reading24, expect_fail, expect_reason, expect_code, expect_milli);
      run_engine(reading8, reading16, reading24, 3'b111, finished);
      problem = mismatch(finished, expect_fail, expect_reason, expect_code, expect_milli);
      if (problem != "") begin
        if (wrong < 5) $display("  random line %0d (%0d, %0d, %0d): %s", index, reading8, reading16, reading24, problem);
        wrong++;
      end
    end

    if (wrong == 0) begin
      $display("PASS random_fits (%0d lines)", cases);
      passed++;
    end else begin
      $display("FAIL random_fits: %0d of %0d lines wrong", wrong, cases);
      failed++;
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

    // LARGEST READINGS
    // The ports hold -262144 to 262143 uV. With the weakest slope that passes (D = 45760) the sum
    // is 717789: u = 16 - 16 x 717789 / (3 x 45760) = -67.65839, and mirrored 99.65874.
    run_case("full_scale_high", 216383, 239263, 262143, 3'b111, 1, RANGE, 16, -67658);
    run_case("full_scale_low", -262144, -239264, -216384, 3'b111, 1, RANGE, 16, 99659);
    // With the steepest slope (D = 183040) the same ends still trim: u = 1.08540 and 30.91469.
    run_case("full_scale_steep_high", 79103, 170623, 262143, 3'b111, 0, NONE, 1, 1085);
    run_case("full_scale_steep_low", -262144, -170624, -79104, 3'b111, 0, NONE, 31, 30915);
    // The largest sums that reach the divider, with the middle far off: S = 740669 gives
    // u = -70.32506 and S = -740672 gives 102.32541, the longest quotients of both passes.
    run_case("largest_sum_high", 216383, 262143, 262143, 3'b111, 1, MIDDLE, 16, -70325);
    run_case("largest_sum_low", -262144, -262144, -216384, 3'b111, 1, MIDDLE, 16, 102325);

    // ROUNDING AT HALF A CODE
    // A half rounds up on both sides of code 16: u = 15.5, 16.5 and 23.5 (slope 4000 uV per code).
    run_case("half_code_below_middle", -42900, 2860, 48620, 3'b111, 0, NONE, 16, 15500);
    run_case("half_code_above_middle", -48620, -2860, 42900, 3'b111, 0, NONE, 17, 16500);
    run_case("half_code_high", -62000, -30000, 2000, 3'b111, 0, NONE, 24, 23500);
    // u = 16 - 16 x 8583 / 274560 = 15.49983 rounds down to 15, while its milli-code rounds to 15500.
    run_case("just_below_half_code", -42899, 2861, 48621, 3'b111, 0, NONE, 15, 15500);
    // S = -+12006 and D = 64000 put 1000 u exactly half a step from an integer: 14999.5 and 17000.5.
    run_case("half_milli_low", -27998, 4002, 36002, 3'b111, 0, NONE, 15, 15000);
    run_case("half_milli_high", -36002, -4002, 27998, 3'b111, 0, NONE, 17, 17001);

    // RANDOM FITS
    run_random_fits(4000);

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
    // An odd r8 + r24 makes the doubled middle term odd: +-11441 fails by one.
    run_case("middle_beyond_high_odd", -45761, 5720, 45760, 3'b111, 1, MIDDLE, 16, 15667);
    run_case("middle_beyond_low_odd", -45759, -5720, 45760, 3'b111, 1, MIDDLE, 16, 16333);

    // PRIORITY
    // A missing reading is reported ahead of a reversed slope, and a bad slope ahead of a stale middle.
    run_case("priority_missing", 67210, 21450, -24310, 3'b110, 1, MISSING, 16, 0);
    run_case("priority_slope", -100000, 500000, 100000, 3'b111, 1, SLOPE, 16, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
