# d_cosim runs only in the first analysis

## What failed

A trial deck with the macro harness had both a `.tran` line and a `.control` section with `run`,
so ngspice ran the transient twice. The first run was correct (cal_cycles 91, 32 reads). The
second printed "mismatched XSPICE/co-simulator input counts: 17/0" and "output counts: 65/0",
ran without any logic, and its measures failed.

## Cause

The Icarus shim starts libvvp once per ngspice process. A second analysis finds the Verilog
simulation already finished, with no ports.

## Fix

Every deck with d_cosim runs exactly one transient. benches/detector.sp keeps its `tran` inside
`.control` and has no `.tran` line. Searches that need `reset` or `alterparam` cannot use the
harness in the same run.
