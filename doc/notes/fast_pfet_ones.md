# Stored 1s lost at the fast-pfet corners

## What failed

In the CI run of the whole-macro bench, every stored 1 read as 0 at fs (1.62 V, 105 C) after one
hold of the calibrated 23.6 us: 256 bit errors, with the refresh read of a 1 already 71 mV on the
wrong side of VREF and the final read 196 mV on it. At ff (1.98 V, 105 C) nothing was lost, but a
1 kept only 33.9 mV of sense margin at the end of an interval, against the specification's 50 mV,
while every 0 kept about 160 mV. At tt the worst 1 kept 134 mV.

## Cause

The table took the retention of a 1 from tools/retention.py, which maps the storage node's voltage
to a read margin through one measured point (a fresh 0 at ff) and found no failing 1 within 2 ms.
At fs and ff the write pfet is fast, so at 105 C a stored 1 leaks into its WBL far sooner than that
mapping says, and at fs a fresh 1 starts only about 50 mV clear of VREF because RWL falling couples
it down.

## Fix

Not made yet. Retention of a 1 must come from a transient read after the hold, at each process and
both supplies, so that the table's intervals at the fast-pfet codes shrink; and the fresh-1 margin
at fs needs a replica cell whose storage node couples like a real one, or a larger swing at SAE.
The rows bit_errors and sense_margin stand in signoff/pending with these figures.
