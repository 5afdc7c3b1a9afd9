`timescale 1ns / 1ps

// d_cosim top of the whole-macro testbench: the host and cal_ctrl. Every port holds at most 32 bits
// because the Icarus shim passes one 32-bit word a port, and each lists its bits from index 0.
module macro_tb #(
    parameter int HOLD_CYCLES = -1,
    parameter real OUTPUT_DELAY_NS = 20.0
) (
    input  logic [0:15] from_q,
    input  logic [0:0]  from_hold,
    output logic [0:31] to_top,
    output logic [0:2]  to_bench,
    output logic [0:15] interval_out,
    output logic [0:4]  det_code_out,
    output logic [0:9]  errors_out
);

  logic clk;
  logic rst_n;
  logic [3:0] addr;
  logic we;
  logic re;
  logic refresh;
  logic [15:0] data;
  logic strobe;
  logic done;
  logic [9:0] errors;
  logic det_en;
  logic kick;
  logic [4:0] code;
  logic cal_done;
  logic [4:0] det_code;
  logic [15:0] interval;
  logic [15:0] q;

  host #(.HOLD_CYCLES(HOLD_CYCLES), .OUTPUT_DELAY_NS(OUTPUT_DELAY_NS)) bench_host (
      .q(q),
      .cal_done(cal_done),
      .interval(interval),
      .det_code(det_code),
      .clk(clk),
      .rst_n(rst_n),
      .addr(addr),
      .we(we),
      .re(re),
      .refresh(refresh),
      .data(data),
      .strobe(strobe),
      .done(done),
      .errors(errors)
  );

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

  // bit i of a port is its i-th node in the SPICE list
  always_comb begin
    for (int i = 0; i < 16; i++) q[i] = from_q[i];

    to_top[0] = clk;
    to_top[1] = cal_done;
    for (int i = 0; i < 4; i++) to_top[2+i] = addr[i];
    to_top[6] = we;
    to_top[7] = re;
    to_top[8] = refresh;
    for (int i = 0; i < 16; i++) to_top[9+i] = data[i];
    to_top[25] = det_en;
    to_top[26] = kick;
    for (int i = 0; i < 5; i++) to_top[27+i] = code[i];

    to_bench[0] = strobe;
    to_bench[1] = cal_done;
    to_bench[2] = done;
    for (int i = 0; i < 16; i++) interval_out[i] = interval[i];
    for (int i = 0; i < 5; i++) det_code_out[i] = det_code[i];
    for (int i = 0; i < 10; i++) errors_out[i] = errors[i];
  end

endmodule
