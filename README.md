# rasp-keeper

rasp-keeper is a 256-bit gain-cell eDRAM macro for SKY130 (16 words of 16 bits) that picks its own
refresh interval at power-up. Each bit is a two-transistor cell: a pfet_01v8 write device and an
nfet_01v8 storage and read device. A reference-free process detector measures the threshold of the
write device, a successive-approximation search turns it into a 5-bit code, and a table maps the code
to the longest refresh interval that is safe at 105 C for every die able to produce that code. The
macro serves scratch buffers in automotive and industrial controllers, where its main figure is zero
bit errors from -40 to 105 C.

The macro is delivered as two views: the transistor netlist `circuits/rasp_keeper.sp` (every analog
block, with a kit buffer on each digital pin) and the synthesisable calibration logic
`rtl/cal_ctrl.sv` with its table `rtl/refresh_table.sv`. A real-number SystemVerilog model of the
macro is in model/. The datasheet is doc/datasheet.md.

```
  CLK RST_N                          CLK ADDR WE RE REF D[15:0]
    |                                    |
 +--v--------------+  DET_EN KICK  +-----v---------+  PRE_N RWL_EN WWL_EN SAE
 | cal_ctrl (RTL)  |-------------->| ctrl_timing   |--------------------------+
 | SAR, table      |  CODE[4:0]    +---+-----------+                          |
 +--^-----+--------+      |            | ADDR                                 |
   HOLD   | CAL_DONE      v            v                                      |
    |     | INTERVAL  +---------+  +----------------+   16 WWL, 16 RWL        |
 +--+-----v-----+     | idac5   |  | wl_driver      |------------+            |
 | det_loop     |<----+ I0      |  | 4:16 decode    |            v            |
 | pfet mirrors |     +----^----+  +----------------+   +------------------+  |
 +--^-----------+          |                            | gc_array 16 x 16 |  |
    |       +--------------+-------+                    | + replica column |  |
 +--+-------+--+   +---------------+                    +--+------------^--+  |
 | det_bias    |-->| det_follower  |                   16 RBL         16 WBL  |
 | beta mult.  |   | unit gate bias|                  +--v------------+--+    |
 +-------------+   +---------------+          VREF -->| sense_column x16 |<---+
                                                      | write_driver x16 |
                                                      +--------+---------+
                                                               Q[15:0]
```

## Results

