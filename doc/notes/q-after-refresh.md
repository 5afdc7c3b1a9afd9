# Q shows the refreshed word in a read that follows a refresh

## What failed

In a read that follows a refresh, each Q pin whose bit differs between the refreshed word and the
Q word held before shows the refreshed bit for a while. In copies of benches/access.sp with
measures added (read of 0000 after AAAA, FFFF refreshed between, array, columns and kit cells
extracted), Q0 rose at 1.09 ns after CLK and fell back at 2.20 ns at ff process, 1.98 V, -40 C,
and rose at 2.55 ns and fell back at 4.93 ns at ss. The committed access bench times only the bits
that change between the two reads, so it did not see this.

## Cause

The read data latch of each Q pin (circuits/out_latch.sp) opens with the read flag for the whole
cycle of a read. The sense column's SR latch holds its last decision until SAE, and a refresh
leaves the refreshed word there, so the open latch passes it to Q until the read is sensed.

## Fix

None in the circuit. A synchronous memory's Q is defined from the access time until its hold time
after the next read edge, so the datasheet now states a Q hold of at least 1.09 ns (the first
change, at the fastest logic corner) and Q undefined between that and the access time. Opening
the latch from SAE instead of the read flag would remove the window; it has not been built or run.
