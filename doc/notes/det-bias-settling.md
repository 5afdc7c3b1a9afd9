# DAC gate line settling at the slow corner

## What failed

With the DAC's gate line VG on the beta multiplier's own pfet diode (48 units of 1.5 by 4 um, a
fixture DAC on the same line in the startup testbench), I0 at code 16 entered its 1% band 234 to
240 ns after DET_EN at ss, 1.62 V, -40 C, against a limit of 240 ns. A variant that fed a separate
VG diode from a copy of the core current, to take VG out of the core's loop, was slower at every
corner (200 to 420 ns), and at ss its core first sat still: the start-up lifted NC through a source
follower, which stops a threshold below SU, under the 0.61 V that n1 needs when cold.

## Cause

VG is a node of the beta multiplier's positive feedback loop, whose gain at the operating point is
about 1/(1 + ln 8 / n), near 0.4, so VG settles with its own time constant C_VG/gm stretched by
1/(1 - 0.4). The separate diode removed that stretch but added two nodes that start one after the
other (core, nfet line, VG), and the assist on VG let go before the nfet line was up.

## Fix

VG stays on the core's diode, and the DAC unit is 1.5 by 3 um, which lowers the gate capacitance of
the roughly 190 units on VG by a quarter. I0 now settles in 80 to 208 ns over the five corners
(startup testbench). The units match about 15% worse, which the mismatch budget in doc/detector.md
includes.
