// Production trim sequence, and the tester top that takes its three dark readings from plusargs.
`timescale 1ns / 1ps

module trim_sequence #(
  parameter int LSB_UV = 5720,
  parameter int ENGINE_CYCLES = 1000,     // limit of one engine run
  parameter int READING_CYCLES = 100000   // limit of one reading, in engine clock cycles
) (
  input  logic        go,            // a rising edge starts one trim
  output logic        finished,      // the result below stands
  output logic [4:0]  trim,          // code set on the part
  output logic        request,       // asks for one dark reading at trim
  input  logic        answered,
  input  longint      answer_uv,
  input  logic        answer_valid,
  output logic        fail,
  output logic [2:0]  reason,
  output logic [4:0]  code,
  output int          unclamped_milli
);

  localparam int     DEFAULT_CODE = 16;
  localparam longint READING_MAX  = 2 ** 18 - 1;   // engine reading ports
  localparam longint READING_MIN  = -(2 ** 18);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [18:0] r8 = '0, r16 = '0, r24 = '0;
  logic        v8 = 1'b0, v16 = 1'b0, v24 = 1'b0;
  logic        busy, done;
  logic [17:0] engine_milli;

  trim_engine #(.LSB_UV(LSB_UV), .DEFAULT_CODE(DEFAULT_CODE)) engine (
    .clk, .rst_n, .start, .r8, .r16, .r24, .v8, .v16, .v24,
    .busy, .done, .fail, .reason, .code, .unclamped_milli(engine_milli)
  );

  assign unclamped_milli = int'($signed(engine_milli));

  always #5 clk = ~clk;

  initial begin
    finished = 1'b0;
    trim     = 5'(DEFAULT_CODE);
    request  = 1'b0;
  end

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

  // A reading that is absent or too wide for the engine goes in with its valid flag low.
  task automatic take_reading(input int probe, output logic [18:0] value, output logic valid);
    longint reading;
    logic   present;
    int     cycles;

    trim    = 5'(probe);
    request = 1'b1;
    cycles  = 0;
    while (answered !== 1'b1) begin
      @(posedge clk);
      if (++cycles >= READING_CYCLES)
        $fatal(1, "trim error: no reading at code %0d after %0d cycles", probe, cycles);
    end
    reading = answer_uv;
    present = answer_valid === 1'b1;
    request = 1'b0;
    cycles  = 0;
    while (answered !== 1'b0) begin
      @(posedge clk);
      if (++cycles >= READING_CYCLES)
        $fatal(1, "trim error: reading at code %0d not withdrawn", probe);
    end

    valid = present && reading >= READING_MIN && reading <= READING_MAX;
    value = valid ? 19'(reading) : '0;
  endtask

  task automatic run_engine();
    logic ended;

    if (!rst_n) begin
      repeat (3) @(posedge clk);
      rst_n <= 1'b1;
      @(posedge clk);
    end

    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;

    ended = 1'b0;
    for (int cycle = 0; cycle < ENGINE_CYCLES && !ended; cycle++) begin
      @(posedge clk);
      #1 ended = done;
    end

    if (!ended) $fatal(1, "trim error: no result after %0d cycles", ENGINE_CYCLES);
    if ($isunknown(fail) || $isunknown(reason) || $isunknown(code) || $isunknown(engine_milli))
      $fatal(1, "trim error: unknown output");
  endtask

  // TRIM
  always @(posedge go) begin
    finished = 1'b0;

    take_reading(8, r8, v8);
    take_reading(16, r16, v16);
    take_reading(24, r24, v24);

    run_engine();

    trim = code;
    $display("trim code=%0d fail=%0d reason=%s unclamped_milli=%0d",
             code, fail, reason_word(reason), unclamped_milli);
    finished = 1'b1;
  end

endmodule


module trim_tester;

  logic       go = 1'b0;
  logic       finished;
  logic [4:0] trim;
  logic       request;
  logic       answered = 1'b0;
  longint     answer_uv = 0;
  logic       answer_valid = 1'b0;
  logic       fail;
  logic [2:0] reason;
  logic [4:0] code;
  int         unclamped_milli;

  trim_sequence #(.LSB_UV(5720)) sequencer (.*);

  // A plusarg that is absent or not a plain decimal integer of up to nine digits is no reading.
  task automatic plusarg_reading(input string name, output longint value, output logic valid);
    string  text;
    longint magnitude;
    bit     negative;
    bit     readable;

    value = 0;
    valid = 1'b0;
    if (!$value$plusargs({name, "=%s"}, text)) return;

    negative  = text.len() > 0 && text[0] == "-";
    readable  = text.len() > int'(negative) && text.len() <= 9 + int'(negative);
    magnitude = 0;
    for (int index = int'(negative); index < text.len() && readable; index++) begin
      if (text[index] < "0" || text[index] > "9") readable = 1'b0;
      else magnitude = magnitude * 10 + (text[index] - "0");
    end

    if (readable) begin
      value = negative ? -magnitude : magnitude;
      valid = 1'b1;
    end
  endtask

  // ANSWERS
  always @(posedge request) begin
    plusarg_reading($sformatf("r%0d", trim), answer_uv, answer_valid);
    answered = 1'b1;
    wait (request === 1'b0);
    answered = 1'b0;
  end

  initial begin
    #1 go = 1'b1;
    wait (finished === 1'b1);
    $finish(0);
  end

endmodule
