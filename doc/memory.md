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

All inputs are sampled on the rising edge of CLK: ADDR, WE, RE, REF and EN by kit
dfxtp flops, D by kit dlxtn latches that close while CLK is high. A refresh also
updates Q with the refreshed word. A write leaves Q alone.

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

1. The clock edge sets the START flop and the decoded address settles.
2. PRE_N rises (precharge off), and RWL_EN pulls the selected RWL and the replica
   wordline to 0 V.
3. Each RBL holding a 1 falls quickly. The replica column has two cells holding
   a 1 (SN tied to VDD) on one bitline, so RBL_REP falls at least twice as fast
   as a column reading a 1. Its other 14 cells hold 0 and only load the bitline.
4. When RBL_REP crosses the threshold of a kit inverter, SENSED is set and held,
   RWL_EN falls and SAE rises. Ending RWL here saves bitline charge.
5. Each StrongARM latch compares RBL with its own sampled copy of VREF. OUT_ONE
   falls for RBL below the reference and sets the SR latch, so Q goes high for a
   stored 1.
6. For a plain read the sequence then clears START, which restores the precharge
   and drops SAE. The SR latch keeps Q.

Before the read, each column's reference pfet (gated by PRE_N) has copied VREF
onto a 15.7 fF MIM capacitor. While the latch fires both inputs float and take a
similar kick from it (see doc/notes/sense-kickback.md).

## Write

A write opens a window from the clock edge. WWL of the addressed row is pulled to
0 V and every WBL is driven with its D bit by a kit a22o. The window is eight kit
dlygate4sd3 cells long. At its end WWL returns to VDD first, and every WBL returns
to 0 V one delay cell later, so a written 1 is never pulled down through a write
device that is still on. The window and the return of WBL do not depend on CLK, so
a clock that stops low right after a write still leaves every WBL at 0 V.

## Refresh

A refresh is a read followed in the same sequence by a write-back. One delay cell
after SAE rises the write window opens on the same row, and each WBL is driven from
its column's Q. The precharge stays off until the write-back ends. Sixteen refresh
cycles make one sweep.

## Timing

From the rising clock edge at the CLK pin (VDD/2) to the event, schematic, from
`signoff sim signoff/rasp_keeper.toml access --corner X` on benches/access.sp:

| Event | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Q valid after a read (VDD/2) | 1.42 ns | 2.29 ns | 1.14 ns | 1.94 ns | 1.84 ns |
| SAE in a refresh | 1.30 ns | 2.10 ns | 1.03 ns | 1.79 ns | 1.62 ns |
| WWL back at VDD after a write | 3.95 ns | 3.77 ns | 2.93 ns | 6.22 ns | 4.73 ns |
| WBL back to 0 V after a write (10% of VDD) | 4.22 ns | 4.19 ns | 3.15 ns | 6.59 ns | 5.16 ns |
| WWL back at VDD after a refresh | 5.12 ns | 5.73 ns | 3.86 ns | 7.82 ns | 6.21 ns |
| WBL back to 0 V after a refresh | 5.36 ns | 6.09 ns | 4.06 ns | 8.06 ns | 6.60 ns |

The corners are those of signoff/corners.toml (tt 1.8 V 27 C, ss 1.62 V -40 C, ff
1.98 V 105 C, sf 1.62 V -40 C, fs 1.62 V 105 C). Q after a refresh is valid a few
hundred ps after its SAE, as after a read. Every access is over inside the 10 ns
high phase of a 50 MHz clock. The D latches reopen when CLK falls, so CLK must stay
high until WBL has returned, which a 50% duty cycle at 50 MHz gives. The sequence
needs about 4 ns after its end for the delay chain to drain, which is also inside
the cycle.

## Read window

With S the swing of a fresh 1 at SAE, r the ratio of a 1's read current to a 0's,
and d the fraction of its swing that a decayed 1 keeps, VREF's offset V from VDD
must satisfy S/r + 50 mV < V < S d - 50 mV.

| Corner | S, fresh 1 | fresh 0 | margin of the 1 | margin of the 0 |
|---|---|---|---|---|
| tt | 537 mV | -3 mV | 337 mV | 200 mV |
| ss | 766 mV | -14 mV | 566 mV | 200 mV |
| ff | 420 mV | 45 mV | 220 mV | 155 mV |
| sf | 887 mV | 16 mV | 687 mV | 184 mV |
| fs | 252 mV | -30 mV | 52 mV | 200 mV |