The array with its replica column and the sixteen sense columns are drawn (doc/layout.md), and every
bench that reads the memory simulates them as extracted (capacitance only). The rest is schematic
with estimated wire loads and junction areas, and the kit's standard cells are extracted from the
kit's layouts (`tools/kit_cells.py`). Every figure below was measured by `signoff run` in one CI
run on a clean clone of commit 4e82296 (doc/runs.md). Each figure names the bench and corner that
made it. Rows not met, and parts not built yet, are listed in `signoff/pending`.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Bit errors, checkerboard and inverse, calibrated refresh | 0 at every corner | 0 at tt, ss, ff, sf and fs (codes 16, 18, 16, 14, 18; intervals 1849 to 1965 cycles) | macro, every corner, extracted |
| Bit errors, calibrated at -40 C, held and read at 105 C | 0 at ff | 0 (cold code 20, interval 41.76 us, sense margin 159.9 mV; hot code 16) | coldcal, ff, extracted |
| Sense margin at the end of the calibrated interval | at least 50 mV at ff | 158.9 mV; 171.6 mV at tt, 150.7 mV at fs, 177.5 mV at ss, 173.0 mV at sf | macro, ff, extracted |
| Read access, CLK pin to Q pin, each Q pin loaded by a kit inv_1 and 10 fF | at most 6 ns at ss | 5.61 ns (a word of sixteen 1s read after 0000) | access, ss, extracted |
| Calibration, cycles after reset release | at most 100 | 91 at every corner | macro, extracted |
| Refresh sweep energy, each Q pin loaded by a kit inv_1 and 10 fF | at most 100 pJ at tt | 98.44 pJ for all 1s (checkerboard 96.83, inverse 96.67, all 0s 79.54 pJ) | power, tt, extracted |
| Idle current, detector disabled, CLK stopped | at most 0.25 uA at tt | 0.039 uA | power, tt, extracted |
| Detector code, ss / tt / ff at 27 C | 1 to 30, at least 1 LSB apart | 15 / 16 / 17 | detector, schematic |
| Detector code spread over 40 mismatch samples | at most 1 LSB | 0 LSB, every sample reads 16 | detector, tt, 40 samples, schematic |
| Bias start-up to 1% of I0 at code 16 | at most 240 ns | 79.7 to 207.4 ns | startup, every corner, schematic |
| Loop one code below the flip, hold ratio | at least 0.9 | 0.99999 to 1 | loop, every corner, schematic |
| Loop two codes above the flip, off ratio | at most 0.1 | 0.047 to 0.078 | loop, every corner, schematic |
| Calibrated interval at 105 C, tt / ff (stretch, ratio 2) | none | 37.0 / 37.0 us, ratio 1 | detector, tt at 105 C and ff |
| Model retention against transistors | within 20% | 0.22% (model 270.8 us, transistors 271.4 us, a 0 in both) | model, tt at 105 C, model against extracted array and columns |
| Calibration logic bench, reset test | 0 failures, 0 unknowns | 0 failures (265 flip points, 530 calibrations, 91 cycles each), 0 unknowns | logic, RTL and detector model in Icarus |
| Calibration logic through the stock OpenROAD flow | no violation, no negative slack at slow and fast with a 5% derate | 0 violations; setup 12.93 / 14.90 ns, hold 0.363 / 0.117 ns (slow / fast) | flow, routed cal_ctrl with extracted parasitics |
| Worst margin after the longest interval (52.1 us), 4.5 sigma leaky 1 and high 0 (project row) | at least 90 mV at fs and ff | 172.9 mV at fs, 181.6 mV at ff | margin, extracted |
| Worst fresh 0 margin through a refresh and a read, cold (project row) | at least 90 mV at ss and sf | 177.0 mV at ss, 171.0 mV at sf | read_swing, extracted |
| Sense latch offset sigma, 40 samples (project row) | at most 10 mV at ff | 6.86 mV | sense_offset, ff, extracted column |
| Worst of 256 model cells over the longest interval the table gives the process (project row) | at least 1 at tt, 105 C | 5.81 (235.4 us over 40.5 us) | model, tt at 105 C, parameters from the extracted array and columns |
| gc_array: DRC, LVS, far read ratio | 0, match, at least 2 | 0, match, 11.2 (sf) to 56.9 (fs) | signoff/gc_array.toml |
| sense_column: DRC, LVS, SAE to Q at 50 mV | 0, match, at most 1.5 ns | 0, match, 0.43 (ff) to 0.71 ns (fs); no wrong read at 20 mV (stretch) | signoff/sense_column.toml |

The stretch ratio (interval of a typical die over a fast one, both calibrated at 105 C) is 1:
calibrated at 105 C, tt reads 15 and ff 16, and the table gives every code from 11 to 16 the sf
die's 1849 cycles, because the window of two codes around the sf span reaches them (doc/logic.md).

The array with its replica column is 1090.6 um2 and one sense column 157.9 um2 (16 of them
2526 um2), from signoff's layout figures. Both are drawn with the kit's device generators. The
rest is not drawn. Estimated from its netlists (`python3 tools/area_estimate.py`, doc/datasheet.md),
the detector would take 9,100 to 31,200 um2, the analog top 14,900 to 39,500 um2, and with the
routed calibration logic (4,723 um2 of core) the whole macro 19,600 to 44,200 um2.

## How it works

At reset release cal_ctrl waits for the detector bias (which DET_EN starts while reset is still
held), then runs five trials of 15 cycles. Each trial kicks the mirror loop high for two cycles with
the next I0 code, releases it and samples HOLD 12 cycles later through a two-flop synchroniser.
Codes above the flip point decay and codes below it hold, so the search keeps the highest code
that held. The code indexes rtl/refresh_table.sv, and CAL_DONE rises 91 cycles after reset
release with INTERVAL[15:0], the refresh interval in clock cycles. DET_EN then falls, which turns
the whole detector off and clamps its loop at zero. The memory clock stays gated until CAL_DONE.

The host refreshes every word once per INTERVAL with REF commands (16 cycles a sweep). A read
pulls the addressed RWL down toward a shared read source, a node with a 4.3 kOhm resistor to VSS,
which the read current of the row's 1s holds up, so a boosted 1 swings less and a 0 beside it
loses most of its gate drive. Each row has its own replica cell, written to 1 with every write and
refresh of that row, so it ages with the word it times. A comparator fires the sense latches when
the replica bitline, loaded like a data column, falls to VDD - 150 mV (a quarter of the way from VREF back to VDD), and
the falling CLK edge fires them at the latest. Writes and the write-back of a refresh are self-timed
from the rising clock edge, so WWL and WBL are released whatever CLK does next.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 50 MHz, rising edge; may stop high or low between accesses, high for at least 10 ns after a write |
| RST_N | input | asynchronous reset; its release starts calibration |
| ADDR[3:0], D[15:0] | input | word address and write data |
| WE, RE, REF | input | write, read, refresh one word; ignored until CAL_DONE |
| VREF | analog input | sense reference, about 200 mV below VDD and tracking it |
| Q[15:0] | output | read data, valid within 6 ns of the clock edge and held until at least 1 ns after the next read's edge; each Q pin drives one kit gate and up to 10 fF of wire |
| CAL_DONE | output | calibration finished |
| DET_CODE[4:0] | output | raw detector code, for test |
| INTERVAL[15:0] | output | refresh interval in CLK cycles, saturating |

