# Detector code spread under mismatch

## What failed

Ten mismatch seeds at tt, 1.8 V and 27 C (tools/detector_study.py, the kit's tt_mm models)
put the first cut's flip point between 13.2 and 16.9 LSB, a sigma of 1.2 LSB, and 40 samples of
the detector testbench read codes 13 to 17. The specification allows a raw spread of 1 LSB over
40 samples, which needs a sigma of at most about 0.23 LSB.

## Cause

The code is the flip current over the LSB, and both were built from small devices. The LSB was
a 16-unit group of 3 um2 DAC units against the 16 diode units on VG, behind the bias and its
two mirrors, and it varied by 4.7%. The flip current varied by 4.5%, from the nfet mirror
(8 um2 devices in weak inversion) and the threshold difference between the sensing array and
the reference diodes. A sensitivity run put the bias (0.64 LSB), the nfet mirror (0.49 LSB) and
the VG follower (0.33 LSB) ahead of the sensing array (0.30 LSB).

## Fix

Every matched group was enlarged by the share the sensitivity run gave it: 300 sensing units,
ten 40 by 0.75 um reference diodes, 140 by 1 um loop mirror devices, a 160 by 1 um bias core
whose feed and diode are 48 DAC units each, and 1.5 by 3 um DAC units. VG is now the bias core's own
diode, and det_follower only helps it slew. The currents were scaled with the area so that the
loop still decays in its window (detector-decay-area.md). The 40 samples of the detector testbench
now all read code 16 (tt, 1.8 V, 27 C, schematic), and the sensitivity run of the study script puts
the flip sigma at 0.23 LSB over ten seeds (doc/detector.md).
