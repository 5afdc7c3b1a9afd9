# Recorded runs

Runs made while designing, outside CI, each of one bench at one corner unless it says otherwise.
Each says whether the array and the sense columns were schematic or extracted. The CI run repeats
every row at its corners; its figures are in the README and at the end of this page.

## Design runs

### Netlist with the kit cells extracted

Made on the netlist of the refresh-energy and read-access fixes (doc/notes/kit-cell-parasitics.md),
each with `signoff sim signoff/rasp_keeper.toml BENCH --corner C -j 1` and samples 0 unless it says
otherwise, the array and the sense columns extracted and every kit standard cell extracted from the
kit's layout (tools/kit_cells.py). Up to eight ran at once on 8 cores.

| Run | Corner | Figures | Source | Time |
|---|---|---|---|---|
| power | tt, 1.8 V, 27 C | sweep of all 1s 98.44 pJ, checkerboard 96.83, inverse 96.67, all 0s 79.54 pJ, each Q pin loaded by a kit inv_1 and 10 fF; idle 0.039 uA; no refresh lost its word | extracted | 35 minutes |
| a copy of the power deck with a 0 V source in each part's supply | tt | the split in doc/memory.md (Power) | extracted | about 40 minutes |
| access | ss, 1.62 V, -40 C | read access 5.61 ns (FFFF after 0000); 0000 4.94, AAAA after FFFF 5.19, FFFF after AAAA 5.60, 5555 5.30, AAAA after 5555 5.21 ns; no wrong read; WBL back 9.71 ns after a write, 13.79 ns after a refresh | extracted | about 10 minutes |
| margin | fs, 1.62 V, 105 C | read_margin_leaky_cell 172.86 mV (first read 186.22 mV) | extracted | about 3 minutes |
| margin | ff, 1.98 V, 105 C | 181.58 mV | extracted | about 3 minutes |
| read_swing | ss; sf | worst fresh 0 margin 177.03 mV; 171.04 mV | extracted | about 4 minutes each |
| sense_offset, 40 samples, seed 1 | ff | sigma 6.86 mV, from -9.99 to 15.39 mV | extracted column | about 11 minutes |
| model | tt, 105 C | model 270.78 us, transistors 271.37 us, error 0.22%; worst of 256 cells 235.42 us, hold ratio 5.81 over 40.5 us | model against extracted blocks | 11.5 minutes |
| the same on a copy with tests/faults/replica_trip_divider_swapped.patch | tt, 105 C | worst cell 79.38 us, hold ratio 1.96, model 305.81 us against transistors 303.71 us; the row is met | model against extracted blocks | 11.4 minutes |
| margin on the same copy | fs; ff | 66.57 mV, so read_margin_leaky_cell fails; 171.15 mV | extracted | about 3 minutes each |
| a copy of the margin deck at fs with the write device of row 5, column 0 10.47 mV easier and its read device 45.42 mV harder, held 46.8 us (the fs tail of signoff/pending) | fs, 1.62 V, 105 C | the 1 read with 130.9 mV, then 119.7 mV back to back; worst 0 187.8 mV | extracted | about 3 minutes |
| a copy of the access deck with measures of Q0 in the read of 0000 after the refresh of FFFF, and of the first Q change in the read after it | ff process, 1.98 V, -40 C, low R and C (a scratch corner); ff; ss | Q0 rises to the refreshed 1 at 1.09, 1.13, 2.55 ns and falls back at 2.20, 2.59, 4.93 ns; first change after a read 2.47, 2.78, 5.61 ns; read_access 2.47, 2.80, 5.61 ns; no wrong read | extracted | about 10 minutes each, three side by side |
| `signoff run signoff/sense_column.toml`, `signoff run signoff/gc_array.toml` | every corner | SIGNOFF PASS both; SAE to Q at 50 mV 0.43 (ff) to 0.71 ns (fs); far read ratio 11.25 (sf) to 56.92 (fs) | extracted | a few minutes each |

### Model, logic and flow

