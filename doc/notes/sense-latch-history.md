# Sense latch repeats its last decision

## What failed
With RBL 20 mV either side of the sampled reference, the sense column read two of five
reads wrong at ss and at ff on the extracted netlist, and three of five at ss on the
schematic (`signoff sim signoff/sense_column.toml sense_column_decide --corner ss`, with and
without `--schematic`). The first read, a 0 with Q starting low, was right. Once a 1 had been
read, the next 0 at 20 mV still read as a 1. At 50 mV every read was right at every corner.

## Cause
Two things added up, and only one of them is history.

We saved the latch nodes of the extracted ss run (a copy of its deck with a longer `.save`
list). Nothing is left over from one read to the next. X_ZERO, X_ONE, OUT_ZERO and OUT_ONE are
back at VDD well before each SAE edge, RBL is precharged and driven again, and the hold is
sampled again. TAIL, which floats while SAE is low, sits at 0.869 V after a 0 and 0.877 V after
a 1, which is too little to matter. What does move is the input difference while the latch
fires. Within 0.1 ns of SAE crossing VDD/2 the kick had pulled RBL down by 148 mV and the MIM
hold by 126 mV, so a 0 at +20 mV was at -1 mV, and 0.7 ns later at -16 mV, and the latch saw
a 1. The first read escaped because Q started low, so the lean of the SR latch (below) was on
its side, and because TAIL started from its DC level of 1.08 V. This is the capacitor-corner
offset of doc/notes/sense-offset-cap-corner.md, about +23 mV at ss with high capacitors.

The history proper is the SR latch. OUT_ONE and OUT_ZERO drove the A inputs of the two nand2
cells, whose nfets sit next to the output. With the other input high the nfet below pulls the
middle node to VSS and the A nfet's channel is inverted, and with it low that node floats up
and the channel is gone. The OUT node on the side that won last time therefore carried less
load, by up to the channel of a 0.65/0.15 um nfet (about 0.9 fF), and the latch leaned toward
repeating itself. We measured it by running the sense_offset bench both ways on scratch copies
of the extracted netlist, once stepping RBL up from a 1 (as the bench does) and once down from
a 0:

| Netlist | ss up / down | tt | ff | ss at 1.98 V, high caps |
|---|---|---|---|---|
| as it was (MIM hold, A inputs) | +28.3 / +18.1 mV | | | |
| nfet hold, A inputs | +11.2 / +1.0 mV | +18.6 / +3.4 mV | +28.3 / -1.5 mV | +21.9 / +1.8 mV |
| nfet hold, B inputs | +6.18 / +6.17 mV | +8.41 / +8.41 mV | +13.40 / +13.40 mV | +11.89 / +11.87 mV |

So the hysteresis was 10 mV wide at ss and 30 mV at ff, and the B inputs remove it.

## Fix
OUT_ONE and OUT_ZERO now drive the B inputs of the nand2 pair, whose nfets sit on VSS. Before
a decision the OUT node is high, that nfet is on and the middle node is at VSS, whatever Q is,
so both OUT nodes see the same load. In the layout Xset is flipped instead of Xclear, so each B
input lies on the outer side where the old A input was and the wiring is unchanged. The
reference hold is now an nfet gate (doc/notes/sense-offset-cap-corner.md). Neither change adds
a node that switches.

`signoff run signoff/sense_column.toml -j 2` on the new layout (extracted) ends in SIGNOFF PASS:

| Corner | Wrong reads at 20 mV (was) | SAE to Q at 50 mV (was) | SAE to Q at 20 mV |
|---|---|---|---|
| tt | 0 (0) | 0.65 ns (0.71) | 0.76 ns |
| ss | 0 (2) | 0.86 ns (1.03) | 1.03 ns |
| ff | 0 (2) | 0.54 ns (0.54) | 0.61 ns |
| sf | 0 (0) | 0.73 ns (0.79) | 0.91 ns |
| fs | 0 (0) | 0.90 ns (0.98) | 1.04 ns |
