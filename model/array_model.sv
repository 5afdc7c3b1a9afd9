`timescale 1ns / 1ps

// 16 x 16 gain cells behind mem_core's port: CLK ADDR[3:0] WE RE REF D[15:0] in, Q[15:0] out; +model_parameters=FILE
module array_model #(
    parameter bit MISMATCH = 1'b1,
    parameter int SEED = 1
) (
    input  logic        CLK,
    input  logic [ 3:0] ADDR,
    input  logic        WE,
    input  logic        RE,
    input  logic        REF,
    input  logic [15:0] D,
    output logic [15:0] Q
);
  import model_parameters::*;

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;
  localparam real SAE_NS = 3.0;
  localparam real WRITE_NS = 0.5;

  logic [ROWS-1:0] row_write = '0;
  logic [COLUMNS-1:0] write_data = '0;
  real write_vt[0:ROWS*COLUMNS-1];
  real read_vt[0:ROWS*COLUMNS-1];
  real storage[0:ROWS*COLUMNS-1];

  logic sae = 1'b0;
  real read_storage[0:COLUMNS-1];
  real read_offset[0:COLUMNS-1];
  logic [COLUMNS-1:0] sensed;
  real margin_one[0:COLUMNS-1];

  // parameters and per-cell threshold offsets
  initial begin : start
    string path;
    integer seed;
    seed = SEED;
    if (!$value$plusargs("model_parameters=%s", path)) $fatal(1, "array_model: no +model_parameters=FILE");
    for (int index = 0; index < ROWS * COLUMNS; index++) begin
      write_vt[index] = 0.0;
      read_vt[index] = 0.0;
    end
    for (int column = 0; column < COLUMNS; column++) begin
      read_storage[column] = 0.0;
      read_offset[column] = 0.0;
    end
    load_parameters(path);
    if (MISMATCH)
      for (int index = 0; index < ROWS * COLUMNS; index++) begin
        write_vt[index] = write_vt_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        read_vt[index] = read_vt_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      end
  end

  // cells
  for (genvar row = 0; row < ROWS; row++) begin : row_cells
    for (genvar column = 0; column < COLUMNS; column++) begin : column_cells
      gc_cell_model bitcell (
          .write(row_write[row]),
          .data(write_data[column]),
          .write_vt_offset(write_vt[row*COLUMNS+column]),
          .storage(storage[row*COLUMNS+column])
      );
    end
  end

  // sense columns
  for (genvar column = 0; column < COLUMNS; column++) begin : columns
    sense_model sense (
        .sae(sae),
        .storage(read_storage[column]),
        .read_vt_offset(read_offset[column]),
        .data(sensed[column]),
        .margin_one(margin_one[column])
    );
  end

  task automatic write_row(input logic [3:0] row, input logic [COLUMNS-1:0] word);
    write_data = word;
    row_write[row] = 1'b1;
    #(WRITE_NS) row_write[row] = 1'b0;
  endtask

  initial Q = '0;

  // write, or read with SAE a fixed time after the edge; a refresh writes the read word back
  always @(posedge CLK) begin : access
    logic [3:0] row;
    logic refresh;
    row = ADDR;
    refresh = REF;
    if (WE) begin
      write_row(row, D);
    end else if (RE || REF) begin
      #(SAE_NS);
      for (int column = 0; column < COLUMNS; column++) begin
        read_storage[column] = storage[row*COLUMNS+column];
        read_offset[column] = read_vt[row*COLUMNS+column];
      end
      #0.01 sae = 1'b1;
      #0.01 Q = sensed;
      if (refresh) write_row(row, sensed);
      sae = 1'b0;
    end
  end

endmodule
