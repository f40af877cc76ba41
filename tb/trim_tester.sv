// Production trim sequence that passes three dark readings from plusargs to the trim engine.
`timescale 1ns / 1ps

module trim_tester;

  localparam int LSB_UV = 5720;
  localparam int TIMEOUT_CYCLES = 1000;
  localparam longint READING_MAX = 64'sd8388607;   // 24-bit signed
  localparam longint READING_MIN = -64'sd8388608;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic signed [23:0] r8 = '0, r16 = '0, r24 = '0;
  logic               v8 = 1'b0, v16 = 1'b0, v24 = 1'b0;
  logic               busy, done, fail;
  logic [2:0]         reason;
  logic [4:0]         code;
  logic signed [31:0] unclamped_milli;

  trim_engine #(.LSB_UV(LSB_UV)) engine (.*);

  always #5 clk = ~clk;

  function automatic string reason_word(input logic [2:0] value);
    case (value)
      3'd0:    return "none";
      3'd1:    return "missing";
      3'd2:    return "sign";
      3'd3:    return "slope";
      3'd4:    return "middle";
      3'd5:    return "range";
      default: return "unknown";
    endcase
  endfunction

  // A reading that is absent, not a plain decimal integer or too wide for the engine goes in with its valid flag low.
  task automatic take_reading(input string name, output logic signed [23:0] value, output logic valid);
    string  text;
    longint magnitude;
    bit     negative;
    bit     readable;

    value = '0;
    valid = 1'b0;
    if (!$value$plusargs({name, "=%s"}, text)) return;

    negative  = text.len() > 0 && text[0] == "-";
    readable  = text.len() > int'(negative) && text.len() <= 9;
    magnitude = 0;
    for (int index = int'(negative); index < text.len() && readable; index++) begin
      if (text[index] < "0" || text[index] > "9") readable = 1'b0;
      else magnitude = magnitude * 10 + (text[index] - "0");
    end

    if (readable && magnitude <= (negative ? -READING_MIN : READING_MAX)) begin
      value = 24'(negative ? -magnitude : magnitude);
      valid = 1'b1;
    end
  endtask

  initial begin
    logic finished;

    take_reading("r8", r8, v8);
    take_reading("r16", r16, v16);
    take_reading("r24", r24, v24);

    // RESET
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);

    // RUN
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;

    finished = 1'b0;
    for (int cycle = 0; cycle < TIMEOUT_CYCLES && !finished; cycle++) begin
      @(posedge clk);
      #1 finished = done;
    end

    if (!finished) begin
      $display("trim error: no result after %0d cycles", TIMEOUT_CYCLES);
      $fatal(1);
    end
    if ($isunknown(fail) || $isunknown(reason) || $isunknown(code) || $isunknown(unclamped_milli)) begin
      $display("trim error: unknown output");
      $fatal(1);
    end

    $display("trim code=%0d fail=%0d reason=%s unclamped_milli=%0d",
             code, fail, reason_word(reason), unclamped_milli);
    $finish(0);
  end

endmodule
