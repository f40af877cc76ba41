// Self-checking bench of the production trim sequence on the channel model.
`timescale 1ns / 1ps

module trim_bench;

  localparam int  LSB_UV          = 5720;
  localparam int  DEFAULT_CODE    = 16;
  localparam real GAIN            = 4.0;    // nominal, refers the output to the column
  localparam real TRIMMED_MAX_MV  = 1.5;    // at the column
  localparam int  MILLI_TOLERANCE = 2;      // readings are rounded to 1 uV
  localparam real TOO_LARGE_V     = 0.3;    // beyond the engine's reading ports

  localparam logic [2:0] NONE    = 3'd0;
  localparam logic [2:0] MISSING = 3'd1;
  localparam logic [2:0] MIDDLE  = 3'd4;
  localparam logic [2:0] RANGE   = 3'd5;

  logic       go = 1'b0;
  logic       finished;
  real        vos_shift = 0.0;
  int         drop_code = -1;
  int         corrupt_code = -1;
  int         corrupt_uv = 0;
  logic [4:0] trim;
  logic       fail;
  logic [2:0] reason;
  logic [4:0] code;
  int         unclamped_milli;

  trim_model_tester #(.LSB_UV(LSB_UV)) tester (.*);

  int  failures = 0;
  real diff_uv;   // r24 - r8 of the part without a shift
  real sum_uv;    // r8 + r16 + r24

  task automatic check(input bit ok, input string name, input string detail);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic run_trim();
    go = 1'b1;
    @(posedge finished);
    go = 1'b0;
  endtask

  function automatic real reading_uv(input real level);
    return real'(longint'(level * 1e6));
  endfunction

  // A shift of the whole curve moves the fitted code by -16 x shift / D, so this shift puts the
  // fitted zero of the part at target.
  function automatic real shift_for(input real target);
    return ((16.0 - target) * diff_uv / 16.0 - sum_uv / 3.0) * 1e-6;
  endfunction

  // CASES
  // The target keeps at least 0.2 code from a half, so the expected code is plain.
  task automatic trim_case(input string name, input real target);
    int  expected;
    real level;
    real trimmed_mv;

    expected  = $rtoi($floor(target + 0.5));
    vos_shift = shift_for(target);
    run_trim();
    check(fail === 1'b0, name, $sformatf("failed with reason %0d", reason));
    check(code === 5'(expected) && trim === 5'(expected), name,
          $sformatf("code %0d and trim %0d, expected %0d", code, trim, expected));
    check(unclamped_milli >= $rtoi(1000.0 * target) - MILLI_TOLERANCE
          && unclamped_milli <= $rtoi(1000.0 * target) + MILLI_TOLERANCE, name,
          $sformatf("unclamped milli-code %0d, expected %0.1f", unclamped_milli, 1000.0 * target));

    tester.dark_read(level);
    trimmed_mv = 1e3 * level / GAIN;
    check(trimmed_mv <= TRIMMED_MAX_MV && trimmed_mv >= -TRIMMED_MAX_MV, name,
          $sformatf("trimmed dark level %0.3f mV at the column", trimmed_mv));
    $display("case %s: shift %0.3f mV, code %0d, unclamped %0d, trimmed %0.3f mV",
             name, 1e3 * vos_shift, code, unclamped_milli, trimmed_mv);
  endtask

  task automatic fail_case(input string name, input real shift, input logic [2:0] expected_reason,
                           input bit check_milli, input real target);
    vos_shift = shift;
    run_trim();
    check(fail === 1'b1 && reason === expected_reason, name,
          $sformatf("fail %0d reason %0d, expected reason %0d", fail, reason, expected_reason));
    check(code === 5'(DEFAULT_CODE), name, $sformatf("code %0d, expected %0d", code, DEFAULT_CODE));
    if (check_milli)
      check(unclamped_milli >= $rtoi(1000.0 * target) - MILLI_TOLERANCE
            && unclamped_milli <= $rtoi(1000.0 * target) + MILLI_TOLERANCE, name,
            $sformatf("unclamped milli-code %0d, expected %0.1f", unclamped_milli, 1000.0 * target));
    $display("case %s: shift %0.3f mV, reason %0d, unclamped %0d",
             name, 1e3 * vos_shift, reason, unclamped_milli);
  endtask

  initial begin
    real level8, level16, level24;
    real middle_uv;

    // CALIBRATION
    tester.dark_read_at(8, level8);
    tester.dark_read_at(16, level16);
    tester.dark_read_at(24, level24);
    diff_uv   = reading_uv(level24) - reading_uv(level8);
    sum_uv    = reading_uv(level8) + reading_uv(level16) + reading_uv(level24);
    middle_uv = 2.0 * reading_uv(level16) - reading_uv(level8) - reading_uv(level24);
    $display("calibration: r8 %0.0f, r16 %0.0f, r24 %0.0f uV", reading_uv(level8),
             reading_uv(level16), reading_uv(level24));
    check(diff_uv >= 8.0 * LSB_UV && diff_uv <= 32.0 * LSB_UV, "calibration",
          $sformatf("r24 - r8 is %0.0f uV, outside the slope bounds", diff_uv));
    check(middle_uv <= 2.0 * LSB_UV && middle_uv >= -2.0 * LSB_UV, "calibration",
          $sformatf("the middle reading is %0.0f uV off the line", middle_uv / 2.0));

    // KNOWN OFFSETS
    trim_case("offset_positive", 12.3);
    trim_case("offset_negative", 20.6);

    // RANGE ENDS
    // The bow pulls both ends below the fitted line, so each target sits 0.3 code under the
    // code it rounds to.
    trim_case("low_end", -0.3);
    trim_case("high_end", 30.7);
    fail_case("below_low_end", shift_for(-0.7), RANGE, 1'b1, -0.7);
    fail_case("above_high_end", shift_for(31.7), RANGE, 1'b1, 31.7);

    // BAD READINGS
    drop_code = 24;
    fail_case("missing_reading", shift_for(12.3), MISSING, 1'b1, 0.0);
    drop_code = -1;

    corrupt_code = 16;
    corrupt_uv   = 3 * LSB_UV;
    fail_case("corrupted_middle", shift_for(12.3), MIDDLE, 1'b0, 0.0);
    corrupt_code = -1;
    corrupt_uv   = 0;

    fail_case("reading_too_high", TOO_LARGE_V, MISSING, 1'b1, 0.0);
    fail_case("reading_too_low", -TOO_LARGE_V, MISSING, 1'b1, 0.0);

    // AFTER THE FAULTS
    trim_case("offset_positive_again", 12.3);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
