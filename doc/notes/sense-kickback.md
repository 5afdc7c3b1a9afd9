# Latch kickback on the read bitline

## What failed
After the replica fix, ss still read a 0 as a 1 now and then. When SAE rose, RBL
of a 0 column dropped by about 150 mV while VREF, held by 1 pF, hardly moved.

## Cause
The StrongARM input device couples the fall of its tail and drain nodes into its
gate. RBL has only about 15 fF, so the kick moves it toward a 1, while the stiff
VREF gets none of it. Earlier, with VREF driven through 2 kOhm and no
decoupling, the 16 latches together moved VREF by several hundred mV.

## Fix
VREF has 1 pF of MIM decoupling in circuits/mem_core.sp. Each sense column samples
VREF through a pfet gated by PRE_N onto its own 15.7 fF MIM capacitor, close to the
bitline's capacitance. Both latch inputs then float while it fires and both take
a similar kick (150 mV and 80 mV at ss), so the input difference keeps its sign.
