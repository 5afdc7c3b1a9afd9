# Memory core

mem_core is the 16 x 16 gain-cell array with its periphery: a replica column that
times the sense latches, one sense column and one write driver per bit, the row
decoder with its read and write wordline drivers, and the control block that
registers the inputs and runs each access on its own timing from the clock's rising
edge. Everything is transistors (kit devices and kit standard cells), so read
access and bit errors are judged on the same netlist that the whole macro uses.

| File | Contents |
|---|---|
| circuits/gc_bitcell.sp | the two-transistor cell |
| circuits/gc_array.sp | 256 cells, the replica column and estimated wire loads, written by tools/make_array.py |
| circuits/sense_column.sp | RBL precharge, reference sample, StrongARM latch, SR data latch |
| circuits/write_driver.sp | write data latch and WBL driver |
| circuits/wl_driver.sp | 4:16 predecoded row decoder, RWL and WWL drivers |
| circuits/ctrl_timing.sp | input registers and the self-timed sequence |
| circuits/mem_core.sp | the level that joins them (included by decks, not a signoff cell) |

## Ports

```
.subckt mem_core CLK EN ADDR0 ADDR1 ADDR2 ADDR3 WE RE REF D0 ... D15 VREF Q0 ... Q15 VDD VSS
```

| Port | Direction | Function |
|---|---|---|
| CLK | input | sampling clock, 50 MHz, may stop high or low between accesses |
| EN | input | when low, WE, RE and REF are ignored |
| ADDR0..ADDR3 | input | word address, ADDR0 is the LSB |
| WE, RE, REF | input | write D, read, refresh (read and write back); at most one a cycle |
| D0..D15 | input | write data |
| VREF | analog input | sense reference, about 200 mV below VDD |
| Q0..Q15 | output | read data, held until the next read or refresh |
| VDD, VSS | supply | 1.62 to 1.98 V |

All inputs are sampled on the rising edge of CLK. ADDR and REF go to kit dfxtp flops, and a
command enabled by EN sets one of two kit dfrtp flops, GO_READ (RE or REF) or GO_WRITE (WE),
which the sequence clears when it ends. D is held by a latch in each write driver that closes
while CLK is high in a write cycle. EN itself is not registered, because in the macro the clock
gate holds it for every memory clock edge, so a bench of mem_core alone must change EN only
while CLK is low. A refresh also updates Q with the refreshed word. A write leaves Q alone.

Probe names for benches (the instance of mem_core is called xmem):

