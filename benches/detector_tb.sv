`timescale 1ns / 1ps

// d_cosim top of the detector testbenches: cal_ctrl with its own 50 MHz clock and a one-cycle reset
module detector_tb #(
    parameter int CAL_TIMEOUT = 200
) (
    input  logic [0:0]  from_hold,
    output logic [0:6]  to_detector,
    output logic [0:0]  to_bench,
    output logic [0:15] interval_out,
    output logic [0:4]  det_code_out
);

  localparam real PERIOD = 20.0;

  logic clk;
  logic rst_n;
  logic det_en;
  logic kick;
  logic [4:0] code;
  logic cal_done;
  logic [4:0] det_code;
  logic [15:0] interval;

  cal_ctrl calibration (
      .clk(clk),
      .rst_n(rst_n),
      .hold(from_hold[0]),
      .det_en(det_en),
      .kick(kick),
      .code(code),
      .cal_done(cal_done),
      .det_code(det_code),
      .interval(interval)
  );

  always_comb begin
    to_detector[0] = det_en;
    to_detector[1] = kick;
    for (int i = 0; i < 5; i++) to_detector[2+i] = code[i];
    to_bench[0] = cal_done;
    for (int i = 0; i < 16; i++) interval_out[i] = interval[i];
    for (int i = 0; i < 5; i++) det_code_out[i] = det_code[i];
  end

  // The clock stops after calibration, so the rest of the run is only the detector switching off.
  initial begin
    int cycles;

    clk = 1'b0;
    rst_n = 1'b0;
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    #(PERIOD / 4);

    cycles = 0;
    while (!cal_done && cycles < CAL_TIMEOUT) begin
      clk = 1'b1;
      cycles++;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
    if (!cal_done) begin
      $display("detector_tb: no cal_done within %0d cycles of reset release", CAL_TIMEOUT);
    end else begin
      $display("cal_cycles = %0d", cycles);
      $display("code = %0d", det_code);
      $display("interval_cycles = %0d", interval);
      $display("interval_us = %.3f", interval * PERIOD / 1000.0);
    end
  end

endmodule
