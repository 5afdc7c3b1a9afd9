# Power bench measures unreadable in its control section

## What failed

The first power run printed every measure and then failed with `RHS "-idle_ramp" invalid`.
Before that, a run with no largest step given had crawled at the 0.1 ns default step.

## Cause

Measures written as `.meas` cards are not vectors in the `.control` section that runs the
transient, and without a fourth argument the transient's largest step is its print step.

## Fix

The measures moved into the control section as `meas` commands after `tran 0.1n 12.5u 0 20n`,
and a small deck with the same control section printed every figure.
