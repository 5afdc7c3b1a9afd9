# Real-number model

The model in model/ is SystemVerilog for Icarus (`iverilog -g2012`). It follows each storage node
as a real voltage, reads it through a map taken from real reads of mem_core, and takes every number
from block runs of the extracted array and sense column at the corner in question, so it carries no
fitted constant of its own. benches/model.py makes the block runs, writes the parameter file, runs
the model and compares it with a transistor run at the same corner.

| File | Contents |
|---|---|
| model/model_parameters.sv | the parameter file's reader and its piecewise-linear tables |
| model/gc_cell_model.sv | one cell: SN, its leakage and its written levels |
| model/sense_model.sv | one sense column at SAE |
| model/array_model.sv | 16 x 16 cells behind mem_core's port, with per-cell threshold offsets |
| model/detector_model.sv, model/detector_flip.sv | the detector as cal_ctrl sees it, and its flip point per die (doc/logic.md) |
| model/rasp_keeper_model.sv | the macro: cal_ctrl, its table, the detector model and the array model |
| benches/model_retention.sv | the retention testbench around array_model |
| benches/model_macro_tb.sv | the macro model through calibration, checkerboard and inverse (`make model-macro`) |

array_model has mem_core's port in the README's names (CLK, ADDR[3:0], WE, RE, REF, D[15:0],
Q[15:0]) and reads its parameters from `+model_parameters=FILE`. A write takes effect at the
rising edge, a read senses 3 ns after it, and a refresh writes the sensed word back.
rasp_keeper_model passes the memory clock only once CAL_DONE is high, as the netlist's clock gate does,
and its Q follows the array only through the cycle of a read, as the netlist's read data latches do,
so a write or a refresh leaves Q alone.

## Equations

Between writes every cell integrates

    dV_SN/dt = ( I_ch(V_SN) * exp(-dVt_w / (n kT/q)) + I_rest(V_SN) ) / C_SN(V_SN)

