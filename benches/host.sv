`timescale 1ns / 1ps

// Bench-side host of the whole-macro testbench
module host #(
    parameter int  HOLD_CYCLES = -1,
    parameter real CAPTURE_LEAD_NS = 1.0,
    parameter real OUTPUT_DELAY_NS = 0.0,
    parameter int  RESET_CYCLES = 1,
    parameter int  CAL_TIMEOUT = 200
) (
    input  logic [15:0] q,
    input  logic        cal_done,
    input  logic [15:0] interval,
    input  logic [4:0]  det_code,
    output logic        clk,
    output logic        rst_n,
    output logic [3:0]  addr,
    output logic        we,
    output logic        re,
    output logic        refresh,
    output logic [15:0] data,
    output logic        strobe,
    output logic        done,
    output logic [9:0]  errors
);

  localparam real PERIOD = 20.0;
  localparam real HALF = PERIOD / 2;
  localparam int WORDS = 16;

  logic [15:0] expected[WORDS];
  int reads;
  int hold_cycles;

  function automatic logic [15:0] checkerboard(int word, bit inverse);
    return ((word % 2 == 0) ^ inverse) ? 16'hAAAA : 16'h5555;
  endfunction

  // rising edge and high phase, ending on the falling edge
  task automatic pulse();
    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
  endtask

  task automatic command(input logic [3:0] word, input logic write, input logic read, input logic again,
                         input logic [15:0] value);
    addr = word;
    we = write;
    re = read;
    refresh = again;
    data = value;
    #(HALF);
    pulse();
  endtask

  task automatic idle();
    we = 1'b0;
    re = 1'b0;
    refresh = 1'b0;
  endtask

  // CLK is parked low for the whole hold, so the array sees no command and no clock.
  task automatic hold_off();
    #((hold_cycles >= 0 ? hold_cycles : interval) * PERIOD);
  endtask

  task automatic pattern(bit inverse);
    for (int word = 0; word < WORDS; word++) begin
      expected[word] = checkerboard(word, inverse);
      command(word[3:0], 1'b1, 1'b0, 1'b0, expected[word]);
    end
    idle();
    hold_off();

    for (int word = 0; word < WORDS; word++) command(word[3:0], 1'b0, 1'b0, 1'b1, 16'h0000);
    idle();
    hold_off();

    for (int word = 0; word < WORDS; word++) command(word[3:0], 1'b0, 1'b1, 1'b0, 16'h0000);
    idle();
    #(HALF);
  endtask

  // read capture, just before the next rising edge
  // Read capture, just before the next rising edge. The strobe goes out through the bridges with
  // the same delay as CLK, but Q comes back with none, so the host's own comparison looks
  // OUTPUT_DELAY_NS later, at the same instant of the analog cycle.
  logic        strobe_late;
  logic [15:0] word_now;
  logic [15:0] word_late;

  always @(posedge clk) begin
    if (re) begin
      word_now = expected[addr];
      #(PERIOD - CAPTURE_LEAD_NS);
      strobe = 1'b1;
      #(CAPTURE_LEAD_NS / 2);
      strobe = 1'b0;
    end
  end

  always @(strobe) begin
    strobe_late <= #(OUTPUT_DELAY_NS) strobe;
    word_late <= #(OUTPUT_DELAY_NS) word_now;
  end

  always @(posedge strobe_late) begin
    reads++;
    for (int bit_index = 0; bit_index < 16; bit_index++) if (q[bit_index] !== word_late[bit_index]) errors++;
  end

  initial begin
    int cycles;

    clk = 1'b0;
    rst_n = 1'b0;
    addr = '0;
    data = '0;
    strobe = 1'b0;
    done = 1'b0;
    errors = '0;
    reads = 0;
    idle();

    // a shorter hold for harness tests, as +hold_cycles=N after the file in sim_args
    if (!$value$plusargs("hold_cycles=%d", hold_cycles)) hold_cycles = HOLD_CYCLES;

    // reset, released in the low phase
    repeat (RESET_CYCLES) begin
      #(HALF);
      pulse();
    end
    #(HALF / 2) rst_n = 1'b1;
    #(HALF / 2);

    // calibration
    cycles = 0;
    while (!cal_done && cycles < CAL_TIMEOUT) begin
      pulse();
      cycles++;
      #(HALF);
    end
    if (!cal_done) begin
      $display("host: no cal_done within %0d cycles of reset release", CAL_TIMEOUT);
    end else begin
      $display("cal_cycles = %0d", cycles);
      $display("code = %0d", det_code);
      $display("interval_cycles = %0d", interval);

      pattern(1'b0);
      pattern(1'b1);
      #(OUTPUT_DELAY_NS + PERIOD);
      $display("reads_host = %0d", reads);
      $display("bit_errors_host = %0d", errors);
    end
    done = 1'b1;
  end

endmodule
