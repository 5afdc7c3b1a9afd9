# Calibration logic and co-simulation harness

## cal_ctrl

cal_ctrl (rtl/cal_ctrl.sv) turns the detector's HOLD answers into a 5-bit code and a refresh
interval. It is a successive-approximation search of the I0 code for the flip point of the mirror
loop, followed by one table lookup. Codes above the flip decay and codes below it hold, so we keep
the highest code that held. If no trial holds the code is 0, and if every trial holds it is 31.

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz, rising edge |
| rst_n | input | asynchronous reset, active low, synchronised inside on its release |
| hold | input | HOLD from the detector, asynchronous, two-flop synchroniser inside |
| det_en | output | detector enable, set while rst_n is low, cleared with cal_done |
| kick | output | forces the loop high for the first 2 cycles of each trial |
| code[4:0] | output | I0 code of the current trial, 16 from reset |
| cal_done | output | calibration finished, stays high until the next reset |
| det_code[4:0] | output | the raw code found |
| interval[15:0] | output | refresh interval in CLK cycles, saturating at 65535 |

Every output has a reset value (det_en 1, kick 0, code 16, cal_done 0, det_code 0, interval 0),
so they are all known as soon as rst_n falls, before any clock edge. det_en is set by the reset
itself, so the detector bias starts while rst_n is still low.

### Timing

Edges are counted from reset release, the first rising edge after it being edge 1. Trial k
(k = 0 to 4) starts at edge T = 14 + 15k.

| Edge | Event |
|---|---|
| 1, 2 | reset synchroniser |
| 3 to 14 | bias wait of 12 edges, the last of which is T of the first trial |
| T | kick rises |
| T + 2 | kick falls and the trial's code is applied |
| T + 14 | HOLD enters the synchroniser, 12 cycles (240 ns) after kick release |
| T + 16 | the answer is taken, which is edge T' + 1 of the next trial, under its kick |
| 90 | last answer taken, det_code set |
| 91 | interval registered from refresh_table, cal_done rises, det_en falls |

So cal_done rises on edge 91 after reset release, the budget of 2 + 12 + 5 x 15 + 2 cycles, against
the specification's limit of 100. The five trials take edges 14 to 88. The HOLD synchroniser
costs nothing for the first four of them, because each answer arrives while the next trial's kick
is still high and its code only changes at kick release. The last answer needs edges 89 and 90,
and the registered table output takes edge 91.

As an example, with the flip between codes 18 and 19 the trials run 16 (holds), 24 (decays),
20 (decays), 18 (holds) and 19 (decays), so det_code is 18. This is the case that
benches/cosim_smoke.sp checks.

### Refresh table

tools/make_table.py writes rtl/refresh_table.sv, a combinational case over the 32 codes, from
tools/detector_study.csv, tools/retention.csv and tools/search_error.csv (`make table`).

A die is a (process, res, sample) triple of the detector study, so every mismatch sample is a die
of its own and takes the retention of its process. Because the code falls as the die warms, a die
reads every code between its lowest and its highest over the study's temperatures and supplies,
and it is entered over that whole span, never at its sampled points alone. Dies between two
neighbouring corners are entered too. Neighbours are tt with each of ss, ff, sf and fs, and the
four edges of the process square. For such a pair the code of a die at mix t is interpolated
linearly at each common condition and its log retention too, so the worst mix whose span comes
within the window of a code lies at one end of the range of t that does.

The window w is the largest difference between the transient search's code and the study's at
the same condition (tools/search_error.csv) plus three times the widest spread of the flip point
over the mismatch samples at one condition, rounded up to whole codes. The generated file's
header prints it and how it was made. The interval of code c is the shortest 105 C retention, over
both supplies and every data row (1, 0 and 0 with WBL pulsed), of the dies whose span comes within
w of c, divided by exp(4.5 sigma_Vt / (n kT/q)) at 105 C with sigma_Vt = 11 mV and n = 1.3, which
is 3.217, and rounded down to whole 50 MHz cycles. Rows that the retention study marks as lower
bounds are used as they are, which is on the safe side. Codes that no die reads get the shortest
interval of all.

For example, with ss reading 10 at 300 us and tt reading 16 at 100 us at some condition and a
window of 1, code 13 is read by mixes up to t = 4/6, whose retention is 300 x (1/3)^(4/6) = 144 us,
so code 13 gets 144 / 3.217 us, or 2241 cycles, unless another die is shorter.

The generator checks its inputs and writes nothing when a file is missing, lacks a column, holds a
cell that is not a number, a code outside 0 to 31 or a repeated die and condition, has no mismatch
samples, or names a process without both a stored-1 and a stored-0 row at 105 C.

## Logic testbench and reset test

