`timescale 1ns / 1ps

// Whole-macro model: calibration, then checkerboard and inverse held for the calibrated interval and
// for STRETCH times it, with a refresh sweep between holds. Needs +model_parameters=FILE.
module model_macro_tb #(
    parameter logic [15:0] PROCESS = "tt",
    parameter logic [31:0] RES = "nom",
    parameter real TEMP_C = 105.0,
    parameter real VDD_V = 1.8,
    parameter int CAL_TIMEOUT = 200,
    parameter int STRETCH = 1
);

  localparam real PERIOD = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] addr = '0;
  logic [15:0] data = '0;
  logic write = 1'b0;
  logic read = 1'b0;
  logic refresh = 1'b0;
  logic [15:0] q;
  logic cal_done;
  logic [4:0] det_code;
  logic [15:0] interval;

  int errors = 0;
  int reads = 0;

  rasp_keeper_model #(
      .PROCESS(PROCESS),
      .RES(RES),
      .TEMP_C(TEMP_C),
      .VDD_V(VDD_V)
  ) macro (
      .CLK(clk),
      .RST_N(rst_n),
      .ADDR(addr),
      .D(data),
      .WE(write),
      .RE(read),
      .REF(refresh),
      .Q(q),
      .CAL_DONE(cal_done),
      .DET_CODE(det_code),
      .INTERVAL(interval)
  );

  function automatic logic [15:0] checkerboard(input int word, input bit inverse);
    logic [15:0] value;
    value = word % 2 == 0 ? 16'haaaa : 16'h5555;
    return inverse ? ~value : value;
  endfunction

  task automatic cycle();
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2);
  endtask

  // commands change at the falling edge, so they are steady at the rising one
  task automatic command(input logic [3:0] word, input logic [15:0] value, input bit is_write,
                         input bit is_read, input bit is_refresh);
    addr = word;
    data = value;
    write = is_write;
    read = is_read;
    refresh = is_refresh;
    cycle();
    write = 1'b0;
    read = 1'b0;
    refresh = 1'b0;
  endtask

  task automatic park(input longint cycles);
    #(PERIOD * cycles);
  endtask

  task automatic pattern(input bit inverse, input longint hold_cycles);
    for (int word = 0; word < 16; word++) command(word[3:0], checkerboard(word, inverse), 1, 0, 0);
    park(hold_cycles);
    for (int word = 0; word < 16; word++) command(word[3:0], '0, 0, 0, 1);
    park(hold_cycles);
    for (int word = 0; word < 16; word++) begin
      logic [15:0] expected;
      expected = checkerboard(word, inverse);
      command(word[3:0], '0, 0, 1, 0);
      reads++;
      for (int bit_index = 0; bit_index < 16; bit_index++)
        if (q[bit_index] !== expected[bit_index]) errors++;
    end
  endtask

  initial begin
    int cycles;

    #2 rst_n = 1'b0;
    cycle();
    #(PERIOD / 4) rst_n = 1'b1;
    #(PERIOD * 3 / 4);

    cycles = 0;
    while (!cal_done && cycles < CAL_TIMEOUT) begin
      cycle();
      cycles++;
    end
    if (!cal_done) $fatal(1, "model_macro_tb: no CAL_DONE within %0d cycles", CAL_TIMEOUT);

    pattern(1'b0, longint'(interval) * STRETCH);
    pattern(1'b1, longint'(interval) * STRETCH);

    $display("cal_cycles = %0d", cycles);
    $display("code = %0d", det_code);
    $display("interval_cycles = %0d", interval);
    $display("hold_us = %.3f", interval * STRETCH * PERIOD / 1000.0);
    $display("reads = %0d", reads);
    $display("bit_errors = %0d", errors);
    $display("model_macro_tb: end");
    $finish;
  end

endmodule
