# rasp-keeper

rasp-keeper is a 256-bit gain-cell eDRAM macro for SKY130 (16 words of 16 bits) that picks its own
refresh interval at power-up. Each bit is a two-transistor cell: a pfet_01v8 write device and an
nfet_01v8 storage and read device. A reference-free process detector measures the threshold of the
write device, a successive-approximation search turns it into a 5-bit code, and a table maps the code
to the longest refresh interval that is safe at 105 C for every die able to produce that code. The
macro serves scratch buffers in automotive and industrial controllers, where its main figure is zero
bit errors from -40 to 105 C.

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

RESULTS_TABLE

## Set-up

The project runs on the machine image of this workplace, which carries the SKY130 kit under
`$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog and `signoff`. `signoff` is the sign-off
command this project needs: it runs the benches at every corner and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
item that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the whole macro at typical (calibration, checkerboard and inverse with the calibrated refresh) and prints its figures |
| `make test` | the CI test: builds the logic, runs the pytest tests, then `signoff run signoff/rasp_keeper.toml` |

`.ci/run` installs what the tests need (pytest and NumPy from PyPI, make from Debian) and calls
`make test`. The whole sign-off takes about CI_MINUTES minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `rasp_keeper.sp` is the analog top |
| rtl/ | cal_ctrl and the generated refresh table |
| benches/ | ngspice decks, the d_cosim host and harness, and the coldcal command bench |
| tools/ | generators (array, top, table), the detector and retention studies, and the measurements |
| tests/ | pytest tests of the tools, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked corners and limits, and the pending list |
| doc/ | design notes, the design review and the notes on design failures |
