// Plays a column and clock record from a transistor run into the channel model.
`timescale 1ns / 1ps

module playback_tb;

  real        col = 0.0;
  real        vref = 0.0;
  real        vos_shift = 0.0;
  real        out;
  logic       phr = 1'b1;
  logic       phs = 1'b1;
  logic [4:0] trim = 5'd16;
  int         wave = 0;  // waveform file, when asked for

  caycol_model model (.*);

  // RECORD
  // One line a point: time (ns), column (V), phr, phs (0 or 1) and a flag that asks for the
  // output to be printed at that time. The column holds its value until the next point.
  initial begin
    string path;
    int    file;
    int    fields;
    int    code;
    int    sample;
    int    points;
    real   time_ns;
    real   column;
    real   reference;
    int    reset_phase;
    int    sample_phase;
    int    print;

    if (!$value$plusargs("record=%s", path)) $fatal(1, "playback: no +record=FILE");
    if (!$value$plusargs("vref=%f", reference)) $fatal(1, "playback: no +vref=VOLTS");
    if ($value$plusargs("code=%d", code)) trim = 5'(code);
    vref = reference;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "playback: can't open %s", path);

    sample = 0;
    points = 0;
    forever begin
      fields = $fscanf(file, "%f %f %d %d %d\n", time_ns, column, reset_phase, sample_phase, print);
      if (fields == -1) break;
      if (fields != 5) $fatal(1, "playback: %s point %0d unreadable", path, points + 1);
      if (time_ns < $realtime) $fatal(1, "playback: %s goes back in time at point %0d", path, points + 1);
      #(time_ns - $realtime);
      col = column;
      phr = reset_phase != 0;
      phs = sample_phase != 0;
      points++;
      if (print != 0) begin
        sample++;
        $display("held_%0d = %.9f", sample, out);
      end
    end
    $fclose(file);
    if (points == 0) $fatal(1, "playback: %s holds no points", path);
    if (wave != 0) $fclose(wave);
    $finish(0);
  end

  // WAVEFORM
  // With +wave=FILE, out is written every nanosecond, half a model step after its update, so
  // that no line races the model.
  initial begin
    string path;
    if ($value$plusargs("wave=%s", path)) begin
      wave = $fopen(path, "w");
      if (wave == 0) $fatal(1, "playback: can't write %s", path);
      #0.5;
      forever begin
        $fdisplay(wave, "%.3f %.9f", $realtime, out);
        #1;
      end
    end
  end

endmodule
