# Stored 0s turned into 1s at ss and sf

## What failed

In the CI run on a clean clone (whole-macro bench, ss, 1.62 V, -40 C, array and sense columns
extracted) 72 bits were wrong. The 1s kept 570 to 710 mV of margin in every read. The 0s had 37 to
73 mV during the first refresh sweep and 28 to 53 mV during the one after the inverse was
written, and some of those refreshes wrote a 0 back as a 1: the reads that followed saw those
columns at -600 mV, a real 1. tt, ff and fs read without an error in the same run. At sf (1.62 V,
-40 C), run alone with the same netlist, every stored 0 was lost (256 errors, worst margin -549 mV).

The short benches show it too. benches/read_swing.sp writes 0x5555 and 0xaaaa into two rows,
refreshes both and reads both. At sf it read four of four accesses wrong, with a 0 margin of
-3 to 28 mV in the first refresh, and at ss it lost the 0s of the first refresh (0 margin 51 to
60 mV, then -887 mV in the read that followed). The margin bench, whose 0 cell has a write device
4.5 sigma weak, gave a worst margin of 6.6 mV at ss and -54.5 mV at sf, both with two wrong reads.
All of these ran with `signoff sim signoff/rasp_keeper.toml BENCH --corner ss|sf`, array and
columns extracted.

## Cause

At ss and -40 C a fresh 1 still carries its write boost, and once RWL is down its bitline falls
about 1 V/ns. The replica bitline falls just as fast, so whatever time passes between its
crossing and SAE becomes swing. In read_swing at ss that was 0.59 ns in replica_sense (first
stage, second stage and its buf_1) and 0.69 ns from SWUNG through the a211o and the buf_4 to SAE.
A data 1 then stood 1.15 to 1.2 V below VDD at SAE, against the 1.6 x 200 mV that the read window
was drawn for, and a 0, which swings in the ratio of its current to a 1's (about 1 to 6 at sf and
1 to 10 at ss, cold), went with it. The extra MIM on RBL_REP made little difference. Without it
the replica crossed VREF only 80 ps earlier, because the first part of a read is set by the RWL
edge, not by the bitline's capacitance.

At every corner the 1s had far more margin than they need. The margin bench (4.5 sigma leaky 1
after 17 us at 105 C) left the 1 685 mV at ff and 428 mV at fs with the extra MIM removed, while
the 0 set the worst figure everywhere.

## Fix

SAE now fires earlier at every corner:

| Change | File | What it saves |
|---|---|---|
| SENSED_N from an a211oi_2, SAE from an inv_4 on SENSED_N, SENSED from an inv_1 | circuits/ctrl_timing.sp | 0.17 ns from SWUNG to SAE at ss |
| extra MIM on RBL_REP removed | circuits/replica_sense.sp | 80 ps at ss |
| comparator trips at VDD - 150 mV, a quarter of the way from VREF to VDD, from a res_high_po divider switched on with GO | circuits/replica_sense.sp | 0.1 ns at ss |
| comparator tail 0.42/0.5 instead of 0.42/2, second-stage load 0.42/1 instead of 0.42/4 | circuits/replica_sense.sp | 0.15 ns at ss, 0.24 ns at sf |

With all four, read_swing read every access right at ss and sf, and the 1s kept far more than
they need hot. The runs below had the array and the columns extracted and the rest schematic.
The margin bench held 29 us, the longest interval of the table now in rtl/refresh_table.sv.

| Run | Corner | Figure | Before | After |
|---|---|---|---|---|
| read_swing | ss | worst 0 margin, wrong reads | -887 mV, 2 | 88.8 mV, 0 |
| read_swing | sf | worst 0 margin, wrong reads | -878 mV, 4 | 66.4 mV, 0 |
| margin | ff | read_margin_mv (a 0), worst 1 | 137.7 mV, 17 us hold (CI) | 146.4 mV, 492.5 mV |
| margin | fs | read_margin_mv (a 0), worst 1 | 172.1 mV, 17 us hold (CI) | 176.5 mV, 305.1 mV |
| access | ss | read_access_ns, fresh 0 margin | 5.64 ns, 110 mV | 4.79 ns, 135.7 mV |
| macro | ss | bit errors, worst sense margin | 72 (CI) | 0, 71.2 mV (38.8 minutes) |

The whole-macro run at sf was not repeated with the fix, so sf rests on read_swing
for now. Every figure in this table came from `signoff sim signoff/rasp_keeper.toml BENCH --corner C`
on the committed tree with only these changes applied. The fix costs refresh energy: the power
bench at tt gave 133.5 pJ a sweep against 128.0 pJ before (idle current unchanged at 0.017 uA),
from the larger comparator tail and the divider's 5 uA while GO is high.

A data 1 still swings 1.1 to 1.2 V by SAE at ss and sf. The gates from the crossing to SAE
still take about 0.7 to 0.9 ns, and at 1 V/ns that leaves no room for the few hundred millivolts
we want. A scratch run with a 4 x 4 um MIM on every read bitline and on RBL_REP (sense column as
schematic, `--schematic`) halved the slope. It gave a 1 swing of 0.78 to 0.92 V and a 0 margin of
155 to 186 mV at sf. That would have needed a new drawn sense column and more energy a read.
The swing was bounded instead at the RWL, whose pull-downs now end on a 4.3 kOhm read source
(doc/notes/read-source-resistor.md).
