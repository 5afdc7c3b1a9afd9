# DAC gate line too slow to start

## What failed

With 20 um wide DAC units the gate line VG took more than a microsecond to fall from VDD to
its working level after DET_EN rose, far beyond the 240 ns allowed for I0 to settle.

## Cause

VG starts at VDD because power-down must turn every unit off. The diode-connected reference
units were the only pull-down, so VG slewed at about 4 uA into several picofarads of gate.

## Fix

The units are now 4 um wide, which cuts the gate capacitance by five. A slew assist pulls VG
down until a detector made of eight DAC units outruns its sink from the bias, about 50 mV
above the final level. Its pull-down path has an enable nfet in series, so the assist draws
nothing while the detector is off. The startup testbench settles in 150 to 220 ns over the
five corners, with a second DAC on the line as a measuring fixture.
