// Dark-offset trim that fits readings at codes 8, 16 and 24 and picks the nearest code.
`timescale 1ns / 1ps

module trim_engine #(
  parameter int LSB_UV = 5720,       // nominal output step per code
  parameter int DEFAULT_CODE = 16    // code held after reset and on a fail
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [23:0] r8,
  input  logic signed [23:0] r16,
  input  logic signed [23:0] r24,
  input  logic               v8,
  input  logic               v16,
  input  logic               v24,
  output logic               busy,
  output logic               done,     // one cycle
  output logic               fail,
  output logic [2:0]         reason,
  output logic [4:0]         code,
  output logic signed [31:0] unclamped_milli
);

  // REASON CODES
  localparam logic [2:0] REASON_NONE    = 3'd0;
  localparam logic [2:0] REASON_MISSING = 3'd1;
  localparam logic [2:0] REASON_SIGN    = 3'd2;
  localparam logic [2:0] REASON_SLOPE   = 3'd3;
  localparam logic [2:0] REASON_MIDDLE  = 3'd4;
  localparam logic [2:0] REASON_RANGE   = 3'd5;

  // WIDTHS AND LIMITS
  localparam int MIDDLE_CODE = 16;
  localparam int NUM_W = 44;  // |3D - 32000 S| < 2^41
  localparam int DEN_W = 29;  // 6D with D < 2^25
  localparam logic signed [26:0] DIFF_MIN   = 27'(8 * LSB_UV);   // half LSB per code over 16 codes
  localparam logic signed [26:0] DIFF_MAX   = 27'(32 * LSB_UV);  // twice LSB per code over 16 codes
  localparam logic signed [26:0] MIDDLE_MAX = 27'(2 * LSB_UV);   // one LSB, doubled like the middle term

  typedef enum logic [2:0] {
    IDLE,
    SUMS,
    CHECK,
    DIVIDE,
    QUOTIENT,
    DECIDE
  } state_t;

  state_t state;

  // CAPTURED READINGS
  logic signed [23:0] reading8, reading16, reading24;
  logic               present;

  // FIT TERMS
  logic signed [26:0] sum;       // r8 + r16 + r24
  logic signed [26:0] diff;      // r24 - r8, sixteen times the slope
  logic signed [26:0] middle;    // 2 r16 - r8 - r24

  // DIVIDER
  logic                 second_pass;  // low: code, high: milli-code
  logic                 negative;
  logic [NUM_W-1:0]     quotient;
  logic [DEN_W:0]       remainder;
  logic [DEN_W-1:0]     divisor;
  logic [5:0]           count;
  logic signed [31:0]   code_offset;
  logic signed [31:0]   milli_offset;

  logic signed [NUM_W+1:0] numerator_code;
  logic signed [NUM_W+1:0] numerator_milli;
  logic [DEN_W:0]          shifted;
  logic signed [31:0]      floor_result;
  logic signed [31:0]      code_raw;

  // The unclamped code is u = 16 - 16 S / 3D, so the nearest code is 16 + floor((3D - 32 S) / 6D)
  // and the rounded milli-code is 16000 + floor((3D - 32000 S) / 6D). Both use the one divider.
  assign numerator_code  = (NUM_W+2)'(3 * diff) - ((NUM_W+2)'(sum) <<< 5);
  assign numerator_milli = (NUM_W+2)'(3 * diff) - (NUM_W+2)'(sum) * 32000;

  assign shifted = {remainder[DEN_W-1:0], quotient[NUM_W-1]};

  // A negative numerator was divided as a magnitude, so round its quotient away from zero to get the floor.
  assign floor_result = negative ? -(32'(quotient) + 32'(remainder != '0)) : 32'(quotient);

  assign code_raw = 32'(MIDDLE_CODE) + code_offset;

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      reading8        <= '0;
      reading16       <= '0;
      reading24       <= '0;
      present         <= 1'b0;
      sum             <= '0;
      diff            <= '0;
      middle          <= '0;
      second_pass     <= 1'b0;
      negative        <= 1'b0;
      quotient        <= '0;
      remainder       <= '0;
      divisor         <= '0;
      count           <= '0;
      code_offset     <= '0;
      milli_offset    <= '0;
      busy            <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
      reason          <= REASON_NONE;
      code            <= 5'(DEFAULT_CODE);
      unclamped_milli <= '0;
    end else begin
      done <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            reading8  <= r8;
            reading16 <= r16;
            reading24 <= r24;
            present   <= v8 && v16 && v24;
            busy      <= 1'b1;
            state     <= SUMS;
          end
        end

        SUMS: begin
          sum    <= 27'(reading8) + 27'(reading16) + 27'(reading24);
          diff   <= 27'(reading24) - 27'(reading8);
          middle <= (27'(reading16) <<< 1) - 27'(reading8) - 27'(reading24);
          state  <= CHECK;
        end

        CHECK: begin
          if (!present) begin
            end_with_fail(REASON_MISSING);
          end else if (diff <= 0) begin
            end_with_fail(REASON_SIGN);
          end else if (diff < DIFF_MIN || diff > DIFF_MAX) begin
            end_with_fail(REASON_SLOPE);
          end else begin
            second_pass <= 1'b0;
            load_divider(numerator_code);
          end
        end

        DIVIDE: begin
          if (shifted >= {1'b0, divisor}) begin
            remainder <= shifted - {1'b0, divisor};
            quotient  <= {quotient[NUM_W-2:0], 1'b1};
          end else begin
            remainder <= shifted;
            quotient  <= {quotient[NUM_W-2:0], 1'b0};
          end
          count <= count - 6'd1;
          if (count == 6'd1) state <= QUOTIENT;
        end

        QUOTIENT: begin
          if (!second_pass) begin
            code_offset <= floor_result;
            second_pass <= 1'b1;
            load_divider(numerator_milli);
          end else begin
            milli_offset <= floor_result;
            state        <= DECIDE;
          end
        end

        DECIDE: begin
          unclamped_milli <= 32'sd1000 * MIDDLE_CODE + milli_offset;
          if (middle > MIDDLE_MAX || middle < -MIDDLE_MAX) begin
            end_with_fail(REASON_MIDDLE);
          end else if (code_raw < 0 || code_raw > 31) begin
            end_with_fail(REASON_RANGE);
          end else begin
            busy   <= 1'b0;
            done   <= 1'b1;
            fail   <= 1'b0;
            reason <= REASON_NONE;
            code   <= code_raw[4:0];
            state  <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Ends a run as a fail. The milli-code is kept only when the fit got as far as the divider.
  task automatic end_with_fail(input logic [2:0] why);
    busy   <= 1'b0;
    done   <= 1'b1;
    fail   <= 1'b1;
    reason <= why;
    code   <= 5'(DEFAULT_CODE);
    if (why == REASON_MISSING || why == REASON_SIGN || why == REASON_SLOPE)
      unclamped_milli <= '0;
    state  <= IDLE;
  endtask

  task automatic load_divider(input logic signed [NUM_W+1:0] numerator);
    negative  <= numerator < 0;
    quotient  <= NUM_W'(numerator < 0 ? -numerator : numerator);
    remainder <= '0;
    divisor   <= DEN_W'(6 * diff);
    count     <= 6'(NUM_W);
    state     <= DIVIDE;
  endtask

endmodule
