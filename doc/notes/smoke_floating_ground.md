# Stand-in loop with a floating ground

## What failed

The first run of benches/cosim_smoke.sp gave code 31 instead of 18, with cal_cycles 91. The
stand-in loop held at every code.

## Cause

The kit cells of the stand-in had their VGND and VNB on a node VSS that nothing tied to ground.
The operating point put VSS at 1.8 V, so no gate could pull low and HOLD stayed high.

## Fix

The stand-in's ground pins go to node 0. The next run gave code 18 after 91 cycles, as the
stand-in's flip between 18 and 19 demands.
