// Reset test of cal_ctrl around detector_model: unknown output bits at every reset and clock edge
`include "model/detector_flip.sv"
`include "model/detector_model.sv"

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int TIMEOUT = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  bit watching = 1'b0;
  bit clock_on = 1'b0;
  int unknowns = 0;
  int checks = 0;

  logic hold;
  logic det_en;
  logic kick;
  logic [4:0] code;
  logic cal_done;
  logic [4:0] det_code;
  logic [15:0] interval;

  cal_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .hold(hold),
      .det_en(det_en),
      .kick(kick),
      .code(code),
      .cal_done(cal_done),
      .det_code(det_code),
      .interval(interval)
  );

  detector_model loop (
      .det_en(det_en),
      .kick(kick),
      .code(code),
      .hold(hold)
  );

  // One $isunknown call a bit, because Icarus 13 misjudges some concatenations.
  task automatic unknown(input string name, input int bit_index, input logic value, input string where);
    if ($isunknown(value)) begin
      if (unknowns < 20) $display("UNKNOWN %s[%0d] = %b at %0.1f ns, %s", name, bit_index, value, $realtime, where);
      unknowns = unknowns + 1;
    end
  endtask

  task automatic check(input string where);
    checks = checks + 1;
    unknown("det_en", 0, det_en, where);
    unknown("kick", 0, kick, where);
    unknown("cal_done", 0, cal_done, where);
    for (int b = 0; b < 5; b++) unknown("code", b, code[b], where);
    for (int b = 0; b < 5; b++) unknown("det_code", b, det_code[b], where);
    for (int b = 0; b < 16; b++) unknown("interval", b, interval[b], where);
  endtask

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  always @(clk) if (watching) check(clk ? "rising edge" : "falling edge");

  task automatic reset_now(input string where);
    rst_n = 1'b0;
    #0.1;
    check(where);
    watching = 1'b1;
  endtask

  task automatic release_reset();
    repeat (3) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  task automatic wait_cal_done(input string after);
    for (int cycle = 0; cycle < TIMEOUT && cal_done !== 1'b1; cycle++) @(posedge clk);
    if (cal_done !== 1'b1) begin
      $display("logic_reset_tb: no cal_done within %0d cycles %s", TIMEOUT, after);
      $finish;
    end
  endtask

  initial begin
    // before any clock: the clock starts only after the reset has been checked
    #2 reset_now("reset before any clock");
    #5 check("reset held, clock still stopped");
    clock_on = 1'b1;
    release_reset();

    // in the first trial's settle time, then under the second trial's kick
    repeat (20) @(posedge clk);
    #(PERIOD / 3) reset_now("reset in a trial's settle time");
    release_reset();
    @(posedge kick);
    @(posedge kick);
    #(PERIOD / 3) reset_now("reset under a kick");
    release_reset();

    // after cal_done, then a whole calibration to its end
    wait_cal_done("after the reset under a kick");
    repeat (5) @(posedge clk);
    #(PERIOD / 3) reset_now("reset after cal_done");
    release_reset();
    wait_cal_done("after the reset after cal_done");
    repeat (20) @(posedge clk);

    $display("logic_reset_tb: %0d checks of 29 output bits", checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("logic_reset_tb: end");
    $finish;
  end

endmodule
