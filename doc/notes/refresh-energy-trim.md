# Refresh sweep brought under 100 pJ

## What failed

The power bench (`signoff sim signoff/rasp_keeper.toml power --corner tt --samples 0 -j 1`, array
and columns extracted, the rest schematic) read 107.95 pJ for a refresh sweep of all 1s on the
netlist of commit deefb76, against 100 pJ. The idle current was 0.028 uA.

## Split

We split the sweep again with a copy of the power deck in which every block, every cell group of
ctrl_timing, wl_driver, write_driver and replica_sense, and the precharge, latch and data latch of
the extracted sense column take VDD through their own 0 V source. The copy was built from the deck
and cells that signoff writes into its run folder (spec/power/tt/run.sp and cells.spice) with the
periphery netlists of the tree, run with ngspice alone, and integrated over the bench's 325 ns.
It is not committed. The extra sources move the time steps a little, so the copy read 108.2 pJ on
the netlist of commit deefb76 and 99.2 pJ on the final one.

| Part | deefb76 | change 1 | change 2 | change 3 |
|---|---|---|---|---|
| sense columns (StrongARM, RBL precharge, data latch) | 46.4 | 46.2 | 46.0 | 45.8 |
| WBL drivers | 14.1 | 10.8 | 10.9 | 10.9 |
| SAE buffer (inv_4) | 7.2 | 7.0 | 7.1 | 7.4 |
| RWL drivers | 5.9 | 4.8 | 4.7 | 2.2 |
| replica comparator, divider and RBL_REP precharge | 6.4 | 7.1 | 6.4 | 4.7 |
| PRE_N buffer (buf_2) | 4.3 | 4.2 | 4.2 | 4.3 |
| WBL enables and WBL_REP | 3.9 | 4.2 | 4.2 | 4.1 |
| window, timer and WBL delay | 4.0 | 4.0 | 4.0 | 4.3 |
| registers and command flops | 4.0 | 4.0 | 4.0 | 4.0 |
| clock gate, write clock and pin buffers | 3.7 | 3.7 | 3.7 | 3.7 |
| WWL drivers and write predecode | 3.1 | 3.2 | 3.2 | 3.2 |
| read sequence (SENSED, LATE, RWL_EN, write-back start) | 2.8 | 2.8 | 2.8 | 2.8 |
| read predecode and address decode | 2.4 | 1.7 | 1.7 | 1.7 |
| total, pJ a sweep | 108.2 | 103.8 | 103.2 | 99.2 |

The changes are listed under Fix. Within the sense columns the StrongARM took 42.6 pJ at first and
42.2 pJ at the end, the RBL precharge 2.8 and 2.9 pJ.

## Cause

- The SAE and PRE_N buffers drive their load and little else. A scratch deck of sixteen extracted
  sense columns and the 20 fF wire estimate draws 138 fF on SAE and 75 fF on PRE_N, which at
  1.8 V is 7.2 and 3.9 pJ a sweep. Smaller or tapered buffers can save at most the 0.3 pJ the
  buf_2 spends on itself, and slower edges cost swing, so both were left alone.
- The WBL drivers' a22o switched its inner node (the aoi22 output and the gate of a 1.65 um output
  inverter) with every write-back, about a fifth of their charge.
- Of the RWL drivers' 5.9 pJ, the selected row's pull-ups took 19 fC a read and the fifteen others
  199 fC, mostly 2.5 to 4 ns after the edge, while the RBLs of the 1s were low. That charge goes
  through the boosted 1s of the unselected rows into the RBLs, so it follows how far and how long
  the 1s swing, not the drivers' sizes.
- The replica cell was written about 0.3 V below the data 1s, so SAE waited for a slow replica
  and a fresh 1 swung 0.58 V by SAE at tt (doc/notes/replica-write-boost.md).
- The replica comparator's tail draws about 85 uA while RWL_EN is high.
- The 6 um RWL pull-downs were sized before the read source resistor existed, and each read
  switched 24 um of their gates on the selected READ_LOW line.

## Fix

| Change | Files | Sweep, split deck |
|---|---|---|
| 1. Each WBL is driven by a kit o22ai_1 on D_N, the inverted Q (a new inv_1 a column) and active-low enables from two nand2_2, in place of the a22o_1 and two and2_1. The RWL pull-downs are 3 um instead of 6 um. | write_driver.sp, ctrl_timing.sp, mem_core.sp, wl_driver.sp | 103.8 pJ |
| 2. The replica comparator's second stage has a 3 um gain device and a 0.42/2 load (6 um and 0.42/1 before), the same ratio at half the current. | replica_sense.sp | 103.2 pJ |
| 3. WBL_REP is a nand2_1 of the two enables, and a buf_1 follows the WBL delay gate. | ctrl_timing.sp | 99.2 pJ |

