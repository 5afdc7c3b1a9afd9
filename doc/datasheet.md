# rasp-keeper datasheet

rasp-keeper is a 256-bit gain-cell eDRAM macro for SKY130 (16 words of 16 bits) that picks its own
refresh interval at power-up. It serves scratch buffers in automotive and industrial controllers,
where it must keep every bit from -40 to 105 C on a supply of 1.62 to 1.98 V. Each bit is a
two-transistor cell: a pfet_01v8 write device (0.42 by 0.75 um) and an nfet_01v8 storage and read
device (0.42 by 0.5 um). At reset release a process detector without a reference measures the write
device, a five-step successive-approximation search turns the answer into a 5-bit code, and a table
turns the code into the refresh interval, which the macro hands to the host.

The macro is delivered as two views: the transistor netlist `circuits/rasp_keeper.sp`, with a kit
buffer on every digital pin, and the synthesisable calibration logic `rtl/cal_ctrl.sv` with its
generated table `rtl/refresh_table.sv`. The memory array and its sixteen sense columns are drawn;
the rest is schematic with estimated wire loads and junction areas, and the kit's standard cells are
simulated as extracted from the kit's layouts (see Area below).

Every figure on this page names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. Unless a row says otherwise, the figures are from the CI run of
commit 4e82296 (`.ci/run` on a clean clone, 8 cores, 54.3 minutes, SIGNOFF PASS in all three
configurations).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the whole macro |
| CLK | input | 50 MHz, rising edge; may stop high or low between accesses, high for at least 10 ns after a write |
| RST_N | input | asynchronous reset, active low; its release starts calibration |
| ADDR[3:0] | input | word address |
| D[15:0] | input | write data |
| WE, RE, REF | input | write, read, refresh one word (read and write back in one cycle); at most one a cycle, ignored until CAL_DONE |
| VREF | analog input | sense reference from the SoC, about 200 mV below VDD and tracking it |
| Q[15:0] | output | read data, valid by the access time and held until at least 1.09 ns after the next read's edge (Timing); a write or a refresh leaves it alone. Each Q pin drives one kit gate and up to 10 fF of wire |
| CAL_DONE | output | calibration finished; stays high until the next reset |
| DET_CODE[4:0] | output | raw detector code, for test |
| INTERVAL[15:0] | output | refresh interval in CLK cycles, saturating |

## Timing

| Parameter | Value | Condition and run |
|---|---|---|
| Clock | 50 MHz | |
| Command and data setup, hold at CLK rising | 10 ns, 10 ns as driven by the benches | commands change at the falling edge |
| CLK to Q valid, read | 5.61 ns (limit 6 ns) | ss, 1.62 V, -40 C, a word of sixteen 1s after 0000, the last Q pin at VDD/2, each Q pin loaded by a kit inv_1 and 10 fF; access bench, extracted array, columns and kit cells |
| CLK to Q change, read (Q hold) | at least 1.09 ns | ff process, 1.98 V, -40 C, a read that follows a refresh of another word; a design run of a copy of the access bench with added measures, extracted array, columns and kit cells. Between the hold and the access time Q is not defined: after a refresh it shows the refreshed word's differing bits for a while (doc/memory.md, Timing) |
| CLK high after a write | at least 10 ns | WBL is back at 0 V 9.71 ns after the edge at ss (access bench) |
| Reset release to CAL_DONE | 91 cycles (limit 100) | every corner, macro bench, and the logic bench for every flip point |
| One refresh sweep | 16 cycles | one REF a word |

## Operation

### Calibration

DET_EN is raised by the reset itself, so the detector's bias starts while RST_N is still low. After
reset release cal_ctrl waits 12 cycles for the bias, then runs five trials of 15 cycles. Each trial
kicks the detector's mirror loop high for two cycles, applies the trial's I0 code as the kick is
released, and samples HOLD 12 cycles (240 ns) later through a two-flop synchroniser. Codes above the
loop's flip point decay and codes below it hold, so the search keeps the highest code that held (0
if none did, 31 if every trial did). The answer of each trial arrives under the next trial's kick,
so the synchroniser costs nothing until the last one. On cycle 91 after reset release INTERVAL is
registered from the table, CAL_DONE rises and DET_EN falls, which turns the whole detector off and
clamps its loop at zero. Memory commands are ignored until CAL_DONE.

