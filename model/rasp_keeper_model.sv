`timescale 1ns / 1ps

// Real-number model of the whole macro. cal_ctrl and its table are the RTL itself, the detector is
// model/detector_model.sv at one die's process, temperature and supply, and the memory is
// model/array_model.sv with the block-run parameters of +model_parameters=FILE. As in the netlist,
// memory commands reach the array only once CAL_DONE is high.
module rasp_keeper_model #(
    parameter logic [15:0] PROCESS = "tt",
    parameter logic [31:0] RES = "nom",
    parameter real TEMP_C = 27.0,
    parameter real VDD_V = 1.8,
    parameter bit MISMATCH = 1'b1,
    parameter int SEED = 1
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [ 3:0] ADDR,
    input  logic [15:0] D,
    input  logic        WE,
    input  logic        RE,
    input  logic        REF,
    output logic [15:0] Q,
    output logic        CAL_DONE,
    output logic [ 4:0] DET_CODE,
    output logic [15:0] INTERVAL
);

  logic det_en;
  logic kick;
  logic [4:0] code;
  logic hold;

  cal_ctrl calibration (
      .clk(CLK),
      .rst_n(RST_N),
      .hold(hold),
      .det_en(det_en),
      .kick(kick),
      .code(code),
      .cal_done(CAL_DONE),
      .det_code(DET_CODE),
      .interval(INTERVAL)
  );

  detector_model #(
      .PROCESS(PROCESS),
      .RES(RES),
      .TEMP_C(TEMP_C),
      .VDD_V(VDD_V)
  ) detector (
      .det_en(det_en),
      .kick(kick),
      .code(code),
      .hold(hold)
  );

  // commands gated by CAL_DONE, as the netlist's clock gate does
  logic mem_clk;
  logic [15:0] column_q;
  assign mem_clk = CLK & CAL_DONE;

  array_model #(
      .MISMATCH(MISMATCH),
      .SEED(SEED)
  ) memory (
      .CLK(mem_clk),
      .ADDR(ADDR),
      .WE(WE),
      .RE(RE),
      .REF(REF),
      .D(D),
      .Q(column_q)
  );

  // Q follows the columns only through the cycle of a read, so a refresh leaves it alone
  logic read;
  initial begin
    read = 1'b0;
    Q = '0;
  end
  always @(posedge mem_clk) read <= RE;
  always @(read or column_q) if (read) Q = column_q;

endmodule
