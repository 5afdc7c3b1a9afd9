# Bias start-up that never let go

## What failed

After the bias core was scaled up for matching (n1 and n2 at 160 by 1 um, the feed made of DAC
units), the detector study read an LSB of 0.73, 1.00 and 1.27 uA at 1.62, 1.8 and 1.98 V, tt,
27 C, where the design asked for a ratio of resistors only. An operating point showed SU still
near VDD and the start-up device drawing 8 to 25 uA out of the gate line.

## Cause

The start-up detector (an 8 by 2 um nfet on the core's nfet line) had been sized against the first
cut's 4 by 2 um n1. Against a 160 um wide n1 at the same current it carried a few hundred nA, less
than the pull-up, so SU stayed high and the start-up kept pulling on the core at every supply.

## Fix

The detector is now a fixed fraction of n1 (half its width, same length), so it carries half the
core's feed current, about 30 uA at tt, against a 0.42 by 2 um pull-up that gives a few uA at
1.98 V. SU now falls at every corner once the core conducts, and the LSB moves by less than 2%
between the supply ends.
