`timescale 1ns / 1ps

// Power-up calibration of the refresh interval. After reset release we give the detector bias time
// to settle, then run a five-trial successive-approximation search of the I0 code: each trial kicks
// the loop, releases it on the trial code and samples HOLD 12 cycles later. We keep the highest code
// that held (0 if none did), look it up in refresh_table and drop det_en with cal_done.

module cal_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    output logic        det_en,
    output logic        kick,
    output logic [4:0]  code,
    output logic        cal_done,
    output logic [4:0]  det_code,
    output logic [15:0] interval
);

  localparam int BIAS_WAIT = 12;
  localparam int KICK_CYCLES = 2;
  localparam int TRIAL_CYCLES = 15;
  localparam int TRIALS = 5;

  typedef enum logic [2:0] {
    BIAS,
    TRIAL,
    DECIDE,
    LOOKUP,
    DONE
  } state_t;

  state_t state;
  logic [1:0] reset_sync;
  logic [1:0] hold_sync;
  logic [3:0] cycle;
  logic [2:0] trial;
  logic [4:0] kept;
  logic [4:0] probe;
  logic [15:0] table_interval;

  wire reset_n = reset_sync[1];

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  // HOLD synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) hold_sync <= 2'b00;
    else hold_sync <= {hold_sync[0], hold};
  end

  assign probe = 5'b10000 >> trial;

  refresh_table lookup_table (
      .code(det_code),
      .interval(table_interval)
  );

  // HOLD is sampled 12 cycles after kick release, one edge before the next trial starts. It
  // reaches hold_sync[1] under that trial's kick, so the answer is taken at cycle 0 and the next
  // code goes out at kick release.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state    <= BIAS;
      cycle    <= '0;
      trial    <= '0;
      kept     <= '0;
      det_en   <= 1'b1;
      kick     <= 1'b0;
      code     <= 5'b10000;
      cal_done <= 1'b0;
      det_code <= '0;
      interval <= '0;
    end else begin
      case (state)
        BIAS: begin
          cycle <= cycle + 1'b1;
          if (cycle == BIAS_WAIT - 1) begin
            state <= TRIAL;
            cycle <= '0;
            kick  <= 1'b1;
          end
        end

        TRIAL: begin
          cycle <= cycle + 1'b1;
          if (cycle == 0 && trial != 0 && hold_sync[1]) kept <= kept | (probe << 1);
          if (cycle == KICK_CYCLES - 1) begin
            kick <= 1'b0;
            code <= kept | probe;
          end
          if (cycle == TRIAL_CYCLES - 1) begin
            cycle <= '0;
            if (trial == TRIALS - 1) begin
              state <= DECIDE;
            end else begin
              trial <= trial + 1'b1;
              kick  <= 1'b1;
            end
          end
        end

        DECIDE: begin
          det_code <= hold_sync[1] ? (kept | probe) : kept;
          state    <= LOOKUP;
        end

        LOOKUP: begin
          interval <= table_interval;
          cal_done <= 1'b1;
          det_en   <= 1'b0;
          state    <= DONE;
        end

        default: ;
      endcase
    end
  end

endmodule
