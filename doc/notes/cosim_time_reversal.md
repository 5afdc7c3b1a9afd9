# d_cosim time reversal in the whole-macro bench

## What failed

The first whole-macro runs stopped at the first falling clock edge with "XSPICE time is behind
vtime" and "time reversal (4e-08->3.937e-08) in Icarus Shim VPI". The detector bench, with the
same harness but a tenth of the devices, had run clean.

## Cause

d_cosim advances Icarus to the end of every accepted analog step and cannot step it back. When an
analog step crossed a clock edge that Icarus had not yet produced, d_cosim cut the step short to
just after the edge, and when that shorter step then failed to converge in the busy array, ngspice
backed up to a time before the edge that Icarus had already passed.

## Fix

Every d_cosim output of the macro harness now leaves with a delay of 20 ns (one clock period),
so an analog step shorter than that never needs cutting: the edge is already queued when the step
reaches it. The digital side runs one period behind the analog, and the host compares Q one period
later to match. The cost is that HOLD is sampled 220 ns after the analog kick release instead of
240 ns, which only makes the calibration bench harder than the silicon.