benches/logic_tb.sv runs cal_ctrl in Icarus around the detector's real-number model
(model/detector_model.sv) and the real refresh table. The model follows the loop's own equation:
after the kick is released the loop node holds while I0 = code x I_LSB is below the flip current,
and above it falls at dV/dt = -(I0 - I_flip) / C_node, with HOLD low once it has fallen by the
decision swing. With the plan's 0.5 pF, 0.1 V and 1 uA an LSB, a code less than 0.208 LSB above
the flip still holds at the 240 ns sample, so the search may read one code above the flip, as the
transistors do. The flip point is a parameter, or comes from a fit of the detector study per die
(model/detector_flip.sv, written by tools/make_detector_model.py, within 0.12 LSB of the study).

The bench has 265 instances with flip points from 0 to 40 LSB: every code from 0 to 32 with
fractions 0, 0.1, 0.25, 0.5, 0.75, 0.78, 0.8 and 0.9, and 40. Each calibrates from power-up and
again after CAL_DONE, with a calibration cut by a reset in its second trial between the two. The
fractions 0.78 and 0.8 put the model's HOLD crossing 13 ns before and 10 ns after the sample, so a
sample one cycle early or late is caught. For every calibration the bench checks that

- det_code is the highest code whose trial held in the model, and the code the model's equation gives,
- det_code is within one code of the flip,
- CAL_DONE comes within 100 cycles of reset release, after five trials with 2-cycle kicks,
- INTERVAL equals the entry of a second refresh_table instance for det_code,
- after CAL_DONE, DET_EN and KICK stay low, the detector is off and every output stays put.

benches/logic_reset_tb.sv checks each of the 29 output bits on its own for X or Z (one $isunknown
a bit, doc/notes/icarus_isunknown_concat.md) with reset asserted before any clock, in a trial's
settle time, under a kick and after CAL_DONE, and then on every clock edge. benches/logic.py
compiles and runs both and prints their counts. It prints nothing and fails if a run does not reach
its last line or prints a count twice.

| Figure | Result | Run |
|---|---|---|
| logic.failures | 0 over 530 calibrations, each in 91 cycles; 124 read one code above the flip | `signoff sim signoff/rasp_keeper.toml logic --corner tt`, RTL and model |
| logic.reset_unknowns | 0 over 543 checks | the same run |
| logic.failures with tests/faults/cal_ctrl_keeps_lowest.patch applied to a copy | 706 | benches/logic.py on the patched copy |

## Co-simulation harness

