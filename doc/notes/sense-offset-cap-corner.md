# Sense offset that follows the capacitor corner

## What failed

The crossings run (`make crossings`, array and sense columns extracted) showed the sense latch's
offset without mismatch at +46.8 mV at ff with high resistors and capacitors, against -1.9 mV at
ff with low ones, and +28.3 mV at ss (high) against -7.0 mV at ss with low ones. The read limit
of 90 mV assumes a mean of -10 mV. At ss and 1.98 V, -40 C, the margin bench then read its high 0
as a 1 with 89 mV at SAE, and at ss with low resistors and capacitors the worst 0 kept only
58.1 mV.

## Cause

Not confirmed by a run of its own. The reference is held on a MIM capacitor and the bitline is
not, so when the latch fires and kicks both inputs, the two steps scale differently with the
MIM corner. In the sense_offset bench the bitline is also driven through its source and
recovers from the kick, while in the array it floats. With low capacitors the bitlines carry
less load, so a 0 also swings further before SAE.

## Fix

Not made. The reference hold and the bitline need a kick that scales alike (a hold of the same
kind of capacitance as the bitline, or a hold sized to the bitline at each corner), checked with
the sense_offset bench at both capacitor corners and a floating bitline. The cases stand in
signoff/pending.
