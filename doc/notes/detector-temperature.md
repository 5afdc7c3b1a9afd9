# Detector code drifts with temperature

## What failed

At tt the flip point moves from 23.2 LSB at -40 C to 12.6 LSB at 105 C (detector study,
1.62 V), against a tt to ff distance of 3.1 LSB at 27 C. The stretch target asks for at most
half that distance. The fs die reads above code 31 at -40 C.

## Cause

The loop senses the threshold difference between the write-size units and the wide reference
devices in units of n U_T. That difference grows only slowly with temperature while U_T grows
in proportion, so the loop gain and the flip code fall as the die warms. The DAC's LSB is
proportional to absolute temperature and cancels U_T only in the flip current's prefactor.

## Fix

Not done in this cut. A gate drive for the reference side that carries the units' own
temperature slope, or a PTAT term in the threshold difference, would be the next step. The
refresh table must meanwhile take every code that any temperature produces.

The resized detector drifts less. At tt and 1.62 V its flip
point goes from 18.65 LSB at -40 C to 15.41 LSB at 105 C (tools/detector_study.csv), 3.2 LSB
against a tt to ff distance of 1.1 to 1.3 LSB at 27 C. That still misses the stretch target.