For example, with the flip point between codes 18 and 19, the trials run 16 (holds), 24 (decays), 20
(decays), 18 (holds) and 19 (decays), and DET_CODE is 18.

### Read, write and refresh

Commands are sampled on the rising CLK edge. A read pulls the addressed read wordline down toward a
shared read source, and each column's StrongARM latch compares its read bitline with VREF when the
row's own replica cell, written with the word and so exactly as old, has pulled the replica bitline
down to VDD - 150 mV, a quarter of the way from VREF back to VDD. The falling CLK edge fires the
latches at the latest. A write drives the write wordline low and every write bitline with its D bit,
self-timed from the rising edge. A refresh reads the word and writes it back in the same cycle.

The host must refresh every word once per INTERVAL cycles, for example with one sweep of 16 REF
commands every INTERVAL cycles. CLK may stop between sweeps. At 50 MHz a sweep every 1849 cycles
costs 0.9% of the cycles.

## Process detector

The detector is a self-biased loop in the manner of "A Process Variation Detection Method" (V.
Melikyan, D. Mirzoyan, G. Petrosyan, East-West Design & Test Symposium, 2010, section 3): a linear
nfet mirror and a nonlinear pfet mirror feed each other, and a DAC current I0 shifts the nonlinear
mirror's transfer curve to the right. The loop keeps a nonzero operating point only while I0 is
below a flip current. Its blocks are det_bias (a weak-inversion beta multiplier), det_follower,
idac5 (31 DAC units in binary groups and an offset of nine) and det_loop (the two mirrors, kick,
clamp and HOLD comparator). doc/detector.md gives the sizes and the runs.

### Icut and Icc

The nonlinear mirror is made of 300 exact copies of the write device (the sensing units) whose gates
share the loop node with ten wide reference pfets (40 by 0.75 um) connected as diodes. Let I_in be
the current that the nfet mirror sinks from the loop node. The DAC supplies I0 of it, so the
reference diodes carry I_in - I0, and nothing at all while I_in is below I0. In weak inversion the
sensing array then carries

    I_2 = G_p (I_in - I0),   G_p = K_p exp((V_ref - V_unit) / (n U_T))

where K_p is the ratio of the two arrays' W/L, and V_ref and V_unit are the thresholds of the wide
reference devices and of the write-size units. In the paper's terms the cut-off current of this
nonlinear mirror, the input at which its output is zero, is

    Icut = I0,

and its output at a fixed input current Icin above Icut is

    Icc = G_p (Icin - I0).

Icut is a count of DAC units times the bias current I_B / 48, which the beta multiplier sets from an
nfet pair and a resistor, so it carries no pfet threshold: dIcut/dV = 0. Icc carries exp(-V_unit /
(n U_T)), so dIcc/dV_unit = -Icc / (n U_T), while a shift of V_ref alone gives +Icc / (n U_T). The
paper's detection condition (its equation 2) asks that the two derivatives differ, and here they do
for any threshold that differs between the write-size units and the wide reference devices.

The degenerated nfet mirror closes the loop with I_in = 2 I_2 exp(-u), u = I_in R_D / (n_n U_T). A
nonzero operating point exists while u0 = I0 R_D / (n_n U_T) stays below the largest value of u - u
exp(u) / G, with G = 2 G_p, which lies where exp(u*) (1 + u*) = G. The flip current and the flip
code are then

    I_flip = (n_n U_T / R_D) u*^2 / (1 + u*),    c_flip = 9 + 15.4 u*^2 / (1 + u*),

because I0 = (c - 9) I_B / 48, R_B = R_u / 3 and R_D = R_u / 2. U_T and the resistor's absolute
value cancel. At tt, 1.8 V, 27 C the loop bench reads a unit current of 1.392 uA and a flip current
of 10.34 uA, so the flip is at 16.4 LSB, u* is 0.97 and G is about 5 (schematic).

### What the code measures

A threshold shift common to every pfet width moves V_ref and V_unit together, so G_p, Icc and the
flip do not move: for such a shift dIcc/dV = dIcut/dV = 0 and the detection condition fails. The
study's shift run confirms it. `python3 tools/detector_study.py --pfet-shift 20 --jobs 1` gives
every pfet_01v8 of the detector 20 mV more threshold, whatever its size, and moves the flip by 0.01
to 0.02 LSB at tt, ss and ff (1.8 V, 27 C, schematic), while the kit's ss and ff corners move it by
about 1.3 LSB each way.

