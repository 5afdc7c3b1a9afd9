# Whole-macro bench still twice its time budget

## What failed

The whole-macro bench took 35 to 41 minutes a corner in the CI run on a clean clone, against
20 minutes planned, and with the resized detector (517 transistors instead of about 150) it is
slower still.

## Cause

One tt run with the holds cut to 25 cycles (`+hold_cycles=25` in a copy of the deck, with
`rusage all` after the transient, array and columns extracted, detector at 517 transistors) took
39.0 minutes on one core of the shared machine. `rusage` and the time column of macro_q.txt give:

| Figure | Value |
|---|---|
| transistors in rasp_keeper (mem_core, detector) | 2,849 (2,016, 517) |
| circuit equations | 15,546 |
| time points accepted, rejected | 22,310, 9,030 |
| Newton iterations | 165,291 |
| device evaluation, factor, solve, truncation | 1,738 s, 337 s, 57 s, 53 s of 2,329 s |

| Phase | Time points | Points a 20 ns cycle |
|---|---|---|
| reset and calibration, 93 cycles | 4,099 | 44 |
| 32 writes | 6,245 | 195 |
| 32 refreshes | 7,320 | 229 |
| 32 reads | 4,528 | 142 |
| four holds of 25 cycles | 85 | 0.8 |

Device evaluation is three quarters of the time, about 3.7 us a transistor an iteration. The holds
cost almost nothing, because the step grows to the 200 ns limit while CLK is parked. The full run
at the calibrated interval (tt, with the new write latches below) had 22,896 points, 262 of them
in 38.8 us of holds, and took 41.9 minutes. The time goes into the 96 memory
cycles. In each of them the points are packed at about 20 per ns for the 5 to 9 ns of the
self-timed sequence after the rising edge, and about 30 more come at the falling edge, where the
host changes every input pin. In calibration, where the memory clock is gated, each clock edge
still costs about 17 points for the detector and the input buffers. Almost one attempted point in
three is rejected.

This run also printed `time reversal (2.67e-06->2.551e-06) in Icarus Shim VPI` at the end of its
first hold, because a 200 ns step can overrun the 20 ns by which d_cosim leads the analog side
(doc/notes/cosim_time_reversal.md). The host still counted 32 reads and 0 bit errors, but signoff
rejects the run. The CI runs at the calibrated interval did not report it.

## Fix

Partly made. The write data latches are now ten transistors each and are clocked only in write
cycles (doc/notes/write-latch-hold.md), which takes mem_core from 2,016 to 1,918 transistors,
about 3% of the evaluations. The full run above, which still made WCLK with a dlclkp_1, gave 0 bit
errors, a sense margin of 120.7 mV, 91 calibration cycles and code 16, and its run time did not
come down measurably against the short run's on a machine this busy. One tt run at `set xtrtol=5`
on the same netlist as the full run above gave 0 bit errors and a worst margin of 121.9 mV (120.7
mV at 4) with 19,971 points in 38.0 minutes, but single column margins moved by up to 47 mV and by
5.4 mV in the median, so the deck stays at 4. What remains open:

- fewer points a memory cycle, which needs the self-timed sequence and the latch decisions looked
  at node by node, and each change compared against the present deck as doc/runs.md did for
  xtrtol
- fewer transistors in the places that are evaluated at every point but rarely switch: the
  eight-cell delay chain (64 transistors), the EN register, whose work the macro's clock gate
  already does, and the 300 parallel write devices of the detector
- a largest step below 20 ns during the holds would remove the time reversal in short harness
  runs, at the cost of about 2,000 cheap points in a full run

Later attempts, each recorded in doc/runs.md (Simulation time):

- The periphery was trimmed to 1,761 transistors in mem_core (doc/notes/periphery-trim.md). The
  tt run then took 33.4 minutes with 18,031 points, about 140 a memory cycle.
- ngspice's device bypass cut a tt run from 48.0 to 35.8 minutes but moved single column margins
  by up to 24.5 mV, and changed the detector's code at tt, 105 C. Not used.
- The trapezoidal rule cut the points from 22,472 to 14,212 (33.4 minutes) but moved single
  columns by up to 96 mV. Not used.
- The detector bench had no largest step, so ngspice held it to its 0.1 ns print step. At 0.9 ns
  it gives the same codes at every corner and over 40 samples in a sixth of the time.

The whole-macro bench stays above its 20 minutes. A bitline that falls about 1 V/ns at SAE turns
every few picoseconds of timing error into millivolts of margin, so the step cannot be loosened,
and the array (544 transistors) and the detector (517) cannot shrink without changing what the
bench checks.
