# Reset given as a declaration's initial value in Icarus

## What failed

While the reset test was written, a bench that declared `logic rst_n = 1'b0;` saw every output
of cal_ctrl stay X until the first clock edge, although each flop has an asynchronous reset value.

## Cause

The declaration sets rst_n to 0 before time starts, so rst_n never changes and the flops'
`negedge rst_n` never fires. Setting it in an `initial` block at time 0 works, but only by the
order in which Icarus starts its processes.

## Fix

benches/logic_tb.sv and benches/logic_reset_tb.sv start rst_n high and pull it low at 2 ns, so the
reset is a real falling edge. The flops' reset acts on its level in silicon, and the first clock
edge with rst_n low resets them in the RTL too, so cal_ctrl is not changed.
