# Sense latch offset five times its budget

## What failed

The first 40-sample run of the new offset bench (benches/sense_offset.sp at ff, 1.98 V, 105 C,
schematic) gave an input offset sigma of 38.7 mV and a mean of +32.7 mV, against the 8 mV that
the read window was planned for. One sample lay outside the bench's range of 147 mV either way.

## Cause

The StrongARM was sized for its input pair alone (1.5 by 0.3 um, about 5 mV of threshold sigma
each). With both inputs within 0.2 V of VDD the pair is far into strong inversion, the X nodes
fall within tens of picoseconds, and the pair gives little gain before the cross-coupled devices
take over. Their own mismatch then reaches the input nearly undivided, and at 0.84 by 0.15 um a
pfet of the kit has a threshold sigma near 16 mV.

## Fix

Runs of 20 samples at ff on scratch copies of the column gave these sigmas (mV):

| Input pair | Latch devices | Tail | Sigma | Mean |
|---|---|---|---|---|
| 1.5/0.3 | n 1/0.15, p 0.84/0.15 | 2/0.15 | 38.7 (40 samples) | 32.7 |
| 3/0.5 | as first | 2/0.15 | 23.2 | 2.1 |
| 1.5/0.3 | 2/0.3 | 2/0.15 | 22.4 | 36.5 |
| 3/0.5 | 2/0.3 | 2/0.15 | 12.3 | 0.1 |
| 3/0.5 | 2/0.3 | 1/0.3 | 9.9 | -6.6 |
| 4/0.5 | 2/0.3 | 1/0.3 | 8.4 | -12.7 |
| 3/0.5 | 3/0.4 | 1/0.3 | 7.9 | -8.8 |

The column now has the last sizes. The input gate adds about 10 fF to every read bitline, and the
replica's column load was enlarged with it, so the replica still times the data columns.
