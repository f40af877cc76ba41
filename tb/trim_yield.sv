// Production trim of a list of parts on the channel model, one line of result a part.
`timescale 1ns / 1ps

module trim_yield;

  localparam real GAIN = 4.0;  // nominal, refers the output to the column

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

  trim_model_tester tester (.*);

  // The held level is settled long before it is read, so a coarser step changes no result.
  defparam tester.model.STEP_NS = 5.0;

  // PARTS
  // One output offset (V) a line. A failed part gets no trimmed read.
  initial begin
    string path;
    int    file;
    int    fields;
    int    part;
    real   shift;
    real   level;

    if (!$value$plusargs("offsets=%s", path)) $fatal(1, "trim_yield: no +offsets=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "trim_yield: can't open %s", path);

    part = 0;
    forever begin
      fields = $fscanf(file, "%f\n", shift);
      if (fields == -1) break;
      if (fields != 1) $fatal(1, "trim_yield: %s line %0d unreadable", path, part + 1);
      part++;
      vos_shift = shift;
      #10 go = 1'b1;
      @(posedge finished);
      go = 1'b0;
      if (fail) begin
        $display("part %0d shift_uv %0.1f fail %0d", part, 1e6 * shift, reason);
      end else begin
        tester.dark_read(level);
        $display("part %0d shift_uv %0.1f code %0d trimmed_uv %0.2f", part, 1e6 * shift, code,
                 1e6 * level / GAIN);
      end
    end
    $fclose(file);
    $display("parts = %0d", part);
    $finish(0);
  end

endmodule