Change 1 saved 3.3 pJ in the WBL drivers. The narrower pull-down stack has about 1.1 kOhm at tt,
0.6 kOhm more than before, in series with the 4.3 kOhm read source. That slows the read, so the
comparator stayed on longer (0.7 pJ more), while the row drivers and decoders saved 1.8 pJ.
Change 3 made SAE fire 0.5 ns earlier at tt (2.55 ns after the edge in the copy, against 3.05 ns
after change 2), which cut the comparator's share by 1.7 pJ and that of the RWL drivers and the
RBL precharge by 2.9 pJ.

mem_core has 1,769 transistors, 8 more than before: ctrl_timing went from 348 to 356 (two nand2_2
for two and2_1, a nand2_1 for a buf_1 and the new buf_1). A write driver still has 18.

The power bench on the final netlist read 99.21 pJ and 0.035 uA. The idle current rose by 7 nA
with the extra gates in the write drivers and ctrl_timing.

## Tried and not kept

- nand2_1 for the two enables. The o22ai pulls WBL down in one stage, so WBL fell as slowly as
  the enable rose across its 16 fF and sixteen inputs, and came back to 0 V 12.00 ns after a
  refresh at ss against 11.62 ns before (access bench, extracted). With nand2_2 and the new write
  drivers alone it was 11.51 ns.
- A smaller comparator tail, in a scratch bench of replica_sense alone at the five corners with
  RBL_REP ramped at 0.3 and 1 V/ns. A 0.42/1 tail with a 0.42/2 load took a third less charge and
  tripped 40 to 70 ps later; a 0.42/2 tail with a 0.42/4 load took 57% less and tripped 0.2 to
  0.24 ns later at ss. The tail's line is context for tests/faults/replica_inputs_swapped.patch, so
  changing it would stop the planted fault from applying. Not simulated in the memory.
- A tail enable that rises through a weak pfet, to shorten the comparator's time on. In the same
  scratch bench a 0.42/1 pfet tripped 0.2 ns later at ss on a 1 V/ns ramp.
- The window timer with the gates of its 0.42/4.5 pfets tied to VSS and a minimum pfet switch
  above each. A scratch deck of the timer gave 16 fC less a window at tt, but the window grew by
  7% at ss and shrank by 3% at fs, so it would need retuning for 0.5 pJ.
- Holding WBL at its refreshed value from one refresh to the next. This could save most of the
  10.9 pJ of the WBL drivers, but an idle WBL must sit at 0 V to keep the 0s, so a stopped clock
  would need a timeout. A WBL that falls at the start of a following read would also disturb its
  RBL: when the WBLs rose in a write-back, RBL7 and RBL0 rose by 0.2 and 0.4 V in these runs.
  Not built.

## Runs

Each is `signoff sim signoff/rasp_keeper.toml BENCH --corner C --samples 0 -j 1`, array and sense
columns extracted, the rest schematic. Before is the netlist of commit deefb76, run the same way.

| Bench | Corner | Before | After |
|---|---|---|---|
| power | tt | 107.95 pJ, idle 0.028 uA | 99.21 pJ, idle 0.035 uA |
| access | ss | read access 5.11 ns (a 1), 5.04 ns (a 0), SAE in a refresh 3.74 ns, fresh 0 margin 195.9 mV | 4.90 ns, 4.83 ns, 3.56 ns, 197.1 mV, no read error |
| access | ss | WWL back after a write 8.23 ns, after a refresh 11.18 ns; WBL back 8.79 ns, 11.62 ns | 8.27 ns, 10.99 ns; 8.72 ns, 11.49 ns |
| access | tt | read access 3.08 ns (a 1), 3.20 ns (a 0); WWL back 4.69 ns, 6.53 ns; WBL back 5.04 ns, 6.82 ns | 2.99 ns, 3.10 ns; 4.71 ns, 6.40 ns; 4.96 ns, 6.68 ns |
| read_swing | ss | worst 0 margin 176.6 mV | 180.7 mV, no wrong read |
| read_swing | sf | 167.8 mV | 171.1 mV, no wrong read |
| margin | fs | 157.3 mV (a 1, second read; first read 168.2 mV) | 143.9 mV (a 1, second read; first read 155.7 mV) |
| margin | ff | 173.5 mV (a 0) | 175.0 mV (a 0) |
| margin, replica_inputs_swapped.patch applied to a copy | fs | | -145.1 mV, 2 wrong reads, so read_margin_leaky_cell fails |

The fs margin lost 6.7 mV with change 1 (150.6 mV), 5 mV with change 2 (145.6 mV) and 1.7 mV with
change 3. Access at ss read 5.25 ns with the narrower pull-downs alone and 5.02 ns with the new
write drivers alone. After change 2, read_swing gave 178.6 mV at ss and 168.8 mV at sf, and the
margin bench 174.8 mV at ff.

Not run on the final netlist: the whole-macro and coldcal benches, tools/retention.py, the
hold-disturbed bench and the crossings. The sense column is unchanged, so sense_offset stands.
