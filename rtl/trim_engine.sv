// Dark-offset trim that fits readings at codes 8, 16 and 24 and picks the nearest code.
`timescale 1ns / 1ps

module trim_engine #(
  parameter int LSB_UV = 5720,       // nominal output step per code
  parameter int DEFAULT_CODE = 16    // code held after reset and on a fail
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [18:0] r8,              // uV, two's complement
  input  logic [18:0] r16,
  input  logic [18:0] r24,
  input  logic        v8,
  input  logic        v16,
  input  logic        v24,
  output logic        busy,
  output logic        done,            // one cycle
  output logic        fail,
  output logic [2:0]  reason,
  output logic [4:0]  code,
  output logic [17:0] unclamped_milli  // two's complement
);

  // REASON CODES
  localparam logic [2:0] REASON_NONE    = 3'd0;
  localparam logic [2:0] REASON_MISSING = 3'd1;
  localparam logic [2:0] REASON_SIGN    = 3'd2;
  localparam logic [2:0] REASON_SLOPE   = 3'd3;
  localparam logic [2:0] REASON_MIDDLE  = 3'd4;
  localparam logic [2:0] REASON_RANGE   = 3'd5;

  // LIMITS
  localparam int MIDDLE_CODE = 16;
  localparam int DIFF_MIN    = 8 * LSB_UV;   // half LSB per code over 16 codes
  localparam int DIFF_MAX    = 32 * LSB_UV;  // twice LSB per code over 16 codes
  localparam int MIDDLE_MAX  = 2 * LSB_UV;   // one LSB, doubled like the middle term

  // WIDTHS
  // The divider runs only after the slope check, so 3D is at least 3 DIFF_MIN while |S| stays
  // below 3 x 2^18. That bounds the quotients 32 |S| / 3D and 32000 |S| / 3D, and the numerator
  // bits above the quotient width, which start in the remainder, are always below the divisor.
  localparam int     READING_W   = 19;
  localparam int     MILLI_W     = 18;
  localparam int     WORD_W      = READING_W + 2;   // S and 3D with a sign
  localparam int     ADDER_W     = WORD_W + 6;      // 125 |S|
  localparam longint SUM_MAX     = 3 * 2 ** (READING_W - 1);
  localparam longint CODE_BOUND  = 32 * SUM_MAX / (3 * DIFF_MIN);
  localparam longint MILLI_BOUND = 32000 * SUM_MAX / (3 * DIFF_MIN);
  localparam int     CODE_Q      = $clog2(CODE_BOUND + 1);
  localparam int     MILLI_Q     = $clog2(MILLI_BOUND + 1);
  localparam int     COUNT_W     = $clog2(MILLI_Q + 1);
  localparam int     LOAD_SHIFT  = MILLI_Q - CODE_Q - 3;  // 32 |S| placed like 32000 |S|

  if (1000 * MIDDLE_CODE + (MILLI_BOUND + 1) / 2 >= 2 ** (MILLI_W - 1)
      || 3 * DIFF_MAX >= 2 ** (WORD_W - 1) || ADDER_W + 8 > WORD_W + MILLI_Q
      || LOAD_SHIFT < 0 || WORD_W - 1 + LOAD_SHIFT > ADDER_W) begin : width_check
    $error("trim_engine: LSB_UV does not fit the datapath widths");
  end

  typedef enum logic [3:0] {
    IDLE,
    OUTER,         // r8 + r24
    DIFF,          // D = r24 - r8
    MIDDLE,        // 2 r16 - r8 - r24
    SUM,           // S = r8 + r16 + r24
    MAGNITUDE,     // |S|
    TRIPLE,        // checks, 3D
    LOAD,          // numerator 32 |S|
    DIVIDE,
    ROUND,         // nearest code
    SCALE_FIRST,   // 124 |S|
    SCALE_SECOND,  // numerator 32000 |S|
    DECIDE         // nearest milli-code, result
  } state_t;

  // A binary state register, because one-hot takes a flip-flop for every state.
  (* fsm_encoding = "none" *) state_t state;

  // DATAPATH
  logic [WORD_W-1:0]  word;            // r8, r8 + r24, S, then the remainder
  logic [WORD_W-1:0]  divisor;         // r24, D, then 3D
  logic [WORD_W-1:0]  magnitude;       // r16, then |S|
  logic [MILLI_Q-1:0] low;             // numerator bits still to shift in, then the quotient
  logic [COUNT_W-1:0] count;
  logic               present;
  logic               middle_bad;
  logic               sum_negative;    // dark level below zero, so the code goes up
  logic               milli_pass;
  logic [4:0]         code_candidate;
  logic               in_range;

  // ADDER
  // One adder serves every step, with the operands each state picks. A subtraction inverts
  // operand_b and carries in.
  logic [ADDER_W-1:0]        operand_a, operand_b, adder;
  logic                      invert, carry;
  logic                      fits;
  logic                      word_negative;
  logic [WORD_W:0]           shifted;           // remainder and the next numerator bit
  logic [WORD_W+MILLI_Q-1:0] placed_numerator;  // adder x 256 across word and low
  logic [MILLI_Q-1:0]        half;
  logic                      round_up;
  logic                      round_carry;

  assign adder            = operand_a + (operand_b ^ {ADDER_W{invert}}) + ADDER_W'(carry);
  assign fits             = !adder[ADDER_W-1];
  assign word_negative    = word[WORD_W-1];
  assign shifted          = {word, low[MILLI_Q-1]};
  assign placed_numerator = (WORD_W+MILLI_Q)'({adder, 8'b0});

  // ROUNDING
  // With q = floor(2 |y|) for y = 16 S / 3D (or 16000 S / 3D), the nearest step to 16 - y with
  // halves rounding up is 16 -+ (q + c) / 2 = 16 -+ (q / 2 + (q[0] & c)). c is 1 when the code
  // rises (S < 0) and otherwise only when the division left a remainder. The last remainder is
  // not restored: a negative one is nonzero unless it is -3D, and then q[0] is 0.
  assign half        = low >> 1;
  assign round_up    = sum_negative || word != '0;
  assign round_carry = !sum_negative ^ (low[0] && round_up);

  always_comb begin
    operand_a = '0;
    operand_b = '0;
    invert    = 1'b0;
    carry     = 1'b0;
    case (state)
      OUTER: begin
        operand_a = ADDER_W'($signed(word));
        operand_b = ADDER_W'($signed(divisor));
      end
      DIFF: begin
        operand_a = ADDER_W'($signed(divisor)) << 1;
        operand_b = ADDER_W'($signed(word));
        invert    = 1'b1;
        carry     = 1'b1;
      end
      MIDDLE: begin
        operand_a = ADDER_W'($signed(magnitude)) << 1;
        operand_b = ADDER_W'($signed(word));
        invert    = 1'b1;
        carry     = 1'b1;
      end
      SUM: begin
        operand_a = ADDER_W'($signed(word));
        operand_b = ADDER_W'($signed(magnitude));
      end
      MAGNITUDE: begin
        operand_b = ADDER_W'($signed(word));
        invert    = word_negative;
        carry     = word_negative;
      end
      TRIPLE: begin
        operand_a = ADDER_W'($signed(divisor)) << 1;
        operand_b = ADDER_W'($signed(divisor));
      end
      LOAD: begin
        operand_a = ADDER_W'(magnitude) << LOAD_SHIFT;
      end
      DIVIDE: begin
        operand_a = ADDER_W'($signed(shifted));
        operand_b = ADDER_W'($signed(divisor));
        invert    = !word_negative;
        carry     = !word_negative;
      end
      ROUND, DECIDE: begin
        operand_a = milli_pass ? ADDER_W'(1000 * MIDDLE_CODE) : ADDER_W'(MIDDLE_CODE);
        operand_b = ADDER_W'(half);
        invert    = !sum_negative;
        carry     = round_carry;
      end
      SCALE_FIRST: begin
        operand_a = ADDER_W'(magnitude) << 7;
        operand_b = ADDER_W'(magnitude) << 2;
        invert    = 1'b1;
        carry     = 1'b1;
      end
      SCALE_SECOND: begin
        operand_a = ADDER_W'({word, low} >> 8);
        operand_b = ADDER_W'(magnitude);
      end
      default: ;
    endcase
  end

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      word            <= '0;
      divisor         <= '0;
      magnitude       <= '0;
      low             <= '0;
      count           <= '0;
      present         <= 1'b0;
      middle_bad      <= 1'b0;
      sum_negative    <= 1'b0;
      milli_pass      <= 1'b0;
      code_candidate  <= '0;
      in_range        <= 1'b0;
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
            word      <= WORD_W'($signed(r8));
            magnitude <= WORD_W'($signed(r16));
            divisor   <= WORD_W'($signed(r24));
            present   <= v8 && v16 && v24;
            busy      <= 1'b1;
            state     <= OUTER;
          end
        end

        // FIT TERMS
        OUTER: begin
          word  <= adder[WORD_W-1:0];
          state <= DIFF;
        end

        DIFF: begin
          divisor <= adder[WORD_W-1:0];
          state   <= MIDDLE;
        end

        MIDDLE: begin
          middle_bad <= $signed(adder) > MIDDLE_MAX || $signed(adder) < -MIDDLE_MAX;
          state      <= SUM;
        end

        SUM: begin
          word         <= adder[WORD_W-1:0];
          sum_negative <= !fits;
          state        <= MAGNITUDE;
        end

        MAGNITUDE: begin
          magnitude <= adder[WORD_W-1:0];
          state     <= TRIPLE;
        end

        // CHECKS
        TRIPLE: begin
          if (!present) begin
            end_with_fail(REASON_MISSING);
          end else if ($signed(divisor) <= 0) begin
            end_with_fail(REASON_SIGN);
          end else if ($signed(divisor) < DIFF_MIN || $signed(divisor) > DIFF_MAX) begin
            end_with_fail(REASON_SLOPE);
          end else begin
            divisor <= adder[WORD_W-1:0];
            state   <= LOAD;
          end
        end

        // SERIAL DIVIDER
        // The numerator sits in {word, low}: the bits above the quotient width in the remainder
        // and the rest at the top of low, where one quotient bit enters each cycle. A negative
        // remainder is not restored, so the next step adds 3D in place of subtracting it.
        LOAD: begin
          {word, low} <= placed_numerator;
          count       <= COUNT_W'(CODE_Q);
          milli_pass  <= 1'b0;
          state       <= DIVIDE;
        end

        DIVIDE: begin
          word  <= adder[WORD_W-1:0];
          low   <= {low[MILLI_Q-2:0], fits};
          count <= count - 1'b1;
          if (count == COUNT_W'(1)) begin
            if (milli_pass) state <= DECIDE;
            else state <= ROUND;
          end
        end

        ROUND: begin
          code_candidate <= adder[4:0];
          in_range       <= adder[ADDER_W-1:5] == '0;
          state          <= SCALE_FIRST;
        end

        // 32000 |S| is 125 |S| followed by eight zeros.
        SCALE_FIRST: begin
          {word, low} <= placed_numerator;
          state       <= SCALE_SECOND;
        end

        SCALE_SECOND: begin
          {word, low} <= placed_numerator;
          count       <= COUNT_W'(MILLI_Q);
          milli_pass  <= 1'b1;
          state       <= DIVIDE;
        end

        // RESULT
        DECIDE: begin
          unclamped_milli <= adder[MILLI_W-1:0];
          if (middle_bad) begin
            end_with_fail(REASON_MIDDLE);
          end else if (!in_range) begin
            end_with_fail(REASON_RANGE);
          end else begin
            busy   <= 1'b0;
            done   <= 1'b1;
            fail   <= 1'b0;
            reason <= REASON_NONE;
            code   <= code_candidate;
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

endmodule
