// Reset testbench that checks every trim_engine output is known and at its reset value.
`timescale 1ns / 1ps

module trim_reset_tb;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               start;
  logic [18:0]        r8, r16, r24;
  logic               v8, v16, v24;
  logic               busy, done, fail;
  logic [2:0]         reason;
  logic [4:0]         code;
  logic [17:0]        unclamped_milli;

  int passed = 0;
  int failed = 0;
  int unknown_values = 0;  // outputs found unknown, summed over every clock edge and reset check
  int edges = 0;
  bit watching = 1'b0;

  trim_engine #(.LSB_UV(5720)) engine (.*);

  always #5 clk = ~clk;

  // Icarus 13 gives a false 1 for $isunknown of a concatenation wider than 32 bits, so each output is tested alone.
  function automatic logic [5:0] unknown_outputs();
    return {$isunknown(busy), $isunknown(done), $isunknown(fail),
            $isunknown(reason), $isunknown(code), $isunknown(unclamped_milli)};
  endfunction

  task automatic check_reset_state(input string name);
    logic [5:0] unknown;
    int         unknowns;
    unknown = unknown_outputs();
    unknowns = $countones(unknown);
    unknown_values += unknowns;
    if (unknowns != 0) begin
      $display("FAIL %s: %0d unknown outputs busy=%b done=%b fail=%b reason=%b code=%b milli=%b",
               name, unknowns, busy, done, fail, reason, code, unclamped_milli);
      failed++;
    end else if (busy !== 1'b0 || done !== 1'b0 || fail !== 1'b0 || reason !== 3'd0
                 || code !== 5'd16 || unclamped_milli !== 18'd0) begin
      $display("FAIL %s: busy=%0d done=%0d fail=%0d reason=%0d code=%0d milli=%0d, expected 0 0 0 0 16 0",
               name, busy, done, fail, reason, code, unclamped_milli);
      failed++;
    end else begin
      $display("PASS %s", name);
      passed++;
    end
  endtask

  // EVERY EDGE
  // From the first assertion of reset on, each output must be known at both edges of clk. A
  // value written at a rising edge is seen at the falling edge that follows it.
  initial begin
    @(negedge rst_n);
    watching = 1'b1;
  end

  always @(posedge clk or negedge clk) begin
    if (watching) begin
      edges++;
      unknown_values += $countones(unknown_outputs());
    end
  end

  task automatic run_reading(output logic finished);
    @(posedge clk);
    {r8, r16, r24} <= {-19'sd24310, 19'sd21450, 19'sd67210};
    {v8, v16, v24} <= 3'b111;
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    finished = 1'b0;
    for (int cycle = 0; cycle < 1000 && !finished; cycle++) begin
      @(posedge clk);
      #1 finished = done;
    end
  endtask

  initial begin
    logic finished;

    // POWER-UP
    // Data inputs stay unknown through reset, as they can on a tester before the first reading.
    start = 1'b0;
    {r8, r16, r24} = 'x;
    {v8, v16, v24} = 'x;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check_reset_state("reset_async");

    repeat (3) @(posedge clk);
    #1 check_reset_state("reset_clocked");

    rst_n <= 1'b1;
    repeat (5) @(posedge clk);
    #1 check_reset_state("reset_released_idle");

    // RESET DURING A RUN
    @(posedge clk);
    {r8, r16, r24} <= {-19'sd24310, 19'sd21450, 19'sd67210};
    {v8, v16, v24} <= 3'b111;
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    repeat (20) @(posedge clk);
    #1;
    if (busy !== 1'b1) begin
      $display("FAIL reset_mid_run: engine not busy before the reset");
      failed++;
    end
    rst_n = 1'b0;
    #1 check_reset_state("reset_mid_run");
    @(posedge clk);
    rst_n <= 1'b1;
    repeat (3) @(posedge clk);
    #1 check_reset_state("reset_mid_run_released");

    // RUN AFTER RESET
    run_reading(finished);
    if (finished && fail === 1'b0 && reason === 3'd0 && code === 5'd12 && $signed(unclamped_milli) === 18'sd12250) begin
      $display("PASS run_after_reset");
      passed++;
    end else begin
      $display("FAIL run_after_reset: done=%0d fail=%0d reason=%0d code=%0d milli=%0d, expected 1 0 0 12 12250",
               finished, fail, reason, code, $signed(unclamped_milli));
      failed++;
    end

    // SUMMARY
    if (unknown_values == 0 && edges > 0) begin
      $display("PASS known_at_every_edge");
      passed++;
    end else begin
      $display("FAIL known_at_every_edge: %0d unknown output values over %0d clock edges", unknown_values, edges);
      failed++;
    end
    $display("reset_unknowns = %0d", unknown_values);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
