# Detector code spread under mismatch

## What failed

Ten mismatch seeds at tt, 1.8 V and 27 C (tools/detector_study.py, the kit's tt_mm models)
put the flip point between 13.2 and 16.9 LSB, a sigma of 1.2 LSB. The specification allows a
raw spread of 1 LSB over 40 samples, which needs a sigma near 0.12 LSB.

## Cause

The code is the flip current over the LSB, and both are built from small devices. The LSB is
a 16-unit group of 3 um2 DAC units against the 16 diode units on VG, behind the bias and its
two mirrors, and it varies by 4.7%. The flip current varies by 4.5%, from the nfet mirror
(8 um2 devices in weak inversion) and the threshold difference between the sensing array and
the reference diodes. The DAC units were cut from 20 to 4 um wide to let VG start in 240 ns.

## Fix

Not done in this cut. Every matched group would need roughly ten to thirty times its area, and
VG would then need a buffer of its own to keep the start-up time, so the row stays open.
