# Write data latch closing late at ss

## What failed

The sixteen write data latches were moved to a clock that passes only in write cycles, from a
kit dlclkp_1 gated by the WE pin with an inv_2 for its complement. The access bench at ss
(`signoff sim signoff/rasp_keeper.toml access --corner ss`, array and columns extracted) then
read 16 wrong bits. The odd columns of row 5, written with 0s, held 1s: the bench changes D
1 ns after each edge, and the latches had taken the next word.

## Cause

The latch's input stage is cut off by WCLK_N falling. Behind the clock gate's own latch, its and
gate and an inverter, each driving the sixteen latches and their wire (about 50 fF), WCLK_N fell
too late at ss, 1.62 V, -40 C. The kit dlxtn it replaced closed one small inverter after CLK.

## Fix

WE is held by one dlxtn, transparent while CLK is low, and a nand2_2 of CLK and that held WE
gives WCLK_N directly, one gate after CLK. An inv_2 makes WCLK. The same access run then read no
wrong bit, with a read access of 5.47 ns and a fresh 0 margin of 109.2 mV (109.5 mV before).
