# Command flops that flip in the simulator

## What failed

After the retention table moved to the read-source data, the bitcell was redrawn and the
sense column got its nfet hold, the whole-macro bench at sf (`signoff sim
signoff/rasp_keeper.toml macro --corner sf`, array and columns extracted, `set xtrtol=4`)
lost one bit and its figures could not be read: macro_post found 65 SAE edges for 64 stored
words. A copy of the deck that also saved the command flops and their clock showed GO_READ
rising 5.15 ns after a write cycle's clock edge, with CLK steady high, READ_REQUEST low and
DONE_N high. A whole read then ran in the middle of the write of word 14 of the inverse
pattern.

## Cause

The simulator, not the circuit. GO_READ and GO_WRITE are kit dfrtp flops, which are static:
with CLK high the master holds its state through its own feedback, and nothing in the netlist
can set it. We bisected with four sf runs at xtrtol = 4, each on the present netlist with one
change taken back, and three more with tighter tolerances:

| Run | Flop flips | Bit errors |
|---|---|---|
| xtrtol 4, present netlist | GO_READ once, 5.15 ns into a write | 1 |
| xtrtol 4, the old table (485 cycles) | none seen in GO_READ or GO_WRITE | 8, every 1 of one word |
| xtrtol 4, the old sense column | GO_READ three times, 5.1 to 5.3 ns into writes | 0 |
| xtrtol 4, the painted bitcell | GO_READ once, GO_WRITE once 8.3 ns into the last refresh | 0 |
| xtrtol 3 | GO_WRITE once, 7.8 ns into the last refresh | 0 |
| xtrtol 3, with the refresh energy changes as well | GO_READ once, 5.5 ns into a write, and GO_WRITE once, 7.9 ns into the last refresh | 0 |
| xtrtol 4 with reltol 5e-4 | none | 0 |
| xtrtol 2 | none | 0 |
| xtrtol 2, with the refresh energy changes as well | none | 0 |

Every flip came 5.1 to 5.5 ns after a write window opened (in a refresh the write-back window
opens about 2.7 ns after the edge). That is where the window timer's slow node, rising through
its 0.42/4.5 pfet, crosses the threshold of the small inverter behind it, so the time step
falls from about 0.8 ns to picoseconds in one place. The flop's own nodes never move in a real
circuit there. The run with the old table lost a whole word's 1s in one write with no flip in
the two saved flops, which we have not explained and take to be the same kind of error.

## Fix

benches/macro.sp (and coldcal, which runs it) sets `set xtrtol=2`. The sf run took 43.5
minutes against 31 at xtrtol 4 (26,055 time points against 19,203) and read 0 bit errors with
a sense margin of 170.6 mV, and with the energy changes 0 bit errors, 173.7 mV and 44.6
minutes. Two samples are clean at 2, so the flips could still come back at
another corner. A window timer that ends in a regenerative stage would take the slow crossing
away from the simulator, and it is the next thing to try.
