# Retention limit of a 0 set too early

## What failed
With the first mapping from storage node level to read swing, tools/retention.py
gave a 0 at sf and 1.62 V only 6.3 us, and none at all when its write bitline was
pulsed by writes to other rows. The written 0 (0.996 V) sat 17 mV under its limit.

## Cause
The mapping took a cell held at VDD to swing 550 mV at SAE, the replica's own
swing, and used the read current of a forced storage node. A real node is coupled
down when RWL falls, so the mapping overstated a 0's swing: 77 mV predicted for a
fresh 0 at ff, 1.98 V against 45 mV in benches/access.sp.

## Fix
benches/retention.sp now maps a cell held at VDD to 320 mV, which reproduces the
measured 45 mV. The shortest retention is then 66.7 us (sf, 1.62 V, WBL pulsed).
This rests on one calibration point; a transient read of the held cell would
remove the mapping altogether.