So the present code does not measure the write device's absolute threshold. It measures how much
more the kit's corner moves a 0.42 by 0.75 um pfet than a 40 um wide one, because the kit's
threshold shifts carry factors in 1/W and 1/L, and it tracks the write device only as far as silicon
follows that model. On silicon whose threshold moves by the same amount at every width, every die
would read the same code and get the interval of the dies that read it, which the table makes safe
for every process (below). Note that this also means no die gains the longer interval that its own
process would allow.

### Code against process and temperature

![Detector flip point against temperature](plots/code_vs_temperature.png)

From tools/detector_study.csv (`python3 tools/detector_study.py --jobs 2`, the detector's cells
alone, schematic): the flip point in LSB at 1.62 V for every process and resistor corner, with the
twelve tt mismatch samples as thin lines. The code is the flip point rounded down. At 1.98 V every
flip point is 0.28 to 0.44 LSB higher. The code falls as the die warms, by 3 to 4 codes at ss, tt
and ff and 6 at fs from -40 to 105 C, so a die reads every code between its cold and hot ends. The
sf flip point rises by 0.2 LSB between 60 and 105 C, with its code staying 13.

| Corner | Code at 27 C | Run |
|---|---|---|
| ss | 15 | detector bench, schematic |
| tt | 16 | detector bench, schematic |
| ff | 17 | detector bench, schematic |
| tt, 40 mismatch samples | 16 in every sample | detector bench, schematic |

## Refresh table

tools/make_table.py writes rtl/refresh_table.sv from three committed files of block runs: the
detector study, the retention study (tools/retention.csv, `python3 tools/retention.py --jobs 3`,
transient reads of mem_core at 105 C, schematic) and the transient search's error against the study
(tools/search_error.csv). Each code c gets the shortest 105 C retention, over both supplies and
every stored value, of all the dies whose code span over -40 to 105 C and both supplies comes within
a window w of c. A die is a process and resistor corner, a die between two neighbouring corners, or
one mismatch sample. The window is the search's largest error against the study (1 code) plus three
sigma of the flip under mismatch (0.17 LSB), rounded up: 2 codes. That retention is divided by
exp(4.5 sigma_Vt / (n kT/q)) = 3.217 at 105 C for the write device's cell-to-cell spread, and
rounded down to whole cycles. Codes that no die reads get the shortest interval of all.

![Refresh interval against code](plots/interval_vs_code.png)

The table is made to be safe at 105 C for three reasons. The interval of a code is no longer than
the 105 C retention of any die that can read it, at any temperature and either supply. Because the
code falls as the die warms, a die calibrated cold reads a higher code than it would hot, and the
dies able to read that code hot are at least as fast, so it gets their interval or a shorter one.
And a die entered over its whole code span cannot fall between two sampled temperatures. One case is
still open: the fs tail of the model's distribution (Retention, below).

Today every code from 0 to 16 gets 1849 cycles (37.0 us), set by the sf die, whose span with the
window reaches from 11 to 16, and codes 17 to 25 rise to 2601 cycles (52.0 us) as the slowest die
able to read them gets faster. Codes 26 to 31, which no die reads, get 1849 cycles too. The stretch
figure, the interval of a typical die over that of a fast one, both calibrated at 105 C, is
therefore 1: tt reads 15 and ff 16 there and both get 37.0 us.

## Retention

At 105 C a stored 0 of a cell without mismatch fails first at every corner. It rises through the
storage node's drain junction into the write device's n-well, about 2.5 to 2.7 pA a cell at every
corner, while the write device at Vsg = 0 leaks only 0.05 pA at tt, 0.85 pA at ff and 3.5 pA at fs
(105 C, 1.62 V). A stored 1 loses its write boost within microseconds and then settles near VDD,
where the write device's leak into WBL is matched by the same junction's leak from the well, and it
still reads after 300 us everywhere. Retention ends when a read no longer clears VREF by 90 mV: 50
mV, plus the latch's mean offset and three sigma of it, each bounded at 10 mV.

| Process | 0 at 1.62 V | 0 at 1.98 V | 1 | Run |
|---|---|---|---|---|
| tt | 151.1 us | 175.9 us | over 300 us | tools/retention.csv, schematic |
| ss | 154.2 us | 179.2 us | over 300 us | the same |
| ff | 146.4 us | 173.1 us | over 300 us | the same |
| sf | 120.3 us | 151.7 us | over 300 us | the same |
| fs | 176.0 us | 207.3 us | over 300 us | the same |