The datasheet is doc/datasheet.md. The design of each part is in doc/: detector.md (the loop, its
study and its mismatch), model.md (the real-number model, its parameters and its distributions), memory.md
(array, sense, write, timing, read window and retention), layout.md (the drawn array and sense
column), bitcell_read.md, logic.md (cal_ctrl, the table and the co-simulation harness),
design_review.rst and runs.md. Design failures met on the way, each with
its cause and fix, are in doc/notes/.

## Set-up

The project runs on the machine image of this workplace, which carries the SKY130 kit under
`$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog and `signoff`. `signoff` is the sign-off
command this project needs: it runs the benches at every corner and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
item that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws the array and the sense column with Magic into build/layout/ |
| `make sim` | runs the whole macro at typical (calibration, checkerboard and inverse with the calibrated refresh) and prints its figures |
| `make flow` | cal_ctrl and its table through the stock OpenROAD flow into build/flow/, with its violations and its slack at slow and fast (about 1.5 minutes on 2 cores) |
| `make model-macro MODEL_PROCESS=fs MODEL_VDD=1.62 CAL_TEMP=-40.0` | the macro model (calibration, checkerboard and inverse held for the calibrated interval at 105 C) on the parameters of `make retention` |
| `python3 tools/datasheet_plots.py --read DIR --retention build/retention_model/model` | the datasheet's plots in doc/plots/, from the committed data, a margin bench run folder and `make retention` |
| `make retention` | the model bench's block runs at every process and both supply ends, 105 C, then 256 model cells with mismatch on each, into doc/retention_model.csv (about 27 minutes on 2 cores) |
| `make test` | the CI test: builds the logic and the layouts, runs the pytest tests, then `signoff run` on signoff/rasp_keeper.toml, signoff/gc_array.toml and signoff/sense_column.toml |
| `python3 tools/retention.py --jobs 3` | the retention study behind tools/retention.csv (about 40 minutes on 3 cores) |
| `make table` | rtl/refresh_table.sv from the detector study, the retention study and tools/search_error.csv |
| `make -k -j4 crossings` | the shortest bench of each block at the crossings in signoff/crossings.toml, outside CI (build/crossings/) |
| `make coldcal-crossings`, `make hold-disturbed` | coldcal at ff with 1.62 V and at fs; a word held at sf, 105 C while another is written with 1s every cycle (hours) |

`.ci/run` installs what the tests need (pytest and NumPy from PyPI, make and patch from Debian),
checks that the machine image's tools are there (ngspice, Icarus, signoff, Magic, OpenROAD, Yosys,
OpenSTA, the kit and OpenROAD-flow-scripts) and calls
`make test`. The last CI run (commit f8e918b, on a clean clone with nothing beside it) took 46.4
minutes on 8 cores and 337 minutes of CPU (user time of the whole run), and ended in SIGNOFF PASS
for all three configurations with every figure of Results unchanged. Each whole-macro corner took
37.5 to 42.8 minutes there (44 to 48 in the run of commit 4e82296, on the same circuits), against
the 20 minutes planned, because the deck runs at
`set xtrtol=2` (doc/notes/command-flop-flips.md) and the kit cells are extracted. The CI run
misses its 35 minutes and 200 CPU minutes, so a 2-core machine would not finish within CI's 120
minutes (doc/runs.md). Each run of a
memory bench holds about 2.1 GB, so eight at once need about 17 GB of memory.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `rasp_keeper.sp` is the analog top |
| rtl/ | cal_ctrl and the generated refresh table |
| model/ | the real-number model: cells, sense, array, the detector and the macro top |
| flow/ | the OpenROAD flow's configuration, constraints and script for cal_ctrl |
| benches/ | ngspice decks, the d_cosim host and harness, and the coldcal command bench |
| tools/ | generators (array, top, table), the detector and retention studies, and the measurements |
| tests/ | pytest tests of the tools, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| layout/ | Magic Tcl scripts of the drawn blocks |
| signoff/ | the configurations, the locked corners and limits, and the pending list |
| doc/ | design notes, the design review and the notes on design failures |
