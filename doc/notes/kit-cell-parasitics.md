# Kit standard cells without their layout parasitics

## What failed

Every bench took the kit's standard cells from the kit's plain SPICE netlists, which give no
junction areas and no wiring. The refresh sweep of 99.94 pJ and the read access of 4.96 ns at ss
were both measured on that view. Once the kit cells are simulated as extracted from the kit's own
layouts, both rows are missed.

| Run | Kit cells | Figure |
|---|---|---|
| power, tt, the bench as it was (all 1s, buf_2 on Q0, Q15 and HOLD) | plain | 99.94 pJ (CI run of commit 78caf66) |
| the same, pin buffers and clock gate extracted, the kit cells inside the blocks still plain | partly extracted | 101.06 pJ |
| power, tt, four patterns, each Q pin loaded by a kit inv_1 and 10 fF | extracted | 120.72 pJ checkerboard, 119.88 inverse, 111.79 all 1s, 92.18 all 0s |
| access, ss, the bench as it was (D changes 1 ns after the edge) | extracted | row 5 takes FFFF instead of 5555, 16 wrong bits, no figure |

## Cause

A kit cell's layout adds the drain and source junctions of every device and the capacitance of
its own wiring, so every node that a kit cell drives (the clock, the command and address flops,
the decoders, the WBL drivers and enables, the SAE and PRE_N buffers, the pin buffers) switches
more charge and switches later. A split of the sweep by supply source put the extra 12 pJ over the
whole periphery, in no one block. The power bench also stored all 1s only and loaded two Q pins,
while a checkerboard toggles every Q pin on every refresh.

The benches now simulate every kit cell as extracted. A kit cell that a deck instantiates takes
its [[cell]] entry with parasitics = "c" in signoff/rasp_keeper.toml. signoff gives the kit cells
inside a schematic block from the kit's plain netlists, so each block's schematic list also names
build/extracted/kit_cells.spice, which tools/kit_cells.py writes with `signoff extract` (listed in
signoff/pending as a tool item).