What spread there is follows the read nfet, which decides when a rising 0 reads as 1, and a pfet
detector cannot see it. The write device's spread matters little where the junction sets retention,
so the table's blanket factor of 3.217 is conservative.

### The model's distributions

The real-number model (doc/model.md) follows every storage node as dV/dt = I_leak(V) / C_SN(V), with
the write device's channel current scaled by each cell's own threshold offset, and reads it through
a map taken from real reads of mem_core. Its parameters come from block runs of the extracted array
and sense column at each corner. At tt, 1.8 V, 105 C it gives a retention of 270.8 us against the
transistors' 271.4 us, a 0 in both (model bench, CI run of commit 4e82296, error 0.22%). The
transistors' figure on the drawn array lies well above the schematic study's 151.1 and 175.9 us, so
the table is conservative there.

![Model retention distribution](plots/retention_distribution.png)

`make retention` gives the retention of 256 cells with mismatch (seed 1) at every process and both
supply ends, 105 C (model, parameters from the extracted blocks, doc/retention_model.csv). The worst
cell is a 0 everywhere except at fs, 1.62 V, where a 1 settles only 8 mV below VDD and the eight
cells whose read device is 2.0 to 2.8 sigma hard lose their 1 below the 90 mV limit, the worst after
43.4 us. The table gives an fs die calibrated cold (code 23) 46.8 us, so in the model that cell
ends the interval with less than 90 mV, although the macro model still reads every bit right. On
transistors the same cell (a copy of the margin deck with that cell's two threshold shifts, held
46.8 us at fs, 1.62 V, 105 C, array, columns and kit cells extracted, a design run on this netlist)
read with 130.9 mV of margin, and 119.7 mV on a second read, so the model is pessimistic there. The
model's figures of this paragraph come from `make retention` on the netlist of commit dbe97c0. No CI row shifts a read
device yet, so the case stands in signoff/pending.

| Process | Worst cell at 1.62 V | Worst cell at 1.98 V | Median at 1.62 V |
|---|---|---|---|
| tt | 205.2 us | 270.7 us | 242.9 us |
| ss | 210.3 us | 277.1 us | 249.5 us |
| ff | 195.2 us | 257.0 us | 231.2 us |
| sf | 151.5 us | 221.9 us | 188.7 us |
| fs | 43.4 us (a 1) | 319.6 us | 294.9 us |

### Read at the end of an interval

![A read after the longest interval at ff](plots/read_after_interval.png)

The margin bench holds one word for the table's longest interval (52.1 us) at 105 C, with one 1
cell's write device 4.5 sigma leakier than typical and one 0 cell's 4.5 sigma weaker, then reads it
(`signoff sim signoff/rasp_keeper.toml margin --corner ff`, ff, 1.98 V, 105 C, array and columns
extracted, kit cells extracted from the kit's layouts, a design run on this netlist). When SAE fires
the leaky 1 is 310.5 mV below the sampled reference and the high 0 is 181.6 mV above it, and the
second read gives 290.6 and 184.7 mV.

## Specification

Every row of the specification is a row of `signoff run signoff/rasp_keeper.toml`, at the corners of
signoff/corners.toml: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 105 C, low R
and C), sf (1.62 V, -40 C) and fs (1.62 V, 105 C). In this kit's model files the section sf makes
the nfet fast and the pfet slow, and fs the reverse. The results below are from the CI run of commit
4e82296 (`.ci/run` on a clean clone, 8 cores, 54.3 minutes, SIGNOFF PASS in all three
configurations).

