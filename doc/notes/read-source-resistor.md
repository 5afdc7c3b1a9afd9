# Cold 0 margin and the read wordline's low level

## What failed

The CI run of commit cfaf6f1 missed the project row cold_zero_margin (read_swing, at least 90 mV)
with 88.9 mV at ss and 65.3 mV at sf, array and columns extracted. A fresh 1 still carries its
write boost when cold, its bitline falls about 1 V/ns, and the 0.7 to 0.9 ns from the replica's
trip to SAE turned into a 1 swing of 1.1 to 1.2 V. A stored 0 at sf draws about a twentieth of a
1's current, so it swung 80 to 130 mV in the same time and left the 0 too close to the
reference. The power bench at tt read 129.3 pJ a sweep against 100 pJ, and every swung RBL is
charged back from VDD after the read.

## Cause

The selected RWL was pulled to 0 V, so a boosted 1 and a high 0 both saw their whole storage
node voltage as gate drive. The 0 (SN near 1.26 V at sf) was still above threshold.

## What we tried

Each trial replaced the source of the sixteen RWL pull-down stacks, which was VSS, by one shared
node with a single device to VSS. The first trial also showed that the replica comparator fired
on its own at sf (doc/notes/replica-comparator-sf.md), so every later trial carries that fix.
All runs are `signoff sim signoff/rasp_keeper.toml BENCH --corner C --samples 0 -j 1`, array and
columns extracted, the rest schematic.

| Device from the RWL source node to VSS | read_swing sf: 0 margin, 1 swing, edge to SAE | margin fs |
|---|---|---|
| none (VSS, commit cfaf6f1) | 65.3 mV, 1105 to 1165 mV, 2.15 to 2.26 ns | 176.5 mV (CI) |
| pfet_01v8 8/0.15, gate at VSS, old comparator | node stayed at 0.72 V after the first read, then SWUNG fired early and the 1s read as 0s | not run |
| diode-connected nfet_01v8 8/0.15 | 180.9 mV, 408 to 591 mV, 2.96 to 4.39 ns | -66.0 mV, the leaky 1 read as a 0 |
| pfet_01v8_lvt 8/0.35, gate at VSS | 183.5 mV, 356 to 523 mV, up to 5.23 ns | 96.8 mV (a 1) |
| res_high_po 1.41/4.4 (1.3 kOhm) | 152.6 mV, 1019 to 1092 mV, 2.50 to 2.60 ns | 182.8 mV, worst 1 240.7 mV |
| res_high_po 1.41/8.8 (2.3 kOhm) | 165.2 mV, 918 to 1038 mV, 2.59 to 2.66 ns | 185.4 mV, worst 1 206.8 mV |
| res_high_po 1.41/17.6 (4.3 kOhm) | 170.0 mV, 768 to 922 mV, 2.66 to 2.73 ns | 168.3 mV (a 1) |
| res_high_po 1.41/35.2 (8.4 kOhm) | 175.3 mV, 624 to 767 mV, 2.70 to 2.80 ns | 123.4 mV (a 1) |

A threshold-based level (the diode or the pfet) holds RWL near a threshold whatever the current,
so it throttles the weak 1 of the margin bench at fs as hard as the boosted 1 at sf. The nfet
diode is worst, because its threshold is highest at fs. A resistor instead drops in proportion
to the read current, which is largest for boosted 1s when cold and smallest for leaky 1s when
hot, so it throttles where the swing is too large and leaves the hot read nearly alone.

## Fix

circuits/wl_driver.sp takes the sources of all sixteen RWL pull-down stacks to one node,
READ_SOURCE, with a 4.3 kOhm res_high_po (1.41 by 17.6 um) to VSS. The selected RWL then settles
where the read current of its 1s and of the replica cell through the resistor holds it up. A 0
loses much more of its gate drive than a 1, and the replica cell, on the same RWL, is throttled
exactly as much as the data, so SAE still waits for the data 1s. circuits/replica_sense.sp has
the comparator fix.

Results on the final netlist, same command form, array and columns extracted. A read_swing run
takes about 4 minutes, margin 1.6, access 5.5 and power 12 on one core:

