// Production trim sequence on the channel model, which answers each reading with a dark row.
`timescale 1ns / 1ps

module trim_model_tester #(
  parameter int LSB_UV = 5720
) (
  input  logic       go,
  output logic       finished,
  input  real        vos_shift,      // the part's own offset at the output (V)
  input  int         drop_code,      // the reading at this code is lost, -1 for none
  input  int         corrupt_code,   // the reading at this code is moved by corrupt_uv
  input  int         corrupt_uv,
  output logic [4:0] trim,           // code set on the part by the sequence
  output logic       fail,
  output logic [2:0] reason,
  output logic [4:0] code,
  output int         unclamped_milli
);

  // ROW TIMING
  // ns from the start of a row, with phr and phs high between rows
  localparam real PHR_FALL  = 2000.0;
  localparam real PHS_FALL  = 5000.0;
  localparam real HOLD_READ = 7500.0;
  localparam real ROW_END   = 8000.0;

  localparam real VREF        = 2.5;
  localparam real DARK_COLUMN = 1.3;    // column level before and after the pixel reset

  real        col = DARK_COLUMN;
  real        vref = VREF;
  real        out;
  logic       phr = 1'b1;
  logic       phs = 1'b1;
  logic [4:0] model_trim;
  logic       override = 1'b0;
  logic [4:0] override_code = 5'd16;
  logic       ready = 1'b0;

  logic       request;
  logic       answered = 1'b0;
  longint     answer_uv = 0;
  logic       answer_valid = 1'b0;

  assign model_trim = override ? override_code : trim;

  caycol_model model (
    .col, .vref, .phr, .phs, .trim(model_trim), .vos_shift, .out
  );

  trim_sequence #(.LSB_UV(LSB_UV)) sequencer (
    .go, .finished, .trim, .request, .answered, .answer_uv, .answer_valid,
    .fail, .reason, .code, .unclamped_milli
  );

  // DARK ROWS
  // The held output against vref, from one row at the code on the model's trim input.
  task automatic dark_row(output real level);
    #(PHR_FALL) phr = 1'b0;
    #(PHS_FALL - PHR_FALL) phs = 1'b0;
    #(HOLD_READ - PHS_FALL) level = out - vref;
    #(ROW_END - HOLD_READ);
    phr = 1'b1;
    phs = 1'b1;
  endtask

  // A row at the code that the sequence has set
  task automatic dark_read(output real level);
    wait (ready === 1'b1);
    dark_row(level);
  endtask

  // A row at any code, for checks outside the sequence
  task automatic dark_read_at(input int probe, output real level);
    wait (ready === 1'b1);
    override_code = 5'(probe);
    override = 1'b1;
    dark_row(level);
    override = 1'b0;
  endtask

  // The model starts from 0 V, so one row settles it before any reading.
  initial begin
    real level;
    dark_row(level);
    ready = 1'b1;
  end

  // ANSWERS
  always @(posedge request) begin
    real    level;
    longint reading;
    logic   valid;

    dark_read(level);
    valid   = level == level && level < 1.0 && level > -1.0;
    reading = valid ? longint'(level * 1e6) : 0;
    if (trim == drop_code) valid = 1'b0;
    if (trim == corrupt_code) reading += corrupt_uv;

    answer_uv    = reading;
    answer_valid = valid;
    answered     = 1'b1;
    wait (request === 1'b0);
    answered = 1'b0;
  end

endmodule