These are from the same access runs: the swing of RBL when SAE crosses VDD/2, with
V = 200 mV. A negative swing is the latch's kickback and counts as zero. The
bitcell bench gives r = 19.5 at sf, 1.62 V, -40 C (doc/bitcell_read.md), and the
fresh 0 swings show r of 9 or more at ff. With S = 252 mV at fs, V must lie between
about 63 mV and 200 mV, so fs has no room for a 1 to decay. In practice a 1 does
not decay: the well junction of the write device holds it at or above VDD. The
1 is also coupled 0.7 to 1 V down when RWL falls, which is why real 1s swing much
less than the replica cells (doc/notes/fs-read-swing.md). Retention therefore ends
when a 0 has risen far enough to swing 150 mV at SAE.

tools/retention.py turns that into a storage node level for each corner and
simulates the hold at 105 C. It maps storage node level to swing through the read
current of a cell with its SN forced. A forced node misses the coupling of RWL
falling, so the mapping is scaled to the one fresh 0 swing that the access bench
could resolve (45 mV at ff, 1.98 V): a cell held at VDD counts as 320 mV of swing,
and a 0 fails once its current reaches 0.47 of that cell's. Its results are in
tools/retention.csv (schematic):

| Process | 0 at 1.62 V | 0 at 1.62 V, WBL pulsed | 0 at 1.98 V | 0 at 1.98 V, WBL pulsed |
|---|---|---|---|---|
| tt | 106 us | 93.5 us | 140 us | 124 us |
| ss | 106 us | 93.5 us | 142 us | 126 us |
| ff | 106 us | 92.2 us | 137 us | 121 us |
| sf | 78.3 us | 66.7 us | 117 us | 101 us |
| fs | 132 us | 115 us | 161 us | 142 us |

"WBL pulsed" means that writes to another row drive the cell's WBL to VDD for the
write window of every 20 ns cycle. A 1 did not fail within the 2 ms simulated. The
leak is mostly the write device's drain junction into its well, which is why the
processes differ so little, and the slow write pfet at sf leaves the highest 0.
The mapping rests on one calibration point. With the unscaled replica swing
(550 mV) the same runs gave 6.3 us at sf and 1.62 V (doc/notes/sf-zero-retention.md),
so a transient read in benches/retention.sp is the next thing to add.

## Power

From the tt run above (schematic, mem_core's own supply):

| Figure | Value | Limit |
|---|---|---|
| Refresh sweep energy (one refresh cycle, times 16) | 68.2 pJ | 100 pJ |
| Supply current with CLK stopped low | 0.045 uA | 0.25 uA |

The same bench gives 89.8 pJ and 0.12 uA at ff, 105 C.

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| write pfet | 0.42/0.75 | threshold sigma near 11 mV, copied by the detector |
| read nfet | 0.42/0.5 | storage node gate, about 40 uA for a fresh 1 |
| RWL pull-down (two in series) | 6/0.15 | carries up to 16 read currents with about 0.1 V of drop |
| WWL pull-down (two in series) | 2/0.15 | 16 write gates and wire |
| StrongARM input pair | 1.5/0.3 | 0.45 um2 each, offset sigma near 8 mV |
| StrongARM tail | 2/0.15 | |
| RBL precharge, reference sample | 1/0.15 | |
| VREF decoupling | 20 x 25 MIM, 1 pF | 16 latches firing together |
| column reference hold | 2.8 x 2.8 MIM, 15.7 fF | close to the RBL capacitance |

Wire loads are estimated capacitors: 10 fF on each RBL, WBL and the replica
bitline, 12 fF on each RWL and WWL.

## Simulation

mem_core has 2,002 transistors: 544 in the array, 21 in each sense column,
28 in each write driver, 236 in wl_driver and 438 in ctrl_timing. That is above
the 1,500 we aimed at. The input flops, the D latches and the delay chain are most
of the excess.

Decks that read the memory must set `.option klu trtol=1`. The StrongARM decides
within tens of ps, and with the default trtol the simulator took that in one 50 ps
step and got the wrong answer at ss (doc/notes/latch-timestep.md). With these
options benches/access.sp (six cycles and 70 ns of idle) takes about 1.5 minutes at
tt and 3 minutes at ss on one thread, so 200 active cycles of the whole macro would
take well over the 20 minutes planned for it.