| Row | Limit | Result | Bench and corner | Source |
|---|---|---|---|---|
| Bit errors, checkerboard and inverse, calibrated refresh (function_typical, bit_errors) | 0 at every corner | 0 at tt, ss, ff, sf and fs (codes 16, 18, 16, 14, 18; intervals 1849, 1965, 1849, 1849, 1965 cycles) | macro, every corner | extracted array and columns, rest schematic |
| Bit errors, calibrated at -40 C, held and read at 105 C (bit_errors_cold_calibration) | 0 at ff | 0 (cold code 20, interval 41.76 us, hot code 16, sense margin 159.92 mV) | coldcal, ff | extracted array and columns |
| Sense margin at the end of the calibrated interval (sense_margin) | at least 50 mV at ff | 158.94 mV; 171.64 at tt, 177.48 at ss, 172.99 at sf, 150.67 mV at fs | macro, ff | extracted array and columns |
| Read access, CLK pin to Q pin (read_access) | at most 6 ns at ss | 5.61 ns, each Q pin loaded by a kit inv_1 and 10 fF | access, ss | extracted array, columns and kit cells |
| Calibration cycles after reset release (calibration_cycles) | at most 100 | 91 at every corner | macro, every corner | transistors with cal_ctrl in Icarus |
| Refresh sweep energy (refresh_energy) | at most 100 pJ at tt | 98.44 pJ for all 1s (checkerboard 96.83, inverse 96.67, all 0s 79.54 pJ), each Q pin loaded by a kit inv_1 and 10 fF | power, tt | extracted array, columns and kit cells |
| Idle current, detector off, CLK stopped (idle_current) | at most 0.25 uA at tt | 0.039 uA | power, tt | extracted array, columns and kit cells |
| Detector code at 27 C, ss / tt / ff (detector_code_*) | 1 to 30, at least 1 LSB apart | 15 / 16 / 17, 1 LSB apart | detector | schematic |
| Raw code spread, 40 mismatch samples (detector_mismatch_*) | at most 1 LSB | 0 LSB, every sample reads 16 | detector, tt, 40 samples | schematic |
| Bias start-up to 1% of I0 (bias_startup) | at most 240 ns | 79.7 (ff) to 207.4 ns (ss) | startup, every corner | schematic |
| Loop one code below the highest holding code (loop_holds) | hold ratio at least 0.9 | 0.99999 to 1 | loop, every corner | schematic |
| Loop two codes above it (loop_decays) | off ratio at most 0.1 | 0.047 to 0.078 (sf) | loop, every corner | schematic |
| Model retention against transistors (model_retention) | within 20% | 0.22% (model 270.8 us, transistors 271.4 us, a 0 in both) | model, tt, 105 C | model against extracted array and columns |
| Logic bench failures (logic_bench) | 0 | 0 over 530 calibrations | logic | RTL and detector model in Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 over 543 checks | logic | RTL in Icarus |
| Routing violations (flow_violations) | 0 | 0 | flow | routed cal_ctrl |
| Setup and hold slack, slow and fast, 5% derate (flow_*) | at least 0 | setup 12.93 / 14.90 ns, hold 0.363 / 0.117 ns (slow / fast) | flow | routed cal_ctrl with its extracted parasitics |
| Interval at 105 C, typical over fast (stretch) | at least 2, gates nothing | 1 (36.98 us over 36.98 us), printed unmet | detector, tt at 105 C and ff | schematic |

The project adds its own rows, each a limit that the rows above rest on.

| Row | Limit | Result | Bench and corner | Source |
|---|---|---|---|---|
| Worst margin after the longest interval, 4.5 sigma leaky 1 and high 0 (read_margin_leaky_cell) | at least 90 mV at fs and ff | 172.9 mV at fs, 181.6 mV at ff | margin, fs and ff | extracted array and columns |
| Worst fresh 0 margin through a refresh and a read (cold_zero_margin) | at least 90 mV at ss and sf | 177.0 mV at ss, 171.0 mV at sf | read_swing, ss and sf | extracted array and columns |
| Sense latch offset sigma, 40 samples (sense_offset_sigma) | at most 10 mV at ff | 6.86 mV | sense_offset, ff | extracted column |
| Worst of 256 model cells over the longest interval the table gives the process (model_hold_ratio) | at least 1 at tt, 105 C | 5.81 (235.4 us over 40.5 us) | model, tt, 105 C | model, parameters from extracted blocks |
| gc_array: DRC, LVS, far read ratio | 0, match, at least 2 | 0, match, 11.2 (sf) to 56.9 (fs) | signoff/gc_array.toml, every corner | extracted |
| sense_column: DRC, LVS, SAE to Q at 50 mV | 0, match, at most 1.5 ns | 0, match, 0.43 (ff) to 0.71 ns (fs) | signoff/sense_column.toml, every corner | extracted |

Four planted faults are run by signoff on copies of the project, and each must turn a passing row
into a failing one: the replica comparator's inputs swapped (read_margin_leaky_cell), a missing RBL
via in the array's layout (gc_array LVS), the search dropping its last trial's answer (logic_bench)
and the replica's trip divider swapped, which fires SAE before the 1s have swung their usual amount
(read_margin_leaky_cell).

## Area

