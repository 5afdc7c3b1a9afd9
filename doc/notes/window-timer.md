# Write window timer and the replica write

## What failed

The eight dlygate4sd3 that timed the write window were replaced by two inverters, each slow in
one direction: a 0.42/1.5 nfet pulled the first node down, then a 0.42/5 pfet pulled the second
one up. read_swing at sf (`signoff sim signoff/rasp_keeper.toml read_swing --corner sf`, array and
columns extracted) then read four wrong bits, and every 0 came back as a 1 (worst 0 margin
-833.9 mV).

With both slow stages made of pfets, the same run read no wrong bit but left the 0s 58.0 mV of
margin, against 65.3 mV before the change.

## Cause

The first timer kept WWL low for 3.2 ns at sf, where the chain gave 5.2 ns. At sf, -40 C, the slow
write pfet brings a 0 down only along its subthreshold tail, so the 0 was left about 30 mV higher
(1.368 V against 1.338 V after the WWL kick), the refresh read it as a 1 and wrote a 1 back. The
nfet half of that timer is fast exactly where the write device is slow.

In the second run the 0s were written as low as before (1.331 V), but the replica cells were not.
WBL_REP had been taken straight from the enable gate, two gates ahead of the data WBLs behind their
a22o, so it fell while WWL was still rising and the replica cell kept 1.78 V instead of 2.03 V. A
weaker replica trips later, and the 0s swing further before SAE.

## Fix

Both slow stages of the timer are 0.42/4.5 pfets, so the window follows the write device. In a
testbench of the timer alone (WINDOW to WWL_EN, schematic) it is 3.5 ns at tt, 5.2 ns at sf,
6.3 ns at ss, 2.5 ns at ff and 5.1 ns at fs, against 3.3, 5.2, 2.6, 2.4 and 3.9 ns for the chain.
WBL_REP has its own buf_1 after WBL_EN again. read_swing then gave 66.8 mV at sf and 132.9 mV at
ss (65.3 and 88.9 mV before), with no wrong read.

The longer window at ss moves the end of a write there to 8.8 ns after the clock edge (WBL back at
10% of VDD, access bench), so CLK must stay high for at least 9 ns at ss. A 50% duty cycle at
50 MHz still gives that.
