# Slow SAE at ss from idle replica cells

## What failed
At ss (1.62 V, -40 C) the access bench read 0s as 1s. SAE took about 1.5 ns to rise
and the 1 columns had swung 1.3 V by then.

## Cause
The idle replica cells held 1 with their RWL at VDD. Once RBL_REP fell below
about VDD - Vtn they conducted into it, and RBL_REP settled near 0.5 V, close to the
threshold of the detecting inverter when cold. SAE then crept up slowly.

## Fix
The idle replica cells now hold 0 (their storage node is tied to VSS), so they add
the bitline load of a column without clamping it. tools/make_array.py writes them
and circuits/gc_array.sp was regenerated.
