`timescale 1ns / 1ps

// Retention of every cell of array_model: a checkerboard and then its inverse are written and held,
// and each cell's retention ends where the read margin of its stored value falls below the limit.
// The margin is followed between the model's own steps and interpolated linearly in time.
// Plusargs: +model_parameters=FILE +report=FILE +limit_mv=MV [+horizon_us=US] [+first_only], where
// +first_only ends each hold once every row has been held as long as the first cell that failed, so
// each other cell's lower bound is at least that cell's retention.
module model_retention;

  parameter bit MISMATCH = 1'b1;
  parameter int SEED = 1;

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;
  localparam int CELLS = ROWS * COLUMNS;
  localparam real PERIOD_NS = 20.0;

  logic clk = 1'b0;
  logic [3:0] addr = '0;
  logic we = 1'b0;
  logic re = 1'b0;
  logic refresh = 1'b0;
  logic [15:0] d = '0;
  logic [15:0] q;

  array_model #(
      .MISMATCH(MISMATCH),
      .SEED(SEED)
  ) memory (
      .CLK(clk),
      .ADDR(addr),
      .WE(we),
      .RE(re),
      .REF(refresh),
      .D(d),
      .Q(q)
  );

  real limit;
  real horizon_ns = 2.0e6;
  logic [CELLS-1:0] stored;
  logic [CELLS-1:0] found;
  realtime written_at[0:ROWS-1];
  real retention_ns[0:CELLS-1];
  int failed_at_write[0:CELLS-1];
  bit armed[0:ROWS-1];
  bit first_only = 1'b0;
  int remaining = 0;
  real shortest_ns;

  // one watch per cell
  for (genvar row = 0; row < ROWS; row++) begin : watch_rows
    for (genvar column = 0; column < COLUMNS; column++) begin : watch_columns
      localparam int CELL = row * COLUMNS + column;
      realtime last_time = -1.0;
      real last_margin = 0.0;

      always @(memory.row_cells[row].column_cells[column].bitcell.storage) begin : follow
        real margin;
        if (armed[row] && !found[CELL]) begin
          margin = memory.columns[column].sense.one_margin(
              memory.row_cells[row].column_cells[column].bitcell.storage, memory.read_vt[CELL]);
          if (!stored[CELL]) margin = -margin;
          if (margin < limit) begin
            if (last_time < written_at[row]) begin
              retention_ns[CELL] = 0.0;
              failed_at_write[CELL] = 1;
            end else begin
              retention_ns[CELL] = last_time + ($realtime - last_time) * (last_margin - limit) / (last_margin - margin)
                  - written_at[row];
            end
            found[CELL] = 1'b1;
            remaining = remaining - 1;
            if (retention_ns[CELL] < shortest_ns) shortest_ns = retention_ns[CELL];
          end
          last_time = $realtime;
          last_margin = margin;
        end
      end
    end
  end

  function automatic logic [15:0] word(input int row, input bit inverse);
    return (row % 2 == 0) ^ inverse ? 16'haaaa : 16'h5555;
  endfunction

  // sixteen writes at 50 MHz, then the clock stops
  task automatic write_all(input bit inverse);
    for (int row = 0; row < ROWS; row++) begin
      addr = row[3:0];
      d = word(row, inverse);
      we = 1'b1;
      for (int column = 0; column < COLUMNS; column++) stored[row*COLUMNS+column] = d[column];
      #(PERIOD_NS / 2);
      written_at[row] = $realtime;
      armed[row] = 1'b1;
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
    end
    we = 1'b0;
  endtask

  task automatic hold(input bit inverse, input int report);
    realtime started;
    string status;
    found = '0;
    remaining = CELLS;
    shortest_ns = horizon_ns;
    write_all(inverse);
    started = $realtime;
    while (remaining > 0 && $realtime - started < horizon_ns &&
           !(first_only && $realtime - written_at[ROWS-1] > shortest_ns)) #1000.0;
    for (int row = 0; row < ROWS; row++) armed[row] = 1'b0;
    for (int index = 0; index < CELLS; index++) begin
      if (!found[index]) begin
        status = "lower_bound";
        retention_ns[index] = $realtime - written_at[index/COLUMNS];
      end else status = failed_at_write[index] ? "at_write" : "measured";
      $fdisplay(report, "cell %0d %0d %0d %.6g %s %.4f %.4f", index / COLUMNS, index % COLUMNS, stored[index],
                retention_ns[index] / 1000.0, status, 1000.0 * memory.write_vt[index], 1000.0 * memory.read_vt[index]);
    end
  endtask

  initial begin
    string path;
    real value;
    int report;
    if (!$value$plusargs("report=%s", path)) $fatal(1, "model_retention: no +report=FILE");
    if (!$value$plusargs("limit_mv=%f", value)) $fatal(1, "model_retention: no +limit_mv=MV");
    limit = value / 1000.0;
    if ($value$plusargs("horizon_us=%f", value)) horizon_ns = value * 1000.0;
    first_only = $test$plusargs("first_only");
    for (int index = 0; index < CELLS; index++) failed_at_write[index] = 0;
    for (int row = 0; row < ROWS; row++) armed[row] = 1'b0;
    report = $fopen(path, "w");
    if (report == 0) $fatal(1, "model_retention: cannot write %s", path);
    wait (model_parameters::loaded);
    #(PERIOD_NS);
    hold(1'b0, report);
    hold(1'b1, report);
    $fdisplay(report, "done %0d cells", 2 * CELLS);
    $fclose(report);
    $finish;
  end

endmodule
