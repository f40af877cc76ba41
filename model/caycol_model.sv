// Timed real-number model of the caycol channel, with parameters fitted per corner.
`timescale 1ns / 1ps

module caycol_model #(
  parameter real STEP_NS = 1.0
) (
  input  real        col,
  input  real        vref,
  input  logic       phr,
  input  logic       phs,
  input  logic [4:0] trim,
  input  real        vos_shift,  // added output offset, such as a part's mismatch
  output real        out
);

  // FITTED PARAMETERS
  real gain;
  real step_rst;
  real step_in;
  real step_in_slope;
  real col_ref;
  real slew_v_per_us;
  real tau_ns;
  real vos [0:31];

  // STATE
  real stored_col;
  real base;
  bit  amplifying;  // set by the phr edge, so a step that lands on the edge waits for it

  initial begin
    out = 0.0;
    stored_col = 0.0;
    base = 0.0;
    amplifying = 1'b0;
    load_parameters();
  end

  // RELAX AND AMPLIFY
  // Each step moves a share 1 - exp(-step/tau) of the way to the goal, at most the slew rate allows.
  always #(STEP_NS) begin
    real goal;
    real change;
    real limit;

    if (phr || (phs && amplifying)) begin
      if (phr) goal = vref + vos[trim] + vos_shift;
      else goal = base - gain * (col - stored_col);
      change = (goal - out) * (1.0 - $exp(-STEP_NS / tau_ns));
      limit = slew_v_per_us * 1e-3 * STEP_NS;
      if (change > limit) change = limit;
      if (change < -limit) change = -limit;
      out = out + change;
    end
  end

  // SWITCH EDGES
  always @(negedge phr) begin
    if ($isunknown(trim)) $fatal(1, "caycol_model: trim code unknown at the phr edge");
    stored_col = col;
    out = out + step_rst;
    base = out;
    amplifying = 1'b1;
  end

  always @(posedge phr) amplifying = 1'b0;

  always @(negedge phs) begin
    if (!phr) out = out + step_in + step_in_slope * (col - col_ref);
  end

  // PARAMETER FILE
  localparam int KEYS = 7 + 32;
  task automatic load_parameters();
    string path;
    string line;
    string key;
    string equals;
    real value;
    int file;
    int fields;
    int number;
    bit seen [0:KEYS-1];

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "caycol_model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "caycol_model: can't open %s", path);

    foreach (seen[index]) seen[index] = 1'b0;
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      if (blank_or_comment(line)) continue;
      fields = $sscanf(line, "%s %s %f", key, equals, value);
      if (fields != 3 || equals != "=") $fatal(1, "caycol_model: %s line %0d unreadable: %s", path, number, line);
      if (value != value) $fatal(1, "caycol_model: %s line %0d is not a number", path, number);
      seen[assign_parameter(path, number, key, value)] = 1'b1;
    end
    $fclose(file);

    foreach (seen[index])
      if (!seen[index]) $fatal(1, "caycol_model: %s has no %s", path, key_name(index));
    if (tau_ns <= 0.0 || slew_v_per_us <= 0.0) $fatal(1, "caycol_model: %s needs tau_ns and slew_v_per_us above 0", path);
  endtask

  function automatic bit blank_or_comment(input string line);
    for (int index = 0; index < line.len(); index++) begin
      if (line[index] == "#") return 1'b1;
      if (line[index] != " " && line[index] != "\t" && line[index] != "\n" && line[index] != "\r") return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic string key_name(input int index);
    case (index)
      0: return "gain";
      1: return "step_rst";
      2: return "step_in";
      3: return "step_in_slope";
      4: return "col_ref";
      5: return "slew_v_per_us";
      6: return "tau_ns";
      default: return $sformatf("vos_%0d", index - 7);
    endcase
  endfunction

  // Stores one value and returns the index of its key.
  function automatic int assign_parameter(input string path, input int number, input string key, input real value);
    for (int index = 0; index < KEYS; index++) begin
      if (key == key_name(index)) begin
        case (index)
          0: gain = value;
          1: step_rst = value;
          2: step_in = value;
          3: step_in_slope = value;
          4: col_ref = value;
          5: slew_v_per_us = value;
          6: tau_ns = value;
          default: vos[index - 7] = value;
        endcase
        return index;
      end
    end
    $fatal(1, "caycol_model: %s line %0d has an unknown key %s", path, number, key);
    return 0;
  endfunction

endmodule
