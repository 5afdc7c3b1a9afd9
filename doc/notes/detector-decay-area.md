# Loop too slow to decay after the area was raised

## What failed

Tripling the matched area of the loop (300 sensing units, 300 um2 of reference diodes, 140 by 1 um
mirror devices) at the first cut's currents left the loop current at 28% (tt) and 43% (ss) of its
held value when HOLD is sampled, two codes above the highest code that holds. The row allows 10%.

## Cause

Near the flip only the excess I0 moves the loop nodes. The node capacitances had grown to about
1.5 pF (I0 node) and 1.2 pF (mirror gate line) while the LSB stayed near 0.6 uA, so the passage past
the flip point took longer than the 240 ns window.

## Fix

The currents were scaled with the area: the loop resistor went from 4.4 to 1.7 kOhm and the LSB
from 0.6 to 1.4 uA (tt). The off ratio is now 0.047 to 0.078 over the five corners (loop testbench).
The held loop current rose with it to about 25 uA at tt, above the 4 to 8 uA aimed for.