These were made on the netlist of commit 0123630 with the model, the logic benches and the flow
added. Each is one run on this machine beside the others, array and columns extracted where the
memory is simulated.

| Run | Corner | Figures | Source | Time |
|---|---|---|---|---|
| `signoff sim signoff/rasp_keeper.toml margin --corner ff -j 1` with the deck's new wrdata line (the datasheet's read plot) | ff, 1.98 V, 105 C | worst 172.95 mV (a 0), first read 1 288.3 mV, second read 178.3 and 265.8 mV, no wrong read, unwritten row sensed at 10.36 ns | extracted | about 2 minutes |
| `signoff sim signoff/rasp_keeper.toml logic --corner tt` | none (Icarus) | failures 0, reset_unknowns 0 | RTL and detector model | 2.4 s |
| the same on a copy with tests/faults/cal_ctrl_keeps_lowest.patch | none | failures 706 | RTL and detector model | |
| `signoff sim signoff/rasp_keeper.toml flow --corner tt` | slow and fast of the flow | 0 violations, setup 12.9283 / 14.8986 ns, hold 0.3634 / 0.1171 ns (slow / fast) | routed cal_ctrl | 1 minute 14 s |
| `signoff sim signoff/rasp_keeper.toml model --corner tt --at temp=105` | tt, 1.8 V, 105 C | model 274.01 us, transistors 274.67 us (a 0 in both), error 0.24%; worst of 256 cells 238.63 us, hold ratio 5.89 over 40.5 us | model against extracted array and columns | 6.6 minutes beside one other run, 9.0 minutes at a load of 9 |
| the same after the transistor run took its stimulus from tools/retention.py (after the CI run of commit b0441ed) | tt, 1.8 V, 105 C | the same figures to the last digit: 274.01 us, 274.67 us, 0.24198%, hold ratio 5.8921 | model against extracted array and columns | 6.9 minutes |
| the same on a copy with tests/faults/replica_trip_divider_swapped.patch | tt, 105 C | model 311.2 us, transistors 309.4 us (0.59%); worst cell 36.8 us, hold ratio 0.909, so model_hold_ratio fails | the same | |
| a copy of benches/margin.sp with the write device of row 5, column 0 10.47 mV easier and its read device 45.42 mV harder (the worst fs cell of `make retention`), held 46.8 us, run by ngspice on the header and netlist of the model_parameters run | fs, 1.62 V, 105 C | the 1 read with 116.0 mV, then 105.9 mV back to back; worst 0 185.4 mV; no wrong read | extracted | 51 s |
| `make -o layout retention` | every process, 1.62 and 1.98 V, 105 C | doc/retention_model.csv (doc/model.md) | model, parameters from extracted blocks | 27.2 minutes on 2 cores |
| `make model-macro MODEL_PROCESS=P MODEL_VDD=V` at the five processes and both supplies, and at fs, 1.62 V with CAL_TEMP=-40.0 | 105 C | 0 bit errors and 91 cycles in every run; codes 13 to 18 calibrated at 105 C, 23 at fs calibrated cold (doc/model.md) | model | about 18 s each |

### Netlist of commit 78caf66

This netlist adds four changes to the one below: the table from the read-source retention study
(commit deefb76), the bitcell placed by the kit's device generator (commit 4560cbc,
doc/layout.md), the sense column's nfet reference hold and B-input SR latch (commits 7ed564b and
c39f817, doc/notes/sense-offset-cap-corner.md, doc/notes/sense-latch-history.md), and the refresh
energy changes (commit e3efbd7, doc/notes/refresh-energy-trim.md). Each change was run on its
own before they were merged, with the array and columns extracted:

