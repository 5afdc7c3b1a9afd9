`timescale 1ns / 1ps

// Block-run parameters of the memory model, read once from the file that benches/model.py writes
package model_parameters;

  localparam int MAX_POINTS = 512;

  // tables, each a piecewise-linear function of the storage node level
  localparam int CHANNEL = 0;  // write device's channel current into SN, A
  localparam int REST = 1;  // junction and all other leakage into SN, A
  localparam int CAPACITANCE = 2;  // small-signal capacitance of SN, F
  localparam int SWING = 3;  // fall of RBL from VDD at SAE, V
  localparam int READ_SHIFT = 4;  // level shift of SN per volt of read device threshold
  localparam int TABLES = 5;

  real table_level[0:TABLES-1][0:MAX_POINTS-1];
  real table_value[0:TABLES-1][0:MAX_POINTS-1];
  int table_points[0:TABLES-1];

  // scalars
  localparam int SCALARS = 10;
  real vdd;
  real written_one;  // SN after a write, V
  real written_zero;
  real written_one_slope;  // dV(written) / dVt of the write device
  real written_zero_slope;
  real subthreshold_swing;  // n kT/q of the write device's channel, V
  real reference_drop;  // VDD less the sampled reference at SAE, V
  real latch_offset;  // RBL - VREF where the latch turns over, V
  real write_vt_sigma;
  real read_vt_sigma;

  bit loaded = 0;

  // piecewise-linear, held flat beyond either end
  function automatic real lookup(input int which, input real level);
    int low, high, middle;
    real share;
    low = 0;
    high = table_points[which] - 1;
    if (level <= table_level[which][low]) return table_value[which][low];
    if (level >= table_level[which][high]) return table_value[which][high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_level[which][middle] <= level) low = middle;
      else high = middle;
    end
    share = (level - table_level[which][low]) / (table_level[which][high] - table_level[which][low]);
    return table_value[which][low] + share * (table_value[which][high] - table_value[which][low]);
  endfunction

  function automatic real channel_current(input real level);
    return lookup(CHANNEL, level);
  endfunction

  function automatic real rest_current(input real level);
    return lookup(REST, level);
  endfunction

  function automatic real storage_capacitance(input real level);
    return lookup(CAPACITANCE, level);
  endfunction

  function automatic real bitline_swing(input real level);
    return lookup(SWING, level);
  endfunction

  function automatic real read_shift(input real level);
    return lookup(READ_SHIFT, level);
  endfunction

  function automatic string scalar_name(input int index);
    case (index)
      0: return "vdd";
      1: return "written_one";
      2: return "written_zero";
      3: return "written_one_slope";
      4: return "written_zero_slope";
      5: return "subthreshold_swing";
      6: return "reference_drop";
      7: return "latch_offset";
      8: return "write_vt_sigma";
      default: return "read_vt_sigma";
    endcase
  endfunction

  function automatic string table_name(input int index);
    case (index)
      CHANNEL: return "channel";
      REST: return "rest";
      CAPACITANCE: return "capacitance";
      SWING: return "swing";
      default: return "read_shift";
    endcase
  endfunction

  function automatic int table_index(input string name);
    for (int index = 0; index < TABLES; index++) if (name == table_name(index)) return index;
    return -1;
  endfunction

  function automatic int scalar_index(input string name);
    for (int index = 0; index < SCALARS; index++) if (name == scalar_name(index)) return index;
    return -1;
  endfunction

  // Lines are "name value" or "table level value", with # comments. Tables must rise in level.
  task automatic load_parameters(input string path);
    int file, found, index;
    string line, name;
    real first, second;
    bit seen[0:SCALARS-1];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    for (index = 0; index < SCALARS; index++) seen[index] = 0;
    for (index = 0; index < TABLES; index++) table_points[index] = 0;
    while ($fgets(line, file)) begin
      found = $sscanf(line, "%s %f %f", name, first, second);
      if (found <= 0 || name.substr(0, 0) == "#") continue;
      index = table_index(name);
      if (index >= 0) begin
        if (found != 3) $fatal(1, "model parameters: %s: table line without a level and a value: %s", path, line);
        if (table_points[index] == MAX_POINTS) $fatal(1, "model parameters: %s: table %s too long", path, name);
        if (table_points[index] > 0 && first <= table_level[index][table_points[index]-1])
          $fatal(1, "model parameters: %s: table %s does not rise at %g", path, name, first);
        table_level[index][table_points[index]] = first;
        table_value[index][table_points[index]] = second;
        table_points[index]++;
        continue;
      end
      if (found != 2) $fatal(1, "model parameters: %s: expected a name and a value: %s", path, line);
      index = scalar_index(name);
      if (index < 0) $fatal(1, "model parameters: %s: unknown name %s", path, name);
      if (seen[index]) $fatal(1, "model parameters: %s: %s given twice", path, name);
      seen[index] = 1;
      case (index)
        0: vdd = first;
        1: written_one = first;
        2: written_zero = first;
        3: written_one_slope = first;
        4: written_zero_slope = first;
        5: subthreshold_swing = first;
        6: reference_drop = first;
        7: latch_offset = first;
        8: write_vt_sigma = first;
        default: read_vt_sigma = first;
      endcase
    end
    $fclose(file);
    for (index = 0; index < SCALARS; index++)
      if (!seen[index]) $fatal(1, "model parameters: %s: no %s", path, scalar_name(index));
    for (index = 0; index < TABLES; index++)
      if (table_points[index] < 2)
        $fatal(1, "model parameters: %s: table %s has fewer than two points", path, table_name(index));
    if (subthreshold_swing <= 0.0) $fatal(1, "model parameters: %s: subthreshold_swing must be positive", path);
    loaded = 1;
  endtask

endpackage
