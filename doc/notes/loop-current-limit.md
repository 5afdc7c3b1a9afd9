# Mirror loop that never held

## What failed

The first loop closed the nonlinear pfet mirror on a plain nfet mirror and capped the held
state with a current limit made of DAC units. Two placements were tried and neither held
at any code, even with I0 at two microamps and an open-loop gain of about 2.4.

## Cause

With the limit as a pfet source in series with the sensing array, the limiter and the array
share the few tens of millivolts between the two mirror gates. The limiter sat in triode and
gave half its current. With the limit as an nfet tail under the output mirror, the tail's
triode resistance degenerated the output device long before it limited, and the loop gain fell
below one right after the kick.

## Fix

The output mirror is now degenerated on purpose by half a resistor unit, which makes the loop
a second beta multiplier whose pfet side is the nonlinear mirror. The resistor units match
the bias resistor units, so the flip current over the LSB is a resistor ratio and no absolute
resistance enters the code.