| Net | Probe |
|---|---|
| read bitlines | v(xmem.rbl0) ... v(xmem.rbl15) |
| replica bitline | v(xmem.rbl_rep) |
| sense enable | v(xmem.sae) |
| copy of VREF sampled in column 0 (VREF itself is a port, so it is the bench's own net) | v(xmem.xsense0.vref_column) |
| storage node of row r, column c | v(xmem.xarray.sn_rr_cc), for example v(xmem.xarray.sn_r5_c0) |
| wordlines, write bitlines | v(xmem.rwl5), v(xmem.wwl5), v(xmem.wbl0) |

## Bitcell

The write device is a pfet_01v8 of 0.42 by 0.75 um from WBL to the storage node SN,
gated by the active-low WWL, with its body at VDD. The read device is an
nfet_01v8 of 0.42 by 0.5 um with SN as its gate, RBL as its drain and RWL as its
source. The write device's size is fixed, because the process detector copies it.
The read device is longer than minimum to add gate to SN while still giving tens of
uA for a 1.

A 1 is written as VDD, and WWL rising at the end of the write kicks SN a further
0.3 to 0.7 V above VDD, because SN has little capacitance of its own. A 0 stops
near the write device's threshold and the same kick adds about 0.3 V, so a fresh
0 sits near 0.9 to 1.3 V. The 1 then stays at or above VDD: the drain junction of
the write device into its VDD well holds it there. The 0 is what decays, through
that same junction, toward VDD.

## Read

The read bitlines are precharged to VDD while idle, and every idle RWL sits at VDD,
so no read device conducts. A read runs like this:

1. The clock edge sets GO_READ and the decoded address settles.
2. PRE_N rises (precharge off), and RWL_EN pulls the selected RWL down toward READ_SOURCE,
   which a 4.3 kOhm resistor ties to VSS, and turns on the replica comparator. That RWL also
   reads the row's own replica cell.
3. Each RBL holding a 1 falls. RBL_REP, which carries a column's load, falls with the
   replica cell's current like a data column reading a 1 of the same age.
4. When RBL_REP crosses the trip level, a quarter of the way from VREF to VDD (VDD - 150
   mV, from a resistor divider switched on by RWL_EN), the comparator in replica_sense
   raises SWUNG. SENSED is set and held, RWL_EN falls, which turns the comparator off
   again, and SAE rises, two inverting stages after SWUNG. If the replica never swings
   (a row never written, or held past its retention), the falling CLK edge sets SENSED
   instead.
5. Each StrongARM latch compares RBL with its own sampled copy of VREF. OUT_ONE
   falls for RBL below the reference and sets the SR latch, so Q goes high for a
   stored 1.
6. For a plain read the sequence then clears GO_READ, which restores the precharge
   and drops SAE. The SR latch keeps Q.

The replica column has one cell a row, on that row's WWL and RWL. Its write bitline
WBL_REP is driven high for the write window of every write and refresh, so each
replica cell holds a 1 exactly as old as the word beside it, with the same storage
node, the same coupling from RWL and the same leakage. A stored 1 that has lost its
write boost, or that RWL has coupled down, therefore slows the replica as much as
the data, and SAE waits for it. We do not time SAE with an inverter on RBL_REP,
because its trip point moves with the corner. The trip level is set by resistor ratio
for the same reason: a width imbalance in the comparator's pair moved it by 60 to over
200 mV between corners.

Before the read, each column's reference pfet (gated by PRE_N) has copied VREF
onto an nfet gate of 2.0/1.0 um in inversion, about 16 fF. While the latch fires both inputs
float and take a similar kick from it (see doc/notes/sense-kickback.md). A MIM hold of the same
size moved by about 18% between the capacitor corners while the bitline did not, and the offset
with it by 35 to 49 mV (doc/notes/sense-offset-cap-corner.md). The OUT nodes drive the B inputs
of the SR latch's nand2 cells, whose load does not change with Q, so the column does not lean
toward its last decision (doc/notes/sense-latch-history.md).

## Write

A write opens a window from the clock edge. WWL of the addressed row is pulled to
0 V and every WBL is driven with its D bit by one kit o22ai stage, on the inverted D and
active-low enables (doc/notes/refresh-energy-trim.md).

Each D bit is held by an eight-transistor latch (a transmission gate, an inverter and a clocked
inverter back) that is transparent while WCLK is low. ctrl_timing makes WCLK_N with a nand2 of
CLK and the WE pin, held by a kit dlxtn while CLK is low, and WCLK with an inverter after it. CLK
therefore reaches the latches only in write cycles, and reads and refreshes leave them still.
The latches close on WCLK_N, one gate after CLK (doc/notes/write-latch-hold.md). With the kit
cells extracted they are still open 1 ns after the edge at ss, so D must hold for the 10 ns that
the datasheet asks, and the benches change it at the falling edge.

The window is timed by two inverters that each rise through a 0.42/4.5 pfet, with a small
inverter after each. Because they are pfets like the write device, the window is longest where
a 0 is written slowest: 3.5 ns at tt, 5.2 ns at sf and 6.3 ns at ss, against 2.5 ns at ff
(doc/notes/window-timer.md). At its end WWL returns to VDD first, and every WBL returns
to 0 V one dlygate4sd1 later, so a written 1 is never pulled down through a write
device that is still on. WBL_REP is a nand2 of the two active-low enables, so the replica cell's
bitline moves on the same edge as the data WBLs and keeps its write boost
(doc/notes/replica-write-boost.md). The window and the return of WBL
do not depend on CLK, so a clock that stops low right after a write still leaves every WBL at
0 V.

## Refresh

A refresh is a read followed in the same sequence by a write-back. One dlygate4sd1
after SAE rises the write window opens on the same row, and each WBL is driven from
its column's Q. The precharge stays off until the write-back ends. Sixteen refresh
cycles make one sweep.

## Timing

From the rising clock edge at the macro's CLK pin (VDD/2) to the event, from
`signoff sim signoff/rasp_keeper.toml access --corner ss -j 1` on benches/access.sp, a design run on
this netlist. The bench drives the analog top rasp_keeper through kit buffers on the SoC's own
supply, so the input buffers, the clock gate and the read data latches are in the path, and each Q
pin drives a kit inv_1 and 10 fF. The array and the sense columns are extracted (build/layout/), the
kit cells are extracted from the kit's layouts, and the rest is schematic. A read is timed at the
last of the Q pins that change to cross VDD/2.

| Event | ss, 1.62 V, -40 C |
|---|---|
| Q valid, 0000 read after AAAA | 4.94 ns |
| Q valid, FFFF read after 0000 (read_access) | 5.61 ns |
| Q valid, AAAA read after FFFF | 5.19 ns |
| Q valid, FFFF read after AAAA | 5.60 ns |
| Q valid, 5555 read after FFFF | 5.30 ns |
| Q valid, AAAA read after 5555 | 5.21 ns |
| in the FFFF read after AAAA: memory clock, GO_READ, RWL_EN | 0.72, 1.52, 1.81 ns |
| in the same read: SWUNG, SAE | 3.90, 4.42 ns |
| SAE in a refresh | 4.39 ns |
| WWL back at VDD after a write | 9.01 ns |
| WBL back to 0 V after a write (10% of VDD) | 9.71 ns |
| WWL back at VDD after a refresh | 12.55 ns |
| WBL back to 0 V after a refresh | 13.79 ns |

A word of sixteen 1s reads last, because the sixteen read currents and the replica's hold the shared
read source up, so the replica bitline reaches its trip level later. In the read of 5555 a fresh 1
swung 689 mV by SAE and a fresh 0 none, which left the 0 198.2 mV of margin.

Each Q pin's read data latch opens with the read flag, a kit dfxtp_1 on the memory clock, and stays
open for the whole cycle of a read, while the sense column's own latch keeps its last decision until
SAE. After a refresh that decision is the refreshed word, so in a read that follows a refresh a Q
pin whose bit differs shows the refreshed bit from the opening of the latch until SAE decides the
read. Copies of the access bench with measures added (design runs, `signoff sim ... access` on a
copy of this netlist, extracted as above) read 0000 after AAAA with FFFF refreshed between:

| Corner | Read flag | Q0 rises to the refreshed 1 | Q0 back below VDD/2 | Earliest Q change in a read after a read |
|---|---|---|---|---|
| ff process, 1.98 V, -40 C, low R and C (outside the five corners, the fastest logic) | 0.75 ns | 1.09 ns | 2.20 ns | 2.47 ns |
| ff, 1.98 V, 105 C | 0.78 ns | 1.13 ns | 2.59 ns | 2.78 ns |
| ss, 1.62 V, -40 C | 1.75 ns | 2.55 ns | 4.93 ns | 5.61 ns |

Q is therefore held for at least 1.09 ns after the edge of a read and is valid by the access time;
between the two it is not defined. Every read of these runs was right and read_access at ss was
5.61 ns, as in the committed bench.

The D latches reopen when CLK falls, so CLK must stay high until WBL has returned after a write,
9.7 ns at ss. A 50% duty cycle at 50 MHz gives that. A refresh at ss ends after the falling
edge, which is harmless because its address, its command and its data are all held inside
mem_core until the next rising edge. A read whose replica has not crossed its trip level by the
falling edge is sensed at that edge.

## Read window

The selected RWL does not reach 0 V. All sixteen RWL pull-downs end on one node, READ_SOURCE,
with a res_high_po of about 4.3 kOhm to VSS, and the read current of the row's 1s and of its
replica cell holds that node up. Boosted 1s when cold draw tens of microamps each, so at sf
with eight 1s in the word RWL stops about 0.5 V up, and the 0s beside it, whose storage nodes sit
about 1 V lower, lose most of their gate drive. Leaky 1s when hot draw far less, and at fs after
29 us RWL stops about 0.19 V up. The replica cell is on the same RWL, so it is throttled
exactly as much as the data 1s. Before this, a 1 swung 1.1 to 1.2 V by SAE at ss and sf and a 0
at sf went with it far enough to leave 65 mV of margin (doc/notes/read-source-resistor.md).

The replica cell of the row being read holds a 1 exactly as old as the word's 1s, so a data 1
and the replica draw the same current. The replica bitline carries a column's load, so when it
trips a data 1 has swung about 150 mV, and the delay from the trip to SAE adds to both. Cold, the
1s keep 500 mV or more of margin, so the trip is placed early for the 0s. Hot at fs, where the
read source throttles a leaky 1 a little, the 1 is the worst read of the margin bench with about
170 mV. A 0 swings by the same time in the ratio of its read current to a 1's. Retention
therefore ends when a 0 has risen far enough, or a 1 has sunk far enough, that its column no
longer clears the sampled reference by the limit below at SAE.

The limit is 50 mV plus the latch's mean offset plus three times its sigma. The sense_offset bench
steps RBL past the sampled reference in 5 mV steps and finds where Q turns over. Over 40
mismatch samples at ff (`signoff sim signoff/rasp_keeper.toml sense_offset --corner ff
--samples 40`, schematic) the offset had a mean of -10.0 mV and a sigma of 8.99 mV, so the limit
is taken as 50 + 10 + 3 x 10 = 90 mV. The first latch had a sigma of 38.7 mV
(doc/notes/sense-offset.md).

The margin bench holds one word for the table's longest interval at 105 C with one 1 cell's write
device 4.5 sigma leakier than typical and one 0 cell's 4.5 sigma weaker, then reads it twice
back to back and reads a row that was never written, whose replica starts at 0 V. Its row,
read_margin_leaky_cell, asks for 90 mV at fs and ff.

| Run | Corner | Worst margin, first read | Second read | Row never written |
|---|---|---|---|---|
| `signoff sim ... margin --corner fs`, schematic | fs, 1.62 V, 105 C | 168.3 mV | 176.4 mV | SAE at 10.51 ns, RWL back at 10.88 ns |
| `signoff sim ... margin --corner ff`, schematic | ff, 1.98 V, 105 C | 121.8 mV | 136.8 mV | SAE at 10.33 ns, RWL back at 10.53 ns |
| `signoff sim ... margin --corner fs`, array and columns extracted | fs, 1.62 V, 105 C | 167.1 mV | 175.5 mV | SAE at 10.58 ns, RWL back at 10.84 ns |
| the same, with the trip at VDD - 150 mV and the write clock, held 29 us | fs, 1.62 V, 105 C | 176.5 mV | 182.6 mV | SAE at 10.48 ns, RWL back at 10.8 ns |
| `signoff sim ... margin --corner ff`, trip at VDD - 150 mV, held 29 us, extracted | ff, 1.98 V, 105 C | 146.4 mV | | |

The first three were held for 32 us with the replica tripping at VREF. In every run up to here
the worst read is a 0; the worst 1 kept 305.8 mV at fs and 492.5 mV at ff. The row never written
is sensed at the falling clock edge, 10 ns after the rising one.

With READ_SOURCE and the comparator's wider mirror (held 29 us, extracted) the margin bench gave
168.3 mV (a 1, the worst 0 187.1 mV) at fs and 173.9 mV (a 0, the worst 1 279.3 mV) at ff. The
cold read_swing bench, fresh 0s beside fresh 1s through a refresh and a read, gave a worst 0
margin of 179.5 mV at ss and 170.0 mV at sf, against 88.9 and 65.3 mV before, and the
whole-macro bench at sf read without a bit error with a sense margin of 168.9 mV (50.0 mV before). With the trimmed
periphery as well (the netlist that CI now runs) the same benches gave 162.5 mV (fs) and 173.9 mV
(ff) in the margin bench and 176.6 mV (ss) and 167.8 mV (sf) in read_swing.

The table made with the read source (below) has a longest interval of 2601 cycles, so the margin
bench now holds its word for 52.1 us. On the netlist of commit 22028f2 (array and columns
extracted, design runs of commit deefb76) it gave 168.2 mV on the first read and 157.3 mV on the
second at fs, both a 1 with the worst 0 at 187.1 mV, and 173.5 mV (a 0, the worst 1 292.2 mV) at
ff, with no wrong read.

## Retention

`python3 tools/retention.py --jobs 3` writes tools/retention.csv. For every process at 105 C and
both supply ends it writes a checkerboard into all 16 rows of mem_core, stops the clock, and reads
row k once after a hold of 2 to 300 us. Every read is a real one, with floating storage nodes, the
row driver's RWL edge and SAE from the row's own replica. The worst margin of the 1s and of the
0s at each read gives the retention of each value where it crosses 90 mV, interpolated in log
time. A second run holds two single cells at 0, one with its WBL idle and one with its WBL pulsed
to VDD for 5 ns of every 20 ns cycle, as writes of 1s to another row do, and scales the 0's
retention by the ratio of their rise times (row 0_disturbed).

Its results are in tools/retention.csv (schematic, 105 C, netlist of commit 22028f2, with the RWL
read source). A 1 kept at least 131.6 mV of margin after 300 us at every process (fs, 1.62 V), so
it is given as a lower bound of 300 us:

| Process | 0 at 1.62 V | 0 at 1.62 V, WBL pulsed | 0 at 1.98 V | 0 at 1.98 V, WBL pulsed | 1, worst margin after 300 us (1.62 V, 1.98 V) |
|---|---|---|---|---|---|
| tt | 151.1 us | 148.0 us | 175.9 us | 172.8 us | 179.2, 221.6 mV |
| ss | 154.2 us | 151.7 us | 179.2 us | 177.1 us | 199.8, 252.0 mV |
| ff | 146.4 us | 142.8 us | 173.1 us | 169.8 us | 156.8, 187.9 mV |
| sf | 120.3 us | 119.0 us | 151.7 us | 150.0 us | 210.8, 250.2 mV |
| fs | 176.0 us | 167.4 us | 207.3 us | 198.1 us | 131.6, 166.0 mV |

A 1 does not decay far. Its boost of 0.1 to 0.4 V above VDD leaks away within a few microseconds,
and it then settles near VDD, where the write device's leak into WBL is matched by its drain
junction's leak from the well. A 0 rises through that same junction. At sf the slow write pfet
leaves the highest 0 and the fast read nfet reads it best, so sf fails first. At fs the 0 starts
lowest. The pulsed WBL shortens a 0's life by 1 to 5%. The table divides these by the 4.5 sigma
safety factor (3.2), so its intervals run from 37.0 to 52.0 us (1849 to 2601 cycles).

These figures are schematic. On the drawn array the transistors hold a 0 far longer: 274.7 us at
tt, 1.8 V, 105 C in the model bench's transistor run (doc/model.md), against 151.1 and 175.9 us here
at the two supply ends, so the table made from this study is conservative for the drawn array.

The first table was made with RWL pulled to 0 V, before the read source. A 0 then lived only 31 to
100 us, because the selected RWL at 0 V gave a high 0 its full gate drive, and the intervals ran
from 9.7 to 29.0 us. With the read source the 0 lives 2 to 4 times longer and the 1 is throttled
a little, which the margin after 300 us above shows.

## Power

From `signoff sim signoff/rasp_keeper.toml power --corner tt -j 1` (a design run on this netlist:
array and columns extracted, every kit cell extracted from the kit's layout, the rest schematic),
one refresh sweep takes 98.44 pJ with all 1s stored, 96.83 pJ with the checkerboard, 96.67 pJ with
its inverse and 79.54 pJ with all 0s, against the specification's 100 pJ. The bench drives every
pin through a kit buffer on the SoC's own supply, loads each Q pin with a kit inv_1 and 10 fF, and
takes VDD and VREF energy over the sixteen REF cycles of each sweep. The idle current with the
detector off and CLK stopped is 0.039 uA against 0.25 uA.

A copy of the bench with a 0 V source in the supply of each part splits the sweep as below (the
same netlist and corner; its sums, 98.65 pJ for all 1s and 96.95 pJ for the checkerboard, differ
from the bench's own by the 0 V sources' share of the wiring). Most of it is the charge of lines
that every refresh must swing: the StrongARM's own nodes, sixteen WBLs, SAE and PRE_N across
sixteen columns, and the RBLs of the 1s. Q keeps the last word read, so a refresh of alternating
words moves only the sense columns' own data latches.

| Part | All 1s, pJ a sweep | Checkerboard |
|---|---|---|
| sense columns (StrongARM 32.6, RBL precharge 1.7, data latch 0.2; checkerboard 35.8, 0.7, 3.2) | 34.5 | 39.7 |
| WBL drivers, write-back of sixteen 1s | 12.0 | 6.4 |
| SAE buffer | 6.6 | 6.6 |
| clock gate, write clock and pin buffers | 5.5 | 5.5 |
| window, timer and WBL delay | 5.6 | 5.7 |
| replica comparator, divider and RBL_REP precharge | 5.0 | 4.7 |
| address and REF registers | 4.9 | 4.9 |
| WBL enables and WBL_REP | 4.7 | 4.4 |
| read sequence | 4.3 | 4.2 |
| RWL drivers | 4.0 | 3.7 |
| command gates and flops | 3.3 | 3.3 |
| address decode and predecode | 3.2 | 3.2 |
| PRE_N buffer | 2.3 | 2.3 |
| WWL drivers and write predecode | 2.2 | 1.7 |
| read flag of the Q latches | 0.7 | 0.7 |

The sweep came down from 120.72 pJ (checkerboard) once the kit cells were extracted, with the Q
pins held between reads, a smaller StrongARM and precharge, QB to the write drivers and the SAE and
PRE_N wire counted once (doc/notes/kit-cell-parasitics.md). On the kit's plain cell netlists it
had come down from 107.95 pJ (commit deefb76) to 99.94 pJ for all 1s (doc/notes/refresh-energy-trim.md).
Earlier, the sweep was 77.3 pJ with the first sense latch and 128.0 pJ with the enlarged one,
which charges about 40 fF of its own nodes a decision (doc/notes/sense-offset.md). The write-only
data clock, the RWL read source and the trimmed periphery then brought it to 107.95 pJ
(doc/notes/refresh-energy-breakdown.md, doc/notes/read-source-resistor.md,
doc/notes/periphery-trim.md).

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| write pfet | 0.42/0.75 | threshold sigma near 10.4 mV, copied by the detector |
| read nfet | 0.42/0.5 | storage node gate, tens of uA for a fresh 1 |
| RWL pull-down (two in series) | 3/0.15 | in series with the 4.3 kOhm read source, which sets the current (doc/notes/refresh-energy-trim.md) |
| RWL read source | res_high_po 1.41/17.6, about 4.3 kOhm | throttles boosted 1s when cold, leaves leaky 1s when hot (doc/notes/read-source-resistor.md) |
| WWL pull-down (two in series) | 2/0.15 | 16 write gates and wire |
| StrongARM input pair | 3/0.5 | 1.5 um2 each |
| StrongARM cross-coupled nfets | 2/0.3 | 0.6 um2 each; with the input pair, offset sigma 6.86 mV at ff (40 samples, extracted column, design run) |
| StrongARM cross-coupled pfets | 1/0.3 | conduct only once the nfets have decided |
| StrongARM tail | 1/0.3 | weak, so the input pair integrates before regeneration |
| RBL precharge, reference sample | 0.42/0.15 | PRE_N switches in every column every cycle, and RBL still recovers within the cycle at ss |
| read data latch and Q pin driver (out_latch, in the analog top) | 0.42/0.15 transmission gate and keeper, 2/0.15 and 1.3/0.15 driver | the output stage of a kit buf_2, for one kit gate and 10 fF of wire |
| VREF decoupling | 20 x 25 MIM, 1 pF | 16 latches firing together |
| column reference hold | nfet_01v8 gate 2.0/1.0, about 16 fF | close to the RBL capacitance, and it follows no capacitor corner |
| replica comparator pair | 1/0.3 nfet, 0.42/0.5 tail | fast enough at ss; on only while RWL_EN is high |
| replica trip divider | res_high_po 0.35/30 and 0.35/10, 0.42/0.15 pfet switch | VDD - 150 mV by ratio, about 5 uA while RWL_EN is high |
| replica second-stage load | 0.42/2 nfet | keeps the second stage's trip near the first's at half the current of 0.42/1 with a 6 um gain device |
| replica comparator mirror and second stage | pfet_01v8_lvt three 1/0.35 fingers a side, 3/0.35 | headroom at ss and sf (doc/notes/replica-comparator-headroom.md, doc/notes/replica-comparator-sf.md) |

In the schematic the wire loads are estimated capacitors: 10 fF on each RBL, WBL and the
replica bitlines, 12 fF on each RWL and WWL, 4 fF on SAE and PRE_N from ctrl_timing to the first
column (each sense column carries its own share of the two lines), 16 fF on each WBL enable,
WCLK and WCLK_N, and 0.5 to 1 fF on the latch nodes. The array and the sense columns are drawn
(doc/layout.md), and every bench that reads the memory simulates them as extracted.

## Simulation

mem_core has 1,759 transistors: 544 in the array and its replica column, 22 in each sense
column, 16 in each write driver (which takes the column's QB), 232 in wl_driver, 354 in
ctrl_timing and 21 in replica_sense. The analog top has 2,634 with the detector's 517, the
sixteen read data latches of 10 each and the pin buffers. mem_core had 1,785 before its write
drivers took QB, 1,761 before the energy changes and the nfet hold, 1,925 before the periphery
was trimmed and 2,016 with the kit dlxtn data latches. That is still above the 1,500 we aimed at.

The whole-macro bench at tt (`signoff sim signoff/rasp_keeper.toml macro --corner tt`, array and
columns extracted, detector at 517 transistors) took 33.4 minutes on one core of a busy machine
with the trimmed periphery and gave 0 bit errors, a sense margin of 137.1 mV, 91 calibration
cycles and code 16, in 18,031 time points. The untrimmed netlist, still with a dlclkp_1 for
WCLK, took 41.9 minutes and 22,896 points. The bench spends its time in the 96 memory cycles,
now at about 140 time points each, while the holds cost almost nothing
(doc/notes/macro-run-profile.md).

The whole-macro deck sets `set xtrtol=4`. ngspice otherwise cuts trtol to 1 for the whole
transient as soon as a d_cosim or bridge device is in the deck. Decks without XSPICE devices that
read the memory still set `.option trtol=1`, because the StrongARM decides within tens of
picoseconds (doc/notes/latch-timestep.md). The comparison of one tt run under each setting is in
doc/runs.md.
