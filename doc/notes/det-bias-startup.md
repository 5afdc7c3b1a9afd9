# det_bias start-up locked at ss, 1.62 V, -40 C

## What failed

In the loop testbench at the ss corner every code held, so the search ran to code 31.
The bias had never started. PB and NC both sat at 0.52 V, the start-up node SU stayed
high, and the DAC gate line VG crept down by 200 mV over a microsecond.

## Cause

The start-up device joined PB to NC. At ss and -40 C the pfet threshold is near 1.0 V,
so with 1.62 V the core settled into a state where the start-up device itself held PB and
NC together at 0.52 V. Its detector (an nfet on NC of the same size as the bias diode) could
not pull SU low against the long pull-up pfet at that gate voltage, so the start-up never let go.

A first attempt at a weaker pull-up used a 0.42 by 20 um pfet. That geometry falls in a
model bin with a negative Pclm at ss, -40 C, and ngspice stops with a fatal parameter check.

## Fix

The start-up device now pulls PB to ground instead of onto NC, so it can only add current
and never hold the core at a false point. The detector is four times the bias diode
(8 by 2 um) and the pull-up is 0.42 by 8 um, so SU falls as soon as the core conducts.
The startup testbench settles within 220 ns at every corner after the change.
