# Resistor corner through the bias feed

## What failed

An early resize fed the bias core's n1 from one 72 by 4 um pfet against a gate-line diode of 48
DAC units (1.5 by 4 um). The detector study then moved the code by 0.52 LSB between the ff row
with low resistors and the one with nominal ones (1.98 V, 27 C), against a limit of 0.5 LSB.

## Cause

The kit shifts narrow pfets more than wide ones and gives them a different subthreshold slope, so
the current ratio of a wide device to a row of narrow units changes with their current. The
resistor corner sets that current, so it moved the core's ln(K) and with it the LSB, while the
flip current only scaled with 1/R.

## Fix

The feed is made of the same units as the diode, 48 of each, so their ratio is one at any
current. The resistor corner now moves the code by 0.1 to 0.2 LSB (tools/detector_study.csv).