| Run | Corner | Figures | Netlist |
|---|---|---|---|
| `signoff run signoff/gc_array.toml -j 2` | five corners | SIGNOFF PASS, DRC clean, LVS matched, far read ratio 11.2 (sf) to 56.6 (fs), 1090.6 um2 | generator bitcell |
| margin | fs, ff | 164.3 mV, 175.3 mV (157.3 and 173.5 mV with the painted cell) | generator bitcell |
| read_swing | ss, sf | 179.9 mV, 171.1 mV (176.6 and 167.8 mV with the painted cell) | generator bitcell |
| `signoff run signoff/sense_column.toml -j 2` | five corners | SIGNOFF PASS, decision 0.54 (ff) to 0.90 ns (fs), no wrong read at 20 mV | nfet hold |
| sense_offset, `--samples 40` | ff | sigma 7.89 mV, mean -0.5 mV | nfet hold |
| access | ss | read access 5.14 ns | nfet hold |
| margin | fs, ff | 162.8 mV, 172.2 mV | nfet hold |
| read_swing | ss, sf | 170.4 mV, 164.5 mV | nfet hold |
| power | tt | sweep 108.27 pJ | nfet hold |
| power | tt | sweep 99.21 pJ, idle 0.035 uA | energy changes |
| access | ss | read of a 1 4.90 ns, of a 0 4.83 ns, SAE in a refresh 3.56 ns, WBL back 8.72 ns after a write and 11.49 ns after a refresh | energy changes |
| read_swing | ss, sf | 180.7 mV, 171.1 mV | energy changes |
| margin | fs, ff | 143.9 mV, 175.0 mV | energy changes |

With all four merged, the whole-macro bench at sf (`signoff sim signoff/rasp_keeper.toml macro
--corner sf`) lost a bit at `set xtrtol=4`, because the command flops flipped in the simulator
(doc/notes/command-flop-flips.md, which gives the seven runs behind the fix). At `set xtrtol=2`
it read 0 bit errors with a sense margin of 173.7 mV and code 14 in 44.6 minutes.

### Netlist of commit 22028f2

These runs were made on the netlist that CI now runs: the RWL pull-downs end on a 4.3 kOhm read
source (doc/notes/read-source-resistor.md), the replica comparator has a wider mirror
(doc/notes/replica-comparator-sf.md), and the periphery is trimmed (doc/notes/periphery-trim.md).
Each is `signoff sim signoff/rasp_keeper.toml BENCH --corner C --samples 0 -j 1` unless it says
otherwise, with the array and the sense columns extracted and the rest schematic. The runs that
led to each change, on the netlist with only that change, are in those notes.

