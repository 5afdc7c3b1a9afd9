# Sense latch repeats its last decision

## What failed
With RBL 20 mV either side of the sampled reference, the sense column reads two of five
reads wrong at ss and at ff on the extracted netlist, and three of five at ss on the
schematic (`signoff sim signoff/sense_column.toml sense_column_decide --corner ss`, with and
without `--schematic`). The first read, a 0 with Q starting low, is right. Once a 1 has been
read, the next 0 at 20 mV still reads as a 1. At 50 mV every read is right at every corner.

## Cause
Part of it is the SR latch. The nand2 whose other input is high presents the full channel of
its input nfet, and the other nand2 does not, so OUT_ZERO and OUT_ONE carry loads that depend
on Q and the latch leans toward the decision it made last. With the first sizes of the column
(input pair 1.5/0.3, latch devices 1/0.15 and 0.84/0.15, OUT nodes near 3 fF) this was worth
more than 20 mV at tt, and a scratch copy with the nand pair replaced by two inverters read
20 mV right both ways. At the present sizes and ss, a scratch copy that buffers each OUT node
with a kit inv_1 ahead of a nor2 latch reads four of five right, so the rest of the history
lies elsewhere and is not found yet.

## Fix
Open. The circuit needs equal, state-independent loads on OUT_ZERO and OUT_ONE (a kit
inverter on each, ahead of the SR latch) and a search for the remaining part.
signoff/sense_column.toml keeps a stretch row, resolves_20mv, that prints the count of wrong
reads at every run.
