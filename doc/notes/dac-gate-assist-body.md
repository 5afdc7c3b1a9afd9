# Gate line assist that stopped half way

## What failed

With DAC units in moderate inversion the gate line VG settles near 0.6 V at tt and 0.27 V at ss,
1.62 V, -40 C. The startup testbench saw VG fall from VDD to 1.1 V within 100 ns and then creep,
so I0 took more than 450 ns to reach its 1% band.

## Cause

The assist was a pfet from VG to ground, gated low by X, with its body at VDD. As VG fell, the
source-to-body voltage raised its threshold until it stopped conducting near 1.1 V. The first
cut's VG sat near 0.9 V, where this never showed.

## Fix

The assist is now an nfet from VG, in series with its enable, gated by X through a kit inverter.
VG slews to within a few tens of mV of its final level in about 50 ns at every corner.
