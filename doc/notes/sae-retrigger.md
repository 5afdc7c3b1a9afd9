# SAE fired several times in one read

## What failed
In the first tt run of benches/access.sp a refresh returned all zeros. SAE pulsed
three times during one read, RWL and WWL glitched with it, and the last pulse came
during precharge, when every bitline looked like a 0.

## Cause
SAE was a plain inverter on the replica bitline, and RWL_EN ended when SAE rose.
With the replica wordline off, the idle replica cells (then holding 1) pulled
RBL_REP back up to about VDD - Vtn. That crossed the inverter's threshold, so SAE
fell, RWL_EN came back and the replica discharged again.

## Fix
SENSED is now held by a kit a21o (set by the replica inverter, held while
GO_READ is high) in circuits/ctrl_timing.sp, so SAE rises once per read and falls
only after the sequence ends and the bitlines are precharged.
