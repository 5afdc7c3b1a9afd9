# StrongARM decisions and the simulator's time step

## What failed
With the sampled reference in place, one read at ss still came out wrong, even
though RBL led the reference by about 120 mV when SAE rose.

## Cause
This was a simulation artifact, not the circuit. With ngspice's default trtol
(7) and gear integration, the time step near SAE was 50 ps, and the latch went
from reset to decided in a single step. Within that step the output that should
have stayed high fell first. With a tighter truncation error the same circuit
decided correctly in every read.

## Fix
benches/access.sp sets `.option klu trtol=1`. Any deck that reads the memory must do
the same, or bound the time step near SAE. KLU halves the run time of a deck this
size (access at ss takes about 3 minutes on one thread).
