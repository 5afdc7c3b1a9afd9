# Replica comparator without headroom at ss

## What failed

The first replica comparator, an nfet pair on RBL_REP and VREF with a pfet mirror load, never
tripped at ss (1.62 V, -40 C) and sf, and tripped at once at tt and ff with 100 uA in its tail.

## Cause

Both inputs sit within 0.2 V of VDD. The pair's source then lies one nfet Vgs below them and the
mirror's diode one pfet Vsg below VDD, so the pair has Vgs_n + 0.2 V - Vsg_p of drain to source.
With thin-oxide pfets that is about 15 mV at ss and -40 C, and the pair works as two resistors. A
tail at full gate drive made it worse, because it took both nodes down into triode.

## Fix

The mirror and the second stage are pfet_01v8_lvt devices, which leave the pair about 0.3 V at
every corner, and the tail is a 0.42 by 2 um nfet (about 20 uA, only while GO_READ is high). A
ramp of 0.1 V/ns on RBL_REP now trips it 44 to 81 mV below VREF over the five corners (scratch
runs of the block alone).
