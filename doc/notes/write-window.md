# Write window too short

## What failed
In the first tt run WWL was low for only about 1.1 ns in a write and 0.6 ns in a
refresh write-back, and a written 0 sat 0.2 V higher than in the bitcell bench.

## Cause
Three kit dlygate4sd3 cells give far less delay than we assumed (about 0.35 ns
each at tt).

## Fix
The chain in circuits/ctrl_timing.sp has eight of them, which keeps WWL low for
about 3 ns at tt and ss.