| Run | Corner | Figures | Time |
|---|---|---|---|
| macro | ss | 0 bit errors, sense margin 176.75 mV, 91 cycles | about 44 minutes beside six other runs |
| macro | sf | 0 bit errors, sense margin 168.63 mV, 91 cycles | about 45 minutes beside six other runs |
| read_swing | ss, sf | worst 0 margin 176.6 mV, 167.8 mV, no wrong read | 2 minutes each |
| margin | fs, ff | 162.5 mV, 173.9 mV | 1.6 minutes each |
| access | ss | read access 5.11 ns at the pins, no read error, fresh 0 margin 195.9 mV, SAE in a refresh 3.74 ns | 5 minutes |
| power | tt | sweep of all 1s 107.95 pJ, idle 0.028 uA | 13 minutes |
| margin with tests/faults/replica_inputs_swapped.patch applied to a copy | fs | -132.5 mV, so read_margin_leaky_cell fails | 1.6 minutes |
| `make -k -j2 coldcal-crossings` (signoff/crossings.toml) | ff, 1.62 V, 105 C | 0 bit errors, sense margin 165.81 mV, cold code 20, interval 14.28 us, hot code 16 | about 35 minutes |
| the same | fs, calibrated at -40 C, held and read at 105 C | 0 bit errors, sense margin 137.38 mV, cold code 23, interval 20.56 us, hot code 18 | about 35 minutes |
| `python3 tools/retention.py --jobs 4 --output FILE`, then committed as tools/retention.csv and `make table` (commit deefb76) | every process, 1.62 and 1.98 V, 105 C | shortest 0 retention 119.0 us (sf, 1.62 V, WBL pulsed), every 1 over 300 us with at least 131.6 mV (fs, 1.62 V); table in doc/memory.md, intervals 1849 to 2601 cycles | 23.7 minutes on 4 cores, schematic |
| margin, held 52.1 us (the new table's longest interval) | fs, ff | 157.3 mV (a 1, second read), 173.5 mV (a 0), no wrong read | 5 minutes each beside other runs |

The margin bench at the five crossings is under Crossings below.

### Earlier netlists

The runs below were made on the netlists before commit 22028f2, in the state named beside them.
"Read path" means the replica trip at VDD - 150 mV with the faster comparator and SAE path
(doc/notes/ss-cold-zero-swing.md); "write clock" means the ten-transistor data latches clocked
only in write cycles (doc/notes/write-latch-hold.md). The array and the sense columns are
extracted in every memory run.

| Run | Corner | Figures | Netlist |
|---|---|---|---|
| `signoff sim signoff/rasp_keeper.toml read_swing --corner ss` | ss, 1.62 V, -40 C | worst 0 margin 88.8 mV, no wrong read (-887 mV and 2 wrong reads before the read path) | read path |
| the same at sf | sf, 1.62 V, -40 C | 66.4 mV, no wrong read (-878 mV and 4 wrong reads before) | read path |
| `signoff sim signoff/rasp_keeper.toml macro --corner ss` | ss | 0 bit errors (72 before), sense margin 71.2 mV, 91 cycles, code 20, 38.8 minutes | read path, without the write clock |
| `signoff sim signoff/rasp_keeper.toml margin --corner ff` | ff, 1.98 V, 105 C | 146.4 mV (a 0), the worst 1 492.5 mV, after 29 us | read path |
| `signoff sim signoff/rasp_keeper.toml margin --corner fs` | fs, 1.62 V, 105 C | 176.5 mV then 182.6 mV back to back, worst 1 305.8 mV, row never written sensed at 10.48 ns | read path and write clock |
| the same at fs with tests/faults/replica_inputs_swapped.patch applied to a copy | fs | -132.4 mV, so read_margin_leaky_cell fails | read path |
| `signoff sim signoff/rasp_keeper.toml access --corner ss` | ss | 0 read errors, read access 4.65 ns, SAE in a refresh 3.38 ns, fresh 0 margin 136.3 mV | read path and write clock |
| `signoff sim signoff/rasp_keeper.toml power --corner tt` | tt, 1.8 V, 27 C | sweep 133.5 pJ, idle 0.017 uA | read path, without the write clock |
| a copy of the power bench with a 0 V source in each part's supply | tt | 123.8 pJ, split in doc/memory.md | write clock, without the read path |
| `signoff sim signoff/rasp_keeper.toml macro --corner tt` with `set xtrtol=4` | tt | 0 bit errors, sense margin 120.72 mV, 22,896 time points, 41.9 minutes | write clock (first gate), without the read path |
| the same with `set xtrtol=5` | tt | 0 bit errors, 121.94 mV, 19,971 points, 38.0 minutes; single columns moved by up to 47 mV, so the deck stays at 4 | the same |
| `signoff sim signoff/rasp_keeper.toml detector --corner tt --samples 40 -j 1` | tt | every sample reads 16, so the spread is 0 LSB; 5,976 s on one core | resized detector, schematic |
| `signoff sim signoff/rasp_keeper.toml detector --corner C --samples 0` | ss, tt, ff | codes 15, 16, 17 at 27 C | resized detector |
| `signoff sim signoff/rasp_keeper.toml loop|startup --corner C` | every corner | hold ratio 1.000, off ratio 0.047 to 0.078; bias settles in 79.7 to 207.6 ns, and from a VDD ramp with DET_EN high in 11.5 to 125.1 ns | resized detector |

The sensitivity run, the width-independent shift and the study of the resized detector are in
doc/detector.md.

## Crossings

`make -k -j4 crossings` runs the shortest bench of each block at the crossings of
signoff/crossings.toml (`signoff sim signoff/crossings.toml BENCH --corner C --samples 0 -j 1`,
printed figures in build/crossings/). The runs below were made on the netlist of commit cfaf6f1,
array and sense columns extracted. The first attempt at the access runs was stopped by the
machine running out of memory beside the CI run (each run of the memory benches holds about
2.1 GB); they were run again after it.

| Crossing | Process, supply, temperature, passives | bitcell read ratio | sense_offset without mismatch | margin, worst read after 29 us |
|---|---|---|---|---|
| ss_cold_high | ss, 1.98 V, -40 C, high | 60.5 | +40.0 mV | 89.1 mV, and the first read of the high 0 came out a 1 (read_errors 1) |
| ss_low_rc | ss, 1.62 V, -40 C, low | 45.0 | -7.0 mV | 58.1 mV, no wrong read |
| ff_hot_low | ff, 1.62 V, 105 C, low | 116.0 | -3.0 mV | 148.1 mV |
| ff_high_rc | ff, 1.98 V, 105 C, high | 147.9 | +46.8 mV | 146.3 mV |
| fs_hot_high | fs, 1.98 V, 105 C, nominal | 405.6 | +21.9 mV | 171.0 mV |

| Crossing | access: read access, fresh 0 margin | detector code at 27 C, 105 C, own temperature | loop hold ratio, off ratio | bias settle, from a VDD ramp |
|---|---|---|---|---|
| ss_cold_high | 2.75 ns, 148.7 mV, no read error | 15, 14, 18 | 1, 0.084 | 94.8 ns, 26.6 ns |
| ss_low_rc | 4.59 ns, 137.7 mV, no read error | 14, 13, 17 | 1, 0.045 | 196.1 ns, 110.1 ns |
| ff_hot_low | 3.21 ns, 186.3 mV, no read error | 17, 16, 16 | 1, 0.043 | 138.9 ns, 10.5 ns |
| ff_high_rc | 2.39 ns, 177.2 mV, no read error | 18, 17, 17 | 0.99999, 0.066 | 90.8 ns, 15.1 ns |
| fs_hot_high | 2.67 ns, 184.7 mV, no read error | 19, 18, 18 | 1, 0.046 | 90.0 ns, 15.6 ns |

Every detector, loop, startup and access figure meets the limit of its sign-off row there, and
every calibration takes 91 cycles. The resistor corner moves the ss code by one at 27 C and 105 C
(15 and 14 with high resistors, 14 and 13 with low ones), where the study saw the flip point move
by at most 0.25 LSB, so the ss dies sit near a code boundary.

For comparison, the sense_offset bench without mismatch reads -1.9 mV at ff, +17.9 mV at tt and
+28.3 mV at ss. Its offset moves by 35 to 49 mV between the low and the high capacitor corner at
one process, so the kick of the latch onto its MIM reference hold and onto the driven bitline do
not cancel. Two of the crossings miss the 90 mV read limit: ss with low resistors and capacitors
(58.1 mV, where the bitlines carry less capacitance and a 0 swings further before SAE) and ss at
1.98 V, where a 0 with 89 mV at SAE was read as a 1.

With the reference held on an nfet gate instead of the MIM capacitor and the SR latch driven on
its B inputs (commits 7ed564b and c39f817, doc/notes/sense-offset-cap-corner.md), the same bench
without mismatch (extracted) reads -2.3 mV at ss_low_rc, -1.4 mV at ff_high_rc, +2.0 mV at
ss_cold_high, -1.4 mV at ff, -2.3 mV at ss, -0.9 mV at tt, +1.9 mV at sf and -2.9 mV at fs.

The margin bench was run again at the five crossings on the netlist of commit 22028f2 (RWL read
source and trimmed periphery), same command form, array and columns extracted. Every read came
out right and both misses are gone. The sense_offset runs were not repeated, because neither
change touches the sense column, so the offset's dependence on the capacitor corner stands in
signoff/pending.

| Crossing | margin, worst read after 29 us | worst 0, first and second read | worst 1 |
|---|---|---|---|
| ss_cold_high | 183.2 mV | 183.2, 184.9 mV | 545.0 mV |
| ss_low_rc | 187.4 mV | 187.4, 193.9 mV | 566.1 mV |
| ff_hot_low | 181.4 mV | 181.4, 186.3 mV | 218.2 mV |
| ff_high_rc | 177.6 mV | 177.6, 178.7 mV | 252.0 mV |
| fs_hot_high | 182.4 mV | 182.4, 185.5 mV | 226.0 mV |

## Disturbed hold

`make hold-disturbed` runs benches/hold_disturbed.sp through benches/margin.py at sf, 1.98 V,
105 C (signoff/crossings.toml): row 5 is written with 0x5555, its column 1 holding a 0 through a
write device 4.5 sigma weaker and column 0 a 1 through one 4.5 sigma leakier, then row 6 is
written with 0xFFFF on each of 1900 cycles (38.0 us, longer than the 1849 cycles the table gives
an sf die), and row 5 is read.

| Netlist | Cycles | Worst margin | Wrong reads | Time |
|---|---|---|---|---|
| commit deefb76 (read-source table; painted bitcell, MIM sense hold, a22o WBL drivers) | 1900 | 169.05 mV | 0 | 4 hours 9 minutes on one core |
| before the replica trip change | 850 | 90.7 mV (a 0) | 0 | about 1 hour 45 minutes |

Both ran with the array and columns extracted. It has not been repeated on the netlist with the
generator bitcell, the nfet sense hold and the o22ai WBL drivers.

## Earlier design runs

These were made on the first replica read path (trip at VREF, replica bitline at 1.6 times a
column's load) and the first table, whose longest interval was 17 us.

| Run | Corner | Figures | Netlist |
|---|---|---|---|
| `signoff sim signoff/rasp_keeper.toml margin --corner fs` | fs, 1.62 V, 105 C | worst margin 168.3 mV, then 176.4 mV back to back; row never written sensed at 10.51 ns | schematic, 32 us hold |
| `signoff sim signoff/rasp_keeper.toml margin --corner ff` | ff, 1.98 V, 105 C | 121.8 mV, then 136.8 mV; row never written sensed at 10.33 ns | schematic, 32 us hold |
| the same at fs | fs | 167.1 mV, then 175.5 mV | array and columns extracted, 32 us hold |
| the same at fs with tests/faults/replica_inputs_swapped.patch applied to a copy | fs | 50.6 mV, so the row read_margin_leaky_cell (at least 90 mV) fails | extracted |
| `signoff sim signoff/rasp_keeper.toml sense_offset --corner ff --samples 40` | ff | offset mean -10.0 mV, sigma 8.99 mV (first latch: 38.7 mV sigma, doc/notes/sense-offset.md) | schematic |
| `signoff sim signoff/rasp_keeper.toml access --corner ss` | ss, 1.62 V, -40 C | read access 5.64 ns at the pins, no read error | extracted |
| `signoff sim signoff/rasp_keeper.toml macro --corner fs` | fs | 0 bit errors, sense margin 159.8 mV, code 19, interval 21.6 us (the table before the new retention data), 25.7 minutes | extracted |
| `python3 tools/retention.py --jobs 3` | every process, 1.62 and 1.98 V, 105 C | tools/retention.csv: a 1 keeps over 420 mV of margin after 300 us everywhere; a 0 fails first, shortest 31.3 us (sf, 1.98 V, WBL pulsed), longest 99.9 us (fs, 1.62 V) | schematic |

The first cut's runs are in its own history; the figures above replace them.

## xtrtol against trtol = 1

The whole-macro deck carries a d_cosim instance and bridges, so ngspice cuts trtol to 1 for the
whole transient unless `set xtrtol` says otherwise. One tt run of the macro bench was made under
each setting, side by side on the same netlist (schematic array and columns, the detector as it
stood before its resizing, the table of 1036 cycles that the first retention data gave):

| Setting | Bit errors | Sense margin | Run time | CPU |
|---|---|---|---|---|
| trtol = 1 (`.option trtol=1`, what XSPICE forces) | 0 | 154.7 mV | 50.5 minutes | 2,940 s |
| `set xtrtol=4` | 0 | 152.0 mV | 29.6 minutes | |
| `set xtrtol=7` | 0 | 148.1 mV | 24.9 minutes | 1,460 s |

The three ran side by side with other runs on 8 cores. At xtrtol = 7 the worst margin moved by
6.6 mV, more than the 5 mV we allow, and single columns by up to 69 mV, so the deck sets
xtrtol = 4, which kept the worst margin within 2.8 mV. The medians of the 0 margins over the 64
reads were 161.7 and 163.8 mV at 7 and 1.

## Simulation time

The detector bench gave ngspice no largest step, so ngspice held every step to its 0.1 ns print
step for the whole 4 us, about 40,000 points a run. It now allows 0.9 ns, just under the 1 ns by
which d_cosim's outputs lead the analog side. A largest step of 5 ns ran five times faster again,
but one step was then cut behind Icarus at fs (time reversal) and ss read 14 instead of 15 at
27 C, so it was dropped. Every run below is `signoff sim signoff/rasp_keeper.toml detector` on the
committed netlist (schematic detector), with only the largest step changed.

| Largest step | Corner | Codes at 27 C, 105 C and the corner's own temperature | Decision current at 27 C | Time a run |
|---|---|---|---|---|
| 0.1 ns (before) | tt | 16, 15, 16 | 247.02 uA | 3.2 minutes |
| 0.9 ns | tt | 16, 15, 16 | 247.02 uA | about 34 s |
| 0.1 ns (before) | ss | 15, 14, 17 | 198.16 uA | 3.2 minutes |
| 0.9 ns | ss | 15, 14, 17 | 198.15 uA | about 34 s |
| 5 ns (rejected) | ss | 14, 14, 17 | 198.05 uA | 14 s |
| 0.9 ns | ff, sf, fs | 17, 16, 16; 12, 12, 14; 19, 18, 18 | 314.4, 237.1, 262.7 uA | about 34 s |
| 0.9 ns, 40 mismatch samples (`--samples 40 -j 2`) | tt | every sample 16, as in the CI run at 0.1 ns | | 24.6 CPU-minutes for 43 runs |

The whole-macro bench was also run at tt with ngspice's device bypass (`bypass=1` among the
[spice] options of a scratch copy of the configuration), which skips a transistor's evaluation
while its terminal voltages stay put. It took 35.8 minutes against 48.0 minutes without it on the
same netlist, with 0 bit errors in both, but single column margins moved by up to 24.5 mV (worst
132.0 mV against 135.7 mV), and the detector bench with bypass read 16 instead of 15 at tt,
105 C, where the loop's slow decay is exactly what bypass freezes. Bypass is therefore not used.

A third run used the trapezoidal rule instead of Gear (`options = "klu"` in a scratch copy). It
took 33.4 minutes with 14,212 time points against 22,472, gave 0 bit errors and code 16, but the
worst margin fell to 117.6 mV and single columns moved by up to 96 mV, because a bitline falls
about 1 V/ns at SAE and a shift of SAE by tens of picoseconds moves it that far. Gear stays. All
three macro runs ran on the same netlist and machine, side by side with four to six other runs.

The refresh-energy and read-access fixes were timed against the netlist before them, each
`signoff sim signoff/rasp_keeper.toml macro --corner tt -j 1` with every kit cell extracted, the
three side by side on 8 cores with nothing else running:

| Netlist | Worst margin | Wall time | User time |
|---|---|---|---|
| commit 7b034e6, before the fixes | 169.39 mV | 41.2 minutes | 2469 s |
| commit d159915, the refresh-energy fix | 171.84 mV | 43.1 minutes | 2579 s |
| commit 4e82296, with the read-access fix | 171.64 mV | 43.6 minutes | 2609 s |

All three gave 0 bit errors, 91 calibration cycles and code 16. The read-access fix costs the
whole-macro run 1.2% and both fixes 5.7% of the time before them.

## CI run on a clean clone

`HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit 4e82296, on 8 cores, with
nothing else running. It took 54.3 minutes and about 370 minutes of CPU (the sum of the times of
its run folders below; the whole run's user time was not taken). All three configurations ended in
SIGNOFF PASS: signoff/rasp_keeper.toml with 28 of 28 rows, both goals and 3 of 3 faults, gc_array
and sense_column with DRC, LVS, their rows and the layout fault. The array, the sense columns and
every kit standard cell are extracted in every memory run below; times are from the run folders, at
the slowest corner or sample where a bench ran more than one.

| Bench | Corner | Figures | Time |
|---|---|---|---|
| macro | tt | 0 bit errors, sense margin 171.64 mV, 91 cycles, code 16, interval 1849 cycles (36.98 us) | 47 min |
| macro | ss | 0 bit errors, sense margin 177.48 mV, code 18, 1965 cycles | 48 min |
| macro | ff | 0 bit errors, sense margin 158.94 mV, code 16, 1849 cycles | 45 min |
| macro | sf | 0 bit errors, sense margin 172.99 mV, code 14, 1849 cycles | 48 min |
| macro | fs | 0 bit errors, sense margin 150.67 mV, code 18, 1965 cycles | 44 min |
| coldcal | ff | 0 bit errors, sense margin 159.92 mV, cold code 20, interval 41.76 us, hot code 16 | 46 min |
| power | tt | sweep 98.44 pJ (all 1s; checkerboard 96.83, inverse 96.67, all 0s 79.54 pJ), idle 0.039 uA | 40 min |
| model | tt, 105 C | model 270.78 us, transistors 271.37 us, error 0.22%; hold ratio 5.81 | 12 min |
| access | ss | read access 5.61 ns | 10 min |
| read_swing | ss, sf | worst 0 margin 177.03 mV; 171.04 mV | 3 min each |
| margin | fs, ff | 172.86 mV; 181.58 mV | about 1.3 min each |
| sense_offset | ff, 40 samples | sigma 6.86 mV | 9 to 16 s a sample |
| detector | ss, tt, ff at 27 C; tt at 105 C; ff; tt 40 samples | codes 15, 16, 17; 15; 16; every sample 16 | under 1 min a run |
| loop, startup | every corner | hold ratio 0.99999 to 1, off ratio 0.047 to 0.078; bias settles in 79.7 to 207.4 ns | under 1 min a run |
| logic | none | failures 0, reset_unknowns 0 | seconds |
| flow | slow and fast | 0 violations, setup 12.93 / 14.90 ns, hold 0.363 / 0.117 ns | 1.6 min |
| faults replica_inputs_swapped, cal_ctrl_keeps_lowest, replica_trip_divider_swapped | as their rows | each caught by its row (read_margin_leaky_cell, logic_bench, read_margin_leaky_cell) | 85 s in all |
| gc_array, sense_column | every corner | DRC 0, LVS match, far read ratio 11.2 to 56.9, SAE to Q 0.43 to 0.71 ns | under 1 min each |

The CI run of commit b0441ed, on the kit's plain cell netlists and the earlier sense column, took
52.6 minutes and about 265 CPU minutes, with whole-macro corners of 37 to 43 minutes; that of
commit 7b034e6, the first with the kit cells extracted, took 62.8 minutes and failed on the replica
divider fault, which no longer moved model_hold_ratio (doc/model.md). The CI run of commit 78caf66
took 58.5 minutes and 350 CPU minutes, with whole-macro corners of 46 to 55 minutes.

The CI runs of commits 748a41a and f8e918b, the same circuits with comments and documents changed,
gave every row figure of the table unchanged. The run of 748a41a took 54.1 minutes and 395 CPU
minutes (user time of the whole run). That of f8e918b took 46.4 minutes and 337 CPU minutes (user
time), with whole-macro corners of 40.3 (tt), 40.0 (ss), 39.2 (ff), 42.8 (sf) and 37.5 minutes
(fs), coldcal 39.6, power 34.7, access 9.3 and model 9.5 minutes, all from its run folders; the
same circuits run 15% faster or slower from one run to the next on this machine.

The six whole-macro runs are about 240 to 280 of the CPU minutes and set the run's length, so the
CI run misses its 35 minutes and 200 CPU minutes.
