`timescale 1ps / 1fs

// real-number model of the cahrel macro; its parameters come from block
// runs at one corner (scripts/model_parameters.tcl) and are read at time 0
// from the file named by +parameters=FILE
module cahrel (
    input  logic [ 3:0] a,
    input  logic [15:0] d,
    output logic [15:0] q,
    input  logic        en,
    input  logic        wle,
    input  logic        pre_n,
    input  logic        we,
    input  logic        se
);

  localparam int ROWS = 16;
  localparam int SPLITS = 3;

  // block-run parameters
  real vdd_v;
  real t_wl_ns;
  real t_se_ns;
  real i_read_ua;
  real c_bl_ff;
  real split_v[SPLITS];
  real t_sense_ns[SPLITS];
  real leakage_on_pa;
  real leakage_off_pa;
  real vg_standby_v;
  real periphery_pa;
  real retention_split_v;

  localparam int NAMES = 16;

  // names of the parameter file's lines, in the order of values[]
  function automatic string parameter_name(int index);
    case (index)
      0:  return "vdd_v";
      1:  return "t_wl_ns";
      2:  return "t_se_ns";
      3:  return "i_read_ua";
      4:  return "c_bl_ff";
      5:  return "split_1_v";
      6:  return "split_2_v";
      7:  return "split_3_v";
      8:  return "t_sense_1_ns";
      9:  return "t_sense_2_ns";
      10: return "t_sense_3_ns";
      11: return "leakage_on_pa";
      12: return "leakage_off_pa";
      13: return "vg_standby_v";
      14: return "periphery_pa";
      default: return "retention_split_v";
    endcase
  endfunction

  // state
  logic [15:0] memory[ROWS];
  logic        wordline;
  logic        wordline_seen;
  realtime     wordline_at;
  logic [ 3:0] row_on;
  logic        retained;

  // figures of the last read and of the array
  real         split_at_sense_v;
  real         access_ns;
  real         leakage_pa;
  real         array_leakage_pa;
  real         leakage_ratio;
  real         macro_ratio;
  real         vg_v[ROWS];

  // parameter file
  initial begin
    string path;
    string line;
    string name;
    string rest;
    real value;
    real values[NAMES];
    int index;
    int file;
    int fields;
    int seen;
    if (!$value$plusargs("parameters=%s", path)) path = "cahrel.parameters";
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cahrel: parameter file %s is missing", path);
    seen = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %s", name, rest);
      if (fields != 2 || tokens(line) != 2 || !numeric(rest)) $fatal(1, "cahrel: garbled line in %s: %s", path, line);
      void'($sscanf(rest, "%f", value));
      index = -1;
      for (int k = 0; k < NAMES; k++) if (name == parameter_name(k)) index = k;
      if (index < 0) $fatal(1, "cahrel: unknown parameter %s in %s", name, path);
      values[index] = value;
      seen |= 1 << index;
    end
    $fclose(file);
    if (seen != (1 << NAMES) - 1) $fatal(1, "cahrel: %s lacks parameters (mask %h)", path, seen);
    vdd_v             = values[0];
    t_wl_ns           = values[1];
    t_se_ns           = values[2];
    i_read_ua         = values[3];
    c_bl_ff           = values[4];
    split_v[0]        = values[5];
    split_v[1]        = values[6];
    split_v[2]        = values[7];
    t_sense_ns[0]     = values[8];
    t_sense_ns[1]     = values[9];
    t_sense_ns[2]     = values[10];
    leakage_on_pa     = values[11];
    leakage_off_pa    = values[12];
    vg_standby_v      = values[13];
    periphery_pa      = values[14];
    retention_split_v = values[15];
    if (!(split_v[0] > 0 && split_v[0] < split_v[1] && split_v[1] < split_v[2]))
      $fatal(1, "cahrel: the splits in %s must rise from above zero", path);
    if (i_read_ua <= 0 || c_bl_ff <= 0) $fatal(1, "cahrel: i_read and c_bl in %s must be positive", path);

    retained = retention_split_v > 0;
    leakage_ratio = leakage_off_pa / leakage_on_pa;
    macro_ratio = (ROWS * leakage_off_pa + periphery_pa) / (ROWS * leakage_on_pa + periphery_pa);
    for (int row = 0; row < ROWS; row++) begin
      memory[row] = 'x;
      vg_v[row] = vg_standby_v;
    end
    array_leakage_pa = ROWS * leakage_off_pa;
    leakage_pa = array_leakage_pa + periphery_pa;
    wordline = 1'b0;
    wordline_seen = 1'b0;
    q = 'x;
  end

  // fields of a line between blanks, tabs and line ends
  function automatic int tokens(string line);
    int count;
    bit in_field;
    byte character;
    count = 0;
    in_field = 1'b0;
    for (int i = 0; i < line.len(); i++) begin
      character = line[i];
      if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13) in_field = 1'b0;
      else if (!in_field) begin
        in_field = 1'b1;
        count++;
      end
    end
    return count;
  endfunction

  // a plain decimal number, with an exponent or not (digits, + - . e E)
  function automatic bit numeric(string text);
    bit digit;
    byte character;
    digit = 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (character >= 8'd48 && character <= 8'd57) digit = 1'b1;
      else if (character != 8'd43 && character != 8'd45 && character != 8'd46 && character != 8'd69 && character != 8'd101)
        return 1'b0;
    end
    return digit;
  endfunction

  // split on the bitlines, t ns after the wordline
  function automatic real split_after(real t);
    real split;
    split = i_read_ua * t / c_bl_ff;
    if (split > vdd_v) split = vdd_v;
    if (split < 1e-3) split = 1e-3;
    return split;
  endfunction

  // se to q, linear in the log of the split between the three runs; flat
  // above the largest split, the first segment's slope below the smallest
  function automatic real sense_ns(real split);
    int segment;
    real position;
    if (split >= split_v[SPLITS-1]) return t_sense_ns[SPLITS-1];
    segment = (split < split_v[1]) ? 0 : 1;
    position = $ln(split / split_v[segment]) / $ln(split_v[segment+1] / split_v[segment]);
    return t_sense_ns[segment] + position * (t_sense_ns[segment+1] - t_sense_ns[segment]);
  endfunction

  // footer and standby vg; the macro's leakage is the array's and the
  // periphery's, which stays at its standby value
  always @(posedge en) begin
    row_on = a;
    wordline_seen = 1'b0;
    vg_v[a] = 0.0;
    array_leakage_pa = (ROWS - 1) * leakage_off_pa + leakage_on_pa;
    leakage_pa = array_leakage_pa + periphery_pa;
  end

  always @(negedge en) begin
    vg_v[row_on] = vg_standby_v;
    array_leakage_pa = ROWS * leakage_off_pa;
    leakage_pa = array_leakage_pa + periphery_pa;
  end

  // wordline
  always @(posedge wle) begin
    if (en) begin
      #(t_wl_ns * 1ns);
      wordline = 1'b1;
      wordline_seen = 1'b1;
      wordline_at = $realtime;
    end
  end

  always @(negedge wle) begin
    #(t_wl_ns * 1ns);
    wordline = 1'b0;
  end

  // write, with address and data still held as we falls
  always @(negedge we) begin
    if (en && wordline_seen) memory[a] = d;
  end

  // read: se reaches the columns, then the latch resolves on the split
  always @(posedge se) begin
    if (en && pre_n && !we) begin
      #(t_se_ns * 1ns);
      if (wordline_seen) begin
        split_at_sense_v = split_after(($realtime - wordline_at) / 1ns);
        #(sense_ns(split_at_sense_v) * 1ns);
        access_ns = ($realtime - wordline_at) / 1ns;
        q = retained ? memory[a] : 'x;
      end else begin
        q = 'x;
      end
    end
  end

endmodule
