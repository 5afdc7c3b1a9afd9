# Periphery energy and device count

## What failed

The refresh sweep took 129.3 pJ at tt against 100 pJ, mem_core had 1,925 transistors against
the 1,500 we planned, and the whole-macro bench took 42 to 53 minutes a corner against 20
(doc/notes/refresh-energy-breakdown.md, doc/notes/macro-run-profile.md).

## Cause

We split the sweep again with a 0 V source in the supply of each part (a copy of the power bench
deck, tt, array and columns extracted, the rest schematic, integrated over the same 325 ns). The
first column is the netlist of commit 06340cd, the second the one described below.

| Part | pJ a sweep, before | after |
|---|---|---|
| sense columns | 48.0 | 46.0 |
| replica_sense (comparator, divider, RBL_REP precharge) | 16.9 | 4.4 |
| wl_driver | 15.2 | 16.2 |
| WBL drivers | 14.1 | 14.2 |
| SAE buffer (inv_4) | 7.4 | 7.4 |
| PRE_N buffer (buf_2) | 4.4 | 4.3 |
| SENSED, LATE, RWL_EN and write-back start | 2.4 | 2.8 |
| address and command registers | 3.9 | 4.0 |
| START, command decode, window gates and the old delay chain | 8.9 | 2.8 |
| window timer | | 1.7 |
| WBL enables | 2.7 | 2.7 |
| WBL_REP buffer | 1.0 | 0.8 |
| write clock | 0.2 | 0.2 |
| memory clock gate | 2.1 | 1.8 |
| input buffers | 1.9 | 1.6 |
| output buffers and detector | 0.1 | 0.1 |
| total | 129.2 | 111.0 |

The largest item the periphery controlled was the replica comparator, which GO_READ kept on
through the whole write-back of a refresh. Once it has tripped, its second stage conducts into
its always-on 0.42/1 load, so each refresh burned about 0.8 pJ in it after SAE. Next came the eight
dlygate4sd3 of the write window, which switch far more charge than their delay needs, and the
registers and decode around START, which ran on every clock edge whether a command came or not.

## Fix

- The replica comparator is enabled by RWL_EN instead of GO_READ, so it turns off with SAE.
  SENSED holds itself by then, so SWUNG may fall.
- The write window is timed by two inverters that rise through 0.42/4.5 pfets (ten transistors
  in place of the 64 of the chain), see doc/notes/window-timer.md.
- GO_READ and GO_WRITE are kit dfrtp flops set only by an enabled command, in place of START, the
  EN, WE and RE registers and their decode. REF keeps its dfxtp. EN is used unregistered, because
  the clock gate in rasp_keeper holds it.
- LATE is a nor2b of CLK and GO_READ, which saves the CLK inverter. DONE_N is a nor2.
- The write data latch takes D through a transmission gate (eight transistors instead of ten).
- In rasp_keeper (tools/make_top.py) the memory pins have buf_1 input and output buffers, and the
  clock gate is a dlclkp_1. CLK and the detector's pins keep their buf_2.

mem_core went from 1,925 to 1,757 transistors (ctrl_timing 484 to 348, each write driver 20 to 18).
The decks count 1,957 and 1,789, because the extracted sense column has 23 devices. The analog
top in the macro deck went from 2,790 to 2,540 with the detector's 517.

## Runs

Every run below was made with `signoff sim signoff/rasp_keeper.toml BENCH --corner C --samples 0
-j 1` on the netlist of this note, array and sense columns extracted, the rest schematic. The
figures before come from the CI run of commit cfaf6f1 (doc/runs.md), except the power bench,
which was run again on commit 06340cd and gave the same 129.3 pJ, and the whole-macro run
before, which is the design run of doc/notes/macro-run-profile.md. Both whole-macro runs shared
the machine with other runs, so their minutes compare only roughly. The memory cycles took
about 141 time points each, against 140 to 230 before.

| Bench | Corner | Before | After |
|---|---|---|---|
| power | tt | sweep 129.3 pJ, idle 0.031 uA | sweep 110.9 pJ, idle 0.030 uA |
| access | ss | read access 4.65 ns, no read error, fresh 0 margin 136.3 mV | 4.54 ns, no read error, 169.6 mV |
| access | tt | | 2.86 ns, no read error, fresh 0 margin 179.6 mV; WBL back 5.01 ns after a write and 6.50 ns after a refresh |
| read_swing | ss | worst 0 margin 88.9 mV | 134.9 mV, no wrong read |
| read_swing | sf | 65.3 mV | 65.5 mV, no wrong read |
| margin | fs | 176.5 mV | 180.3 mV, row never written sensed at 10.45 ns |
| margin | ff | 146.7 mV | 146.6 mV, row never written sensed at 10.36 ns |
| macro | tt | 0 bit errors, sense margin 120.7 mV, 91 cycles, code 16; 22,896 time points, 41.9 minutes | 0 bit errors, 137.1 mV, 91 cycles, code 16; 18,031 time points, 33.4 minutes |

The sweep still misses 100 pJ by 10.9 pJ. What is left in the periphery is mostly the charge of
the lines it drives (SAE, PRE_N, sixteen WBLs and their enables), which the sense columns and
the array set.
