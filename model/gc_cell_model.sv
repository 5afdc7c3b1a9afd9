`timescale 1ns / 1ps

// One 2T gain cell: SN integrates its leakage over C_SN, and a write sets it to the written level
module gc_cell_model (
    input  logic write,
    input  logic data,
    input  real  write_vt_offset,  // threshold magnitude of the write device above typical, V
    output real  storage
);
  import model_parameters::*;

  localparam real NS = 1.0e-9;
  localparam real STEP_LIMIT = 2.0e-3;  // V
  localparam real LONGEST_STEP_NS = 5000.0;
  localparam real SHORTEST_STEP_NS = 1.0e-3;

  realtime updated = 0.0;

  // dV_SN/dt = (I_channel exp(-dVt / (n UT)) + I_rest) / C_SN
  function automatic real slope(input real level);
    real leakage;
    leakage = channel_current(level) * $exp(-write_vt_offset / subthreshold_swing) + rest_current(level);
    return leakage / storage_capacitance(level);
  endfunction

  function automatic real step_ns(input real rate);
    real step;
    if (rate < 0.0) rate = -rate;
    step = rate > 0.0 ? STEP_LIMIT / rate / NS : LONGEST_STEP_NS;
    if (step > LONGEST_STEP_NS) step = LONGEST_STEP_NS;
    if (step < SHORTEST_STEP_NS) step = SHORTEST_STEP_NS;
    return step;
  endfunction

  // Heun steps from the last update to now
  task automatic settle;
    real remaining, step, first, predicted;
    remaining = $realtime - updated;
    while (remaining > 0.0) begin
      first = slope(storage);
      step = step_ns(first);
      if (step > remaining) step = remaining;
      predicted = storage + first * step * NS;
      storage = storage + 0.5 * (first + slope(predicted)) * step * NS;
      remaining = remaining - step;
    end
    updated = $realtime;
  endtask

  initial storage = 0.0;

  always @(posedge write) begin
    storage = data ? written_one + written_one_slope * write_vt_offset
                   : written_zero + written_zero_slope * write_vt_offset;
    updated = $realtime;
    // A write restarts the hold, so the next step suits the new level.
    disable holding;
  end

  always begin : holding
    wait (loaded);
    #(step_ns(slope(storage)));
    settle();
  end

endmodule
