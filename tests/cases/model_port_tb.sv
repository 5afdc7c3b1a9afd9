`timescale 1ns / 1ps

// array_model through its port with tests/cases/model_params_known.txt, where a 0 lasts 155 us
module model_port_tb;
  logic clk = 1'b0;
  logic [3:0] addr = '0;
  logic we = 1'b0, re = 1'b0, refresh = 1'b0;
  logic [15:0] d = '0;
  logic [15:0] q;

  array_model #(.MISMATCH(1'b0)) memory (
      .CLK(clk), .ADDR(addr), .WE(we), .RE(re), .REF(refresh), .D(d), .Q(q));

  task automatic cycle(input logic [3:0] row, input bit write, input bit read, input bit again, input logic [15:0] word);
    addr = row;
    we = write;
    re = read;
    refresh = again;
    d = word;
    #10 clk = 1'b1;
    #10 clk = 1'b0;
    we = 1'b0;
    re = 1'b0;
    refresh = 1'b0;
  endtask

  initial begin
    wait (model_parameters::loaded);
    cycle(4'd3, 1, 0, 0, 16'h1234);
    cycle(4'd9, 1, 0, 0, 16'hedcb);
    cycle(4'd3, 0, 1, 0, 0);
    $display("fresh %h", q);
    // refreshed every 100 us, row 3 outlives a 0's 155 us
    #100000 cycle(4'd3, 0, 0, 1, 0);
    #100000 cycle(4'd3, 0, 0, 1, 0);
    #100000 cycle(4'd3, 0, 1, 0, 0);
    $display("refreshed %h", q);
    cycle(4'd9, 0, 1, 0, 0);
    $display("held %h", q);
    $finish;
  end
endmodule
