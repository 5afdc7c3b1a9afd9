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

## Fix: refresh energy

A split of the sweep by a 0 V source in each part's supply (a copy of the power deck, tt, the
design's state at each step) showed where the charge went: the StrongARM latches about 33 pJ, the
write-back of sixteen 1s 12 pJ, the SAE buffer 8 pJ, and in the checkerboard about 8 pJ in the sense
columns' data latches and the Q pins, which every refresh of alternating words toggled. The circuit
was mended there:

- Q keeps the last word read. Each Q pin is driven by an out_latch (a transmission-gate latch with a
  keeper and a pin driver), open for the whole cycle of a read by a flop on RE. A refresh still
  updates the sense columns' own latches for its write-back, but no longer the pins and their loads.
- The sense column's StrongARM has 2/0.3 cross-coupled nfets and 1/0.3 pfets instead of 3/0.4 each,
  and 0.42 um precharge and reference-sample pfets instead of 1 um. The write driver takes the
  column's own QB, so its data inverter is gone.
- mem_core carried 20 fF on SAE and on PRE_N for the lines across the sixteen columns, which the
  extracted columns already hold; it now adds 4 fF each for the run from ctrl_timing.
- PRE_N is driven by a buf_1 and the refresh WBL enable by a nand2_1.

| Step (design runs, power at tt, kit cells extracted) | Checkerboard | All 1s | All 0s |
|---|---|---|---|
| before (commit 7b034e6) | 120.72 pJ | 111.79 pJ | 92.18 pJ |
| Q held, StrongARM resized | 102.71 pJ | 101.96 pJ | 82.4 pJ |
| and larger cells on the read path (dfrtp_2, and2_2, and3_2, dlclkp_2, SAE on an inv_8) | 105.28 pJ | 103.85 pJ | |
| and QB to the write driver, 0.42 um precharge pfets in the columns and the replica | 101.61 pJ | 101.79 pJ | 82.78 pJ |
| and SAE and PRE_N wire of 4 fF | 99.24 pJ | 100.18 pJ | 81.97 pJ |
| and buf_1 on PRE_N, nand2_1 refresh enable | 98.20 pJ | 99.45 pJ | 80.94 pJ |
| and SAE back on an inv_4 | 96.77 pJ | 97.88 pJ | 79.54 pJ |
| and the replica precharge back at 1 um (the design as it is) | 96.83 pJ | 98.44 pJ | 79.54 pJ |

Tried and not kept: the StrongARM without its X reset pfets moved the extracted offset mean to
-13.8 mV and made it depend on the idle time by 17 mV; a replica comparator tail of 0.42/1.0 saved
about 1 pJ but slowed SWUNG by 0.12 ns, which lets the 1s swing longer and hides the replica
divider fault; a 0.42 um replica precharge pfet saved 0.07 pJ but took 12 mV from the fs tail's
margin below.

## Planted fault: replica trip divider swapped

The CI run of commit 7b034e6, the first with the kit cells extracted, failed on this fault: its
row model_hold_ratio stayed met. With the extracted cells SAE follows SWUNG later, so the 1s swing
longer after the early trip. On the netlist of the two fixes below, a copy with the patch gave a
worst model cell of 79.4 us, a hold ratio of 1.96 (doc/model.md, design runs), and took the leaky 1
at fs from 172.9 mV to 66.6 mV, below the 90 mV of
read_margin_leaky_cell, so the fault now names that row. The patch changes the same two lines as
before, and only its header names the new row.

## Fix: read access

With the kit cells extracted the clock reached RWL_EN 2.14 ns after the CLK pin at ss, and GO_READ's
dfrtp_1 alone took 0.93 ns to drive its five gates. The read path now has a dfrtp_2 for GO_READ, an
and2_2 for RWL_EN, and3_2 read predecoders and a dlclkp_2 clock gate. The Q pins are driven by the
out_latch, a buf_2 output stage, and the sense latch no longer drives a write-driver inverter.

| Step (design runs, access at ss, kit cells extracted) | read_access |
|---|---|
| before (commit 7b034e6) | 6.30 ns |
| Q held, StrongARM resized | 6.22 ns |
| and larger cells on the read path (dfrtp_2, and2_2, and3_2, dlclkp_2, SAE on an inv_8) | 5.51 ns |
| and QB to the write driver, 0.42 um precharge pfets in the columns and the replica | 5.39 ns |
| and SAE and PRE_N wire of 4 fF | 5.28 ns |
| and buf_1 on PRE_N, nand2_1 refresh enable, SAE on an inv_4 | 5.54 ns |
| and the replica precharge back at 1 um (the design as it is) | 5.61 ns |

SAE on an inv_8 read 0.26 ns sooner but cost 1.4 pJ a sweep, and it fires SAE earlier after the
replica trips, so the 1s swing less. The fs tail case of signoff/pending (a copy of the margin deck
at fs, 1.62 V, 105 C, the write device of row 5, column 0 10.47 mV easier and its read device 45.42
mV harder, held 46.8 us) read its 1 with 118.7 mV on the second read on commit 7b034e6, and with
91.2 mV with the inv_8, the 0.42 um replica precharge and 4 fF on SAE together. Each put back alone
gave 97.4 mV (the four read-speed cells and the inv_8 back to their earlier sizes), 103.6 mV (the
replica precharge at 1 um) and 95.0 mV (20 fF on SAE and PRE_N). With SAE on an inv_4 and the
replica precharge at 1 um, as the design is now, it reads 130.9 mV and 119.7 mV.

The whole-macro run at tt took 43.6 minutes on this netlist against 43.1 minutes with the
refresh-energy fix alone and 41.2 minutes on commit 7b034e6, three runs side by side (doc/runs.md,
Simulation time); the CI run took 54.3 minutes against 62.8 minutes on commit 7b034e6.
