# Detector flip point that rises hot at sf

## What failed

The detector study of the resized detector (tools/detector_study.csv, schematic) has the sf flip
point falling from -40 to 60 C and then rising again: 13.07 to 13.30 LSB from 60 to 105 C at 1.62 V,
and 13.39 to 13.58 LSB at 1.98 V. The code stays at 13, but a die whose flip sits just below a code
boundary would read one code more hot than at 60 C, against the rule that the code never rises with
temperature. tests/test_detector_study.py checks the flip point as well as the code, and fails on it.

## Cause

Not confirmed by a run of its own. The flip point over the unit is 15.4 u*^2 / (1 + u*) plus the
offset, and the loop gain G behind u* carries exp((V_ref - V_unit) / (n U_T)). The write-size units
sit at a higher threshold than the wide reference devices, so that factor grows as U_T grows, and the
other terms (the units' threshold falling faster than the reference's, the DAC's LSB) must outweigh
it. The ordering of the corners fits this: the pfet-slow corners, where the difference is largest,
flatten hot (ss 14.40 at both 60 and 105 C) and sf turns up, while fs, the pfet-fast corner, falls
the most (19.25 to 17.84 LSB from 27 to 105 C).

## Fix

Not done. The sensing units must stay copies of the write device, so the next step would be the
reference side: a reference width whose threshold difference to the units is smaller at the slow
pfet corners, checked against the corner separation that the same difference gives.
