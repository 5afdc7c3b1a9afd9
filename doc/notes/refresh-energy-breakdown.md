# Refresh sweep over its energy limit

## What failed

The power bench (`signoff sim signoff/rasp_keeper.toml power --corner tt`, array and columns
extracted, the rest schematic) read 128.0 pJ for a refresh sweep of all 1s in the CI run, against
100 pJ.

## Cause

We ran a copy of the bench in which every block, and every group of cells in ctrl_timing,
write_driver and wl_driver, takes VDD through its own 0 V source, and integrated each source's
current over the same 325 ns as the bench. The sources change nothing else, and the total came
out at 127.9 pJ.

| Part | pJ a sweep |
|---|---|
| sense columns (latch, RBL precharge, reference sample, SR latch) | 49.2 |
| RWL drivers | 14.0 |
| WBL drivers (write-back of sixteen 1s) | 14.1 |
| read sequence in ctrl_timing (PRE_N, SENSED, SAE buffer, RWL_EN, write-back start) | 14.2 |
| write window gates, WBL enables, WBL_REP buffer | 6.3 |
| replica comparator | 6.0 |
| window delay chain, eight dlygate4sd3 | 4.9 |
| predecoders | 3.4 |
| write data latches, kit dlxtn | 3.3 |
| input registers, eight dfxtp | 3.2 |
| memory clock gate, dlclkp_2 | 3.0 |
| WWL drivers | 2.2 |
| START flop and command decode | 2.3 |
| input buffers | 1.8 |
| output buffers and detector | 0.1 |

Most of it goes with the bitlines. A 1 swings RBL by about 1.2 V before SAE, and when RWL
returns to VDD its pull-ups recharge those RBLs through the cells, which is most of the RWL
drivers' share. The precharge in the sense column makes up the rest. The write-back charges
sixteen WBLs to VDD in every cycle. The sixteen data latches were clocked in every cycle, though
a refresh never uses them.

## Fix

Partly made. The data latches now see CLK only in write cycles (doc/notes/write-latch-hold.md),
which takes their share to 0.02 pJ and that of the memory clock gate to 2.1 pJ, for 0.2 pJ in the
new write clock. The same split bench then gave 123.8 pJ. The write sequence, decoders, registers,
clocks and input buffers together now take about 26 pJ, so the limit cannot be met from them alone. The largest lever left is the swing of
the 1s: if SAE fired when a 1 had swung the planned 1.6 x 200 mV instead of 1.2 V, the RWL and
precharge shares would shrink by roughly two thirds. The row stands in signoff/pending.

The row was met later, at 99.21 pJ, with the changes of doc/notes/refresh-energy-trim.md.
