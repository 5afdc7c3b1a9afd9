// Self-checking testbench of cal_ctrl around detector_model, over flip points from 0 to 40 LSB
`include "model/detector_flip.sv"
`include "model/detector_model.sv"

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 20.0;
  localparam int CAL_LIMIT = 100;
  localparam int RUN_CYCLES = 160;
  localparam int TRIALS = 5;
  localparam int KICK_CYCLES = 2;
  localparam int SETTLE_CYCLES = 12;
  localparam int SHOWN = 30;

  // Flip points: each code k from 0 to 32 plus fractions of an LSB, and one far above the range.
  // 0.78 and 0.8 put the next code's decision 13 ns before and 10 ns after the sample, so a trial
  // sampled one cycle early or late reads differently.
  localparam int FRACTIONS = 8;
  localparam int CASES = 33 * FRACTIONS + 1;

  function automatic real flip_of(input int index);
    real fraction;
    if (index == CASES - 1) return 40.0;
    case (index % FRACTIONS)
      0: fraction = 0.0;
      1: fraction = 0.1;
      2: fraction = 0.25;
      3: fraction = 0.5;
      4: fraction = 0.75;
      5: fraction = 0.78;
      6: fraction = 0.8;
      default: fraction = 0.9;
    endcase
    return index / FRACTIONS + fraction;
  endfunction

  // With the model's defaults a code holds through the window while its excess over the flip is
  // below SWING C_NODE / (I_LSB 240 ns), 0.208 LSB, so a code that close above the flip reads high.
  localparam real HOLD_EXCESS = 0.1 * 0.5e-12 / (1.0e-6 * SETTLE_CYCLES * PERIOD * 1.0e-9);

  function automatic int model_code(input real flip);
    int code;
    code = $rtoi($ceil(flip + HOLD_EXCESS)) - 1;
    return code > 31 ? 31 : code;
  endfunction

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  int edges = 0;
  int run = 0;
  bit judged = 1'b0;
  int failures = 0;
  int cal_cycles_worst = 0;
  int above_flip = 0;
  int judged_cases = 0;

  event run_start;
  event run_end;
  event in_reset;

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge clk) edges = edges + 1;

  for (genvar index = 0; index < CASES; index++) begin : die
    localparam real FLIP = flip_of(index);

    logic hold;
    logic det_en;
    logic kick;
    logic [4:0] code;
    logic cal_done;
    logic [4:0] det_code;
    logic [15:0] interval;
    logic [15:0] table_interval;

    int trials;
    int held_top;
    int decayed_low;
    int kick_rise;
    bit done;
    logic [4:0] code_done;
    logic [4:0] det_code_done;
    logic [15:0] interval_done;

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

    detector_model #(.FLIP_LSB(FLIP)) loop (
        .det_en(det_en),
        .kick(kick),
        .code(code),
        .hold(hold)
    );

    refresh_table reference (
        .code(det_code),
        .interval(table_interval)
    );

    task automatic fail(input string what);
      if (failures < SHOWN) $display("FAIL flip %5.2f LSB, run %0d, edge %0d: %s", FLIP, run, edges, what);
      failures = failures + 1;
    endtask

    always @(run_start) begin
      trials = 0;
      held_top = -1;
      decayed_low = 32;
      done = 1'b0;
    end

    always @(in_reset) begin
      if (det_en !== 1'b1 || kick !== 1'b0 || code !== 5'd16 || cal_done !== 1'b0 || det_code !== 5'd0 ||
          interval !== 16'd0)
        fail($sformatf("reset values det_en %b kick %b code %0d cal_done %b det_code %0d interval %0d", det_en,
                       kick, code, cal_done, det_code, interval));
    end

    // each trial: its code at kick release and the model's HOLD at the 12th edge after it
    always @(posedge kick) kick_rise = edges;

    always @(negedge kick) begin : trial
      int started;
      started = run;
      if (rst_n === 1'b1 && !done) begin
        if (edges - kick_rise != KICK_CYCLES) fail($sformatf("kick high for %0d cycles", edges - kick_rise));
        repeat (SETTLE_CYCLES) @(posedge clk);
        if (run == started && rst_n === 1'b1) begin
          trials = trials + 1;
          if (hold === 1'b1) begin
            if (int'(code) > held_top) held_top = code;
          end else if (hold === 1'b0) begin
            if (int'(code) < decayed_low) decayed_low = code;
          end else begin
            fail($sformatf("HOLD %b at the sample of code %0d", hold, code));
          end
        end
      end
    end

    always @(posedge clk) begin
      if (rst_n === 1'b1 && judged && !done && det_en !== 1'b1) fail($sformatf("det_en %b before cal_done", det_en));
    end

    always @(posedge cal_done) begin
      if (judged && rst_n === 1'b1) begin
        int expected;
        real nearest;
        done = 1'b1;
        code_done = code;
        det_code_done = det_code;
        interval_done = interval;
        expected = held_top < 0 ? 0 : held_top;
        nearest = FLIP > 31.0 ? 31.0 : FLIP;

        if (edges > CAL_LIMIT) fail($sformatf("cal_done %0d cycles after reset release", edges));
        if (edges > cal_cycles_worst) cal_cycles_worst = edges;
        if (trials != TRIALS) fail($sformatf("%0d trials", trials));
        if (held_top >= decayed_low) fail($sformatf("code %0d held but %0d decayed", held_top, decayed_low));
        if (det_code !== expected)
          fail($sformatf("det_code %0d, the highest code that held is %0d", det_code, expected));
        if (det_code !== model_code(FLIP))
          fail($sformatf("det_code %0d, the model's equation gives %0d", det_code, model_code(FLIP)));
        if (det_code > nearest + 1.0 || det_code < nearest - 1.0)
          fail($sformatf("det_code %0d more than one code from the flip", det_code));
        if (interval !== table_interval)
          fail($sformatf("interval %0d, the table gives %0d for code %0d", interval, table_interval, det_code));
        if (det_code > FLIP) above_flip = above_flip + 1;
        judged_cases = judged_cases + 1;
      end
    end

    // after cal_done every output stays put, the detector is off and its loop clamped
    always @(clk) begin
      if (done && rst_n === 1'b1) begin
        if (cal_done !== 1'b1) fail($sformatf("cal_done %b after it rose", cal_done));
        if (det_en !== 1'b0) fail($sformatf("det_en %b after cal_done", det_en));
        if (kick !== 1'b0) fail($sformatf("kick %b after cal_done", kick));
        if (code !== code_done || det_code !== det_code_done || interval !== interval_done)
          fail($sformatf("code %0d, det_code %0d, interval %0d moved after cal_done", code, det_code, interval));
        if (hold !== 1'b0 || loop.supply_current != 0.0)
          fail($sformatf("detector on after cal_done: HOLD %b, %g A", hold, loop.supply_current));
      end
    end

    always @(run_end) begin
      if (judged && !done) fail($sformatf("no cal_done within %0d cycles", RUN_CYCLES));
    end
  end

  task automatic release_reset();
    @(negedge clk);
    #(PERIOD / 4);
    ->in_reset;
    #(PERIOD / 4);
    rst_n = 1'b1;
    edges = 0;
  endtask

  task automatic assert_reset();
    @(posedge clk);
    #(PERIOD / 3);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  // Calibrations from power-up and after cal_done are judged. The one between them is cut by a
  // reset in its second trial, so the third starts from a loop left half way.
  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);

    for (run = 0; run < 3; run++) begin
      judged = (run != 1);
      ->run_start;
      release_reset();
      repeat (judged ? RUN_CYCLES : 35) @(posedge clk);
      ->run_end;
      assert_reset();
    end

    $display("logic_tb: %0d flip points from 0 to 40 LSB, %0d calibrations judged", CASES, judged_cases);
    $display("cal_cycles = %0d", cal_cycles_worst);
    $display("det_code above the flip (within 0.21 LSB): %0d calibrations", above_flip);
    $display("failures = %0d", failures);
    $display("logic_tb: end");
    $finish;
  end

endmodule
