# Small 1 swing at fs

## What failed
At fs (1.62 V, 105 C) the access bench read correctly, but a fresh 1 had swung only
210 mV at SAE with three active replica cells. A read needs 250 mV (VREF's 200 mV
plus 50 mV of margin).

## Cause
Two effects add up. When RWL falls, the read device's channel couples a stored 1
down by 0.7 to 1 V, so a real 1 draws much less current than the replica cells,
whose storage nodes are tied to VDD. At fs the strong pfet also raises the
threshold of the inverter that detects the replica swing, so SAE fires early.

## Fix
The replica now has two active cells instead of three, which gives 252 mV at fs
and 537 mV at tt. That leaves about 50 mV of margin for a 1 at fs. A replica
cell whose storage node floats like a real one would track the coupling, and is
the next step if the margin must grow.
