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

A scratch hold of single cells at 105 C (fs 1.62 V, ff 1.98 V, tt 1.62 V, holds of 1 to 80 us)
showed what a 1 really does. The boost of 0.1 to 0.4 V above VDD leaks away within a few
microseconds, and the 1 then settles near VDD, where the write device's leak into WBL is matched
by its drain junction's leak from the well. After 80 us a 1 at fs still drew 5.4 uA when read
(8.1 uA after 1 us), and a write device 4.5 sigma leakier changed that by 3%. What the first
replica got wrong was the coupling. RWL falling pulls a real 1 down by about 0.7 V through the read
device's channel, while the replica cells had SN tied to VDD and drew several times the current of
any real 1, so SAE fired long before a real 1 had swung past VREF.

## Fix

The replica column now holds one cell a row, on that row's WWL and RWL, written to 1 through its
own write bitline with every write and refresh of the row, so it has the same storage node, the
same coupling and the same age as the word it times. SAE fires when a comparator
(circuits/replica_sense.sp) sees RBL_REP cross VREF, and at the falling CLK edge at the latest.
The replica bitline carries about 1.6 times a column's capacitance, so a data 1 has swung well past
VREF when SAE fires. Retention now comes from transient reads of mem_core after holds
(tools/retention.py).