The array with its replica column and the sense column are drawn (doc/layout.md), and their areas
are signoff's layout figures. Nothing else is drawn, so the other blocks are estimates from their
netlists by `python3 tools/area_estimate.py --drawn gc_array=1090.6 --drawn sense_column=157.9`:
each kit standard cell at its LEF size, and each other device at a footprint of (W + 0.6 um) by (L +
1.0 um), or its body for a resistor, times a wiring factor taken from the two drawn blocks, 1.21 for
the dense array and 4.17 for the sense column. The two factors give the low and high estimates. The
1 pF VREF decoupling capacitor (500 um2 of MIM) can sit over the array and is counted apart.

| Block | Area (um2) | Source |
|---|---|---|
| gc_array, 16 x 16 cells and the replica column | 1,091 | drawn (24.165 x 45.130 um) |
| sense columns, 16 | 2,526 | drawn, 157.9 each |
| write drivers, 16 | 290 to 720 | estimate |
| wl_driver (decoder, RWL and WWL drivers, read source) | 540 to 1,640 | estimate |
| ctrl_timing and replica_sense | 400 to 610 | estimate |
| VREF decoupling, 1 pF MIM | 500 | plate area, can sit over the array |
| memory core (mem_core) | 5,340 to 7,100 | sum of the above |
| detector (det_bias, det_follower, idac5, det_loop) | 9,080 to 31,240 | estimate, of which det_bias 5,260 to 18,150 |
| read data latches (out_latch), 16 | 290 to 1,010 | estimate |
| pin buffers, clock gate and read flag of the analog top | 178 | kit cells |
| analog top (rasp_keeper.sp) | 14,900 to 39,500 | sum |
| calibration logic, routed | 4,723 core (8,100 die) | flow, sky130hd, 221 cells |
| whole macro | 19,600 to 44,200 | analog top and the logic's core |

The detector is the largest block, because matching needs area: its devices take about 4,000 um2 of
gate and resistor body (doc/detector.md), and the beta multiplier's core pair alone is 1,440 um2.

### Calibration logic

cal_ctrl and the table are placed and routed by the kit's stock OpenROAD flow on sky130hd (`make
flow`, which runs `python3 flow/run.py` into build/flow/). The flow repairs timing at two corners,
slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V), the kit's Liberty views nearest the supply
range, and the script then times the routed netlist with its extracted parasitics, one corner at a
time, with a 20 ns clock and a 5% derate early and late. The figures are from the CI run of commit
4e82296 (`signoff run`, bench flow).

| Figure | Result |
|---|---|
| Detailed-route violations | 0 |
| Setup slack, slow / fast | 12.93 ns / 14.90 ns |
| Hold slack, slow / fast | 0.363 ns / 0.117 ns |
| Standard cells | 221, 43 of them flip-flops, 2,471 um2 |
| Core, die | 69.46 x 68.0 um (4,723 um2, 54% used with tap cells), 90 x 90 um |

The worst hold path at the fast corner is the removal check of the internal reset release. The SPEF
is the flow's one nominal extraction and is used at both corners.

## Layout

![gc_array](gc_array.png)

The array with its replica column, 24.165 by 45.130 um. Rows of 1.245 by 2.64 um bitcells share
their bitline contacts and n-well strips, with tap columns every eight columns.

![sense_column](sense_column.png)

One sense column: RBL precharge, reference hold, StrongARM latch with a common-centroid input quad,
and the SR data latch.

## Not done

- The detector does not see a threshold shift common to every pfet width (What the code measures).
- The stretch figure (typical over fast interval at 105 C, at least 2) is 1, and with this cell it
  cannot reach 2, because the junction and not the write device sets retention.
- Only the array and the sense columns are drawn, wire resistance is not extracted, and no LEF is
  written.
- The whole-macro bench took 37.5 to 42.8 minutes a corner in the CI run of commit f8e918b (44 to 48
  in that of commit 4e82296, on the same circuits) against the 20 minutes planned, and the whole CI
  run 46.4 minutes and 337 CPU minutes against 35 and 200.
- At fs, 1.62 V, 105 C the model's worst cell of 256 ends the interval of an fs die calibrated cold
  with less than the 90 mV limit. A design run on transistors gives it 119.7 mV, but no CI row
  shifts a read device.
- The array model was compared with the transistors at tt, 105 C only, and it has no WBL disturb
  and no column-to-column variation of the read path.

