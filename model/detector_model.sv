`timescale 1ns / 1ps

// Process detector as cal_ctrl sees it: det_en, kick, code[4:0] in, hold out; compile model/detector_flip.sv first
module detector_model #(
    // die, for the flip point's fit
    parameter logic [15:0] PROCESS = "tt",
    parameter logic [31:0] RES = "nom",
    parameter real TEMP_C = 27.0,
    parameter real VDD_V = 1.8,
    // in LSB, from the fit unless given
    parameter real FLIP_LSB = detector_flip::flip_lsb(PROCESS, RES, TEMP_C, VDD_V),
    parameter real I_LSB = 1.0e-6,
    parameter real C_NODE = 0.5e-12,
    parameter real SWING = 0.1
) (
    input  logic       det_en,
    input  logic       kick,
    input  logic [4:0] code,
    output logic       hold
);

  localparam real NS = 1.0e-9;
  localparam real I_FLIP = FLIP_LSB * I_LSB;

  typedef enum logic [1:0] {
    CLAMPED,
    KICKED,
    UNKNOWN
  } loop_t;

  loop_t loop = UNKNOWN;
  real v_node = 0.0;  // from the kicked level, V
  real dv_dt = 0.0;  // V/s
  realtime anchor = 0.0;
  real i0 = 0.0;
  real supply_current = 0.0;  // the DAC's, bias not modelled
  int epoch = 0;
  int crossing = 0;

  initial begin
    if (FLIP_LSB < 0.0)
      $fatal(1, "detector_model %m: flip point %g LSB; the fit knows no die %0s/%0s", FLIP_LSB, PROCESS, RES);
  end

  function automatic real node_now();
    return v_node + dv_dt * ($realtime - anchor) * NS;
  endfunction

  // Re-anchor the node on every input change. A code above the flip discharges the node with its
  // excess current, and one below it holds. The crossing of the decision level is scheduled as a
  // delayed non-blocking write of the epoch, which a later change makes stale.
  task automatic settle();
    v_node = node_now();
    anchor = $realtime;
    epoch  = epoch + 1;
    dv_dt  = 0.0;

    if ($isunknown(det_en)) begin
      loop = UNKNOWN;
      supply_current = 0.0;
      hold = 1'bx;
      return;
    end
    if (!det_en) begin
      loop = CLAMPED;
      supply_current = 0.0;
      hold = 1'b0;
      return;
    end

    i0 = $isunknown(code) ? 0.0 : code * I_LSB;
    supply_current = i0;
    if ($isunknown(kick) || (!kick && $isunknown(code))) begin
      loop = UNKNOWN;
      hold = 1'bx;
    end else if (kick) begin
      loop = KICKED;
      v_node = 0.0;
      hold = 1'b1;
    end else if (loop == KICKED) begin
      if (i0 > I_FLIP) dv_dt = -(i0 - I_FLIP) / C_NODE;
      hold = v_node > -SWING;
      if (hold && dv_dt < 0.0) crossing <= #((v_node + SWING) / -dv_dt / NS) epoch;
    end else begin
      hold = (loop == CLAMPED) ? 1'b0 : 1'bx;
    end
  endtask

  always @(det_en, kick, code) settle();

  // decision level reached
  always @(crossing) begin
    if (crossing == epoch) begin
      v_node = -SWING;
      anchor = $realtime;
      hold   = 1'b0;
    end
  end

endmodule
