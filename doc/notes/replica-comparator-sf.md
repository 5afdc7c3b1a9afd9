# Replica comparator that fired on its own at sf

## What failed

While we tried a raised RWL low level, read_swing at sf (1.62 V, -40 C, array and columns
extracted) read its second access with SAE 2.6 ns after the clock edge and the 1s swung by only
33 mV. SWUNG had risen while RBL_REP was still 6 mV below VDD. A copy of the deck that saved
the comparator's nodes showed OUT at 0.54 V and MIRROR at 0.48 V with RBL_REP at VDD and TRIP
150 mV below it.

A scratch bench of replica_sense alone (GO rising at 1 ns, RBL_REP driven from VDD by a ramp,
VREF through 2 kOhm and 1 pF) confirmed it. At sf, with RBL_REP held at VDD, SWUNG rose 1.45 ns
after GO, and on a 0.1 V/ns ramp it rose with RBL_REP only 85 mV down, before the trip level. The
other four corners never fired on a flat RBL_REP.

## Cause

At sf the nfets are fast and the pfets slow, and it is cold. The 0.42/0.5 tail then draws more
than the single 1/0.35 lvt pfet of each mirror side can carry, so the diode pulled MIRROR down to
about 0.5 V. The input pair sat in triode with about 0.1 V across it, its gain fell near one,
and OUT followed MIRROR down whatever the inputs did. The second stage then saw OUT 1.1 V below
VDD and raised SWUNG. At sf the comparator was a timer of about 1.1 to 1.45 ns from GO. The
replica of a boosted 1 crosses the trip level within about 0.9 ns there, so the reads came out
right until a slower replica met the timer.

## Fix

Each mirror side has three 1/0.35 fingers instead of one, and the second-stage pfet is 6 um
instead of 2 um, so it keeps twice the mirror's width. The new fingers are separate instances,
which leaves the lines that tests/faults/replica_inputs_swapped.patch touches unchanged. The same
scratch bench then gave:

| Corner | Flat RBL_REP | 1 V/ns ramp: swing at SWUNG, time past the trip level | 0.1 V/ns ramp: swing at SWUNG |
|---|---|---|---|
| tt | never fires | 514 mV, 364 ps (was 440 mV, 290 ps) | 210 mV (was 183 mV) |
| ss | never fires | 572 mV, 422 ps (was 495 mV, 345 ps) | 227 mV (was 203 mV) |
| ff | never fires | 435 mV, 285 ps (was 382 mV, 232 ps) | 169 mV (was 154 mV) |
| sf | never fires (was 1.45 ns after GO) | 512 mV, 362 ps (was 397 mV, 247 ps, set by the timer) | 211 mV (was 85 mV) |
| fs | never fires | 570 mV, 420 ps (was 529 mV, 379 ps) | 206 mV (was 204 mV) |

The ramp starts 0.3 ns after GO begins to rise. The wider mirror costs 40 to 75 ps past the trip level at the
corners where the comparator worked before, which a fresh 1 at 1 V/ns turns into 40 to 75 mV
more swing. The read source of doc/notes/read-source-resistor.md slows the 1s far more than that
buys back.
