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

## Later change: faster and earlier

The comparator was too slow for the cold corners (doc/notes/ss-cold-zero-swing.md), so its tail
went to 0.42/0.5 and the second stage's load to 0.42/1, which kept the lvt devices' headroom.
The second stage's own trip moves with the tail current, and at the new sizes a ramp of 0.02 V/ns
alone tripped it 11 mV below to 83 mV above its reference (ss, ff, fs, sf; scratch runs of the
block alone). A larger tail without the stronger load tripped 52 mV above at ff, and a width
ratio in the input pair moved the trip by 60 to over 200 mV between corners, so neither sets the
level. The reference input now takes a level a quarter of the way from VREF to VDD, from two
matched res_high_po strips (30 and 10 um long, 0.35 um wide) that a pfet connects to VDD only
while GO is high. With the second stage's spread the trip lies 67 to 160 mV below VDD, so even at
sf it sits about seven times our estimate of the pair's offset sigma (9 mV for 1 by 0.3 um)
below the precharge level.
