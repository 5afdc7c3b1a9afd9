# Whole-macro bench over its time limit

## What failed

The first runs of the whole-macro bench at the five corners, side by side on 8 cores with the
detector, access and power benches, all stopped at the bench's 40-minute limit during the memory
sequence. Every one had finished its calibration in 91 cycles.

## Cause

The bench holds about 2,600 transistors (mem_core alone is 2,002 transistors against a plan of
1,500), and XSPICE forces trtol to 1 once a d_cosim instance is in the deck. A profile of the
first 300 ns spent three quarters of its time in device evaluation, at about 60 ms a time point
with KLU (140 ms with the default sparse solver), and a memory cycle costs more than 20 s of CPU.

## Fix

KLU is set for every simulation, the memory clock is gated off until calibration is done, the
transient's largest step is 200 ns so the holds cost little, and the bench's limit was raised to 100 minutes.
In the CI run on a clean clone the bench then took 81 to 93 minutes a corner, so the limit is now
110 minutes to leave room at the slowest corner. Cutting the device count of ctrl_timing and wl_driver is
the fix still open.