| Run | Corner | Figure | Before (CI, cfaf6f1) | After |
|---|---|---|---|---|
| read_swing | ss | worst 0 margin, 1 swing, wrong reads | 88.9 mV, 1.1 to 1.2 V, 0 | 179.5 mV, 708 to 846 mV, 0 |
| read_swing | sf | worst 0 margin, 1 swing, wrong reads | 65.3 mV, 1.1 to 1.2 V, 0 | 170.0 mV, 768 to 922 mV, 0 |
| read_swing | tt | worst 0 margin, 1 swing (no row; before from the same command on cfaf6f1) | 139.7 mV, 1103 to 1120 mV | 169.2 mV, 727 to 740 mV |
| margin | fs | read_margin_mv, worst 1 | 176.5 mV (a 0), 305.8 mV | 168.3 mV (a 1), the worst 0 187.1 mV |
| margin | ff | read_margin_mv (a 0), worst 1 | 146.7 mV, 492.5 mV | 173.9 mV, 279.3 mV |
| access | ss | read access, read errors, fresh 0 margin | 4.65 ns, 0, 136.3 mV | 4.95 ns, 0, 196.5 mV |
| access | ss | SAE in a refresh, WBL back after a refresh | 3.38 ns, 7.52 ns | 3.76 ns, 7.91 ns |
| power | tt | sweep energy, idle current | 129.3 pJ, 0.031 uA | 123.4 pJ, 0.029 uA |
| macro | sf | bit errors, sense margin, code, cycles | 0, 50.0 mV, 14, 91 | 0, 168.9 mV, 14, 91 (53.4 minutes) |
| macro | ss | bit errors, sense margin, code, cycles | 0, 72.5 mV, 17, 91 | 0, 179.5 mV, 17, 91 (about 47 minutes) |

The level itself was measured in copies of the decks that save READ_SOURCE (same netlist,
scratch runs). Its peak before SAE includes the charge of the falling RWL, which also passes
through the resistor and softens the RWL edge.

| Deck | Corner | READ_SOURCE peak before SAE | Edge to SAE |
|---|---|---|---|
| read_swing, 0x5555 and 0xaaaa (eight 1s and the replica) | sf | 455 to 532 mV | 2.66 to 2.73 ns |
| read_swing with 0x0001 and 0x0000 (one 1 or none, and the replica) | sf | 265 to 320 mV | 2.39 to 2.54 ns |
| the same | ss | 243 to 281 mV | 2.75 to 2.94 ns |
| margin, 0x5555 after 29 us | fs | 187 to 189 mV | 3.04 to 3.12 ns |

The deck with 0x0001 and 0x0000 checks the word with the fewest 1s, which throttles least. Its
worst 0 margin was 158.5 mV at sf and 175.7 mV at ss (both in the word of no 1s), and the 1 in
column 0 kept 847 to 937 mV, no wrong read.

The margin bench at the crossings of signoff/crossings.toml (`signoff sim
signoff/crossings.toml margin --corner C --samples 0 -j 1`, extracted, held 29 us), against the
runs of doc/runs.md on commit cfaf6f1:

| Crossing | Before | After |
|---|---|---|
| ss_cold_high (ss, 1.98 V, -40 C, high) | 89.1 mV, first read of the high 0 wrong | 183.9 mV, no wrong read |
| ss_low_rc (ss, 1.62 V, -40 C, low) | 58.1 mV | 184.2 mV |
| ff_hot_low (ff, 1.62 V, 105 C, low) | 148.1 mV | 179.8 mV |
| fs_hot_high (fs, 1.98 V, 105 C) | 171.0 mV | 182.1 mV |
| ff_high_rc (ff, 1.98 V, 105 C, high) | 146.3 mV | 176.5 mV |

The sense column is unchanged, so its offset at the crossings (doc/runs.md) still stands.

## Energy

The sweep fell from 129.3 to 123.4 pJ, still 23 pJ over the limit. With every 1 swinging about
a third less, the part that recharges the bitlines shrank by about that share, but most of the
sense columns' 49 pJ is the StrongARM itself, which charges about 40 fF of its own nodes in every
decision (256 a sweep) whatever the bitline did, and its size is set by the offset row. A larger
resistor buys little more. At 8.4 kOhm the 1 swing at sf fell to 624 to 767 mV, which we expect
to save 2 to 3 pJ more (power not run), and the leaky 1 at fs dropped to 123.4 mV, so we kept
4.3 kOhm.

## Not checked

tools/retention.py, the hold-disturbed bench, coldcal, the sense_offset row and every crossing
bench other than margin were not rerun with this change, so tools/retention.csv and the refresh table still rest on the
read with RWL at 0 V. The resistor throttles a 0 more than a 1, so we expect the 0's retention to
grow and the 1's to shrink, and the 1's margin after long holds should be checked first.
Both were checked later on the netlist of commit 22028f2, which adds the trimmed periphery: the
retention study (scratch output, doc/memory.md) found every 0 longer-lived and every 1 still over
300 us, and coldcal passed at ff with 1.62 V and at fs (doc/runs.md). The hold-disturbed bench and
the sense_offset crossings were not rerun.