I_ch is the write device's channel current into SN, and I_rest is all else that flows into it
(the drain junction to the n-well, GIDL, and ngspice's gmin). Only the channel depends on the
cell's own threshold offset dVt_w, positive for a write device that is harder to turn on. Each
step moves SN by at most 2 mV, with Heun's rule inside it.

A write sets SN to the written level, which moves with the write device's threshold:

    V_SN = V_w1 + s_1 dVt_w   or   V_SN = V_w0 + s_0 dVt_w

A read takes the bitline at SAE from the read map. A read device whose threshold is dVt_r higher
reads its SN as k(V_SN) dVt_r lower, and Q compares RBL with the sampled reference and the latch
offset V_os:

    RBL = VDD - dV_RBL(V_SN - k(V_SN) dVt_r),   VREF_col = VDD - dV_ref,   Q = 1 when RBL - VREF_col < V_os

Retention ends where the margin (VREF_col - RBL for a 1, RBL - VREF_col for a 0) falls below
90 mV, the limit of tools/retention.py. The limit already carries a 10 mV bound on the latch's
mean offset, so V_os only decides Q.

The threshold sigmas are the kit's mismatch coefficients over the square root of the gate area:
5.856 mV um / sqrt(0.42 x 0.75) = 10.43 mV for the write pfet, and 3.356 mV um / sqrt(0.42 x 0.5)
times the nfet model's own geometry factor of 2.195 = 16.07 mV for the read nfet. 200 devices of
each with the kit's mismatch on, at tt and 105 C, gave 10.94 and 17.45 mV. array_model draws both
offsets for every cell from a fixed seed.

## Block runs

benches/model.py runs these through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the array and the
sense columns are extracted and the rest is schematic:

| Run | Deck | What it gives |
|---|---|---|
| write | benches/model_write.sp | one write of mem_core: the written 1 and 0, their slope against a 20 mV step of the write device's threshold, and the idle levels of WWL, RWL, WBL and RBL 1 us later |
| leak | benches/model_leak.sp | SN of one cell of the extracted array forced from 0 V to VDD + 0.8 V in that idle bias: the total current, the write device's drain current, the same with 20 mV more threshold (n kT/q), and C_SN from small-signal runs |
| read_coarse, read_fine | benches/model_read.sp | six real reads each, of rows whose storage nodes start from .ic levels beside settled 1s, with the replica at a settled 1: the bitline at SAE against SN, first over the whole range, then 24 mV apart around the level where a 0 fails, and from read devices shifted by 30 mV either way, k |
| offset | benches/sense_offset.sp | the latch offset without mismatch |

Each 0 row of the read map holds its eight 0s at one level, as a checkerboard row does while it
ages. A first map with a ladder of 0 levels in every row read the failing 0 about 20 mV high,
because the higher 0s beside it raised the read source, and the model then held 285 us against
the transistors' 276 us. The drawn columns differ by up to 30 mV in a 1's swing, so the columns
with shifted read devices swap from row to row and their differences cancel in k.

`python3 benches/model.py --parameters` (the bench model_parameters) stops after the block runs
and the model's nominal run, for `make retention`.

## Parameters at tt, 1.8 V, 105 C

From `signoff sim signoff/rasp_keeper.toml model --corner tt --at temp=105` (array and sense
column extracted, the rest schematic):

| Parameter | Value |
|---|---|
| written 1, written 0 | 2.152 V, 1.136 V |
| slope of the written 0 against the write device's threshold | 0.844 |
| leakage into a written 0: channel, rest | below 0.001 pA, 2.183 pA |
| leakage at a written 1: channel, rest | -1366 pA, -4300 pA (the boost leaks off within microseconds) |
| settled 1, where channel and rest balance | 1.798 V, 0.049 pA each way |
| C_SN at the written 0 | 1.244 fF |
| n kT/q of the write device's channel | 42.3 mV |
| sampled reference below VDD at SAE | 181.3 mV |
| latch offset | -0.68 mV |
| level where a 0 fails (91.3 mV of swing at SAE) | 1.564 V |
| k near that level, at the settled 1 | 1.04, 0.96 |

## Against the transistors

The transistor run is benches/retention.sp on mem_core: rows 0 to 5 are written with a
checkerboard, the clock stops, and row k is read once after 0.6, 0.75, 0.9, 1.05, 1.25 and 1.6
times the model's answer. Retention is interpolated in log time where the worst column's margin
crosses 90 mV, as in tools/retention.py.

| Hold (us) | 164.4 | 205.5 | 246.6 | 287.7 | 342.5 | 438.4 |
|---|---|---|---|---|---|---|
| worst 1 margin (mV) | 248.2 | 238.4 | 235.9 | 223.6 | 211.3 | 188.1 |
| worst 0 margin (mV) | 156.5 | 149.8 | 103.8 | 84.1 | 7.1 | -99.6 |

| Figure | Model | Transistors |
|---|---|---|
| retention at tt, 1.8 V, 105 C | 274.0 us (a 0) | 274.7 us (a 0) |
| error (row model_retention, at most 20%) | 0.24% | |
| worst of 256 cells, seed 1 | 238.6 us (a 0) | |
| over the longest interval of a tt code, 40.5 us (row model_hold_ratio, at least 1) | 5.89 | |

In a design run on the same netlist, a 0 left floating in the idle array rose from 1.136 V to
1.548 V in 273 us on transistors, and the model's tables take it to the failing level, 1.564 V,
in 274 us. At fs, 1.62 V, the model's equation on its tables took a 1 with a write device 10.5 mV
easier to turn on to 1.6266 V in 39.4 us, and the transistors took it to 1.6267 V.

The row model_hold_ratio asks that the worst of the 256 model cells (seed 1) at the corner holds
its data for the longest interval that the table gives any code this process reads in the detector
study, at any temperature. The planted fault tests/faults/replica_trip_divider_swapped.patch swaps
the replica's trip divider, so the replica trips at VDD - 50 mV instead of VDD - 150 mV and SAE
fires before the 1s have swung their usual amount. On the netlist of commit b0441ed, with the kit
cells from the kit's plain netlists, a copy with the patch gave a worst cell of 36.8 us and a hold
ratio of 0.909. With the kit cells extracted the slower path from SWUNG to SAE lets the 1s swing
longer after the early trip, and on this netlist the copy gave a worst cell of 79.4 us, a hold ratio
of 1.96 and model_retention still met (model 305.8 us, transistors 303.7 us, 0.69%), because the
model follows the circuit. The fault is therefore caught by read_margin_leaky_cell, whose leaky 1 at
fs it reads with 66.6 mV against 90 mV (172.9 mV without it), design runs of `signoff sim` on copies
of this netlist.

## Retention distributions

`make retention` runs the block runs of benches/model.py, without the transistor run, at every
process and both supply ends at 105 C (`signoff sim ... model_parameters`, array and sense column
extracted), and then 256 cells of array_model with mismatch (seed 1) on each parameter set. It took
27 minutes on 2 cores. doc/retention_model.csv holds the result, and the 0.1% point comes from a
normal fit of log retention over the 256 cells:

| Process | Supply | Median | Worst cell | 0.1% point | Value that sets the worst cell |
|---|---|---|---|---|---|
| tt | 1.62 V | 242.9 us | 205.2 us | 204.0 us | 0 |
| tt | 1.98 V | 302.9 us | 270.7 us | 268.8 us | 0 |
| ss | 1.62 V | 249.5 us | 210.3 us | 209.2 us | 0 |
| ss | 1.98 V | 310.9 us | 277.1 us | 275.2 us | 0 |
| ff | 1.62 V | 231.2 us | 195.2 us | 194.1 us | 0 |
| ff | 1.98 V | 286.3 us | 257.0 us | 255.1 us | 0 |
| sf | 1.62 V | 188.7 us | 151.5 us | 151.0 us | 0 |
| sf | 1.98 V | 252.7 us | 221.9 us | 220.2 us | 0 |
| fs | 1.62 V | 294.9 us | 43.4 us | 134.5 us | 1 |
| fs | 1.98 V | 353.4 us | 319.6 us | 317.6 us | 0 |

![Model retention distribution](plots/retention_distribution.png)

At fs and 1.62 V a 1 settles only 8 mV below VDD with 0.22 pA each way, and the eight cells whose
read device is 2.0 to 2.8 sigma hard lose their 1 first, the worst after 43.4 us. The normal fit
does not describe that tail, so the 0.1% point there is too long. The table's longest interval for
an fs code is 46.8 us (code 23, which an fs die reads when calibrated cold), so at fs the row
model_hold_ratio would read about 0.93. At the codes that an fs die reads hot (17 and 18, 38.1 and
39.3 us) it holds. A transistor read of the worst such cell (write device 10.5 mV easier, read
device 45.4 mV harder, in column 0 of the margin deck, held 39.4 us, `benches/margin.sp` with those
shifts) kept 118 mV, where the model gives about 93 mV at 39.4 us, so the model is pessimistic
there. The same copy of the deck held for 46.8 us (fs, 1.62 V, 105 C, array, columns and kit cells
extracted, on the present netlist) read that 1 with 130.9 mV of margin, and 119.7 mV on the second
read back to back, so the cell clears the limit on transistors at the table's longest fs interval.
The model's figures here come from `make retention` on the netlist of commit dbe97c0. The margin bench of the
sign-off never shifts a read device, so no CI row covers this case yet, and it stands in
signoff/pending.

## Macro model

`make model-macro MODEL_PROCESS=P MODEL_VDD=V CAL_TEMP=T` runs benches/model_macro_tb.sv on the
parameters of a finished `make retention`: a one-cycle reset, calibration with the detector model
at T, then the checkerboard and its inverse, each written, held for the calibrated interval,
refreshed, held again and read, with the array at 105 C. Every run below read 0 bit errors in
32 reads and calibrated in 91 cycles (model, 256 cells with mismatch, seed 1, about 18 s a run):

| Process | Code, interval at 1.62 V | Code, interval at 1.98 V |
|---|---|---|
| tt | 15, 1849 cycles | 15, 1849 cycles |
| ss | 14, 1849 cycles | 14, 1849 cycles |
| ff | 16, 1849 cycles | 17, 1906 cycles |
| sf | 13, 1849 cycles | 13, 1849 cycles |
| fs | 18, 1965 cycles | 18, 1965 cycles |
| fs, calibrated at -40 C | 23, 2340 cycles (46.8 us) | |

The last run is the case of the fs tail above: the worst cell's 1 falls below the 90 mV limit
before the 46.8 us are over, but every bit still reads right. With STRETCH=20 (740 us at tt, 1.98 V)
every 0 read as a 1, so the bench does see a lost word.

## Notes

- Every ngspice run adds gmin (1e-12 S) across each junction, and at SN the drain junction sees
  VDD - V_SN. In a design DC run of the leak deck at tt, 1.8 V, 105 C, a 0 at 1.1 V drew 2.219 pA
  with the default gmin and 1.519 pA with gmin at 1e-18 S, so about a third of a 0's leakage in
  every transistor run, the retention study included, is the simulator's. The model takes the
  leakage with the default gmin, like the transistor runs it is compared with.
- The transistors' retention on today's extracted array (274.7 us at tt, 1.8 V) lies well above
  the schematic study in tools/retention.csv (151.1 and 175.9 us at 1.62 and 1.98 V, netlist of
  commit 22028f2), which the refresh table rests on, so the table is conservative for the drawn array.
- The model does not pulse WBL during a hold, so it has no counterpart of the study's 0_disturbed
  row, and it was compared with the transistors at tt, 105 C only. It has no column-to-column
  variation of the read path.
