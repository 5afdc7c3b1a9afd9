`timescale 1ns / 1ps

// One sense column at SAE: RBL from the read map of the cell's SN, against VREF and the latch offset
module sense_model (
    input  logic sae,
    input  real  storage,
    input  real  read_vt_offset,  // threshold of the read device above typical, V
    output logic data,
    output real  margin_one  // VREF - RBL: the margin of a stored 1, and minus that of a stored 0
);
  import model_parameters::*;

  // A read device with a higher threshold reads its SN lower, by read_shift times the offset.
  function automatic real bitline(input real level, input real vt_offset);
    return vdd - bitline_swing(level - read_shift(level) * vt_offset);
  endfunction

  function automatic real reference();
    return vdd - reference_drop;
  endfunction

  function automatic real one_margin(input real level, input real vt_offset);
    return reference() - bitline(level, vt_offset);
  endfunction

  initial begin
    data = 1'b0;
    margin_one = 0.0;
  end

  // Q is set for RBL below the reference by more than the latch's offset
  always @(posedge sae) begin
    margin_one = one_margin(storage, read_vt_offset);
    data = bitline(storage, read_vt_offset) - reference() < latch_offset;
  end

endmodule
