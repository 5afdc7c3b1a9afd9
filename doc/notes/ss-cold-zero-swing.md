# Stored 0s turned into 1s at ss and sf

## What failed

In the CI run on a clean clone (whole-macro bench, ss, 1.62 V, -40 C, array and sense columns
extracted) 72 bits were wrong. The 1s kept 570 to 710 mV of margin in every read. The 0s had 37 to
73 mV during the first refresh sweep and 28 to 53 mV during the one after the inverse was
written, and some of those refreshes wrote a 0 back as a 1: the reads that followed saw those
columns at -600 mV, a real 1. tt, ff and fs read without an error in the same run. At sf (1.62 V, -40 C), run alone with the same
netlist, every stored 0 was lost (256 errors, worst margin -549 mV).

## Cause

At ss and -40 C a fresh 1 still carries its write boost and reads fast, while the comparator in
replica_sense and the SAE buffer take about a nanosecond after RBL_REP crosses VREF. A data 1 has
then swung about 1.2 V instead of the 1.6 x 200 mV planned, and a 0, which swings in the ratio of
its current to a 1's, goes with it. With 30 to 50 mV of raw margin the latch's offset (mean -10 mV,
sigma 9 mV) and its lean toward its last decision (doc/notes/sense-latch-history.md) are enough to
read a 0 as a 1. The access bench at ss, which reads a 0 once, left it 110 mV.

## Fix

Not made yet. The overshoot must come down at ss: a faster comparator (more tail current, its
trip point checked at ff) and less extra capacitance on the replica bitline, so that SAE fires
when a 1 has swung a few hundred millivolts. The row bit_errors stands in signoff/pending.