In the transistor testbenches cal_ctrl runs in Icarus inside ngspice through the d_cosim code
model (`simulation="ivlng"`). `make cosim` compiles each benches/*_tb.sv with benches/host.sv and
rtl/*.sv into build/cosim/NAME_tb.vvp (iverilog -g2012). The decks name the file as
`$ROOT/build/cosim/NAME_tb.vvp`, which signoff links into the run folder, because ngspice lowers
the case of a path in sim_args.

| Top | Fragment | Used by |
|---|---|---|
| detector_tb | benches/digital_detector.inc | benches/detector.sp, benches/cosim_smoke.sp |
| macro_tb (host and cal_ctrl) | benches/digital_macro.inc | the whole-macro testbench |

Each digital output leaves through a dac_bridge (0 to {vdd}, 100 ps edges) and a 1 kOhm source
resistor onto the named analog node. HOLD and Q come back through adc_bridges with a single
threshold at vdd/2 and 10 ps delays. The analog top puts a kit buffer on every one of these
nodes, so no bridge drives or reads an analog block directly.

| Node | Direction | Fragment | Function |
|---|---|---|---|
| CLK | to the top | macro | 50 MHz, parked low during holds |
| EN | to the top | macro | cal_done |
| ADDR0 to ADDR3 | to the top | macro | word address |
| WE, RE, REF | to the top | macro | write, read, refresh |
| D0 to D15 | to the top | macro | write data |
| DET_EN, KICK, CODE0 to CODE4 | to the top | both | detector control, CODE0 is the LSB |
| Q0 to Q15 | from the top | macro | read data |
| HOLD | from the top | both | detector answer |
| STROBE | bench only | macro | rises 1 ns before the edge after each read, when Q is taken |
| CAL_DONE | bench only | both | cal_done |

The interval, det_code and the host's error count also come out as digital nodes
(interval0_d to interval15_d, det_code0_d to det_code4_d, errors0_d to errors9_d) for `eprint`.

### Figures in the log

libvvp runs inside the ngspice process, so `$display` goes to ngspice's standard output, which is
the log that signoff reads. The testbench tops therefore print their figures themselves as
`name = number` lines, and they print none when calibration does not finish within 200 cycles, so
the figures are missing and the rows fail.

| Figure | Printed by | Meaning |
|---|---|---|
| cal_cycles | host, detector_tb | rising edges from reset release to cal_done |
| code | host, detector_tb | det_code |
| interval_cycles | host, detector_tb | interval |
| interval_us | detector_tb | interval x 20 ns |
| reads_host | host | reads captured |
| bit_errors_host | host | wrong bits over both patterns, X counted as wrong |

### Host

benches/host.sv drives the whole macro. It holds RST_N low for one clock cycle, releases it in
the low phase, clocks until cal_done, and then runs the checkerboard (word w is AAAA for even w,
5555 for odd w) and its inverse. For each pattern it writes the 16 words, parks CLK low for the
interval, refreshes the 16 words, parks CLK low again for the interval and reads the 16 words.
Commands change at the falling edge, so they have 10 ns of setup and hold at the rising edge. Q
is taken 1 ns before the rising edge after each read, when STROBE rises. The run is 1 + 91 + 2 x 48
= 188 clock cycles plus four holds. Since a sweep takes 16 cycles, each word waits the interval
plus 17 cycles between its write or refresh and its next refresh or read, a little longer than the
interval itself. For a shorter run, `"+hold_cycles=N"` after the file in
sim_args replaces the interval in the holds.

### Hazards

- d_cosim starts Icarus once per ngspice process. A second analysis in the same run reports
  mismatched co-simulator port counts (0 inputs) and runs without the logic, so every deck with
  d_cosim runs exactly one transient (no `reset`, no second `tran`).
- The Icarus shim passes each port as one 32-bit word. Every top-level port stays at or under 32
  bits, and each lists its bits from index 0 so that the SPICE node list reads in order.
- The operating point is taken before Icarus has run its time-zero events, so all bridged outputs
  start at 0 V and reach their reset values a few hundred ps into the transient.

## Testbenches

benches/cosim_smoke.sp runs detector_tb against a stand-in loop of kit cells (a21o, o21ai, a
res_high_po with a MIM capacitor and a buf_2), which holds up to code 18. It is harness test gear
and no part of the IP.

benches/detector.sp runs detector_tb with circuits/detector.sp, every input driven by a kit buffer
and HOLD loading one. The detector has its own supply source, and the deck prints the detector's
current at the decision instant of the last trial that held (held_current_ua, only if one held),
its current after calibration (det_off_current_na) and the analog time of cal_done
(cal_done_ns).

| Run | Corner | Figures | Note |
|---|---|---|---|
| `signoff sim signoff/rasp_keeper.toml cosim_smoke --corner tt` | tt | cal_cycles 91, code 18, cal_done_ns 1831 | schematic, test-case table |
| `signoff sim signoff/rasp_keeper.toml detector --corner tt --samples 0 -j 1` | tt, 27 C | cal_cycles 91, code 3, held_current_ua 32.2, det_off_current_na 11.0 | schematic, first cut of the detector, test-case table |
| same run | tt, 105 C | cal_cycles 91, code 3, held_current_ua 38.8, det_off_current_na 41.8 | as above |

The interval figures of these runs come from the test-case table and mean nothing. The detector
bench has rows with 40 mismatch samples, and `signoff sim` starts all of a bench's samples at
once unless it is given `--samples 0` (and `-j 1` for one run at a time). One run of the detector
bench takes about two minutes on one thread.

## Measurements

tools/bit_errors.py takes the macro testbench's `wrdata` of v(Q0) to v(Q15) and v(STROBE), in
that order, and prints `bit_errors = N`. Each rising edge of STROBE through VDD/2 is a read, and
its 16 bits are compared with the next expected word (the host's 32 checkerboard reads by
default, or a file with one hexadecimal word a line). It fails when the number of strobes is not
the number of expected reads.

tools/sense_margin.py takes v(RBL0) to v(RBL15), v(VREF) and v(SAE), and the stored word of every
SAE edge, and prints `sense_margin_mv = X`. At each SAE rising edge through VDD/2 a column's margin
is VREF - RBL for a stored 1 and RBL - VREF for a stored 0, and the figure is the least over the
reads chosen with `--select` (a Python slice, all by default) and all columns. A column on the
wrong side of VREF gives a negative figure.

Both take the supply from `--vdd` or SIGNOFF_VDD. The file is ngspice's default `wrdata` text,
one line per time point with a (time, value) pair of columns for each signal, so N signals give 2N
columns. A single time column (`set wr_singlescale`, N + 1 columns) and a first line of names
(`set wr_vecnames`) are accepted too. A missing, empty or garbled file, columns of the wrong
number, time running backwards or names other than those expected make the script exit with an
error and print no figure. `python3 -m pytest -q tests` (`make test`) runs their tests and the
table generator's.
